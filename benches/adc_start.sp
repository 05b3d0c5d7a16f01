zinmnc ADC start-up from power-down
* V/I, rings and samplers with the bias and clock generator. PD falls 0.1 ns before a CLK rising edge.

.include ../spice/clk_gen.sp
.include ../spice/bias.sp
.include ../spice/vi_conv.sp
.include ../spice/ring_osc.sp
.include ../spice/ring_sampler.sp

.param vdd=1.8 vddd=1.8

* supplies and reference
vdda vdda 0 {vdd}
vdrv vdddrv 0 {vdd}
iref vdda iref 50u
rref vdda iref 10meg

* 200 MHz clock, rising edges at 0.5 ns + k 5 ns
vclk clk_src 0 pulse(0 {vdd} 0.47n 60p 60p 2.44n 5n)
rclk clk_src clk 100

* PD released at 10.4 ns
vpd pd_src 0 pwl(0 {vdd} 10.37n {vdd} 10.43n 0)
rpd pd_src pd 100

* DAC outputs near mid-scale through their 500 ohm loads
vinp inp_src 0 1.60
vinn inn_src 0 1.44
rinp inp_src inp 500
rinn inn_src inn 500

xclk clk pd ph0 ph1 ph2 ph3 ph4 clk40 clko pds pdsb fc vdddrv 0 clk_gen
xbias iref vbn vbnc vh pds pdsb fc vdda vdddrv 0 bias
xvi inp inn ra rb vbn pds vdda 0 vi_conv
xra ra pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 pa9 pa10 pa11 pa12 pa13 pa14 na0 na1 na2 na3 na4 na5 na6 na7 na8 na9 na10 na11 na12 na13 na14 0 ring_osc
xrb rb pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 pb13 pb14 nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 nb9 nb10 nb11 nb12 nb13 nb14 0 ring_osc
xsa clko pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 pa9 pa10 pa11 pa12 pa13 pa14 na0 na1 na2 na3 na4 na5 na6 na7 na8 na9 na10 na11 na12 na13 na14 qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10 qa11 qa12 qa13 qa14 vdddrv 0 ring_sampler
xsb clko pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 pb13 pb14 nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 nb9 nb10 nb11 nb12 nb13 nb14 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 vdddrv 0 ring_sampler

* estimated loads
* The array's gates hang on the bias lines (4600 source units of about 10 fF and as many
* cascodes of 1.5 fF), and so do the correction DAC's (504 sources of 0.42/8 and 126 cascode
* units). The unused clock outputs see about one kit input each.
cvbn vbn 0 56p
cvbnc vbnc 0 7.2p
cvh vh 0 2p
cph0 ph0 0 5f
cph1 ph1 0 5f
cph2 ph2 0 5f
cph3 ph3 0 5f
cph4 ph4 0 5f
cclk40 clk40 0 20f

.save v(pa0) v(na0) v(pb0) v(nb0)

.control
set num_threads=1
option klu
tran 50p 610n
set wr_singlescale
set wr_vecnames
wrdata rings.txt v(pa0) v(na0) v(pb0) v(nb0)
rusage totiter trantime
quit
.endc
.end
