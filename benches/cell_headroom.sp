zinmnc cell headroom at full scale
* Bias, array and loads at code 1086, so OUTN carries the full 1.062 mA and sits at the lowest
* output of the corner. Element 0 (a 1 with C = 1, whose midpoint is labelled in the drawn core)
* is read at the end of PH4 of the eighth period. The output and the cascode's drain settle
* from the operating point within about 150 ns, and read in the second period the cascode's Vds
* was 42 mV short at ss_cold. The core devices' own vdsat needs the schematic (signoff sim
* --schematic), because the extracted devices are renumbered.

.include ../spice/bias.sp
.include ../spice/dac_cell.sp
.include ../spice/dac_driver.sp
.include ../spice/dac_array.sp
.include ../spice/dac_load.sp

.param vdd=1.8 vddd=1.8

* supplies and reference
vdda vdda 0 {vdd}
vdrv vdddrv 0 {vdd}
iref vdda iref 50u

* power-down held off
vpds pds_s 0 0
rpds pds_s pds 100
vpdsb pdsb_s 0 {vdd}
rpdsb pdsb_s pdsb 100
vfc fc_s 0 0
rfc fc_s fc 100

* phases, 25 ns period
vph0 ph0_s 0 pulse(0 {vdd} 0 60p 60p 4.94n 25n)
rph0 ph0_s ph0 100
vph1 ph1_s 0 pulse(0 {vdd} 5n 60p 60p 4.94n 25n)
rph1 ph1_s ph1 100

* code 1086: every 64 plus 32, 16, 8, 4 and both 1s
vc1 c1_s 0 {vddd}
rc1 c1_s c1 100
vc0 c0_s 0 0
rc0 c0_s c0 100

xbias iref vbn vbnc vh pds pdsb fc vdda vdddrv 0 bias
xarray outp outn c1 c1 c0 c0 c1 c0 c1 c0 c1 c0 c1 c0
+ c1 c1 c1 c1 c1 c1 c1 c1 c1 c1 c1 c1 c1 c1 c1 c1
+ ph0 ph1 vbn vbnc vh vdddrv 0 dac_array
xload outp outn vdda 0 dac_load

.save v(outn) v(xarray.d0a1) v(xarray.xcore.s0a1)
.save @m.xarray.xcell0.xa1n.msky130_fd_pr__nfet_01v8[vdsat]

.control
set num_threads=1
option klu
tran 20p 199.5n
meas tran vout_low find v(outn) at=199.5n
meas tran vd find v(xarray.d0a1) at=199.5n
meas tran vs find v(xarray.xcore.s0a1) at=199.5n
meas tran sat_sw find @m.xarray.xcell0.xa1n.msky130_fd_pr__nfet_01v8[vdsat] at=199.5n
let vds_switch_v = vout_low - vd
let vds_cascode_v = vd - vs
let vds_source_v = vs
let sat_margin_switch_v = vds_switch_v - sat_sw
echo "vout_low_v = $&vout_low"
echo "vds_switch_v = $&vds_switch_v"
echo "vds_cascode_v = $&vds_cascode_v"
echo "vds_source_v = $&vds_source_v"
echo "sat_margin_switch_v = $&sat_margin_switch_v"
quit
.endc

.end
