zinmnc correction DAC linearity, clocked by the whole clock generator
* The reference for corr_dnl: the same circuit and codes with PH0 from the clock generator as the
* macro runs it. scripts/corr_dnl.py reads corr.txt.

.include ../spice/clk_gen.sp
.include ../spice/bias.sp
.include ../spice/corr_dac.sp
.include ../spice/dac_load.sp
.include $ROOT/benches/corr_codes.inc

.param vdd=1.8 vddd=1.8

* 200 MHz clock through 50 ohm, rising edges at 2.5 ns + k 5 ns
vclk clk_s 0 pulse(0 {vdd} 2.45n 100p 100p 2.4n 5n)
rclk clk_s clk 50

xclk clk pd ph0 ph1 ph2 ph3 ph4 clk40_int lclk pds pdsb fc vdddrv 0 clk_gen
xclk40 clk40_int 0 0 vdddrv vdddrv clk40 sky130_fd_sc_hd__buf_4
xclk40l clk40_int 0 0 vddd vddd lclk40 sky130_fd_sc_hd__buf_2

* about one kit input on each unused clock output
cph1 ph1 0 5f
cph2 ph2 0 5f
cph3 ph3 0 5f
cph4 ph4 0 5f
cclk40 clk40 0 50f
clclk lclk 0 5f
clclk40 lclk40 0 5f

* Start from a running macro with PD long released, the phase ring empty and the fast-charge
* count stopped at eight, as the tone benches do.
.ic v(xclk.sync1)=0 v(xclk.xsync1.sa)={vdd}
+ v(xclk.pds_int)=0 v(xclk.xsync2.sa)={vdd}
+ v(xclk.q0)=0 v(xclk.xff0.sa)={vdd} v(xclk.q1)=0 v(xclk.xff1.sa)={vdd}
+ v(xclk.q2)=0 v(xclk.xff2.sa)={vdd} v(xclk.q3)=0 v(xclk.xff3.sa)={vdd}
+ v(xclk.q4)=0 v(xclk.xff4.sa)={vdd}
+ v(xclk.q3c)={vdd} v(xclk.xc3.xff.sa)=0 v(xclk.xc3.xff.mb)=0 v(xclk.xc3.xff.ma)={vdd}

* The correction LSB is 0.2 mV across the loads, so this bench runs tighter than the macro's
* sign-off options, as the reference for corr_dnl (design notes).
.control
set num_threads=1
option klu reltol=1e-5 chgtol=1e-16
save v(outp) v(outn) v(ph0) i(vmp) i(vmn)
tran 20p 460n 0 20p
set wr_singlescale
set wr_vecnames
wrdata corr.txt v(outp) v(outn) v(ph0) i(vmp) i(vmn)
rusage totiter trantime tranpoints
quit
.endc

.end
