* ============================================================================
* ge_pll.spice: the whole IP, blocks wired with kit buffers
* ============================================================================
* Analog blocks run from VDDA, the kit buffers at the logic's edge from VDDD.
* Nets between blocks carry wire estimates at 0.1 fF/um, 5 fF at least.

.subckt ge_pll VDDA VDDD VSS xin l_pd l_psel1 l_psel0 l_rst l_rng l_th6 l_th5 l_th4 l_th3 l_th2
+ l_th1 l_th0 l_bin3 l_bin2 l_bin1 l_bin0 l_trim7 l_trim6 l_trim5 l_trim4 l_trim3 l_trim2
+ l_trim1 l_trim0 l_icp2 l_icp1 l_icp0 l_ofs6 l_ofs5 l_ofs4 l_ofs3 l_ofs2 l_ofs1 l_ofs0 l_hold l_band3
+ l_band2 l_band1 l_band0 l_mod4 l_mod3 l_mod2 l_mod1 l_mod0 l_sel5 l_sel4 l_sel3 l_sel2 l_sel1
+ l_sel0 l_cclk clk_out clk_ref clk_div sign cmp

* ---------------------------------------------------------------- logic to analog
* buf_2 at each logic output; static bits and the accumulator's words alike
Xb_pd l_pd VSS VSS VDDD VDDD pd sky130_fd_sc_hd__buf_2
Xb_psel1 l_psel1 VSS VSS VDDD VDDD psel1 sky130_fd_sc_hd__buf_2
Xb_psel0 l_psel0 VSS VSS VDDD VDDD psel0 sky130_fd_sc_hd__buf_2
Xb_rst l_rst VSS VSS VDDD VDDD rst sky130_fd_sc_hd__buf_2
Xb_rng l_rng VSS VSS VDDD VDDD rng sky130_fd_sc_hd__buf_2
Xb_th6 l_th6 VSS VSS VDDD VDDD th6 sky130_fd_sc_hd__buf_2
Xb_th5 l_th5 VSS VSS VDDD VDDD th5 sky130_fd_sc_hd__buf_2
Xb_th4 l_th4 VSS VSS VDDD VDDD th4 sky130_fd_sc_hd__buf_2
Xb_th3 l_th3 VSS VSS VDDD VDDD th3 sky130_fd_sc_hd__buf_2
Xb_th2 l_th2 VSS VSS VDDD VDDD th2 sky130_fd_sc_hd__buf_2
Xb_th1 l_th1 VSS VSS VDDD VDDD th1 sky130_fd_sc_hd__buf_2
Xb_th0 l_th0 VSS VSS VDDD VDDD th0 sky130_fd_sc_hd__buf_2
Xb_bin3 l_bin3 VSS VSS VDDD VDDD bin3 sky130_fd_sc_hd__buf_2
Xb_bin2 l_bin2 VSS VSS VDDD VDDD bin2 sky130_fd_sc_hd__buf_2
Xb_bin1 l_bin1 VSS VSS VDDD VDDD bin1 sky130_fd_sc_hd__buf_2
Xb_bin0 l_bin0 VSS VSS VDDD VDDD bin0 sky130_fd_sc_hd__buf_2
Xb_trim7 l_trim7 VSS VSS VDDD VDDD trim7 sky130_fd_sc_hd__buf_2
Xb_trim6 l_trim6 VSS VSS VDDD VDDD trim6 sky130_fd_sc_hd__buf_2
Xb_trim5 l_trim5 VSS VSS VDDD VDDD trim5 sky130_fd_sc_hd__buf_2
Xb_trim4 l_trim4 VSS VSS VDDD VDDD trim4 sky130_fd_sc_hd__buf_2
Xb_trim3 l_trim3 VSS VSS VDDD VDDD trim3 sky130_fd_sc_hd__buf_2
Xb_trim2 l_trim2 VSS VSS VDDD VDDD trim2 sky130_fd_sc_hd__buf_2
Xb_trim1 l_trim1 VSS VSS VDDD VDDD trim1 sky130_fd_sc_hd__buf_2
Xb_trim0 l_trim0 VSS VSS VDDD VDDD trim0 sky130_fd_sc_hd__buf_2
Xb_icp2 l_icp2 VSS VSS VDDD VDDD icp2 sky130_fd_sc_hd__buf_2
Xb_icp1 l_icp1 VSS VSS VDDD VDDD icp1 sky130_fd_sc_hd__buf_2
Xb_icp0 l_icp0 VSS VSS VDDD VDDD icp0 sky130_fd_sc_hd__buf_2
Xb_ofs6 l_ofs6 VSS VSS VDDD VDDD ofs6 sky130_fd_sc_hd__buf_2
Xb_ofs5 l_ofs5 VSS VSS VDDD VDDD ofs5 sky130_fd_sc_hd__buf_2
Xb_ofs4 l_ofs4 VSS VSS VDDD VDDD ofs4 sky130_fd_sc_hd__buf_2
Xb_ofs3 l_ofs3 VSS VSS VDDD VDDD ofs3 sky130_fd_sc_hd__buf_2
Xb_ofs2 l_ofs2 VSS VSS VDDD VDDD ofs2 sky130_fd_sc_hd__buf_2
Xb_ofs1 l_ofs1 VSS VSS VDDD VDDD ofs1 sky130_fd_sc_hd__buf_2
Xb_ofs0 l_ofs0 VSS VSS VDDD VDDD ofs0 sky130_fd_sc_hd__buf_2
Xb_hold l_hold VSS VSS VDDD VDDD hold sky130_fd_sc_hd__buf_2
Xb_band3 l_band3 VSS VSS VDDD VDDD band3 sky130_fd_sc_hd__buf_2
Xb_band2 l_band2 VSS VSS VDDD VDDD band2 sky130_fd_sc_hd__buf_2
Xb_band1 l_band1 VSS VSS VDDD VDDD band1 sky130_fd_sc_hd__buf_2
Xb_band0 l_band0 VSS VSS VDDD VDDD band0 sky130_fd_sc_hd__buf_2
Xb_mod4 l_mod4 VSS VSS VDDD VDDD mod4 sky130_fd_sc_hd__buf_2
Xb_mod3 l_mod3 VSS VSS VDDD VDDD mod3 sky130_fd_sc_hd__buf_2
Xb_mod2 l_mod2 VSS VSS VDDD VDDD mod2 sky130_fd_sc_hd__buf_2
Xb_mod1 l_mod1 VSS VSS VDDD VDDD mod1 sky130_fd_sc_hd__buf_2
Xb_mod0 l_mod0 VSS VSS VDDD VDDD mod0 sky130_fd_sc_hd__buf_2
Xb_sel5 l_sel5 VSS VSS VDDD VDDD sel5 sky130_fd_sc_hd__buf_2
Xb_sel4 l_sel4 VSS VSS VDDD VDDD sel4 sky130_fd_sc_hd__buf_2
Xb_sel3 l_sel3 VSS VSS VDDD VDDD sel3 sky130_fd_sc_hd__buf_2
Xb_sel2 l_sel2 VSS VSS VDDD VDDD sel2 sky130_fd_sc_hd__buf_2
Xb_sel1 l_sel1 VSS VSS VDDD VDDD sel1 sky130_fd_sc_hd__buf_2
Xb_sel0 l_sel0 VSS VSS VDDD VDDD sel0 sky130_fd_sc_hd__buf_2
Xb_cclk l_cclk VSS VSS VDDD VDDD cclk sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- bias
Xbias VDDA VSS pd psel1 psel0 ib_dtc ib_cp ib_vco ib_buf ib_dcm vpre ge_bias

* ---------------------------------------------------------------- reference path
Xdtc VDDA VSS xin ib_dtc rst rng th6 th5 th4 th3 th2 th1 th0 bin3 bin2 bin1 bin0
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 ref_dtc ge_dtc
Xpfd VDDA VSS ref_dtc div up upb dn dnb sign_a ge_pfd
Xcp VDDA VSS up upb dn dnb ib_cp icp2 icp1 icp0 ofs6 ofs5 ofs4 ofs3 ofs2 ofs1 ofs0 hold vpre vctrl ge_cp
Xlpf vctrl VSS ge_lpf

* ---------------------------------------------------------------- oscillator and output
Xvco VDDA VSS vctrl ib_vco band3 band2 band1 band0 outp outn ge_vco
Xobuf VDDA VSS outp outn clk_out ge_obuf
Xdiv VDDA VSS clk_out mod4 mod3 mod2 mod1 mod0 div ge_div
Xdcm VDDA VSS clk_out sel5 sel4 sel3 sel2 sel1 sel0 cclk cmp_a ge_dcm

* ---------------------------------------------------------------- analog to logic
Xb_clk_ref ref_dtc VSS VSS VDDD VDDD clk_ref sky130_fd_sc_hd__buf_2
Xb_clk_div div VSS VSS VDDD VDDD clk_div sky130_fd_sc_hd__buf_2
Xb_sign sign_a VSS VSS VDDD VDDD sign sky130_fd_sc_hd__buf_2
Xb_cmp cmp_a VSS VSS VDDD VDDD cmp sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- wire estimates
Cw_ib_dtc ib_dtc VSS 15f $ wire estimate, 150 um
Cw_ib_cp ib_cp VSS 15f $ wire estimate, 150 um
Cw_ib_vco ib_vco VSS 15f $ wire estimate, 150 um
Cw_ib_buf ib_buf VSS 10f $ wire estimate, 100 um
Cw_ib_dcm ib_dcm VSS 20f $ wire estimate, 200 um
Cw_vpre vpre VSS 10f $ wire estimate, 100 um
Cw_ref_dtc ref_dtc VSS 10f $ wire estimate, 100 um
Cw_div div VSS 10f $ wire estimate, 100 um
Cw_up up VSS 5f $ wire estimate, 30 um
Cw_upb upb VSS 5f $ wire estimate, 30 um
Cw_dn dn VSS 5f $ wire estimate, 30 um
Cw_dnb dnb VSS 5f $ wire estimate, 30 um
Cw_sign_a sign_a VSS 5f $ wire estimate, 50 um
Cw_vctrl vctrl VSS 15f $ wire estimate, 150 um
Cw_outp outp VSS 5f $ wire estimate, 40 um
Cw_outn outn VSS 5f $ wire estimate, 40 um
Cw_clk_out clk_out VSS 20f $ wire estimate, 200 um
Cw_cmp_a cmp_a VSS 5f $ wire estimate, 50 um
Cw_xin xin VSS 10f $ wire estimate, 100 um
Cw_pd pd VSS 5f $ wire estimate, 50 um
Cw_psel1 psel1 VSS 5f $ wire estimate, 50 um
Cw_psel0 psel0 VSS 5f $ wire estimate, 50 um
Cw_rst rst VSS 5f $ wire estimate, 50 um
Cw_rng rng VSS 5f $ wire estimate, 50 um
Cw_th6 th6 VSS 5f $ wire estimate, 50 um
Cw_th5 th5 VSS 5f $ wire estimate, 50 um
Cw_th4 th4 VSS 5f $ wire estimate, 50 um
Cw_th3 th3 VSS 5f $ wire estimate, 50 um
Cw_th2 th2 VSS 5f $ wire estimate, 50 um
Cw_th1 th1 VSS 5f $ wire estimate, 50 um
Cw_th0 th0 VSS 5f $ wire estimate, 50 um
Cw_bin3 bin3 VSS 5f $ wire estimate, 50 um
Cw_bin2 bin2 VSS 5f $ wire estimate, 50 um
Cw_bin1 bin1 VSS 5f $ wire estimate, 50 um
Cw_bin0 bin0 VSS 5f $ wire estimate, 50 um
Cw_trim7 trim7 VSS 5f $ wire estimate, 50 um
Cw_trim6 trim6 VSS 5f $ wire estimate, 50 um
Cw_trim5 trim5 VSS 5f $ wire estimate, 50 um
Cw_trim4 trim4 VSS 5f $ wire estimate, 50 um
Cw_trim3 trim3 VSS 5f $ wire estimate, 50 um
Cw_trim2 trim2 VSS 5f $ wire estimate, 50 um
Cw_trim1 trim1 VSS 5f $ wire estimate, 50 um
Cw_trim0 trim0 VSS 5f $ wire estimate, 50 um
Cw_icp2 icp2 VSS 5f $ wire estimate, 50 um
Cw_icp1 icp1 VSS 5f $ wire estimate, 50 um
Cw_icp0 icp0 VSS 5f $ wire estimate, 50 um
Cw_ofs6 ofs6 VSS 5f $ wire estimate, 50 um
Cw_ofs5 ofs5 VSS 5f $ wire estimate, 50 um
Cw_ofs4 ofs4 VSS 5f $ wire estimate, 50 um
Cw_ofs3 ofs3 VSS 5f $ wire estimate, 50 um
Cw_ofs2 ofs2 VSS 5f $ wire estimate, 50 um
Cw_ofs1 ofs1 VSS 5f $ wire estimate, 50 um
Cw_ofs0 ofs0 VSS 5f $ wire estimate, 50 um
Cw_hold hold VSS 5f $ wire estimate, 50 um
Cw_band3 band3 VSS 5f $ wire estimate, 50 um
Cw_band2 band2 VSS 5f $ wire estimate, 50 um
Cw_band1 band1 VSS 5f $ wire estimate, 50 um
Cw_band0 band0 VSS 5f $ wire estimate, 50 um
Cw_mod4 mod4 VSS 5f $ wire estimate, 50 um
Cw_mod3 mod3 VSS 5f $ wire estimate, 50 um
Cw_mod2 mod2 VSS 5f $ wire estimate, 50 um
Cw_mod1 mod1 VSS 5f $ wire estimate, 50 um
Cw_mod0 mod0 VSS 5f $ wire estimate, 50 um
Cw_sel5 sel5 VSS 5f $ wire estimate, 50 um
Cw_sel4 sel4 VSS 5f $ wire estimate, 50 um
Cw_sel3 sel3 VSS 5f $ wire estimate, 50 um
Cw_sel2 sel2 VSS 5f $ wire estimate, 50 um
Cw_sel1 sel1 VSS 5f $ wire estimate, 50 um
Cw_sel0 sel0 VSS 5f $ wire estimate, 50 um
Cw_cclk cclk VSS 5f $ wire estimate, 50 um
.ends ge_pll
