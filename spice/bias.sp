* zinmnc bias: VBN, VBNC and the switch-driver rail VH
.subckt bias IREF VBN VBNC VH PDS PDSB FC VDDA VDDDRV VSS

* reference diode
* IREF passes a series switch that opens in PD. The diode is 205 core units under 205 core
* cascodes, so 50 uA makes the unit current (0.2444 uA) at the same source Vds as the core.
xsw IREF PDSB VBN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdcas VBN VBNC nd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=205 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdio nd VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=205 mult=205 ad=0.122 as=0.122 pd=1.42 ps=1.42

* cascode gate
* A core cascode replica at its own current density over 25.6 kohm puts the core sources'
* drains about 0.35 V up, over twice their vdsat.
xcm npc VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=48 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcpd npc npc VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpm VBNC npc VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcrep VBNC VBNC nr VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=48 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcres nr VSS VSS sky130_fd_pr__res_high_po w=0.69 l=53.2

* fast charge
* For the FC window each line gets a helper diode of four to five times its own current and a
* resistor from VDDA that feeds that current, so both lines charge at once and sit close to
* their final value when the helpers drop out.
xfci fcb FC VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfcin fcb FC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfnp nfn fcb VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfnr nfn VBN VSS sky130_fd_pr__res_high_po w=0.69 l=8.2
xfns VBN FC nfh VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfnh nfh VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6.72 l=1 m=16 ad=1.95 as=1.95 pd=14.0 ps=14.0
xfcp nfc fcb VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfcr nfc VBNC VSS sky130_fd_pr__res_high_po w=0.69 l=42
xfcs VBNC FC nch VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfch nch VBNC ncr VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=192 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfchr ncr VSS VSS sky130_fd_pr__res_high_po w=0.69 l=12.5

* replica of the lowest output
* 68 units through 56.0 kohm drop what 4344 units drop across 500 ohm, plus 0.4 V. Node nlow
* is then where the ON switch source should sit at full scale.
xrl VDDA nlow VSS sky130_fd_pr__res_high_po w=0.69 l=117.8
xrc nlow VBNC nrs VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=80 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs nrs VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=80 ad=0.122 as=0.122 pd=1.42 ps=1.42

* switch replica
* A 12-unit switch at 12 unit currents stands on nlow, so nhi is one switch Vgs above it.
* Its current returns through nlow, which is why the replica sinks 80 units for 68 in the resistor.
* The mirror runs at 96 units so that npp, which also drives the VH source, slews in about
* 40 ns after release. At 24 units it took 300 ns and held VH, and every switch, off.
xim npp VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=96 ad=0.122 as=0.122 pd=1.42 ps=1.42
xipd npp npp VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xipm nhi npp VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrep nhi nhi nlow VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=12 ad=0.122 as=0.122 pd=1.42 ps=1.42

* VH shunt regulator
* VH cannot come from an NMOS follower because it sits within one Vgs of VDDDRV. A PMOS
* mirror feeds VH about 400 uA, and a PMOS follower from VH to VSS takes what the drivers
* leave. Its gate is one PMOS Vgs below nhi, taken from a replica at a matched density, so VH
* settles at nhi.
xvref ng ng nhi nhi sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvrs ng VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=12 ad=0.122 as=0.122 pd=1.42 ps=1.42
xvsrc VH npp VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=30 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvsh VSS ng VH VH sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=40 ad=0.29 as=0.29 pd=2.58 ps=2.58
* About 40 pF of gate capacitance holds the droop near 50 mV when a phase edge recharges
* the switch gates of every element at once.
xvdec VSS VH VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 m=12 ad=5.8 as=5.8 pd=40.6 ps=40.6

* power-down clamps
xpdn VBN PDS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdc VBNC PDS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdh VH PDS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdg ng PDS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpuc npc PDSB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpup npp PDSB VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bias lines to the array
cwvbn VBN VSS 100f
cwvbnc VBNC VSS 100f
cwvh VH VSS 100f

.ends bias
