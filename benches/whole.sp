zinmnc whole circuit, 17/128 fs tone at -1 dBFS, DEM on, ADC and correction DAC on
.param vdd=1.8 vddd=1.8 iref_ua=50
.param dem_en=1 mnc_en=1
.include tone.sp
.include ../spice/zinmnc.sp

.control
set num_threads=1
save v(outp) v(outn) i(vdda) i(vdrv)
run
wrdata vout.txt v(outp)-v(outn)
* supply currents for the power over the record
set wr_singlescale
set wr_vecnames
wrdata supply.txt i(vdda) i(vdrv)
rusage totiter trantime tranpoints
quit
.endc
.end
