zinmnc whole circuit, 17/128 fs tone at -1 dBFS, DEM and MNC off, ADC and correction DAC powered down
.param vdd=1.8 vddd=1.8 iref_ua=50
.param dem_en=0 mnc_en=0
.include tone.sp
.include zinmnc_no_adc.sp

* stopped sampler outputs
* The top leaves out the rings and samplers, which stand still here and cost a quarter of the
* run. Their outputs are tied low, the level that every sampler latch settles to within 2 ns of
* the start and holds with the sampler clock stopped.
rlqa0 lqa0 0 1k
rlqa1 lqa1 0 1k
rlqa2 lqa2 0 1k
rlqa3 lqa3 0 1k
rlqa4 lqa4 0 1k
rlqa5 lqa5 0 1k
rlqa6 lqa6 0 1k
rlqa7 lqa7 0 1k
rlqa8 lqa8 0 1k
rlqa9 lqa9 0 1k
rlqa10 lqa10 0 1k
rlqa11 lqa11 0 1k
rlqa12 lqa12 0 1k
rlqa13 lqa13 0 1k
rlqa14 lqa14 0 1k
rlqb0 lqb0 0 1k
rlqb1 lqb1 0 1k
rlqb2 lqb2 0 1k
rlqb3 lqb3 0 1k
rlqb4 lqb4 0 1k
rlqb5 lqb5 0 1k
rlqb6 lqb6 0 1k
rlqb7 lqb7 0 1k
rlqb8 lqb8 0 1k
rlqb9 lqb9 0 1k
rlqb10 lqb10 0 1k
rlqb11 lqb11 0 1k
rlqb12 lqb12 0 1k
rlqb13 lqb13 0 1k
rlqb14 lqb14 0 1k

.control
set num_threads=1
save v(outp) v(outn)
run
wrdata vout.txt v(outp)-v(outn)
rusage totiter trantime tranpoints
quit
.endc
.end
