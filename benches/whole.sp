zinmnc whole circuit, 17/128 fs tone at -1 dBFS, DEM on, ADC and correction DAC on
.param vdd=1.8 vddd=1.8 iref_ua=50
.param dem_en=1 mnc_en=1
.include tone.sp
.include ../spice/zinmnc.sp

* power from the analog and driver supplies over the record
.meas tran idda avg i(vdda) from=750n to=3.95u
.meas tran idrv avg i(vdrv) from=750n to=3.95u
.meas tran power_mw param='-(idda + idrv) * vdd * 1000'

.control
set num_threads=1
save v(outp) v(outn) i(vdda) i(vdrv)
run
wrdata vout.txt v(outp)-v(outn)
rusage totiter trantime tranpoints
* Batch ngspice runs a deck with .meas lines a second time unless the script quits.
quit
.endc
.end
