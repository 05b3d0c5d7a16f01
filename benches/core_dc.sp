zinmnc dac_core element currents at a DC operating point

.include ../spice/bias.sp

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

* switch common node
* Every drain sits near where the ON switch holds it at mid-scale (cell_headroom gives
* 0.83 V at tt), fed through 10 ohm, and each drain has its own ammeter.
vcom com_s 0 0.83
rcom com_s com 10
vm0a1 com d0a1 0
vm0a2 com d0a2 0
vm0b1 com d0b1 0
vm0b2 com d0b2 0
vm1a1 com d1a1 0
vm1a2 com d1a2 0
vm1b1 com d1b1 0
vm1b2 com d1b2 0
vm2a1 com d2a1 0
vm2a2 com d2a2 0
vm2b1 com d2b1 0
vm2b2 com d2b2 0
vm3a1 com d3a1 0
vm3a2 com d3a2 0
vm3b1 com d3b1 0
vm3b2 com d3b2 0
vm4a1 com d4a1 0
vm4a2 com d4a2 0
vm4b1 com d4b1 0
vm4b2 com d4b2 0
vm5a1 com d5a1 0
vm5a2 com d5a2 0
vm5b1 com d5b1 0
vm5b2 com d5b2 0
vm6a1 com d6a1 0
vm6a2 com d6a2 0
vm6b1 com d6b1 0
vm6b2 com d6b2 0
vm7a1 com d7a1 0
vm7a2 com d7a2 0
vm7b1 com d7b1 0
vm7b2 com d7b2 0
vm8a1 com d8a1 0
vm8a2 com d8a2 0
vm8b1 com d8b1 0
vm8b2 com d8b2 0
vm9a1 com d9a1 0
vm9a2 com d9a2 0
vm9b1 com d9b1 0
vm9b2 com d9b2 0
vm10a1 com d10a1 0
vm10a2 com d10a2 0
vm10b1 com d10b1 0
vm10b2 com d10b2 0
vm11a1 com d11a1 0
vm11a2 com d11a2 0
vm11b1 com d11b1 0
vm11b2 com d11b2 0
vm12a1 com d12a1 0
vm12a2 com d12a2 0
vm12b1 com d12b1 0
vm12b2 com d12b2 0
vm13a1 com d13a1 0
vm13a2 com d13a2 0
vm13b1 com d13b1 0
vm13b2 com d13b2 0
vm14a1 com d14a1 0
vm14a2 com d14a2 0
vm14b1 com d14b1 0
vm14b2 com d14b2 0
vm15a1 com d15a1 0
vm15a2 com d15a2 0
vm15b1 com d15b1 0
vm15b2 com d15b2 0
vm16a1 com d16a1 0
vm16a2 com d16a2 0
vm16b1 com d16b1 0
vm16b2 com d16b2 0
vm17a1 com d17a1 0
vm17a2 com d17a2 0
vm17b1 com d17b1 0
vm17b2 com d17b2 0
vm18a1 com d18a1 0
vm18a2 com d18a2 0
vm18b1 com d18b1 0
vm18b2 com d18b2 0
vm19a1 com d19a1 0
vm19a2 com d19a2 0
vm19b1 com d19b1 0
vm19b2 com d19b2 0
vm20a1 com d20a1 0
vm20a2 com d20a2 0
vm20b1 com d20b1 0
vm20b2 com d20b2 0
vm21a1 com d21a1 0
vm21a2 com d21a2 0
vm21b1 com d21b1 0
vm21b2 com d21b2 0
vm22a1 com d22a1 0
vm22a2 com d22a2 0
vm22b1 com d22b1 0
vm22b2 com d22b2 0
vm23a1 com d23a1 0
vm23a2 com d23a2 0
vm23b1 com d23b1 0
vm23b2 com d23b2 0
vm24a1 com d24a1 0
vm24a2 com d24a2 0
vm24b1 com d24b1 0
vm24b2 com d24b2 0
vm25a1 com d25a1 0
vm25a2 com d25a2 0
vm25b1 com d25b1 0
vm25b2 com d25b2 0
vm26a1 com d26a1 0
vm26a2 com d26a2 0
vm26b1 com d26b1 0
vm26b2 com d26b2 0
vm27a1 com d27a1 0
vm27a2 com d27a2 0
vm27b1 com d27b1 0
vm27b2 com d27b2 0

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

.control
set num_threads=1
option klu
op

* element currents and the mean unit
let i0 = i(vm0a1) + i(vm0a2) + i(vm0b1) + i(vm0b2)
let i1 = i(vm1a1) + i(vm1a2) + i(vm1b1) + i(vm1b2)
let i2 = i(vm2a1) + i(vm2a2) + i(vm2b1) + i(vm2b2)
let i3 = i(vm3a1) + i(vm3a2) + i(vm3b1) + i(vm3b2)
let i4 = i(vm4a1) + i(vm4a2) + i(vm4b1) + i(vm4b2)
let i5 = i(vm5a1) + i(vm5a2) + i(vm5b1) + i(vm5b2)
let i6 = i(vm6a1) + i(vm6a2) + i(vm6b1) + i(vm6b2)
let i7 = i(vm7a1) + i(vm7a2) + i(vm7b1) + i(vm7b2)
let i8 = i(vm8a1) + i(vm8a2) + i(vm8b1) + i(vm8b2)
let i9 = i(vm9a1) + i(vm9a2) + i(vm9b1) + i(vm9b2)
let i10 = i(vm10a1) + i(vm10a2) + i(vm10b1) + i(vm10b2)
let i11 = i(vm11a1) + i(vm11a2) + i(vm11b1) + i(vm11b2)
let i12 = i(vm12a1) + i(vm12a2) + i(vm12b1) + i(vm12b2)
let i13 = i(vm13a1) + i(vm13a2) + i(vm13b1) + i(vm13b2)
let i14 = i(vm14a1) + i(vm14a2) + i(vm14b1) + i(vm14b2)
let i15 = i(vm15a1) + i(vm15a2) + i(vm15b1) + i(vm15b2)
let i16 = i(vm16a1) + i(vm16a2) + i(vm16b1) + i(vm16b2)
let i17 = i(vm17a1) + i(vm17a2) + i(vm17b1) + i(vm17b2)
let i18 = i(vm18a1) + i(vm18a2) + i(vm18b1) + i(vm18b2)
let i19 = i(vm19a1) + i(vm19a2) + i(vm19b1) + i(vm19b2)
let i20 = i(vm20a1) + i(vm20a2) + i(vm20b1) + i(vm20b2)
let i21 = i(vm21a1) + i(vm21a2) + i(vm21b1) + i(vm21b2)
let i22 = i(vm22a1) + i(vm22a2) + i(vm22b1) + i(vm22b2)
let i23 = i(vm23a1) + i(vm23a2) + i(vm23b1) + i(vm23b2)
let i24 = i(vm24a1) + i(vm24a2) + i(vm24b1) + i(vm24b2)
let i25 = i(vm25a1) + i(vm25a2) + i(vm25b1) + i(vm25b2)
let i26 = i(vm26a1) + i(vm26a2) + i(vm26b1) + i(vm26b2)
let i27 = i(vm27a1) + i(vm27a2) + i(vm27b1) + i(vm27b2)
let total = i0 + i1 + i2 + i3 + i4 + i5 + i6 + i7 + i8 + i9 + i10 + i11 + i12 + i13 + i14 + i15 + i16 + i17 + i18 + i19 + i20 + i21 + i22 + i23 + i24 + i25 + i26 + i27
let unit = total / 4600

* error of each element against its weight
let error = vector(28)
let error[0] = abs(i0 / (4 * unit) - 1)
let error[1] = abs(i1 / (4 * unit) - 1)
let error[2] = abs(i2 / (8 * unit) - 1)
let error[3] = abs(i3 / (8 * unit) - 1)
let error[4] = abs(i4 / (16 * unit) - 1)
let error[5] = abs(i5 / (16 * unit) - 1)
let error[6] = abs(i6 / (32 * unit) - 1)
let error[7] = abs(i7 / (32 * unit) - 1)
let error[8] = abs(i8 / (64 * unit) - 1)
let error[9] = abs(i9 / (64 * unit) - 1)
let error[10] = abs(i10 / (128 * unit) - 1)
let error[11] = abs(i11 / (128 * unit) - 1)
let error[12] = abs(i12 / (256 * unit) - 1)
let error[13] = abs(i13 / (256 * unit) - 1)
let error[14] = abs(i14 / (256 * unit) - 1)
let error[15] = abs(i15 / (256 * unit) - 1)
let error[16] = abs(i16 / (256 * unit) - 1)
let error[17] = abs(i17 / (256 * unit) - 1)
let error[18] = abs(i18 / (256 * unit) - 1)
let error[19] = abs(i19 / (256 * unit) - 1)
let error[20] = abs(i20 / (256 * unit) - 1)
let error[21] = abs(i21 / (256 * unit) - 1)
let error[22] = abs(i22 / (256 * unit) - 1)
let error[23] = abs(i23 / (256 * unit) - 1)
let error[24] = abs(i24 / (256 * unit) - 1)
let error[25] = abs(i25 / (256 * unit) - 1)
let error[26] = abs(i26 / (256 * unit) - 1)
let error[27] = abs(i27 / (256 * unit) - 1)
let worst = 100 * vecmax(error)
let unit_ua = 1e6 * unit
let total_ma = 1e3 * total

* one sub-DAC source of 1, 4 and 64 units against the mean unit
* Taking the ratio removes the bias block's own mismatch, which moves every source at once.
let source1 = i(vm0a1) / unit
let source4 = i(vm4a1) / (4 * unit)
let source64 = i(vm12a1) / (64 * unit)

* every element's current, for the loop model's unit currents at this sample
* Element 0 is one unit of weight (four sources), so its spread is the unit sigma.
let element0_ua = 1e6 * i0
echo "element0_ua = $&element0_ua"
let element1_ua = 1e6 * i1
echo "element1_ua = $&element1_ua"
let element2_ua = 1e6 * i2
echo "element2_ua = $&element2_ua"
let element3_ua = 1e6 * i3
echo "element3_ua = $&element3_ua"
let element4_ua = 1e6 * i4
echo "element4_ua = $&element4_ua"
let element5_ua = 1e6 * i5
echo "element5_ua = $&element5_ua"
let element6_ua = 1e6 * i6
echo "element6_ua = $&element6_ua"
let element7_ua = 1e6 * i7
echo "element7_ua = $&element7_ua"
let element8_ua = 1e6 * i8
echo "element8_ua = $&element8_ua"
let element9_ua = 1e6 * i9
echo "element9_ua = $&element9_ua"
let element10_ua = 1e6 * i10
echo "element10_ua = $&element10_ua"
let element11_ua = 1e6 * i11
echo "element11_ua = $&element11_ua"
let element12_ua = 1e6 * i12
echo "element12_ua = $&element12_ua"
let element13_ua = 1e6 * i13
echo "element13_ua = $&element13_ua"
let element14_ua = 1e6 * i14
echo "element14_ua = $&element14_ua"
let element15_ua = 1e6 * i15
echo "element15_ua = $&element15_ua"
let element16_ua = 1e6 * i16
echo "element16_ua = $&element16_ua"
let element17_ua = 1e6 * i17
echo "element17_ua = $&element17_ua"
let element18_ua = 1e6 * i18
echo "element18_ua = $&element18_ua"
let element19_ua = 1e6 * i19
echo "element19_ua = $&element19_ua"
let element20_ua = 1e6 * i20
echo "element20_ua = $&element20_ua"
let element21_ua = 1e6 * i21
echo "element21_ua = $&element21_ua"
let element22_ua = 1e6 * i22
echo "element22_ua = $&element22_ua"
let element23_ua = 1e6 * i23
echo "element23_ua = $&element23_ua"
let element24_ua = 1e6 * i24
echo "element24_ua = $&element24_ua"
let element25_ua = 1e6 * i25
echo "element25_ua = $&element25_ua"
let element26_ua = 1e6 * i26
echo "element26_ua = $&element26_ua"
let element27_ua = 1e6 * i27
echo "element27_ua = $&element27_ua"
let unit_ratio = i0 / (4 * unit)
echo "unit_ratio = $&unit_ratio"
echo "weight_error_pct = $&worst"
echo "unit_ua = $&unit_ua"
echo "core_ma = $&total_ma"
echo "source1_ratio = $&source1"
echo "source4_ratio = $&source4"
echo "source64_ratio = $&source64"
quit
.endc

.end
