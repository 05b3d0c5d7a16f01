zinmnc whole circuit, 17/128 fs tone at -1 dBFS, DEM and MNC off, ADC and correction DAC powered down
.param vdd=1.8 vddd=1.8 iref_ua=50
.param dem_en=0 mnc_en=0
.include tone.sp

.control
set num_threads=1
save v(outp) v(outn)
run
wrdata vout.txt v(outp)-v(outn)
rusage totiter trantime tranpoints
quit
.endc
.end
