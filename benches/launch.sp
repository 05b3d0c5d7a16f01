zinmnc element bit launch against latch A
* Bias, clock generator and the whole array with elements 0, 6, 8 and 12 (weights 1, 8, 16
* and 64) driven by a pseudo-random pattern whose launch is swept around both edges of PH1.
* The other elements hold a mid code, so PH1 sees its full fan-out.

.include ../spice/bias.sp
.include ../spice/dac_cell.sp
.include ../spice/dac_driver.sp
.include ../spice/dac_array.sp
.include ../spice/dac_load.sp
.include ../spice/clk_gen.sp
.include $ROOT/benches/launch_bits.inc

.param vdd=1.8 vddd=1.8

* supplies and reference
vdda vdda 0 {vdd}
vdrv vdddrv 0 {vdd}
vdig vddd 0 {vddd}
iref vdda irefs 50u
rref irefs iref 1k

* 200 MHz clock through 50 ohm with a clock buffer's edges
vclk clk_s 0 pulse(0 {vdd} 2.5n 150p 150p 2.35n 5n)
rclk clk_s clk 50

* The clock generator leaves PD at 10.1 ns, so its phases start at a known CLK edge. The bias
* is held released, so it starts from its operating point.
vpd pd_s 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
rpd pd_s pd 1k
vpds pds_s 0 0
rpds pds_s pds 1k
vpdsb pdsb_s 0 {vdd}
rpdsb pdsb_s pdsb 1k
vfc fc_s 0 0
rfc fc_s fc 1k

* swept bits through the logic boundary's kit buffers
rbit0 bit0_s bit0 100
rbit6 bit6_s bit6 100
rbit8 bit8_s bit8 100
rbit12 bit12_s bit12 100
xbit0 bit0 0 0 vddd vddd c0 sky130_fd_sc_hd__buf_1
xbit6 bit6 0 0 vddd vddd c6 sky130_fd_sc_hd__buf_1
xbit8 bit8 0 0 vddd vddd c8 sky130_fd_sc_hd__buf_1
xbit12 bit12 0 0 vddd vddd c12 sky130_fd_sc_hd__buf_1
cwc0 c0 0 15f
cwc6 c6 0 15f
cwc8 c8 0 15f
cwc12 c12 0 15f

* the other elements at a mid code
vhi hi_s 0 {vddd}
rhi hi_s hi 100
vlo lo_s 0 0
rlo lo_s lo 100
xbhi hi 0 0 vddd vddd ch sky130_fd_sc_hd__buf_2
xblo lo 0 0 vddd vddd cl sky130_fd_sc_hd__buf_2

xclk clk pd ph0 ph1 ph2 ph3 ph4 clk40 clko pdsx pdsbx fcx vdddrv 0 clk_gen
xbias iref vbn vbnc vh pds pdsb fc vdda vdddrv 0 bias
xarray outp outn c0 ch cl ch cl ch c6 cl c8 ch cl ch
+ c12 ch cl ch cl ch cl ch cl ch cl ch cl ch cl ch
+ ph0 ph1 vbn vbnc vh vdddrv 0 dac_array
xload outp outn vdda 0 dac_load

* loads of the unused clock outputs, about one kit input each
cph2 ph2 0 5f
cph3 ph3 0 5f
cph4 ph4 0 5f
cclk40 clk40 0 50f
cclko clko 0 50f
cpdsx pdsx 0 30f
cpdsbx pdsbx 0 30f
cfcx fcx 0 20f

.save v(clk40) v(c0) v(c6) v(c8) v(c12)
+ v(xarray.ga1p0) v(xarray.ga2n0) v(xarray.gb1p0) v(xarray.gb2n0)
+ v(xarray.ga1p6) v(xarray.ga2n6) v(xarray.gb1p6) v(xarray.gb2n6)
+ v(xarray.ga1p8) v(xarray.ga2n8) v(xarray.gb1p8) v(xarray.gb2n8)
+ v(xarray.ga1p12) v(xarray.ga2n12) v(xarray.gb1p12) v(xarray.gb2n12)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50p 1.45u 0 0.5n
wrdata launch.txt v(clk40) v(c0) v(c6) v(c8) v(c12)
+ v(xarray.ga1p0) v(xarray.ga2n0) v(xarray.gb1p0) v(xarray.gb2n0)
+ v(xarray.ga1p6) v(xarray.ga2n6) v(xarray.gb1p6) v(xarray.gb2n6)
+ v(xarray.ga1p8) v(xarray.ga2n8) v(xarray.gb1p8) v(xarray.gb2n8)
+ v(xarray.ga1p12) v(xarray.ga2n12) v(xarray.gb1p12) v(xarray.gb2n12)
rusage totiter trantime
quit
.endc

.end
