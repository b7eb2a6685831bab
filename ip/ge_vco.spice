* ============================================================================
* ge_vco.spice: supply-fed differential ring with binary MIM bands
* ============================================================================
* band code up = more capacitance = lower frequency (band 0000 is fastest).
* f rises with vctrl. The ring's supply vring is fed by two PMOS headers: a
* fixed current behind an RC on its gate, which rises with temperature to
* hold f, and a tuning current from a degenerated V-to-I on vctrl.
* Sized for the corners with wire estimates on every inner net (ring nodes
* 20 fF, bank branches, switch nodes, vring): band 0 at 1.25 V must stay
* above 1250 MHz at ss_hot (25 % over 1000 for layout) and band 15 at 0.45 V
* under 600 MHz at ff_cold; the band search's vctrl (0.85 V) sits where the
* drift from -40 to 125 C plus half a band step stays inside every band
* (doc/ring_repair.md, section 7).

* ---------------------------------------------------------------------------
* delay cell: two inverters on vring, cross-coupled latch keeps them opposite
* ---------------------------------------------------------------------------
.subckt ge_vco_stage VDD VSS vring ip in op on
* main inverters
* NMOS L = 0.18 at 1.5 x the former width: the same gate area (flicker) as
* 5/0.3, with 1.7 x the drive a um of gate cap, so that the ring stays fast
* under 20 fF of wire a node; LVT PMOS at its minimum 0.35, twice the NMOS W
XMNP op ip VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.18 nf=2 as=2.175 ad=1.0875 ps=16.16 pd=8.08
XMPP op ip vring VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=2 as=4.35 ad=2.175 ps=31.16 pd=15.58
XMNN on in VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.18 nf=2 as=2.175 ad=1.0875 ps=16.16 pd=8.08
XMPN on in vring VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=2 as=4.35 ad=2.175 ps=31.16 pd=15.58
* latch
* 0.3 of the main inverter: holds the halves in antiphase; 0.4 cost 8 % of
* the top band's speed at ss_hot
XMLNP op on VSS VSS sky130_fd_pr__nfet_01v8 w=2.25 l=0.18 as=0.6525 ad=0.6525 ps=5.08 pd=5.08
XMLPP op on vring VDD sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 as=1.305 ad=1.305 ps=9.58 pd=9.58
XMLNN on op VSS VSS sky130_fd_pr__nfet_01v8 w=2.25 l=0.18 as=0.6525 ad=0.6525 ps=5.08 pd=5.08
XMLPN on op vring VDD sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 as=1.305 ad=1.305 ps=9.58 pd=9.58
* wire estimate: 20 fF on each ring node (about 100 um of m1/m2 between
* stages, the bank's feed and the next gates)
Cwop op VSS 20f
Cwon on VSS 20f
.ends ge_vco_stage

* ---------------------------------------------------------------------------
* band bank of one ring node: binary MIM, NMOS switch to VSS
* ---------------------------------------------------------------------------
.subckt ge_vco_bank VSS node band3 band2 band1 band0
* unit 15.5 fF (2.78 um square at 2 fF/um2): the least unit that keeps band
* 15 under 600 MHz at 0.45 V at ff_cold (528 MHz); steps 11.7 % (band 0 to
* 1) to 4.4 % (14 to 15) at tt, 1.25 V
XC0 node s0 sky130_fd_pr__cap_mim_m3_1 w=2.78 l=2.78
XC1 node s1 sky130_fd_pr__cap_mim_m3_1 w=3.94 l=3.94
XC2 node s2 sky130_fd_pr__cap_mim_m3_1 w=5.57 l=5.57
XC3 node s3 sky130_fd_pr__cap_mim_m3_1 w=7.87 l=7.87
* wire estimate: 1 fF on each branch from the ring node to its MIM top plate
Cwb0 node VSS 1f
Cwb1 node VSS 1f
Cwb2 node VSS 1f
Cwb3 node VSS 1f
* wire estimate: 2 fF on each switch node (the MIM's bottom plate over the
* substrate, which the kit's MIM model leaves out, and the strap to the drain)
Cws0 s0 VSS 2f
Cws1 s1 VSS 2f
Cws2 s2 VSS 2f
Cws3 s3 VSS 2f
* switches: W scales with its cap (1 um a unit), R_on C about 15 ps; a
* larger switch only adds drain capacitance to band 0
XMS0 s0 band0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMS1 s1 band1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMS2 s2 band2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 as=1.16 ad=0.58 ps=9.16 pd=4.58
XMS3 s3 band3 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 as=1.74 ad=1.16 ps=13.74 pd=9.16
.ends ge_vco_bank

* ---------------------------------------------------------------------------
* ring supply current: filtered fixed header and tuning header
* ---------------------------------------------------------------------------
* The fixed header carries about 80% of the ring current at 0.85 V, so nothing but its
* own device noise may reach it above a few tens of kHz (its gate RC); the
* tuning path must stay fast (its pole, estimated from the former 16 to 52 MHz
* with 1.53 times the mirror's gate width: 10 to 34 MHz; not measured).
.subckt ge_vco_ctrl VDD VSS vctrl ib vring
* ib termination
* W/L = 0.5: dense, so that its Vgs falls slowly with temperature (Widlar reference)
XMB0 ib ib VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* fixed reference, about 35 uA at 25 C
* flat part, 0.42 x ib
XMF1 pf ib VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* Widlar, 31 uA: 128 times XMB0's W/L runs near weak inversion, so the drop
* on XRW (0.34 V) and the current rise with temperature (+25%, -40 to 125 C);
* a larger share (no flat part, 256 times: +32 %) with a 20 % smaller tuning
* range lost 5 channels at ss_hot (doc/failures.md)
XMW1 pf ib sw VSS sky130_fd_pr__nfet_01v8 w=128 l=2 nf=4 as=27.84 ad=18.56 ps=193.74 pd=129.16
* high_po: the xhigh_po's voltage coefficient gives a false operating point
XRW sw VSS VSS sky130_fd_pr__res_high_po_0p35 l=10
* diode, 1:33 to the header; L=2 for flicker
XMPF0 pf pf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=2 as=18.56 ad=9.28 ps=129.16 pd=64.58

* gate filter: about 350 kOhm into the header's gate, which reads about
* 18.5 pF (1.89 x the former 9.8 pF), so the corner stays near 25 kHz and
* tau near 6.4 us: ge_seq's 61.4 us wait before the band search holds
* (doc/ring_repair.md, 5 and 7). ge_bias's and the mirrors' noise is held
* about 35 dB down at 1 MHz.
XRF pf pfg VSS sky130_fd_pr__res_xhigh_po_0p35 l=47
* fixed header, 1.1 mA at 25 C (1.0 to 1.3 mA, -40 to 125 C): L=2 and 4224 um2
* of gate for flicker;
* W/L = 1056 keeps Vsd,sat under 0.25 V with vring at 1.45 V at 1.71 V
XMPF1 vring pfg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2112 l=2 nf=66 as=315.5 ad=306.2 ps=2195.7 pd=2131.1

* tuning part
* standing 1 x ib: keeps the tuning diode's gm (and its pole) up at vctrl = 0.45 V;
* the only unfiltered copy of ib, 2.5% of the ring current
XMT2 pt ib VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
* V-to-I, 0 to 200 uA over vctrl 0.45 to 1.25 V (0.71 mA at the header, tt)
* LVT so that it conducts from vctrl = 0.45 V; L=2 for flicker; gm R about 3, so
* XRV's noise (2.45 kOhm: 2.6 pA/rtHz) sets the output and K_vco follows the
* resistor. Its temperature slope is the resistor's (+0.05 %/K): a flat
* tuning current, so the drift at the ends of vctrl differs from that at
* 0.85 V (doc/ring_repair.md, 7)
XMV1 pt vctrl sv VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=2 nf=4 as=17.4 ad=11.6 ps=121.74 pd=81.16
XRV sv VSS VSS sky130_fd_pr__res_high_po_0p35 l=1.5
* tuning mirror 1:3.6: the ring's current at 1.8 x the former, its tuning
* share kept; L=2 for flicker. The diode's gm over both gates sets the pole
XMT0 pt pt VDD VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=2 nf=8 as=29 ad=23.2 ps=202.9 pd=162.32
XMT1 vring pt VDD VDD sky130_fd_pr__pfet_01v8_lvt w=576 l=2 nf=32 as=88.74 ad=83.52 ps=621.9 pd=585.3
.ends ge_vco_ctrl

* ---------------------------------------------------------------------------
* ge_vco
* ---------------------------------------------------------------------------
.subckt ge_vco VDD VSS vctrl ib band3 band2 band1 band0 outp outn
* ring supply current
XCTRL VDD VSS vctrl ib vring ge_vco_ctrl
* ring supply decoupling, 0.5 pF
XCR vring VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* wire estimate: 20 fF on vring (the headers to the three stages)
Cwvr vring VSS 20f
* ring: three inverting stages, odd inversion on each half
X1 VDD VSS vring outp outn p1 n1 ge_vco_stage
X2 VDD VSS vring p1 n1 p2 n2 ge_vco_stage
X3 VDD VSS vring p2 n2 outp outn ge_vco_stage
* bands on every ring node
XBP1 VSS p1 band3 band2 band1 band0 ge_vco_bank
XBN1 VSS n1 band3 band2 band1 band0 ge_vco_bank
XBP2 VSS p2 band3 band2 band1 band0 ge_vco_bank
XBN2 VSS n2 band3 band2 band1 band0 ge_vco_bank
XBP3 VSS outp band3 band2 band1 band0 ge_vco_bank
XBN3 VSS outn band3 band2 band1 band0 ge_vco_bank
.ends ge_vco
