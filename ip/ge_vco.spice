* ============================================================================
* ge_vco.spice: supply-fed differential ring with binary MIM bands
* ============================================================================
* band code up = more capacitance = lower frequency (band 0000 is fastest).
* f rises with vctrl. The ring's supply vring is fed by two PMOS headers: a
* fixed current behind an RC on its gate, which rises with temperature to
* hold f, and a tuning current from a degenerated V-to-I on vctrl.

* ---------------------------------------------------------------------------
* delay cell: two inverters on vring, cross-coupled latch keeps them opposite
* ---------------------------------------------------------------------------
.subckt ge_vco_stage VDD VSS vring ip in op on
* main inverters
* 2 x min L for flicker (LVT PMOS minimum is 0.35); W puts vring at 1.2 to 1.45 V
XMNP op ip VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=2 as=1.45 ad=0.725 ps=11.16 pd=5.58
XMPP op ip vring VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58
XMNN on in VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=2 as=1.45 ad=0.725 ps=11.16 pd=5.58
XMPN on in vring VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58
* latch
* 0.4 of the main inverter: locks the halves in antiphase without stalling
XMLNP op on VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMLPP op on vring VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMLNN on op VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMLPN on op vring VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
* wire estimate, 30 um
Cwop op VSS 5f
* wire estimate, 30 um
Cwon on VSS 5f
.ends ge_vco_stage

* ---------------------------------------------------------------------------
* band bank of one ring node: binary MIM, NMOS switch to VSS
* ---------------------------------------------------------------------------
.subckt ge_vco_bank VSS node band3 band2 band1 band0
* unit 12 fF (2.45 um square at 2 fF/um2); switch W scales with its cap
XC0 node s0 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
XC1 node s1 sky130_fd_pr__cap_mim_m3_1 w=3.46 l=3.46
XC2 node s2 sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
XC3 node s3 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
* switches: R_on x C under 1/20 of a stage delay
XMS0 s0 band0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMS1 s1 band1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMS2 s2 band2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 as=1.16 ad=0.58 ps=9.16 pd=4.58
XMS3 s3 band3 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 as=1.74 ad=1.16 ps=13.74 pd=9.16
.ends ge_vco_bank

* ---------------------------------------------------------------------------
* ring supply current: filtered fixed header and tuning header
* ---------------------------------------------------------------------------
* The fixed header carries about 75% of the ring current, so nothing but its
* own device noise may reach it above a few tens of kHz (its gate RC); the
* tuning path must stay fast (its pole 16 to 50 MHz, 1.4 to 4.8 deg at 1 MHz).
.subckt ge_vco_ctrl VDD VSS vctrl ib vring
* ib termination
* W/L = 0.5: dense, so that its Vgs falls slowly with temperature (Widlar reference)
XMB0 ib ib VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* fixed reference, about 35 uA at 25 C
* flat part, 0.42 x ib
XMF1 pf ib VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* Widlar, 31 uA: 256 times XMB0's W/L runs near weak inversion, so the drop
* on XRW (0.34 V) and the current rise with temperature (+25%, -40 to 125 C)
XMW1 pf ib sw VSS sky130_fd_pr__nfet_01v8 w=128 l=2 nf=4 as=27.84 ad=18.56 ps=193.74 pd=129.16
* high_po: the xhigh_po's voltage coefficient gives a false operating point
XRW sw VSS VSS sky130_fd_pr__res_high_po_0p35 l=10
* diode, 1:17.5 to the header; L=2 for flicker
XMPF0 pf pf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=2 as=18.56 ad=9.28 ps=129.16 pd=64.58

* gate filter: 500 kOhm into the header's gate, corner about 25 kHz at tt
* (.ac: 652 kOhm with pf's own into 9.8 pF, tau 6.4 us, as with the ring
* running): the ring is within 0.31 % 44 to 47 us after the bias starts,
* and ge_seq waits 61.4 us before the band search (doc/ring_repair.md, 5).
* ge_bias's and the mirrors' noise is held 35 dB down at 1 MHz; XRF's own
* noise reaches the header as about -104 dBc/Hz at 1 MHz.
XRF pf pfg VSS sky130_fd_pr__res_xhigh_po_0p35 l=88
* fixed header, 0.6 mA: L=2 and 2240 um2 of gate for flicker;
* W/L = 560 keeps Vsd,sat under 0.25 V with vring at 1.45 V at 1.71 V
XMPF1 vring pfg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1120 l=2 nf=35 as=167.04 ad=167.04 ps=1162.44 pd=1162.44

* tuning part
* standing 1 x ib: keeps the tuning diode's gm (and its pole) up at vctrl = 0.45 V;
* the only unfiltered copy of ib, 2.5% of the ring current
XMT2 pt ib VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
* V-to-I, 0 to 130 uA over vctrl 0.45 to 1.25 V
* LVT so that it conducts from vctrl = 0.45 V; L=2 for flicker; gm R about 3, so
* XRV's noise (1.7 pA/rtHz) sets the output and K_vco follows the resistor
XMV1 pt vctrl sv VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=2 nf=4 as=17.4 ad=11.6 ps=121.74 pd=81.16
XRV sv VSS VSS sky130_fd_pr__res_high_po_0p35 l=1.2
* tuning mirror 1:2: a low ratio for noise gain and for the pole (diode gm
* over both gates); L=2 for flicker
XMT0 pt pt VDD VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=2 nf=8 as=29 ad=23.2 ps=202.9 pd=162.32
XMT1 vring pt VDD VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=2 nf=16 as=52.2 ad=46.4 ps=365.22 pd=324.64
.ends ge_vco_ctrl

* ---------------------------------------------------------------------------
* ge_vco
* ---------------------------------------------------------------------------
.subckt ge_vco VDD VSS vctrl ib band3 band2 band1 band0 outp outn
* ring supply current
XCTRL VDD VSS vctrl ib vring ge_vco_ctrl
* ring supply decoupling, 0.5 pF
XCR vring VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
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
