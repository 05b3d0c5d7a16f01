zinmnc V/I range with both rings and their samplers as load
* The V/I reads OUTP and OUTN across the real loads while bench current sinks stand in for the
* array, so the input range follows the corner's supply, load resistance and temperature.

.include ../spice/bias.sp
.include ../spice/vi_conv.sp
.include ../spice/ring_osc.sp
.include ../spice/ring_sampler.sp
.include ../spice/dac_load.sp

.param vdd=1.8 vddd=1.8

* supplies
* The V/I has its own VDDA source so that its current can be read alone.
vdda vdda 0 {vdd}
vvi vdda_vi 0 {vdd}
vdrv vdddrv 0 {vdd}

* reference and bias
* 50 uA from a 10 Mohm Norton source, bias awake and fast charge off
iref vdda iref 50u
rref vdda iref 10meg
vpds pds_src 0 0
rpds pds_src pds 1k
vpdsb pdsb_src 0 {vdd}
rpdsb pdsb_src pdsb 1k
vfc fc_src 0 0
rfc fc_src fc 1k
xbias iref vbn vbnc vh pds pdsb fc vdda vdddrv 0 bias

* correction DAC and driver loads on the bias lines
cvbn vbn 0 10p
cvh vh 0 2p

* array currents
* A replica of the array's 4600 source units on the corner's own VBN and VBNC sets the total,
* because the array's current moves with process and temperature, and with it the lowest
* output. Code x from 0 to 1 moves OUTP's share from 5.6% to 94.4% (0.063 to 1.062 mA at
* tt) and OUTN's the other way. x = 0 puts OUTP at its highest level.
vrep vdda drep 0.28
xrepc drep vbnc nrep 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=4600 ad=0.122 as=0.122 pd=1.42 ps=1.42
xreps nrep vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=4600 ad=0.122 as=0.122 pd=1.42 ps=1.42
vcode code 0 0
barrp outp 0 i = i(vrep) * (0.056 + 0.888 * v(code))
barrn outn 0 i = i(vrep) * (0.944 - 0.888 * v(code))
rarrp outp 0 1meg
rarrn outn 0 1meg
xload outp outn vdda 0 dac_load

* output node loads: array drains, correction DAC and the next stage's 0.5 pF
coutp outp 0 1.5p
coutn outn 0 1.5p

* ADC awake
vpd pd_src 0 0
rpd pd_src pd 1k

* sampler clock, 200 MHz
vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
rclk clk_src clk 100

* The zero-volt sources read each ring's supply current.
xvi outp outn ra_vi rb_vi vbn pd vdda_vi 0 vi_conv
vra ra_vi ra 0
vrb rb_vi rb 0
xra ra pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 pa9 pa10 pa11 pa12 pa13 pa14 na0 na1 na2 na3 na4 na5 na6 na7 na8 na9 na10 na11 na12 na13 na14 0 ring_osc
xrb rb pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 pb13 pb14 nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 nb9 nb10 nb11 nb12 nb13 nb14 0 ring_osc
xsa clk pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 pa9 pa10 pa11 pa12 pa13 pa14 na0 na1 na2 na3 na4 na5 na6 na7 na8 na9 na10 na11 na12 na13 na14 qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10 qa11 qa12 qa13 qa14 vdddrv 0 ring_sampler
xsb clk pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 pb13 pb14 nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 nb9 nb10 nb11 nb12 nb13 nb14 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 vdddrv 0 ring_sampler
cqa qa0 0 2f
cqb qb0 0 2f

* single-edge start
* Each transient starts both rings with one edge in place. From the metastable midpoint a ring
* can start with three edges, which take up to 100 ns to merge and would stretch every run.
.ic v(pa0)=0 v(pa1)=0.6 v(pa2)=0 v(pa3)=0.6 v(pa4)=0 v(pa5)=0.6 v(pa6)=0 v(pa7)=0.6
+ v(pa8)=0 v(pa9)=0.6 v(pa10)=0 v(pa11)=0.6 v(pa12)=0 v(pa13)=0.6 v(pa14)=0.6
+ v(na0)=0.6 v(na1)=0 v(na2)=0.6 v(na3)=0 v(na4)=0.6 v(na5)=0 v(na6)=0.6 v(na7)=0
+ v(na8)=0.6 v(na9)=0 v(na10)=0.6 v(na11)=0 v(na12)=0.6 v(na13)=0 v(na14)=0
.ic v(pb0)=0 v(pb1)=0.6 v(pb2)=0 v(pb3)=0.6 v(pb4)=0 v(pb5)=0.6 v(pb6)=0 v(pb7)=0.6
+ v(pb8)=0 v(pb9)=0.6 v(pb10)=0 v(pb11)=0.6 v(pb12)=0 v(pb13)=0.6 v(pb14)=0.6
+ v(nb0)=0.6 v(nb1)=0 v(nb2)=0.6 v(nb3)=0 v(nb4)=0.6 v(nb5)=0 v(nb6)=0.6 v(nb7)=0
+ v(nb8)=0.6 v(nb9)=0 v(nb10)=0.6 v(nb11)=0 v(nb12)=0.6 v(nb13)=0 v(nb14)=0

.control
set num_threads=1
option klu
save v(outp) v(outn) i(vvi) i(vra) i(vrb)
+ @m.xvi.xina.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xvi.xina.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xvi.xinb.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xvi.xinb.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xvi.xta.msky130_fd_pr__nfet_01v8[vds] @m.xvi.xta.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xvi.xtb.msky130_fd_pr__nfet_01v8[vds] @m.xvi.xtb.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xvi.xfa.msky130_fd_pr__pfet_01v8[vds] @m.xvi.xfa.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xvi.xfb.msky130_fd_pr__pfet_01v8[vds] @m.xvi.xfb.msky130_fd_pr__pfet_01v8[vdsat]

* V/I current at mid-scale
alter vcode dc=0.5
op
let vi_current_ma = -i(vvi) * 1e3
print vi_current_ma

* code sweep over the corner's output range
dc vcode 0 1 0.05
if length(v(outp)) ne 21
  echo "vi_range: code sweep stopped early"
  quit 1
end
let vin_low_v = vecmin(v(outp))
let vin_high_v = vecmax(v(outp))
print vin_low_v vin_high_v
let ring_current_min_ua = vecmin(i(vra)) * 1e6
let ring_current_max_ua = vecmax(i(vra)) * 1e6
print ring_current_min_ua ring_current_max_ua
print i(vra) i(vrb)
let margin = vector(6)
let margin[0] = vecmin(@m.xvi.xina.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xvi.xina.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin[1] = vecmin(@m.xvi.xinb.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xvi.xinb.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin[2] = vecmin(@m.xvi.xta.msky130_fd_pr__nfet_01v8[vds] - @m.xvi.xta.msky130_fd_pr__nfet_01v8[vdsat])
let margin[3] = vecmin(@m.xvi.xtb.msky130_fd_pr__nfet_01v8[vds] - @m.xvi.xtb.msky130_fd_pr__nfet_01v8[vdsat])
let margin[4] = vecmin(@m.xvi.xfa.msky130_fd_pr__pfet_01v8[vds] - @m.xvi.xfa.msky130_fd_pr__pfet_01v8[vdsat])
let margin[5] = vecmin(@m.xvi.xfb.msky130_fd_pr__pfet_01v8[vds] - @m.xvi.xfb.msky130_fd_pr__pfet_01v8[vdsat])
let least = vecmin(margin)
set least = $&least

* ring frequencies at code 0
* Ring A runs slowest and ring B fastest at code 0, and the V/I is symmetric, so code 1 only
* swaps the two. The cascodes are judged here, with the rings running, because a static ring
* draws a different current from the one it draws while oscillating. Results pass between the
* analyses in shell variables, because each analysis has its own plot.
alter vcode dc=0
save v(pa0) v(na0) v(pb0) v(nb0) v(ra) v(rb)
+ @m.xvi.xca.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xvi.xca.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xvi.xcb.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xvi.xcb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
tran 50p 220n
let window = time gt 70n
let cascode = @m.xvi.xca.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xvi.xca.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let cascode_a = vecmin(cascode * window + 10 * (1 - window))
let cascode = @m.xvi.xcb.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xvi.xcb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let cascode_b = vecmin(cascode * window + 10 * (1 - window))
print cascode_a cascode_b
if cascode_a lt $least
  set least = $&cascode_a
end
if cascode_b lt $least
  set least = $&cascode_b
end
meas tran ring_supply_slow_v avg v(ra) from=70n to=220n
meas tran ring_supply_fast_v avg v(rb) from=70n to=220n
wrdata code0.txt v(pa0)-v(na0) v(pb0)-v(nb0)

* least margin over the pair, tails, folding sources and cascodes
let vi_sat_margin_v = $least
print vi_sat_margin_v
quit
.endc
.end
