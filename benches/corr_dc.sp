zinmnc correction DAC linearity, DC sweep with the clock stopped
* A DC sweep of the code gives one operating point per code in the data phase. PH0 is held
* low, so every latch keeps its state, and a 10 ohm hint on the C side of each latch picks the
* state of the code. The hints follow VH and ground, so next to no current flows in them once
* a latch has settled, and none of it reaches the outputs. Each sweep point starts from the
* last one, which is far quicker than an alter and a fresh operating point per code.

.include ../spice/bias.sp
.include ../spice/corr_dac.sp
.include ../spice/dac_load.sp

.param vdd=1.8 vddd=1.8

* supplies and reference
vdda vdda 0 {vdd}
vdrv vdddrv 0 {vdd}
vdig vddd 0 {vddd}
iref vdda irefs 50u
rref irefs iref 1k

* bias running, data phase
vpds pds_s 0 0
rpds pds_s pds 100
vpdsb pdsb_s 0 {vdd}
rpdsb pdsb_s pdsb 100
vfc fc_s 0 0
rfc fc_s fc 100
vph0 ph0_s 0 0
rph0 ph0_s ph0 100
vpd pd_s 0 0
rpd pd_s pd 100

* code bits and latch hints from the swept code
vcode code 0 0
bx0 x0_s 0 v = v(vddd) * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
rx0 x0_s x0 100
bx1 x1_s 0 v = v(vddd) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
rx1 x1_s x1 100
bx2 x2_s 0 v = v(vddd) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
rx2 x2_s x2 100
bx3 x3_s 0 v = v(vddd) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
rx3 x3_s x3 100
bx4 x4_s 0 v = v(vddd) * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
rx4 x4_s x4 100
bx5 x5_s 0 v = v(vddd) * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
rx5 x5_s x5 100
bh0 hx0 0 v = v(vh) * (1 - floor((v(code) + 0.5) / 1) + 2 * floor((v(code) + 0.5) / 2))
rh0 hx0 xcorr.xb0.g1p 10
bh1 hx1 0 v = v(vh) * (1 - floor((v(code) + 0.5) / 2) + 2 * floor((v(code) + 0.5) / 4))
rh1 hx1 xcorr.xb1.g1p 10
bh2 hx2 0 v = v(vh) * (1 - floor((v(code) + 0.5) / 4) + 2 * floor((v(code) + 0.5) / 8))
rh2 hx2 xcorr.xb2.g1p 10
bh3 hx3 0 v = v(vh) * (1 - floor((v(code) + 0.5) / 8) + 2 * floor((v(code) + 0.5) / 16))
rh3 hx3 xcorr.xb3.g1p 10
bh4 hx4 0 v = v(vh) * (1 - floor((v(code) + 0.5) / 16) + 2 * floor((v(code) + 0.5) / 32))
rh4 hx4 xcorr.xb4.g1p 10
bh5 hx5 0 v = v(vh) * (1 - floor((v(code) + 0.5) / 32) + 2 * floor((v(code) + 0.5) / 64))
rh5 hx5 xcorr.xb5.g1p 10

xbias iref vbn vbnc vh pds pdsb fc vdda vdddrv 0 bias
xcorr coutp coutn x0 x1 x2 x3 x4 x5 ph0 vbn vbnc vh pd vdddrv 0 corr_dac

* output current meters, loads and the main array as a mid-scale estimate
vmp coutp outp 0
vmn coutn outn 0
xload outp outn vdda 0 dac_load
rarp outp 0 2.7k
rarn outn 0 2.7k

.control
set num_threads=1
dc vcode 0 63 1
let id = i(vmp) - i(vmn)

* every latch must hold its own code
let bad = 0
let code = 0
while code < 64
  let k = 0
  let rest = code
  while k < 6
    let bit = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    if k = 0
      let g = v(xcorr.xb0.g1p)[code]
    end
    if k = 1
      let g = v(xcorr.xb1.g1p)[code]
    end
    if k = 2
      let g = v(xcorr.xb2.g1p)[code]
    end
    if k = 3
      let g = v(xcorr.xb3.g1p)[code]
    end
    if k = 4
      let g = v(xcorr.xb4.g1p)[code]
    end
    if k = 5
      let g = v(xcorr.xb5.g1p)[code]
    end
    if abs(g - (1 - bit) * v(vh)[code]) > 0.1
      let bad = bad + 1
    end
    let k = k + 1
  end
  let code = code + 1
end

if bad > 0
  echo "error: $&bad latch states differ from their code"
else
  let lsb = (id[63] - id[0]) / 63
  let dnl = vector(63)
  let inl = vector(64)
  let k = 0
  while k < 63
    let dnl[k] = (id[k + 1] - id[k]) / lsb - 1
    let k = k + 1
  end
  let k = 0
  while k < 64
    let inl[k] = (id[k] - id[0]) / lsb - k
    let k = k + 1
  end
  let dnl_lsb = vecmax(abs(dnl))
  let inl_lsb = vecmax(abs(inl))
  let step_31_32_lsb = dnl[31]
  let lsb_ua = lsb / 1u
  echo "lsb_ua = $&lsb_ua"
  echo "dnl_lsb = $&dnl_lsb"
  echo "inl_lsb = $&inl_lsb"
  echo "step_31_32_lsb = $&step_31_32_lsb"
end
quit
.endc

.end
