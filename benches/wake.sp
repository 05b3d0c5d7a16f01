zinmnc wake-up from power-down
* Bias, array, loads and clock generator at code 1086, with everything else that hangs on VBN.
* PD falls 0.1 ns before a CLK rising edge.

.include ../spice/bias.sp
.include ../spice/dac_cell.sp
.include ../spice/dac_driver.sp
.include ../spice/dac_array.sp
.include ../spice/dac_load.sp
.include ../spice/clk_gen.sp
.include ../spice/corr_dac.sp
.include ../spice/vi_conv.sp
.include ../spice/ring_osc.sp

.param vdd=1.8 vddd=1.8

* supplies and reference
vdda vdda 0 {vdd}
vdrv vdddrv 0 {vdd}
vdig vddd 0 {vddd}
iref vdda irefs 50u
rref irefs iref 1k

* 200 MHz clock, rising edges at 0.5 ns + k 5 ns
vclk clk_s 0 pulse(0 {vdd} 0.47n 60p 60p 2.44n 5n)
rclk clk_s clk 100

* PD released at 10.4 ns
vpd pd_s 0 pwl(0 {vdd} 10.37n {vdd} 10.43n 0)
rpd pd_s pd 100

* code 1086 through kit buffers
vhi hi_s 0 {vddd}
rhi hi_s hi 100
vlo lo_s 0 0
rlo lo_s lo 100
xbhi hi 0 0 vddd vddd c1 sky130_fd_sc_hd__buf_2
xblo lo 0 0 vddd vddd c0 sky130_fd_sc_hd__buf_2

xclk clk pd ph0 ph1 ph2 ph3 ph4 clk40 clko pds pdsb fc vdddrv 0 clk_gen
xbias iref vbn vbnc vh pds pdsb fc vdda vdddrv 0 bias
xarray outp outn c0 c0 c1 c0 c1 c0 c1 c0 c1 c0 c1 c0
+ c1 c1 c1 c1 c1 c1 c1 c1 c1 c1 c1 c1 c1 c1 c1 c1
+ ph0 ph1 vbn vbnc vh vdddrv 0 dac_array
xload outp outn vdda 0 dac_load

* ADC and correction DAC off (MNC_EN low)
* Their gates on VBN stay there in power-down, so they load the line as they do with the ADC
* running. Running, the correction DAC's cascodes add about 3% to the VBNC load.
xadcpd hi pds 0 0 vdddrv vdddrv adc_pd sky130_fd_sc_hd__or2_1
xcorr outp outn c0 c0 c0 c0 c0 c0 ph0 vbn vbnc vh adc_pd vdddrv 0 corr_dac
xvi outp outn ra rb vbn adc_pd vdda 0 vi_conv
xra ra pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 pa9 pa10 pa11 pa12 pa13 pa14 na0 na1 na2 na3 na4 na5 na6 na7 na8 na9 na10 na11 na12 na13 na14 0 ring_osc
xrb rb pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 pb13 pb14 nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 nb9 nb10 nb11 nb12 nb13 nb14 0 ring_osc

* loads of the unused clock outputs, about one kit input each
cph2 ph2 0 5f
cph3 ph3 0 5f
cph4 ph4 0 5f
cclk40 clk40 0 20f
cclko clko 0 50f

.save v(outp) v(outn) v(vdda)

* Thirty periods after release. The output settles in about 0.43 us at tt, and the last five
* periods give the final level and show that it holds.
.control
set num_threads=1
option klu
tran 50p 760.4n 0 200p
wrdata wake.txt v(outp) v(outn) v(vdda)
rusage totiter trantime tranpoints
quit
.endc

.end
