zinmnc wake-up from power-down
* Bias, array, loads and clock generator at code 1086. PD falls 0.1 ns before a CLK rising edge.

.include ../spice/bias.sp
.include ../spice/dac_cell.sp
.include ../spice/dac_driver.sp
.include ../spice/dac_array.sp
.include ../spice/dac_load.sp
.include ../spice/clk_gen.sp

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

* loads of the unused clock outputs, about one kit input each
cph2 ph2 0 5f
cph3 ph3 0 5f
cph4 ph4 0 5f
cclk40 clk40 0 20f
cclko clko 0 50f

.save v(outp) v(outn)

.control
set num_threads=1
option klu
tran 50p 1.21u 0 200p
let vd = v(outp) - v(outn)
linearize vd

* per-period averages on the 50 ps grid, counted from PD release
let tstart = 10.4n
let period = 25n
let step = 50p
let per = 500
let nper = floor((1.21u - tstart) / period)
let first = floor(tstart / step)
* final value from the last four periods
let final = mean(vd[first + (nper - 4) * per, first + nper * per - 1])
let last_bad = -1
let k = 0
while k < nper
  let i1 = first + k * per
  let avg = mean(vd[i1, i1 + per - 1])
  if abs(avg - final) > 0.78m
    let last_bad = k
  end
  let k = k + 1
end
let settle_us = (last_bad + 1) * period / 1u
if last_bad >= nper - 5
  echo "error: output not settled within the run"
else
  echo "final_vout_v = $&final"
  echo "settle_us = $&settle_us"
end
quit
.endc

.end
