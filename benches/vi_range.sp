zinmnc V/I range with both rings and their samplers as load
.param vdd=1.8 vddd=1.8
.include ../spice/bias.sp
.include ../spice/vi_conv.sp
.include ../spice/ring_osc.sp
.include ../spice/ring_sampler.sp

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

* array gate load on the bias lines
cvbn vbn 0 2p
cvbnc vbnc 0 2p
cvh vh 0 1p

* inputs
* The DAC outputs drive the V/I through their 500 ohm loads.
vcm cm 0 1.52
vdm dm 0 0
einp inp_src cm dm 0 0.5
einn inn_src cm dm 0 -0.5
rinp inp_src inp 500
rinn inn_src inn 500
vpd pd_src 0 0
rpd pd_src pd 1k

* sampler clock, 200 MHz
vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
rclk clk_src clk 100

xvi inp inn ra rb vbn pd vdda_vi 0 vi_conv
xra ra pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 pa9 pa10 pa11 pa12 pa13 pa14 na0 na1 na2 na3 na4 na5 na6 na7 na8 na9 na10 na11 na12 na13 na14 0 ring_osc
xrb rb pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 pb13 pb14 nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 nb9 nb10 nb11 nb12 nb13 nb14 0 ring_osc
xsa clk pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 pa9 pa10 pa11 pa12 pa13 pa14 na0 na1 na2 na3 na4 na5 na6 na7 na8 na9 na10 na11 na12 na13 na14 qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10 qa11 qa12 qa13 qa14 vdddrv 0 ring_sampler
xsb clk pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 pb13 pb14 nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 nb9 nb10 nb11 nb12 nb13 nb14 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 vdddrv 0 ring_sampler
cqa qa0 0 2f
cqb qb0 0 2f

.control
set num_threads=1
save vbn i(vvi) @m.xvi.xina.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xvi.xina.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xvi.xinb.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xvi.xinb.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xvi.xta.msky130_fd_pr__nfet_01v8[vds] @m.xvi.xta.msky130_fd_pr__nfet_01v8[vdsat] @m.xvi.xtb.msky130_fd_pr__nfet_01v8[vds] @m.xvi.xtb.msky130_fd_pr__nfet_01v8[vdsat]

* operating point at zero input
op
let vi_current_ma = -i(vvi) * 1e3
print vi_current_ma

* common-mode sweep at zero input
dc vcm 1.0 1.98 0.02
let margin = vector(4)
let margin[0] = vecmin(@m.xvi.xina.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xvi.xina.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin[1] = vecmin(@m.xvi.xinb.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xvi.xinb.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin[2] = vecmin(@m.xvi.xta.msky130_fd_pr__nfet_01v8[vds] - @m.xvi.xta.msky130_fd_pr__nfet_01v8[vdsat])
let margin[3] = vecmin(@m.xvi.xtb.msky130_fd_pr__nfet_01v8[vds] - @m.xvi.xtb.msky130_fd_pr__nfet_01v8[vdsat])
let least = vecmin(margin)
set least_cm = $&least

* full-scale differential input over the common modes that keep both inputs in 1.0 to 1.98 V
dc vdm -0.5 0.5 0.1 vcm 1.25 1.73 0.04
let margin = vector(4)
let margin[0] = vecmin(@m.xvi.xina.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xvi.xina.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin[1] = vecmin(@m.xvi.xinb.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xvi.xinb.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin[2] = vecmin(@m.xvi.xta.msky130_fd_pr__nfet_01v8[vds] - @m.xvi.xta.msky130_fd_pr__nfet_01v8[vdsat])
let margin[3] = vecmin(@m.xvi.xtb.msky130_fd_pr__nfet_01v8[vds] - @m.xvi.xtb.msky130_fd_pr__nfet_01v8[vdsat])
let least = vecmin(margin)
set least_diff = $&least

* least margin of the pair and its tails
let vi_sat_margin_v = $least_cm
if $least_diff lt $least_cm
  let vi_sat_margin_v = $least_diff
end
print vi_sat_margin_v

* ring frequencies at +0.5 V differential, where ring A runs slowest and ring B fastest
* The rings leave their power-up midpoint within 40 ns, so periods are counted from 60 ns.
alter vcm dc=1.52
alter vdm dc=0.5
save v(pa0) v(na0) v(pb0) v(nb0)
tran 50p 180n
let ta1 = -1
let ta2 = -1
let tb1 = -1
let tb2 = -1
meas tran ta1 when v(pa0)=v(na0) rise=1 td=60n
meas tran ta2 when v(pa0)=v(na0) rise=6 td=60n
meas tran tb1 when v(pb0)=v(nb0) rise=1 td=60n
meas tran tb2 when v(pb0)=v(nb0) rise=11 td=60n
if ta1 gt 0 and ta2 gt 0 and tb1 gt 0 and tb2 gt 0
  let f_ring_min_mhz = 5 / (ta2 - ta1) / 1e6
  let f_ring_max_mhz = 10 / (tb2 - tb1) / 1e6
  print f_ring_min_mhz f_ring_max_mhz
else
  echo "ring period measurement failed"
end
quit
.endc
.end
