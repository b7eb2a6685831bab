* ============================================================================
* ge_pfd.spice: tri-state PFD with a sense-amplifier sign latch
* ============================================================================
* up = 1 from a ref edge, dn = 1 from a div edge, both cleared by a delayed
* reset that leaves pulses of about 350 ps at zero offset at typical (250 to
* 410 ps over the corners): the reset must outlast the flops' own clearing,
* or they set again while ref is high (no dead zone).
* sign = 1 when ref leads div: a StrongARM latch clocked by the first of the
* two edges compares ref and div while the later one is still rising; an SR
* latch holds the decision and a flop on the falling edge of ref retimes it
* (valid about 10 ns after the edges, fixed latency).
.subckt ge_pfd VDD VSS ref div up upb dn dnb sign

* phase-frequency flops
Xfu ref VDD rstb VSS VSS VDD VDD qu sky130_fd_sc_hd__dfrtp_1
Xfd div VDD rstb VSS VSS VDD VDD qd sky130_fd_sc_hd__dfrtp_1

* reset: nand and one buffer
Xrn qu qd VSS VSS VDD VDD rn0 sky130_fd_sc_hd__nand2_1
Xrd1 rn0 VSS VSS VDD VDD rstb sky130_fd_sc_hd__buf_1 $ reset delay: the flops clear fully (no dead zone)

* up outputs: two stages each
Xui1 qu VSS VSS VDD VDD qub sky130_fd_sc_hd__inv_1
Xui2 qub VSS VSS VDD VDD up sky130_fd_sc_hd__inv_2
XMut1 qut VDD qu VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ always-on pass gate stands for the
XMut2 qut VSS qu VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ missing inverter, so upb meets up
Xui3 qut VSS VSS VDD VDD upb sky130_fd_sc_hd__inv_2

* dn outputs: the same
Xdi1 qd VSS VSS VDD VDD qdb sky130_fd_sc_hd__inv_1
Xdi2 qdb VSS VSS VDD VDD dn sky130_fd_sc_hd__inv_2
XMdt1 qdt VDD qd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMdt2 qdt VSS qd VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Xdi3 qdt VSS VSS VDD VDD dnb sky130_fd_sc_hd__inv_2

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
Cw_qu qu VSS 3f $ 30 um
Cw_qd qd VSS 3f $ 30 um
Cw_rn0 rn0 VSS 1f $ 10 um
Cw_rstb rstb VSS 3f $ 30 um
Cw_qub qub VSS 1f $ 10 um
Cw_qut qut VSS 1f $ 10 um
Cw_qdb qdb VSS 1f $ 10 um
Cw_qdt qdt VSS 1f $ 10 um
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
