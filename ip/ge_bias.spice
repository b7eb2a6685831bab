* ============================================================================
* ge_bias.spice: temperature-flat 10 uA bias, the pump's V/R bias and the
* precharge reference
* ============================================================================
* Two self-biased cores of 5 uA each: a beta multiplier (current rises with
* temperature, 1/(mu R^2)) and a Vsg/R loop (falls with temperature, the pfet
* threshold). ib_dtc, ib_vco, ib_buf and ib_dcm sum one mirror of each, so
* their 10 uA is flat in temperature and the resistor and threshold corners
* pull the two halves in opposite directions. ib_cp is core C's V/R current,
* 13/36 VDD over a resistor of R1's type: 9.5 uA at tt, 7.5 (ss_hot) to 12.0
* (ff_cold), with ib_cp x R1 within a 1.1 % span over -40 to 125 C and the res
* corners at tt (the loop's bandwidth goes as I_cp R1). pd = 1 stops cores A
* and B, every output and the ladder, while core C's amplifier keeps
* conducting (XMcf pulls gx up, XMc2 passes current from gx into sc and XMc1
* into XMc3, which turns XMc4 on against XMcf): ge_bias alone at tt with pd = 1
* draws 81 uA from VDD, its outputs under 0.1 nA (operating point, outputs
* diode-loaded; 103 uA with pd = 0, 49 uA of it the outputs). pd is therefore
* not a low-current state of ge_bias.
.subckt ge_bias VDD VSS pd psel1 psel0 ib_dtc ib_cp ib_vco ib_buf ib_dcm vpre

* power-down inverter
XMpdp pdb pd VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ logic level only
XMpdn pdb pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* core A: beta multiplier, 5 uA
XMa1 na vpa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ lvt: 0.85 V Vsg leaves headroom at 1.71 V
XMa2 vpa vpa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ L=2 for mirror match
XMa3 na na VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit device
XMa4 vpa na nra VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ four units: K = 4
XMa5 vpa na nra VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMa6 vpa na nra VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMa7 vpa na nra VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XRa nra VSS VSS sky130_fd_pr__res_high_po_0p69 l=40.3 $ sets 5 uA with K = 4

* core B: Vsg/R loop, 5 uA
XRb VDD nb VSS sky130_fd_pr__res_high_po_0p69 l=243.4 $ R = Vsg(Mb1)/5 uA
XMb1 gb nb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ Vsg falls about 1.5 mV/K
XMb2 cb gb nb nb sky130_fd_pr__pfet_01v8_lvt w=32 l=1 as=9.28 ad=9.28 ps=64.58 pd=64.58 $ own well at nb: no body effect, gb stays off the rail
XMb3 cb cb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ lvt, wide: low cb for headroom
XCb gb VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF: dominant pole of the Vsg/R loop, which rang at ff_cold
XMb4 gb cb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ returns the loop current to Mb1

* start-up, one per core
XMsa sta pd VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak pull-up (about 1 uA), off in pd
XMsb sta na VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ copy of Ma3: 5 uA holds sta low
XMsc vpa sta VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ kick
XMsd sta pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMse stb pd VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMsf stb cb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ copy of Mb3: 5 uA holds stb low
XMsg gb stb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMsh stb pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* core C: the pump's ib_cp = V(t065) / Rx, Rx of R1's type (res_high_po_1p41):
* I_cp x R1 then holds over the res corners and temperature, and follows
* VDD as the tap does (13/36 VDD), as the K_vco count's span does (0.65 and
* 1.05 V taps are VDD fractions too), so that VDD cancels in the icp rule.
* A pfet-input amplifier forces vx to t065 through the pass pfet Mx.
XMcta sc vpa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ tail: copy of Ma2, 5 uA
XMctb sc nb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ and of Mb1, 5 uA: 10 uA flat in temperature
XMc1 dc1 vx sc VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ lvt, wide: sc about 0.45 V above the 0.62 V tap
XMc2 gx t065 sc VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMc3 dc1 dc1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ mirror load: gx sits 0.31 (sf_cold) to 0.64 V (125 C)
XMc4 gx dc1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCc gx VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF: dominant pole of the V/R loop, below vx's (Rx with its own capacitance)
XMx vx gx VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ W/L 4, Vsg about 1.2 V: gx stays inside the amplifier's range
XRx vx VSS VSS sky130_fd_pr__res_high_po_1p41 l=292 $ Rx, R1's type and width: 67.5 kOhm at tt, 9.5 uA at the 0.648 V tap
XMcf gx pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ pd: Mx and Moc off
XMlk1 dc1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ 0.37 to 0.79 uA: dc1 and gx never float (the oscillator deck's .op stalled at sf_cold without)
XMlk2 gx VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ the same into gx: the two cancel in the mirror (offset within 0.8 mV of none)

* power-down clamps
XMca vpa pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMcb na pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMcc nb pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMcd gb pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMce cb pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* outputs: 5 uA of each core (ib_cp: core C)
XMo1a ib_dtc vpa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ copy of Ma2
XMo1b ib_dtc nb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ copy of Mb1
XMoc ib_cp gx VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ copy of Mx: ib_cp = V(t065) / Rx
XMo3a ib_vco vpa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMo3b ib_vco nb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMo4a ib_buf vpa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMo4b ib_buf nb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMo5a ib_dcm vpa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMo5b ib_dcm nb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58

* precharge ladder, 36 units of 5 kOhm: taps at 13, 17 and 21 of 36 of VDD
XMlt lt pd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ about 100 Ohm: 1 mV at 10 uA
XRl4 lt t105 VSS sky130_fd_pr__res_high_po_1p41 l=324 $ 15 units
XRl3 t105 t085 VSS sky130_fd_pr__res_high_po_1p41 l=85.5 $ 4 units
XRl2 t085 t065 VSS sky130_fd_pr__res_high_po_1p41 l=85.5 $ 4 units
XRl1 t065 VSS VSS sky130_fd_pr__res_high_po_1p41 l=280.6 $ 13 units

* psel mux: psel0 picks 0.65/0.85, psel1 picks 1.05
XMi0p s0b psel0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMi0n s0b psel0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMi1p s1b psel1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMi1n s1b psel1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMg1n m1 s0b t065 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ lvt gates pass 0.65 to 1.05 V
XMg1p m1 psel0 t065 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMg2n m1 psel0 t085 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMg2p m1 s0b t085 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMg3n vpre s1b m1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMg3p vpre psel1 m1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMg4n vpre psel1 t105 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMg4p vpre s1b t105 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends ge_bias
