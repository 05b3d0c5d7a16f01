zinmnc output noise estimate
* ngspice has no periodic noise analysis, so this is an estimate from .noise of a clocked
* circuit: bias, core, switches and loads frozen in the data phase at code 937, where the
* output is the rms of a full-scale sine (0.354 V). The bias diode's noise scales with the
* signal, so at this code it weighs in as it does averaged over a sine.

.include ../spice/bias.sp
.include ../spice/dac_cell.sp
.include ../spice/dac_driver.sp
.include ../spice/dac_array.sp
.include ../spice/dac_load.sp

.param vdd=1.8 vddd=1.8

* supplies and reference
vdda vdda 0 {vdd}
vdrv vdddrv 0 {vdd}
iref vdda irefs dc 50u ac 1
rref irefs iref 1k

* bias running
vpds pds_s 0 0
rpds pds_s pds 100
vpdsb pdsb_s 0 {vdd}
rpdsb pdsb_s pdsb 100
vfc fc_s 0 0
rfc fc_s fc 100

xbias iref vbn vbnc vh pds pdsb fc vdda vdddrv 0 bias
xcore
+ d0a1 d0a2 d0b1 d0b2 d1a1 d1a2 d1b1 d1b2 d2a1 d2a2 d2b1 d2b2 d3a1 d3a2 d3b1 d3b2
+ d4a1 d4a2 d4b1 d4b2 d5a1 d5a2 d5b1 d5b2 d6a1 d6a2 d6b1 d6b2 d7a1 d7a2 d7b1 d7b2
+ d8a1 d8a2 d8b1 d8b2 d9a1 d9a2 d9b1 d9b2 d10a1 d10a2 d10b1 d10b2 d11a1 d11a2 d11b1 d11b2
+ d12a1 d12a2 d12b1 d12b2 d13a1 d13a2 d13b1 d13b2 d14a1 d14a2 d14b1 d14b2 d15a1 d15a2 d15b1 d15b2
+ d16a1 d16a2 d16b1 d16b2 d17a1 d17a2 d17b1 d17b2 d18a1 d18a2 d18b1 d18b2 d19a1 d19a2 d19b1 d19b2
+ d20a1 d20a2 d20b1 d20b2 d21a1 d21a2 d21b1 d21b2 d22a1 d22a2 d22b1 d22b2 d23a1 d23a2 d23b1 d23b2
+ d24a1 d24a2 d24b1 d24b2 d25a1 d25a2 d25b1 d25b2 d26a1 d26a2 d26b1 d26b2 d27a1 d27a2 d27b1 d27b2
+ vbn vbnc 0 dac_core

* code 937: fourteen 64s, 32, 8 and 1 steer to OUTN (gates at VH on the N side)
xcell0 outp outn d0a1 d0a2 d0b1 d0b2 0 vh 0 vh 0 vh 0 vh 0 dac_cell K=1
xcell1 outp outn d1a1 d1a2 d1b1 d1b2 vh 0 vh 0 vh 0 vh 0 0 dac_cell K=1
xcell2 outp outn d2a1 d2a2 d2b1 d2b2 vh 0 vh 0 vh 0 vh 0 0 dac_cell K=2
xcell3 outp outn d3a1 d3a2 d3b1 d3b2 vh 0 vh 0 vh 0 vh 0 0 dac_cell K=2
xcell4 outp outn d4a1 d4a2 d4b1 d4b2 vh 0 vh 0 vh 0 vh 0 0 dac_cell K=4
xcell5 outp outn d5a1 d5a2 d5b1 d5b2 vh 0 vh 0 vh 0 vh 0 0 dac_cell K=4
xcell6 outp outn d6a1 d6a2 d6b1 d6b2 0 vh 0 vh 0 vh 0 vh 0 dac_cell K=8
xcell7 outp outn d7a1 d7a2 d7b1 d7b2 vh 0 vh 0 vh 0 vh 0 0 dac_cell K=8
xcell8 outp outn d8a1 d8a2 d8b1 d8b2 vh 0 vh 0 vh 0 vh 0 0 dac_cell K=16
xcell9 outp outn d9a1 d9a2 d9b1 d9b2 vh 0 vh 0 vh 0 vh 0 0 dac_cell K=16
xcell10 outp outn d10a1 d10a2 d10b1 d10b2 0 vh 0 vh 0 vh 0 vh 0 dac_cell K=32
xcell11 outp outn d11a1 d11a2 d11b1 d11b2 vh 0 vh 0 vh 0 vh 0 0 dac_cell K=32
xcell12 outp outn d12a1 d12a2 d12b1 d12b2 0 vh 0 vh 0 vh 0 vh 0 dac_cell K=64
xcell13 outp outn d13a1 d13a2 d13b1 d13b2 0 vh 0 vh 0 vh 0 vh 0 dac_cell K=64
xcell14 outp outn d14a1 d14a2 d14b1 d14b2 0 vh 0 vh 0 vh 0 vh 0 dac_cell K=64
xcell15 outp outn d15a1 d15a2 d15b1 d15b2 0 vh 0 vh 0 vh 0 vh 0 dac_cell K=64
xcell16 outp outn d16a1 d16a2 d16b1 d16b2 0 vh 0 vh 0 vh 0 vh 0 dac_cell K=64
xcell17 outp outn d17a1 d17a2 d17b1 d17b2 0 vh 0 vh 0 vh 0 vh 0 dac_cell K=64
xcell18 outp outn d18a1 d18a2 d18b1 d18b2 0 vh 0 vh 0 vh 0 vh 0 dac_cell K=64
xcell19 outp outn d19a1 d19a2 d19b1 d19b2 0 vh 0 vh 0 vh 0 vh 0 dac_cell K=64
xcell20 outp outn d20a1 d20a2 d20b1 d20b2 0 vh 0 vh 0 vh 0 vh 0 dac_cell K=64
xcell21 outp outn d21a1 d21a2 d21b1 d21b2 0 vh 0 vh 0 vh 0 vh 0 dac_cell K=64
xcell22 outp outn d22a1 d22a2 d22b1 d22b2 0 vh 0 vh 0 vh 0 vh 0 dac_cell K=64
xcell23 outp outn d23a1 d23a2 d23b1 d23b2 0 vh 0 vh 0 vh 0 vh 0 dac_cell K=64
xcell24 outp outn d24a1 d24a2 d24b1 d24b2 0 vh 0 vh 0 vh 0 vh 0 dac_cell K=64
xcell25 outp outn d25a1 d25a2 d25b1 d25b2 0 vh 0 vh 0 vh 0 vh 0 dac_cell K=64
xcell26 outp outn d26a1 d26a2 d26b1 d26b2 vh 0 vh 0 vh 0 vh 0 0 dac_cell K=64
xcell27 outp outn d27a1 d27a2 d27b1 d27b2 vh 0 vh 0 vh 0 vh 0 0 dac_cell K=64
xload outp outn vdda 0 dac_load

* a second pair of loads on their own, to show that the poly resistors make noise
xlchk rchkp rchkn vdda 0 dac_load

.control
set num_threads=1
* KLU cannot run .noise
option sparse
option itl1=500
op
let vout = v(outp) - v(outn)
set voutv = $&vout

noise v(outp, outn) iref dec 20 1k 16.8meg
setplot noise2
let vn = onoise_total
set vnv = $&vn

noise v(rchkp, rchkn) iref dec 20 1k 16.8meg
setplot noise4
let vr = onoise_total
set vrv = $&vr

* two 500 ohm resistors at 300 K give about 16.7 uV over this band
let load_noise_uv = $vrv / 1u
let noise_uv = $vnv / 1u
let noise_dbfs = 20 * log10($vnv / 0.354)
if load_noise_uv < 10 | load_noise_uv > 25
  echo "error: the loads alone give $&load_noise_uv uV"
else
  echo "vout_v = $voutv"
  echo "load_noise_uv = $&load_noise_uv"
  echo "noise_uv = $&noise_uv"
  echo "noise_dbfs = $&noise_dbfs"
end
quit
.endc

.end
