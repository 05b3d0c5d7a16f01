pooled bench test deck
.param vdd=1.8 vddd=1.8
vdda vdda 0 {vdd}
vdrv vdddrv 0 {vdd}
rload vdda vdddrv 1meg
.control
tran 1n 600n
set wr_singlescale
set wr_vecnames
wrdata supply.txt i(vdda) i(vdrv)
rusage totiter trantime
quit
.endc
.end
