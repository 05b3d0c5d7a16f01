zinmnc whole circuit in power-down, supply current of the analog and driver supplies
.param vdd=1.8 vddd=1.8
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
.include ../spice/zinmnc.sp

* supplies
vdda vdda 0 {vdd}
vdrv vdddrv 0 {vdd}
vddd vddd 0 {vddd}

* IREF fed from VDDA through 10 kohm, so that an IREF path left open in PD shows as current
rref vdda iref 10k

* the clock keeps running in PD
vclk clk_src 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
rclk clk_src clk 50

* PD asserted after the clocks have forced every latch
vpd pd_src 0 pwl(0 0 40n 0 40.1n {vdd})
rpd pd_src pd 1k

* logic outputs as the logic holds them in PD
vadcoff adcoff_src 0 {vddd}
radcoff adcoff_src ladc_off 1k
vbits bits_src 0 0
rbits0 bits_src lc0 1k
rbits1 bits_src lc1 1k
rbits2 bits_src lc2 1k
rbits3 bits_src lc3 1k
rbits4 bits_src lc4 1k
rbits5 bits_src lc5 1k
rbits6 bits_src lc6 1k
rbits7 bits_src lc7 1k
rbits8 bits_src lc8 1k
rbits9 bits_src lc9 1k
rbits10 bits_src lc10 1k
rbits11 bits_src lc11 1k
rbits12 bits_src lc12 1k
rbits13 bits_src lc13 1k
rbits14 bits_src lc14 1k
rbits15 bits_src lc15 1k
rbits16 bits_src lc16 1k
rbits17 bits_src lc17 1k
rbits18 bits_src lc18 1k
rbits19 bits_src lc19 1k
rbits20 bits_src lc20 1k
rbits21 bits_src lc21 1k
rbits22 bits_src lc22 1k
rbits23 bits_src lc23 1k
rbits24 bits_src lc24 1k
rbits25 bits_src lc25 1k
rbits26 bits_src lc26 1k
rbits27 bits_src lc27 1k
rbitsx0 bits_src lx0 1k
rbitsx1 bits_src lx1 1k
rbitsx2 bits_src lx2 1k
rbitsx3 bits_src lx3 1k
rbitsx4 bits_src lx4 1k
rbitsx5 bits_src lx5 1k

xdut vdda vdddrv vddd 0 outp outn iref clk pd clk40
+ lclk lclk40
+ lqa0 lqa1 lqa2 lqa3 lqa4 lqa5 lqa6 lqa7 lqa8 lqa9 lqa10 lqa11 lqa12 lqa13 lqa14
+ lqb0 lqb1 lqb2 lqb3 lqb4 lqb5 lqb6 lqb7 lqb8 lqb9 lqb10 lqb11 lqb12 lqb13 lqb14
+ lc0 lc1 lc2 lc3 lc4 lc5 lc6 lc7 lc8 lc9 lc10 lc11 lc12 lc13 lc14
+ lc15 lc16 lc17 lc18 lc19 lc20 lc21 lc22 lc23 lc24 lc25 lc26 lc27
+ lx0 lx1 lx2 lx3 lx4 lx5 ladc_off zinmnc

* logic input loads
clclk lclk 0 5f
clclk40 lclk40 0 5f
cloadp outp 0 0.5p
cloadn outn 0 0.5p
cclk40 clk40 0 50f

.tran 0.5n 600n

.control
set num_threads=1
save i(vdda) i(vdrv)
run
set wr_singlescale
set wr_vecnames
wrdata supply.txt i(vdda) i(vdrv)
rusage totiter trantime
quit
.endc
.end
