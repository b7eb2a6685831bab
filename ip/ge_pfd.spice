* ============================================================================
* ge_pfd.spice: tri-state PFD of matched devices with a sense-amplifier sign latch
* ============================================================================
* up = 1 from a ref edge, dn = 1 from a div edge, both cleared by a reset
* that the two flops' own set nodes end: rst = nor(yu, yd) rises when both
* have fallen and falls when the first has risen again, so each flop is
* cleared before rst lets go (no dead zone, no re-set while ref is high).
* Each flop (ge_pfd_flop) is two static gates: x = ~(rst | c'), held low by a
* weak half latch while c stays high after a reset, and y = ~(x & (c | yk))
* with yk = ~y; y falls at c's rising edge and holds its state, whatever c
* does, until rst (x low) raises it. So each flop holds its set state until
* the reset and the mean output has the sign of the frequency error at any
* phase (the pfd bench). Each y drives a dual-rail output
* (ge_pfd_out): o through three inverters, ob through two, the two chains tied
* by cross-coupled pairs so that up and upb (dn and dnb) cross together and
* upb's low pulse is as wide as up's high one. Timing devices are W 0.6 to 6
* um at L 0.15 um (up to 14 times the area of the kit's inv_1 devices); the
* cross-coupled a2/b1 pair keeps the kit's size (larger ones loaded a2 and b1
* and parted upb from up). The PFD's mismatch moved the zero by 8.4 ps rms
* (sf_cold, 10 uA, four draws, doc/pfd_repair.md). The up and dn halves are
* one layout mirrored, with the same wire on each net.
* Timing (no mismatch, the spe bench's copy at vctrl 0.85 V, icp 10 uA,
* reltol 1e-4): see doc/pfd_repair.md. The reset is not made shorter: with
* both-on near 160 ps at tt the pump's charge rose 1.16 to 1.19 times its
* current within +-40 ps of the zero (its switches' nodes p and n do not
* settle inside a shorter pulse), and a sample's mismatch would fail the
* spe bench's slope check.
* sign = 1 when ref leads div: a StrongARM latch clocked by the first of the
* two edges compares ref and div while the later one is still rising; an SR
* latch holds the decision and a flop on the falling edge of ref retimes it
* (valid about 10 ns after the edges, fixed latency).
* Junction areas: W x 0.29 um each side; wire estimates 0.1 fF/um, 1 fF at least.

* one phase-frequency flop: c the clock, y its set node (low = set)
.subckt ge_pfd_flop VDD VSS c rst y
XP1 x1 rst VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ x's pull-up off during reset
XP2 x c x1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ x recharges while c is low
XP3 x y x1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ holds x high while set (c high): strong, so x settles within the set
XN1 x rst VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ reset: x falls first, then y rises
XN2 x xb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper: holds x low after a reset with c high; off while x is high,
XI1n xb x VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ so it never fights the set (x does not droop at c's rise); L 0.3 for match
XI1p xb x VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XP4 y x VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ reset-to-y: as strong as the set path
XP5 y c y5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ y kept high while c is low; next to y, so y5's charge stays off y at c's rise
XH1p y5 yk VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ but only while clear (yk low): a set flop holds until the reset
XN4 y c ym VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ set: the clock, the late input, next to y
XH1n y yk ym VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeps a set y low after c falls; through XN5, so off once x falls (at L 0.5 and 1 yk fell later and the reset took 1.2 to 2.8 ps longer)
XN5 ym x VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XI2n yk y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ yk = ~y for the two keepers: kit size,
XI2p yk y VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ a small load on y
Cw_x x VSS 1f $ 10 um
Cw_x1 x1 VSS 1f $ 5 um
Cw_xb xb VSS 1f $ 5 um
Cw_ym ym VSS 1f $ 5 um
Cw_y5 y5 VSS 1f $ 5 um
Cw_yk yk VSS 1f $ 5 um
.ends ge_pfd_flop

* dual-rail output: y low gives o = 1, ob = 0; o through three inverters,
* ob through two whose first is small (fan-out 5), so the two chains take
* about the same time; cross-coupled pairs between a2/b1 and o/ob pull
* the two rails' edges together, so that ob's low pulse is as wide as o's
* high one (the pump's source switch sees ob, its sink switch o)
.subckt ge_pfd_out VDD VSS y o ob
XA1n a1 y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XA1p a1 y VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XA2n a2 a1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XA2p a2 a1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XA3n o a2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ drives a 3/0.15 switch gate and 5 fF of wire
XA3p o a2 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
XB1n b1 y VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ the slow stage: fan-out 5
XB1p b1 y VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XB2n ob b1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ as o's driver
XB2p ob b1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
XK1n b1 a2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ cross-coupled a2/b1: a third of the drivers (kit size: larger ones load a2 and b1 and part upb from up)
XK1p b1 a2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XK2n a2 b1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XK2p a2 b1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XK3n ob o VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08 $ cross-coupled o/ob: a third of the drivers
XK3p ob o VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XK4n o ob VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
XK4p o ob VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
Cw_a1 a1 VSS 1f $ 10 um
Cw_a2 a2 VSS 1f $ 10 um
Cw_b1 b1 VSS 1f $ 10 um
.ends ge_pfd_out

.subckt ge_pfd VDD VSS ref div up upb dn dnb sign

* phase-frequency flops and the reset
Xfu VDD VSS ref rst yu ge_pfd_flop
Xfd VDD VSS div rst yd ge_pfd_flop
XR1p r1 yu VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ nor2(yu, yd): rst rises when both flops are set
XR2p rst yd r1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ series pfets at twice the nfets' W
XR1n rst yu VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ and falls when the first y rises
XR2n rst yd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* dual-rail outputs
Xou VDD VSS yu up upb ge_pfd_out
Xod VDD VSS yd dn dnb ge_pfd_out

* sign: StrongARM latch clocked by the first edge
Xsc ref div VSS VSS VDD VDD sclk sky130_fd_sc_hd__or2_1
Xscd div ref VSS VSS VDD VDD sclkd sky130_fd_sc_hd__or2_1 $ dummy: ref and div each load one A and one B pin
XMst tail sclk VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ tail
XMi1 sp ref tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ L=0.3: pair match
XMi2 sq div tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMn1 son sop sp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMn2 sop son sq VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMp1 son sop VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMp2 sop son VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMr1 son sclk VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ precharge
XMr2 sop sclk VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMr3 sp sclk VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMr4 sq sclk VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* SR latch holds the decision
Xsr1 son srb VSS VSS VDD VDD sr sky130_fd_sc_hd__nand2_1
Xsr2 sop sr VSS VSS VDD VDD srb sky130_fd_sc_hd__nand2_1

* retime on the falling edge of ref
Xsi ref VSS VSS VDD VDD refn sky130_fd_sc_hd__inv_1
Xsid div VSS VSS VDD VDD divn sky130_fd_sc_hd__inv_1 $ dummy: the same load on div
Xsf refn sr VSS VSS VDD VDD sign sky130_fd_sc_hd__dfxtp_1

* wire estimates: 0.1 fF/um, 1 fF at least
Cw_yu yu VSS 2f $ 20 um
Cw_yd yd VSS 2f $ 20 um
Cw_r1 r1 VSS 1f $ 5 um
Cw_rst rst VSS 3f $ 30 um, to both flops
Cw_sclk sclk VSS 2f $ 20 um
Cw_sclkd sclkd VSS 1f $ 10 um
Cw_tail tail VSS 1f $ 10 um
Cw_sp sp VSS 1f $ 5 um
Cw_sq sq VSS 1f $ 5 um
Cw_son son VSS 1f $ 10 um
Cw_sop sop VSS 1f $ 10 um
Cw_sr sr VSS 1f $ 10 um
Cw_srb srb VSS 1f $ 10 um
Cw_refn refn VSS 1f $ 10 um
Cw_divn divn VSS 1f $ 10 um
.ends ge_pfd
