* ============================================================================
* ge_behavioural.spice: behavioural stand-ins for closing the loop first
* ============================================================================
* Development only: the loop bench swaps these in by name (make loop-behavioural).
* Same names and ports as the cells in ip/, so one block at a time can be
* replaced by its transistors. Never used by a signoff row. The oscillator,
* buffer, divider and monitor stand-ins are the settling run's (benches/loop.py).

* ---------------------------------------------------------------- bias
.subckt ge_bias VDD VSS pd psel1 psel0 ib_dtc ib_cp ib_vco ib_buf ib_dcm vpre
I1 VDD ib_dtc 10u
I2 VDD ib_cp 10u
I3 VDD ib_vco 10u
I4 VDD ib_buf 10u
R4 ib_buf VSS 60k
I5 VDD ib_dcm 10u
R5 ib_dcm VSS 60k
Bpre vpre VSS V = 0.65 + 0.2*u(v(psel0)-0.9) + 0.4*u(v(psel1)-0.9)
.ends ge_bias

* ---------------------------------------------------------------- DTC
* delay of the rising crossing = (code/128 - 1/2) * fs, code latched near the trough
.subckt ge_dtc VDD VSS xin ib rst rng th6 th5 th4 th3 th2 th1 th0 bin3 bin2 bin1 bin0
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 ref_dtc amp=0.4 fs=1.0e-9
Rib ib VSS 60k
Bcode code VSS V = 16*(u(v(th0)-0.9)+u(v(th1)-0.9)+u(v(th2)-0.9)+u(v(th3)-0.9)
+ +u(v(th4)-0.9)+u(v(th5)-0.9)+u(v(th6)-0.9))
+ +8*u(v(bin3)-0.9)+4*u(v(bin2)-0.9)+2*u(v(bin1)-0.9)+u(v(bin0)-0.9)
Bstrobe strobe VSS V = v(xin) < -0.7*amp ? 1.8 : 0
Shold code held strobe VSS sample
Chold held VSS 0.1p
Bth vth VSS V = amp*sin(2*3.14159265*50e6*(v(held)/128 - 0.5)*fs)
Bout ref_dtc VSS V = 0.9*(1 + tanh((v(xin) - v(vth))/0.002))
.model sample sw vt=0.9 vh=0.05 ron=50 roff=1e12
.ends ge_dtc

* ---------------------------------------------------------------- PFD
.subckt ge_pfd VDD VSS ref div up upb dn dnb sign
Ain [ref div] [refd divd] tobits
Aone [VDD] [one] tobits
Aup one refd nul rst upd upbd edge
Adn one divd nul rst dnd dnbd edge
Arst [upd dnd] rst resetgate
Anul [VSS] [nul] tobits
Aref refd refb invert
Adiv divd divb invert
Asample divb refd nul nul early earlyb edge
Asign early refb nul nul signd signbd edge
Aout [upd upbd dnd dnbd signd] [up upb dn dnb sign] toanalog
.model tobits adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p
.model edge d_dff clk_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p
.model resetgate d_and rise_delay=150p fall_delay=20p
.model invert d_inverter rise_delay=1p fall_delay=1p
.model toanalog dac_bridge out_low=0 out_high=1.8 t_rise=30p t_fall=30p
.ends ge_pfd

* ---------------------------------------------------------------- charge pump
.subckt ge_cp VDD VSS up upb dn dnb ib icp2 icp1 icp0 ofs6 ofs5 ofs4 ofs3 ofs2 ofs1 ofs0
+ hold vpre vctrl
Rib ib VSS 60k
Bcp VSS vctrl I = 10u*(1 + u(v(icp0)-0.9) + 2*u(v(icp1)-0.9))
+ * (v(up)/1.8 - v(dn)/1.8) * (1 - u(v(hold)-0.9))
Shold vctrl vpre hold VSS sample
.model sample sw vt=0.9 vh=0.05 ron=1k roff=1e12
.ends ge_cp

* ---------------------------------------------------------------- filter
.subckt ge_lpf vctrl VSS
R1 vctrl x 33.5k
C1 x VSS 17.7p
C2 vctrl VSS 1.37p
.ends ge_lpf
