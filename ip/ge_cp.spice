* ============================================================================
* ge_cp.spice: current-steering charge pump with replica and dummy amplifiers
* ============================================================================
* One pfet source and one nfet sink, each with a steering pair (pfet for up,
* nfet for dn): the off side of each pair feeds the dummy node vdum.
* icp[2:0] sets the sink's bias through a thermometer DAC of units of
* ib / 10 mirrored from ib (ge_bias's ib_cp, 7.5 to 12 uA over the corners):
* I_cp = 10 12 13 15 17 20 23 27 units of ib / 10 (model/icp_table.py).
* vbp, the pfet gate, is a quarter-size diode copy of the source fed a
* quarter of I_cp; A1 trims it with its output current until a half-size
* replica (same W/L, same switches held on) balances at vctrl: up equals dn
* at any vctrl and icp (A1's offset enters only through the devices' gds).
* A2 holds vdum at vctrl, so the steering nodes do not move when a pulse
* starts; it carries a one-sided pump current (up to 27 units) during a pulse.
* Both are rail-to-rail: an nfet-input and a pfet-input LVT pair in
* parallel, whose ranges overlap over vctrl 0.45 to 1.25 V at every corner;
* A2 is a follower (its output sits at its inputs' level), A1 folds both
* pairs onto an output free of the input's level.
* ofs[6:0] bleeds a signed ofs x 1e-4 x I_cp (about 2 ps of the 20 ns cycle
* a step, +-128 ps) from copies of the sink's bias.
* hold = 1 turns the source and sink off at their gates and ties vctrl to
* vpre; the replica, A1 and A2 keep running.
* Wire estimates: 0.1 fF/um, 1 fF at least, length beside each.

* rail-to-rail pair without tails: nfet pair into a pfet mirror, pfet pair
* into an nfet mirror, both on out; tails tn and tp are the parent's
.subckt ge_cp_ota VDD VSS inp inn out tn tp
XM1 d1 inp tn VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 as=8.7 ad=5.8 ps=61.74 pd=41.16 $ 80 um2: 1.6 mV sigma; W/L 20: moderate inversion
XM2 out inn tn VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 as=8.7 ad=5.8 ps=61.74 pd=41.16
XM3 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 as=5.8 ad=2.9 ps=41.16 pd=20.58 $ lvt: d1 stays above 0.8 V at 1.71 V, -40 C (input to 1.25 V)
XM4 out d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 as=5.8 ad=2.9 ps=41.16 pd=20.58 $ Vov 0.26 V: gm a third of M1's, 0.9 mV sigma
XM6 e1 inp tp VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 as=8.7 ad=5.8 ps=61.74 pd=41.16 $ 80 um2 lvt: 1.7 mV sigma (A_VT 10.9 mV um)
XM7 out inn tp VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 as=8.7 ad=5.8 ps=61.74 pd=41.16
XM8 e1 e1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ W/L 4, Vov 0.2 V: M9 stays saturated down to out = 0.45 V (W/L 1 left it at the edge of triode there: vdum 26 mV over vctrl at fs_hot); 1.6 mV sigma
XM9 out e1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
Cw1 d1 VSS 3f $ wire estimate, 30 um
Cw2 e1 VSS 3f $ wire estimate, 30 um
Cw3 tn VSS 3f $ wire estimate, 30 um
Cw4 tp VSS 3f $ wire estimate, 30 um
.ends ge_cp_ota

* rail-to-rail amplifier with an output free of the input's level (A1):
* both pairs' currents are folded through diode mirrors onto out, so out
* swings 0.3 to 1.5 V at any input level
.subckt ge_cp_sym VDD VSS inp inn out tn tp
XM1 pa inp tn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ small: little gate load on vctrl; its offset (about 6 mV sigma) moves I_up - I_dn by gds x Vos only
XM2 pb inn tn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM6 na inp tp VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM7 nb inn tp VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMpa pa pa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ W/L 1: Vov 0.4 V, low gm against the pair's
XMpb pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMna na na VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ W/L 0.5: Vov 0.3 V
XMnb nb nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMpf na pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ folds M2's current into na
XMnf pa nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ folds M7's current into pa
XMpo out pa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ out: M1 + M7 up, M2 + M6 down
XMno out na VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
Cw_pa pa VSS 3f $ wire estimate, 30 um
Cw_pb pb VSS 3f $ wire estimate, 30 um
Cw_na na VSS 3f $ wire estimate, 30 um
Cw_nb nb VSS 3f $ wire estimate, 30 um
Cw_tn tn VSS 3f $ wire estimate, 30 um
Cw_tp tp VSS 3f $ wire estimate, 30 um
.ends ge_cp_sym

.subckt ge_cp VDD VSS up upb dn dnb ib icp2 icp1 icp0 ofs6 ofs5 ofs4 ofs3 ofs2 ofs1 ofs0 hold vpre vctrl

* bias: ib (ib_cp, 9.5 uA at tt) into ten units of ib / 10
XMib ib ib VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=5 m=10 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit W/L 0.2: Vov 0.2 V at a unit, long L for ratio
XMfx ds ib VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=5 m=10 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ fixed 10 units of every code
* thermometer segments: 2 1 2 2 3 3 4 units (10 12 13 15 17 20 23 27 units of ib / 10)
XMs1 s1 ib VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=5 m=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMss1 ds t1 s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ static switch
XMs2 s2 ib VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=5 m=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMss2 ds t2 s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMs3 s3 ib VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=5 m=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMss3 ds t3 s3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMs4 s4 ib VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=5 m=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMss4 ds t4 s4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMs5 s5 ib VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=5 m=3 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMss5 ds t5 s5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMs6 s6 ib VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=5 m=3 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMss6 ds t6 s6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMs7 s7 ib VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=5 m=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMss7 ds t7 s7 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* code to thermometer
Xt1 icp2 icp1 icp0 VSS VSS VDD VDD t1 sky130_fd_sc_hd__or3_1
Xt2 icp2 icp1 VSS VSS VDD VDD t2 sky130_fd_sc_hd__or2_1
Xt3 icp1 icp0 icp2 VSS VSS VDD VDD t3 sky130_fd_sc_hd__a21o_1
Xt4 icp2 VSS VSS VDD VDD t4 sky130_fd_sc_hd__buf_1
Xt5 icp1 icp0 icp2 VSS VSS VDD VDD t5 sky130_fd_sc_hd__o21a_1
Xt6 icp2 icp1 VSS VSS VDD VDD t6 sky130_fd_sc_hd__and2_1
Xt7 icp2 icp1 icp0 VSS VSS VDD VDD t7 sky130_fd_sc_hd__and3_1
* the sum, turned round to the sink's diode
XMdp ds ds VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ W/L 16: Vov 0.3 V at 40 uA
XMdq gn ds VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMgn gn gn VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58 $ the sink's W/L and L: gn sets I_cp

* amplifier tails: 2 units (A1) and 40 units (A2) each side
XMt1n a1tn ib VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=5 m=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2 units: A1 only trims vbp
XMt2n a2tn ib VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=5 m=40 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 40 units, 1.48 times the largest code: A2 sinks a one-sided pump current
XMtb vbt ib VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=5 m=10 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMtbp vbt vbt VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ W/L 4 a 10 units: Vov 0.3 V
XMt1p a1tp vbt VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=2 as=0.464 ad=0.464 ps=3.78 pd=3.78 $ 2 units
XMt2p a2tp vbt VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 40 units: A2 sources a one-sided pump current

* hold: gates parked, source off, sink off
Xh0 hold VSS VSS VDD VDD en sky130_fd_sc_hd__inv_1
XMgpn gp en vbp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ transmission gate: vbp 0.6 to 1.3 V
XMgpp gp hold vbp VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMgpo gp en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMgnn gnm en gn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMgnp gnm hold gn VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMgno gnm hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* source and sink
XMp p gp VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 as=6.96 ad=4.64 ps=49.74 pd=33.16 $ 64 um2, W/L 16: Vov 0.28 V at 40 uA, 0.14 at 10 uA (gm/I a third under W/L 32's, where Mp and its replica differed by 4 % sigma at 10 uA)
XMsu vctrl upb p p sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ own n-well at p; lvt (L 0.35, its least): the plain pfet's |Vt| is 0.95 V at sf_cold, -40 C, so it barely opened (p 0.25 V over vctrl)
XMsud vdum up p p sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMn n gnm VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58 $ 64 um2, W/L 4: Vov 0.28 V at 40 uA; n stays 0.4 V or more
XMsd vctrl dn n VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ lvt: on with n at 1.2 V, 1.71 V, slow n, -40 C
XMsdd vdum dnb n VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* replica at half size, switches held on
XMpr pr vbp VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58 $ half of Mp, same W/L and L
XMspr rep VSS pr pr sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ half of Msu, own n-well
XMsnr rep VDD nr VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ half of Msd
XMnr nr gn VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ half of Mn, same W/L and L

* vbp: a quarter-size copy of the source as a diode, fed a quarter of I_cp;
* A1's output current trims it until rep sits at vctrl
XMnd vbp gn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ a quarter of Mn, same L
XMpd vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ a quarter of Mp: vbp low-impedance, its pole above the loop's crossing
Xa1 VDD VSS rep vctrl vbp a1tn a1tp ge_cp_sym
XCa1 rep VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF: dominant pole of the replica loop (2 pF left 32 % overshoot once vbp carried twice the gate area)

* A2 holds vdum at vctrl
Xa2 VDD VSS vctrl vdum vdum a2tn a2tp ge_cp_ota
XCa2 vdum VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF: dominant pole, holds vdum at a pulse's edge

* bleed reference: 64 LSB = 0.0064 I_cp, copies of the sink's bias
XMbr bd gn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ W/L 1/38 against Mgn's 4: 64 LSB
XMbd bd bd VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 m=64 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 64 units of Mo0
* ofs5..ofs0: pfet sources of 32..1 LSB, steered to vctrl or to vdum
* (so no open switch ever has VDD behind it on vctrl)
Xoi0 ofs0 VSS VSS VDD VDD ofsb0 sky130_fd_sc_hd__inv_1
Xoi1 ofs1 VSS VSS VDD VDD ofsb1 sky130_fd_sc_hd__inv_1
Xoi2 ofs2 VSS VSS VDD VDD ofsb2 sky130_fd_sc_hd__inv_1
Xoi3 ofs3 VSS VSS VDD VDD ofsb3 sky130_fd_sc_hd__inv_1
Xoi4 ofs4 VSS VSS VDD VDD ofsb4 sky130_fd_sc_hd__inv_1
Xoi5 ofs5 VSS VSS VDD VDD ofsb5 sky130_fd_sc_hd__inv_1
XMo5 o5 bd VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 m=32 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMos5 vctrl ofsb5 o5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMosd5 vdum ofs5 o5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMo4 o4 bd VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 m=16 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMos4 vctrl ofsb4 o4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMosd4 vdum ofs4 o4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMo3 o3 bd VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 m=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMos3 vctrl ofsb3 o3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMosd3 vdum ofs3 o3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMo2 o2 bd VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 m=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMos2 vctrl ofsb2 o2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMosd2 vdum ofs2 o2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMo1 o1 bd VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 m=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMos1 vctrl ofsb1 o1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMosd1 vdum ofs1 o1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMo0 o0 bd VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 LSB: 1/64 of Mbd
XMos0 vctrl ofsb0 o0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMosd0 vdum ofs0 o0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* ofs6: the sign, an nfet sink of 64 LSB
XMbs bs gn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as Mbr
Xoi6 ofs6 VSS VSS VDD VDD ofsb6 sky130_fd_sc_hd__inv_1
XMss vctrl ofs6 bs VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMssd vdum ofsb6 bs VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* precharge to vpre in hold
XMhn vctrl hold vpre VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ L=0.5: low leakage when off
XMhp vctrl en vpre VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* wire estimates
Cw_ds ds VSS 6f $ 60 um
Cw_gn gn VSS 8f $ 80 um
Cw_vbt vbt VSS 4f $ 40 um
Cw_a1tn a1tn VSS 2f $ 20 um
Cw_a1tp a1tp VSS 2f $ 20 um
Cw_a2tn a2tn VSS 3f $ 30 um
Cw_a2tp a2tp VSS 3f $ 30 um
Cw_en en VSS 4f $ 40 um
Cw_gp gp VSS 3f $ 30 um
Cw_gnm gnm VSS 3f $ 30 um
Cw_p p VSS 1.5f $ 15 um
Cw_n n VSS 1.5f $ 15 um
Cw_vdum vdum VSS 6f $ 60 um
Cw_pr pr VSS 1f $ 10 um
Cw_nr nr VSS 1f $ 10 um
Cw_rep rep VSS 3f $ 30 um
Cw_vbp vbp VSS 6f $ 60 um
Cw_bd bd VSS 4f $ 40 um
Cw_bs bs VSS 2f $ 20 um
Cw_s1 s1 VSS 1f $ 10 um
Cw_s2 s2 VSS 1f $ 10 um
Cw_s3 s3 VSS 1f $ 10 um
Cw_s4 s4 VSS 1f $ 10 um
Cw_s5 s5 VSS 1f $ 10 um
Cw_s6 s6 VSS 1f $ 10 um
Cw_s7 s7 VSS 1f $ 10 um
Cw_t1 t1 VSS 2f $ 20 um
Cw_t2 t2 VSS 2f $ 20 um
Cw_t3 t3 VSS 2f $ 20 um
Cw_t4 t4 VSS 2f $ 20 um
Cw_t5 t5 VSS 2f $ 20 um
Cw_t6 t6 VSS 2f $ 20 um
Cw_t7 t7 VSS 2f $ 20 um
Cw_o0 o0 VSS 1f $ 10 um
Cw_o1 o1 VSS 1f $ 10 um
Cw_o2 o2 VSS 1f $ 10 um
Cw_o3 o3 VSS 1f $ 10 um
Cw_o4 o4 VSS 1f $ 10 um
Cw_o5 o5 VSS 1f $ 10 um
Cw_ofsb0 ofsb0 VSS 2f $ 20 um
Cw_ofsb1 ofsb1 VSS 2f $ 20 um
Cw_ofsb2 ofsb2 VSS 2f $ 20 um
Cw_ofsb3 ofsb3 VSS 2f $ 20 um
Cw_ofsb4 ofsb4 VSS 2f $ 20 um
Cw_ofsb5 ofsb5 VSS 2f $ 20 um
Cw_ofsb6 ofsb6 VSS 2f $ 20 um
.ends ge_cp
