zinmnc correction DAC linearity, clocked
* Codes 0, 1, 2, 4, 8, 16 and 32 give the bit weights, 31 and 63 the major step and the end
* points, and scripts/corr_dnl.py takes each code's level over its second period. PH0 comes
* from the clock generator's own PH0 driver and wire, fed by an ideal phase pulse in place of the
* phase ring, because the ring's many edges set most of the time steps of a run.
* corr_dnl_clk.sp, with the whole clock generator, is the reference for this shortcut.

.include ../spice/clk_gen.sp
.include ../spice/bias.sp
.include ../spice/corr_dac.sp
.include ../spice/dac_load.sp
.include $ROOT/benches/corr_codes.inc

.param vdd=1.8 vddd=1.8

* PH0 driver, its phase pulse timed as the ring's at tt
vq0 q0 0 pulse(0 {vdd} 2.95n 100p 100p 4.9n 25n)
xph0 q0 ph0 vdddrv 0 clk_gen_buf8
cw_ph0 ph0 0 80f

* the clock generator's static outputs while running
vpds pds_s 0 0
rpds pds_s pds 100
vpdsb pdsb_s 0 {vdd}
rpdsb pdsb_s pdsb 100
vfc fc_s 0 0
rfc fc_s fc 100

* Gear integration at the configuration's tolerances leaves every step within 0.02 LSB of a
* trapezoidal run at reltol 1e-5, chgtol 1e-16 and 20 ps steps at each corner. Trapezoidal at
* the configuration's tolerances stopped on a time step too small in some samples at ss_cold
* (design notes).
.control
set num_threads=1
option method=gear
save v(outp) v(outn) v(ph0) i(vmp) i(vmn)
tran 20p 460n
set wr_singlescale
set wr_vecnames
wrdata corr.txt v(outp) v(outn) v(ph0) i(vmp) i(vmn)
rusage totiter trantime tranpoints
quit
.endc

.end
