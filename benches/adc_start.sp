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
let trelease = 10.4n

* rising crossings of stage 0 in each ring
* A crossing counts only after the difference has been below -0.1 V, because the two sides
* sit together near 0 V in PD and their numerical noise would count as edges.
let diff = v(pa0) - v(na0)
let crossa = vector(400)
let counta = 0
let armed = 0
let i = 1
while i lt length(diff)
  if diff[i] lt -0.1
    let armed = 1
  end
  if armed gt 0 and diff[i-1] le 0 and diff[i] gt 0 and time[i] gt trelease
    let crossa[counta] = time[i-1] - diff[i-1] * (time[i] - time[i-1]) / (diff[i] - diff[i-1])
    let counta = counta + 1
    let armed = 0
  end
  let i = i + 1
end
let diff = v(pb0) - v(nb0)
let crossb = vector(400)
let countb = 0
let armed = 0
let i = 1
while i lt length(diff)
  if diff[i] lt -0.1
    let armed = 1
  end
  if armed gt 0 and diff[i-1] le 0 and diff[i] gt 0 and time[i] gt trelease
    let crossb[countb] = time[i-1] - diff[i-1] * (time[i] - time[i-1]) / (diff[i] - diff[i-1])
    let countb = countb + 1
    let armed = 0
  end
  let i = i + 1
end

* last period more than 5% off the final one
* The final period is the mean of the last five, and the five before must agree within 1%,
* otherwise the run is too short to call anything final.
let last = counta - 1
let finala = (crossa[last] - crossa[last-5]) / 5
let beforea = (crossa[last-5] - crossa[last-10]) / 5
let starta = crossa[1] - trelease
let k = 1
while k le last
  let period = crossa[k] - crossa[k-1]
  if abs(period / finala - 1) gt 0.05
    let starta = crossa[k] - trelease
  end
  let k = k + 1
end
let last = countb - 1
let finalb = (crossb[last] - crossb[last-5]) / 5
let beforeb = (crossb[last-5] - crossb[last-10]) / 5
let startb = crossb[1] - trelease
let k = 1
while k le last
  let period = crossb[k] - crossb[k-1]
  if abs(period / finalb - 1) gt 0.05
    let startb = crossb[k] - trelease
  end
  let k = k + 1
end

let drift = abs(beforea / finala - 1) + abs(beforeb / finalb - 1)
if counta gt 20 and countb gt 20 and drift lt 0.01
  let start_us = starta * 1e6
  if startb gt starta
    let start_us = startb * 1e6
  end
  let f_final_a_mhz = 1e-6 / finala
  let f_final_b_mhz = 1e-6 / finalb
  print start_us f_final_a_mhz f_final_b_mhz
else
  echo "rings not settled within the run"
  print counta countb drift
end
quit
.endc
.end
