* coherent 17/128 fs tone into the whole circuit, shared by whole and tone_off
.include ../spice/clk_gen.sp
.include ../spice/bias.sp
.include ../spice/dac_cell.sp
.include ../spice/dac_driver.sp
.include ../spice/dac_array.sp
.include ../spice/dac_load.sp
.include ../spice/corr_dac.sp
.include ../spice/vi_conv.sp
.include ../spice/ring_osc.sp
.include ../spice/ring_sampler.sp
.include logic.sp
* Each deck includes its own top, whole the product's and tone_off one without the stopped ADC.

* supplies
vdda vdda 0 {vdd}
vdrv vdddrv 0 {vdd}
vddd vddd 0 {vddd}

* reference current, a source of 10 Mohm output resistance
iref vdda iref {iref_ua*1u}
rref vdda iref 10meg

* 200 MHz clock through 50 ohm with a clock buffer's 150 ps edges
vclk clk_src 0 pulse(0 {vdd} 2.5n 150p 150p 2.35n 5n)
rclk clk_src clk 50

* mode pins
vrst rst_src 0 pwl(0 0 60n 0 60.1n {vddd})
rrst rst_src rst_n 1k
vpd pd_src 0 0
rpd pd_src pd 1k
vdem dem_src 0 {dem_en*vddd}
rdem dem_src dem_en 1k
vmnc mnc_src 0 {mnc_en*vddd}
rmnc mnc_src mnc_en 1k
vcal cal_src 0 0
rcal cal_src cal_en 1k
vadapt adapt_src 0 0
radapt adapt_src adapt_en 1k

* The data pins stay low: the tone comes from the data source in the logic's bench wrapper,
* clocked by CLK40 as a system's source would be.
rd0 d0 0 1k
rd1 d1 0 1k
rd2 d2 0 1k
rd3 d3 0 1k
rd4 d4 0 1k
rd5 d5 0 1k
rd6 d6 0 1k
rd7 d7 0 1k
rd8 d8 0 1k
rd9 d9 0 1k

* the macro and its logic
xdut vdda vdddrv vddd 0 outp outn iref clk pd clk40
+ lclk lclk40
+ lqa0 lqa1 lqa2 lqa3 lqa4 lqa5 lqa6 lqa7 lqa8 lqa9 lqa10 lqa11 lqa12 lqa13 lqa14
+ lqb0 lqb1 lqb2 lqb3 lqb4 lqb5 lqb6 lqb7 lqb8 lqb9 lqb10 lqb11 lqb12 lqb13 lqb14
+ lc0 lc1 lc2 lc3 lc4 lc5 lc6 lc7 lc8 lc9 lc10 lc11 lc12 lc13 lc14
+ lc15 lc16 lc17 lc18 lc19 lc20 lc21 lc22 lc23 lc24 lc25 lc26 lc27
+ lx0 lx1 lx2 lx3 lx4 lx5 ladc_off zinmnc
xlogic lclk lclk40 rst_n pd dem_en mnc_en cal_en adapt_en
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
+ lqa0 lqa1 lqa2 lqa3 lqa4 lqa5 lqa6 lqa7 lqa8 lqa9 lqa10 lqa11 lqa12 lqa13 lqa14
+ lqb0 lqb1 lqb2 lqb3 lqb4 lqb5 lqb6 lqb7 lqb8 lqb9 lqb10 lqb11 lqb12 lqb13 lqb14
+ lc0 lc1 lc2 lc3 lc4 lc5 lc6 lc7 lc8 lc9 lc10 lc11 lc12 lc13 lc14
+ lc15 lc16 lc17 lc18 lc19 lc20 lc21 lc22 lc23 lc24 lc25 lc26 lc27
+ lx0 lx1 lx2 lx3 lx4 lx5 ladc_off logic
* Start from a running macro with PD long released, the phase ring empty as after PD, and
* the fast-charge count stopped at eight. The flops are bistable, so a .nodeset did not hold
* them and the run could begin with a whole wake-up. .ic clamps each flop's output and slave
* node for the operating point only.
.ic v(xdut.xclk.sync1)=0 v(xdut.xclk.xsync1.sa)={vdd}
+ v(xdut.xclk.pds_int)=0 v(xdut.xclk.xsync2.sa)={vdd}
+ v(xdut.xclk.q0)=0 v(xdut.xclk.xff0.sa)={vdd} v(xdut.xclk.q1)=0 v(xdut.xclk.xff1.sa)={vdd}
+ v(xdut.xclk.q2)=0 v(xdut.xclk.xff2.sa)={vdd} v(xdut.xclk.q3)=0 v(xdut.xclk.xff3.sa)={vdd}
+ v(xdut.xclk.q4)=0 v(xdut.xclk.xff4.sa)={vdd}
+ v(xdut.xclk.q3c)={vdd} v(xdut.xclk.xc3.xff.sa)=0 v(xdut.xclk.xc3.xff.mb)=0 v(xdut.xclk.xc3.xff.ma)={vdd}
* The logic's outputs start low in the operating point, so the ADC and the correction DAC
* would be powered up there and power down in the first nanoseconds, which pulled VBN 3 mV down
* for 100 ns. With MNC_EN low, adc_pd is held high for the operating point.
.ic v(xdut.adc_pd)={(1-mnc_en)*vdd}
* Every driver's latch A resolved the same way, again for the operating point only. Left free,
* the operating point put them all at their metastable point, where the crowbar current held VH
* at 1.05 V, and recovering from it kicked VBNC 30 mV up in the first 100 ns.
.ic v(xdut.xarray.ga2n0)=0 v(xdut.xarray.ga2n1)=0 v(xdut.xarray.ga2n2)=0 v(xdut.xarray.ga2n3)=0 v(xdut.xarray.ga2n4)=0 v(xdut.xarray.ga2n5)=0 v(xdut.xarray.ga2n6)=0
+ v(xdut.xarray.ga2n7)=0 v(xdut.xarray.ga2n8)=0 v(xdut.xarray.ga2n9)=0 v(xdut.xarray.ga2n10)=0 v(xdut.xarray.ga2n11)=0 v(xdut.xarray.ga2n12)=0 v(xdut.xarray.ga2n13)=0
+ v(xdut.xarray.ga2n14)=0 v(xdut.xarray.ga2n15)=0 v(xdut.xarray.ga2n16)=0 v(xdut.xarray.ga2n17)=0 v(xdut.xarray.ga2n18)=0 v(xdut.xarray.ga2n19)=0 v(xdut.xarray.ga2n20)=0
+ v(xdut.xarray.ga2n21)=0 v(xdut.xarray.ga2n22)=0 v(xdut.xarray.ga2n23)=0 v(xdut.xarray.ga2n24)=0 v(xdut.xarray.ga2n25)=0 v(xdut.xarray.ga2n26)=0 v(xdut.xarray.ga2n27)=0

.model logic_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/zinmnc_cosim_tone.vvp"] delay=100p

* next stage: the transmit filter's input, 0.5 pF a side
cloadp outp 0 0.5p
cloadn outn 0 0.5p
cclk40 clk40 0 50f

* A single run: 750 ns to settle, then exactly 128 periods. The benches' segment runner
* replaces the stop time with each segment's own. The 0.5 ns step cap only sets the longest step.
.tran 0.5n 3.95u
