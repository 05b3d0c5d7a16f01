zinmnc main array dynamic error over the RZ period, DEM off
* Bias, clock generator, the whole array, the powered-down correction DAC and the loads, with
* the element bits of a 17/128 fs tone from the DEM-off map fed through the logic boundary's
* kit buffers and launched after CLK40 falls, as the logic does.

.include ../spice/bias.sp
.include ../spice/dac_cell.sp
.include ../spice/dac_driver.sp
.include ../spice/dac_array.sp
.include ../spice/dac_load.sp
.include ../spice/corr_dac.sp
.include ../spice/clk_gen.sp
.include $ROOT/benches/rz_bits.inc

.param vdd=1.8 vddd=1.8

* supplies and reference
vdda vdda 0 {vdd}
vdrv vdddrv 0 {vdd}
vdig vddd 0 {vddd}
iref vdda iref 50u
rref vdda iref 10meg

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
vadc adc_s 0 {vdd}
radc adc_s adc_pd 1k

* element bits through the logic boundary's kit buffers
rbit0 bit0_s bit0 100
rbit1 bit1_s bit1 100
rbit2 bit2_s bit2 100
rbit3 bit3_s bit3 100
rbit4 bit4_s bit4 100
rbit5 bit5_s bit5 100
rbit6 bit6_s bit6 100
rbit7 bit7_s bit7 100
rbit8 bit8_s bit8 100
rbit9 bit9_s bit9 100
rbit10 bit10_s bit10 100
rbit11 bit11_s bit11 100
rbit12 bit12_s bit12 100
rbit13 bit13_s bit13 100
rbit14 bit14_s bit14 100
rbit15 bit15_s bit15 100
rbit16 bit16_s bit16 100
rbit17 bit17_s bit17 100
rbit18 bit18_s bit18 100
rbit19 bit19_s bit19 100
rbit20 bit20_s bit20 100
rbit21 bit21_s bit21 100
rbit22 bit22_s bit22 100
rbit23 bit23_s bit23 100
rbit24 bit24_s bit24 100
rbit25 bit25_s bit25 100
rbit26 bit26_s bit26 100
rbit27 bit27_s bit27 100
xbuf0 bit0 0 0 vddd vddd c0 sky130_fd_sc_hd__buf_1
xbuf1 bit1 0 0 vddd vddd c1 sky130_fd_sc_hd__buf_1
xbuf2 bit2 0 0 vddd vddd c2 sky130_fd_sc_hd__buf_1
xbuf3 bit3 0 0 vddd vddd c3 sky130_fd_sc_hd__buf_1
xbuf4 bit4 0 0 vddd vddd c4 sky130_fd_sc_hd__buf_1
xbuf5 bit5 0 0 vddd vddd c5 sky130_fd_sc_hd__buf_1
xbuf6 bit6 0 0 vddd vddd c6 sky130_fd_sc_hd__buf_1
xbuf7 bit7 0 0 vddd vddd c7 sky130_fd_sc_hd__buf_1
xbuf8 bit8 0 0 vddd vddd c8 sky130_fd_sc_hd__buf_1
xbuf9 bit9 0 0 vddd vddd c9 sky130_fd_sc_hd__buf_1
xbuf10 bit10 0 0 vddd vddd c10 sky130_fd_sc_hd__buf_1
xbuf11 bit11 0 0 vddd vddd c11 sky130_fd_sc_hd__buf_1
xbuf12 bit12 0 0 vddd vddd c12 sky130_fd_sc_hd__buf_1
xbuf13 bit13 0 0 vddd vddd c13 sky130_fd_sc_hd__buf_1
xbuf14 bit14 0 0 vddd vddd c14 sky130_fd_sc_hd__buf_1
xbuf15 bit15 0 0 vddd vddd c15 sky130_fd_sc_hd__buf_1
xbuf16 bit16 0 0 vddd vddd c16 sky130_fd_sc_hd__buf_1
xbuf17 bit17 0 0 vddd vddd c17 sky130_fd_sc_hd__buf_1
xbuf18 bit18 0 0 vddd vddd c18 sky130_fd_sc_hd__buf_1
xbuf19 bit19 0 0 vddd vddd c19 sky130_fd_sc_hd__buf_1
xbuf20 bit20 0 0 vddd vddd c20 sky130_fd_sc_hd__buf_1
xbuf21 bit21 0 0 vddd vddd c21 sky130_fd_sc_hd__buf_1
xbuf22 bit22 0 0 vddd vddd c22 sky130_fd_sc_hd__buf_1
xbuf23 bit23 0 0 vddd vddd c23 sky130_fd_sc_hd__buf_1
xbuf24 bit24 0 0 vddd vddd c24 sky130_fd_sc_hd__buf_1
xbuf25 bit25 0 0 vddd vddd c25 sky130_fd_sc_hd__buf_1
xbuf26 bit26 0 0 vddd vddd c26 sky130_fd_sc_hd__buf_1
xbuf27 bit27 0 0 vddd vddd c27 sky130_fd_sc_hd__buf_1

* bit wires from the logic edge, as in the top level
cwc0 c0 0 15f
cwc1 c1 0 15f
cwc2 c2 0 15f
cwc3 c3 0 15f
cwc4 c4 0 15f
cwc5 c5 0 15f
cwc6 c6 0 15f
cwc7 c7 0 15f
cwc8 c8 0 15f
cwc9 c9 0 15f
cwc10 c10 0 15f
cwc11 c11 0 15f
cwc12 c12 0 15f
cwc13 c13 0 15f
cwc14 c14 0 15f
cwc15 c15 0 15f
cwc16 c16 0 15f
cwc17 c17 0 15f
cwc18 c18 0 15f
cwc19 c19 0 15f
cwc20 c20 0 15f
cwc21 c21 0 15f
cwc22 c22 0 15f
cwc23 c23 0 15f
cwc24 c24 0 15f
cwc25 c25 0 15f
cwc26 c26 0 15f
cwc27 c27 0 15f

xclk clk pd ph0 ph1 ph2 ph3 ph4 clk40_int clko pdsx pdsbx fcx vdddrv 0 clk_gen
xclk40 clk40_int 0 0 vdddrv vdddrv clk40 sky130_fd_sc_hd__buf_4
xclk40l clk40_int 0 0 vddd vddd lclk40 sky130_fd_sc_hd__buf_2
xbias iref vbn vbnc vh pds pdsb fc vdda vdddrv 0 bias
xarray outp outn
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27
+ ph0 ph1 vbn vbnc vh vdddrv 0 dac_array
xcorr outp outn 0 0 0 0 0 0 ph0 vbn vbnc vh adc_pd vdddrv 0 corr_dac
xload outp outn vdda 0 dac_load

* next stage and top-level wires
* The transmit filter's input is 0.5 pF a side, and the powered-down V/I adds a few gates.
cloadp outp 0 0.5p
cloadn outn 0 0.5p
cwoutp outp 0 120f
cwoutn outn 0 120f
cwvbn vbn 0 100f
cwvbnc vbnc 0 100f
cwvh vh 0 50f
cclk40 clk40 0 50f
clclk40 lclk40 0 30f
cph2 ph2 0 5f
cph3 ph3 0 5f
cph4 ph4 0 5f
cclko clko 0 50f
cpdsx pdsx 0 30f
cpdsbx pdsbx 0 30f
cfcx fcx 0 20f

.save v(outp) v(outn) v(ph0) v(ph1) v(vh) v(vbn) v(vbnc)
+ v(xarray.ph0b) v(xarray.ph1a) v(xarray.evb)
+ v(xarray.ga1p0) v(xarray.ga1n0) v(xarray.ga2p0) v(xarray.ga2n0)
+ v(xarray.gb1p0) v(xarray.gb1n0) v(xarray.gb2p0) v(xarray.gb2n0)
+ v(xarray.ga1p12) v(xarray.ga1n12) v(xarray.ga2p12) v(xarray.ga2n12)
+ v(xarray.gb1p12) v(xarray.gb1n12) v(xarray.gb2p12) v(xarray.gb2n12)
+ v(xarray.d0a1) v(xarray.d0a2) v(xarray.d0b1) v(xarray.d0b2)
+ v(xarray.d12a1) v(xarray.d12a2) v(xarray.d12b1) v(xarray.d12b2)
+ v(xarray.d10a1) v(xarray.d10a2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50p 1152n 0 0.5n
wrdata rz.txt v(outp) v(outn) v(ph0)
wrdata rz_nodes.txt v(vh) v(vbn) v(vbnc) v(xarray.ph0b) v(xarray.ph1a) v(xarray.evb)
+ v(xarray.ga1p0) v(xarray.ga1n0) v(xarray.ga2p0) v(xarray.ga2n0)
+ v(xarray.gb1p0) v(xarray.gb1n0) v(xarray.gb2p0) v(xarray.gb2n0)
+ v(xarray.ga1p12) v(xarray.ga1n12) v(xarray.ga2p12) v(xarray.ga2n12)
+ v(xarray.gb1p12) v(xarray.gb1n12) v(xarray.gb2p12) v(xarray.gb2n12)
+ v(xarray.d0a1) v(xarray.d0a2) v(xarray.d0b1) v(xarray.d0b2)
+ v(xarray.d12a1) v(xarray.d12a2) v(xarray.d12b1) v(xarray.d12b2)
+ v(xarray.d10a1) v(xarray.d10a2) v(ph1)
rusage totiter trantime
quit
.endc

.end
