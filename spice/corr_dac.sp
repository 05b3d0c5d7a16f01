* zinmnc correction DAC: six binary single-RZ elements
.subckt corr_dac OUTP OUTN X0 X1 X2 X3 X4 X5 PH0 VBN VBNC VH PD VDDDRV VSS

* phase and evaluation pulse
* The bits change early in PH2 and only PH0 comes here, so each latch evaluates in a short
* pulse (EVC) after PH0 falls, about 1 ns set by two long-channel inverters.
xph0bp ph0b PH0 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
xph0bn ph0b PH0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xdl1p pd1 ph0b VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdl1n pd1 ph0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdl2p pd2 pd1 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdl2n pd2 pd1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xevp1 evm PH0 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
xevp2 evc pd2 evm VDDDRV sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
xevn1 evc PH0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xevn2 evc pd2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* power-down
* PD opens the cascode gates and grounds them, so the sources carry no current while their
* own gates stay on VBN and the main array sees no step on its bias line.
xpdbp pdb PD VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpdbn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtgn VBNC pdb vbncx VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xtgp VBNC PD vbncx VDDDRV sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xcoff vbncx PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* A unit source of 0.122 uA is a parallel pair of 0.42/8 devices over another pair. That is
* half a main unit's W/L at eight times its area, so one source has sigma(I)/I near 1.8% and
* the 31 to 32 step, whose sigma is sqrt(63) units of weight, lands near 0.1 LSB. Cascodes and
* switches are the main cell's units, and each bit's latch is latch A of the main driver. They
* are written out here because the main cell and driver carry two sub-DACs and this one has a
* single RZ sub-DAC.

* bit 0, weight 1
xib0 xb0 X0 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xibn0 xb0 X0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcu01 s01 VBN t01 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcl01 t01 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcc01 d01 vbncx s01 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcu02 s02 VBN t02 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcl02 t02 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcc02 d02 vbncx s02 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs01p OUTP g1p0 d01 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs01n OUTN g1n0 d01 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs02p OUTP g2p0 d02 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs02n OUTN g2n0 d02 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpx0 g1p0 ph0b VH VH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpy0 g2n0 ph0b VH VH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlpx0 g1p0 g2n0 VH VH sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlpy0 g2n0 g1p0 VH VH sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlnx0 g1p0 g2n0 f0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlny0 g2n0 g1p0 f0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfoot0 f0 ph0b VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xex0 g1p0 X0 e0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xey0 g2n0 xb0 e0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtail0 e0 evc VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xo1p0 g1n0 g1p0 VH VH sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xo1n0 g1n0 g1p0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xo2p0 g2p0 g2n0 VH VH sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xo2n0 g2p0 g2n0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cwd01 d01 VSS 4f
cwd02 d02 VSS 4f

* bit 1, weight 2
xib1 xb1 X1 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xibn1 xb1 X1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcu11 s11 VBN t11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcl11 t11 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcc11 d11 vbncx s11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcu12 s12 VBN t12 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcl12 t12 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcc12 d12 vbncx s12 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs11p OUTP g1p1 d11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs11n OUTN g1n1 d11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs12p OUTP g2p1 d12 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs12n OUTN g2n1 d12 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpx1 g1p1 ph0b VH VH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpy1 g2n1 ph0b VH VH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlpx1 g1p1 g2n1 VH VH sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlpy1 g2n1 g1p1 VH VH sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlnx1 g1p1 g2n1 f1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlny1 g2n1 g1p1 f1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfoot1 f1 ph0b VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xex1 g1p1 X1 e1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xey1 g2n1 xb1 e1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtail1 e1 evc VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xo1p1 g1n1 g1p1 VH VH sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xo1n1 g1n1 g1p1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xo2p1 g2p1 g2n1 VH VH sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xo2n1 g2p1 g2n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cwd11 d11 VSS 4f
cwd12 d12 VSS 4f

* bit 2, weight 4
xib2 xb2 X2 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xibn2 xb2 X2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcu21 s21 VBN t21 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcl21 t21 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcc21 d21 vbncx s21 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcu22 s22 VBN t22 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcl22 t22 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcc22 d22 vbncx s22 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs21p OUTP g1p2 d21 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs21n OUTN g1n2 d21 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs22p OUTP g2p2 d22 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs22n OUTN g2n2 d22 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpx2 g1p2 ph0b VH VH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpy2 g2n2 ph0b VH VH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlpx2 g1p2 g2n2 VH VH sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlpy2 g2n2 g1p2 VH VH sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlnx2 g1p2 g2n2 f2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlny2 g2n2 g1p2 f2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfoot2 f2 ph0b VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xex2 g1p2 X2 e2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xey2 g2n2 xb2 e2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtail2 e2 evc VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xo1p2 g1n2 g1p2 VH VH sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xo1n2 g1n2 g1p2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xo2p2 g2p2 g2n2 VH VH sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xo2n2 g2p2 g2n2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cwd21 d21 VSS 4f
cwd22 d22 VSS 4f

* bit 3, weight 8
xib3 xb3 X3 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xibn3 xb3 X3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcu31 s31 VBN t31 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcl31 t31 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcc31 d31 vbncx s31 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcu32 s32 VBN t32 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcl32 t32 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcc32 d32 vbncx s32 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs31p OUTP g1p3 d31 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs31n OUTN g1n3 d31 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs32p OUTP g2p3 d32 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs32n OUTN g2n3 d32 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpx3 g1p3 ph0b VH VH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpy3 g2n3 ph0b VH VH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlpx3 g1p3 g2n3 VH VH sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlpy3 g2n3 g1p3 VH VH sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlnx3 g1p3 g2n3 f3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlny3 g2n3 g1p3 f3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfoot3 f3 ph0b VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xex3 g1p3 X3 e3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xey3 g2n3 xb3 e3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtail3 e3 evc VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xo1p3 g1n3 g1p3 VH VH sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xo1n3 g1n3 g1p3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xo2p3 g2p3 g2n3 VH VH sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xo2n3 g2p3 g2n3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cwd31 d31 VSS 4f
cwd32 d32 VSS 4f

* bit 4, weight 16
xib4 xb4 X4 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xibn4 xb4 X4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcu41 s41 VBN t41 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcl41 t41 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcc41 d41 vbncx s41 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcu42 s42 VBN t42 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcl42 t42 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcc42 d42 vbncx s42 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs41p OUTP g1p4 d41 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs41n OUTN g1n4 d41 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs42p OUTP g2p4 d42 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs42n OUTN g2n4 d42 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpx4 g1p4 ph0b VH VH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpy4 g2n4 ph0b VH VH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlpx4 g1p4 g2n4 VH VH sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlpy4 g2n4 g1p4 VH VH sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlnx4 g1p4 g2n4 f4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlny4 g2n4 g1p4 f4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfoot4 f4 ph0b VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xex4 g1p4 X4 e4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xey4 g2n4 xb4 e4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtail4 e4 evc VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xo1p4 g1n4 g1p4 VH VH sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xo1n4 g1n4 g1p4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xo2p4 g2p4 g2n4 VH VH sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xo2n4 g2p4 g2n4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cwd41 d41 VSS 4f
cwd42 d42 VSS 4f

* bit 5, weight 32
xib5 xb5 X5 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xibn5 xb5 X5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcu51 s51 VBN t51 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcl51 t51 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcc51 d51 vbncx s51 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcu52 s52 VBN t52 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcl52 t52 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcc52 d52 vbncx s52 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs51p OUTP g1p5 d51 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs51n OUTN g1n5 d51 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs52p OUTP g2p5 d52 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs52n OUTN g2n5 d52 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpx5 g1p5 ph0b VH VH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpy5 g2n5 ph0b VH VH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlpx5 g1p5 g2n5 VH VH sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlpy5 g2n5 g1p5 VH VH sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlnx5 g1p5 g2n5 f5 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlny5 g2n5 g1p5 f5 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfoot5 f5 ph0b VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xex5 g1p5 X5 e5 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xey5 g2n5 xb5 e5 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtail5 e5 evc VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xo1p5 g1n5 g1p5 VH VH sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xo1n5 g1n5 g1p5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xo2p5 g2p5 g2n5 VH VH sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xo2n5 g2p5 g2n5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cwd51 d51 VSS 4f
cwd52 d52 VSS 4f

* estimated wire loads
cwph0b ph0b VSS 20f
cwevc evc VSS 20f
cwvbncx vbncx VSS 20f

.ends corr_dac
