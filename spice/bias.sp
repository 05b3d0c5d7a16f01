* zinmnc bias: VBN, VBNC and the switch-driver rail VH
.subckt bias IREF VBN VBNC VH PDS PDSB FC VDDA VDDDRV VSS

* reference diode
* The diode is 205 core units under 205 core cascodes, so 50 uA makes the unit current
* (0.2444 uA) at the same source Vds as the core. IREF passes a switch that opens in PD, and
* during FC a second switch sends it to the fast-charge mirror instead. The pin sits near 0.8 V,
* where a plain NMOS pass device with its gate at 1.62 V is off at ss_cold, so both switches are
* lvt transmission gates. The PD switch has a long channel, because at minimum length it leaked
* 1.4 uA from the pin in PD at ff_hot.
xswn IREF PDSB nin VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswp IREF PDS nin VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsmn nin fcb VBN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsmp nin FC VBN VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdcas VBN VBNC nd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=205 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdio nd VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=205 mult=205 ad=0.122 as=0.122 pd=1.42 ps=1.42

* cascode gate
* A core cascode replica at its own current density over 6.4 kohm puts the core sources'
* drains about 0.3 V up, twice their vdsat. The replica runs at 192 units, four times what
* the voltage needs, because VBNC's settling after PD release is set by the replica's
* impedance against the cascode gates (7 pF). At 48 units it took some 250 ns, and VBN
* follows it through the reference diode's cascode, which held the output 2 to 3 LSB off
* until 600 ns (wake bench at tt).
xcm npc VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=192 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcpd npc npc VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpm VBNC npc VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcrep VBNC VBNC nr VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=192 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcres nr VSS VSS sky130_fd_pr__res_high_po w=0.69 l=12.5

* fast-charge control
* The helpers drop out on fcd, FC delayed by two slow inverters, so that the mirror has stopped
* when they let go. In the other order the mirror's last nanosecond of current went into VBN
* alone and kicked it 8 mV up at ff_hot, which then took 300 ns to decay (adc_start bench).
xfci fcb FC VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfcin fcb FC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfd1p fcd fcb VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfd1n fcd fcb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfd2p fcdb fcd VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfd2n fcdb fcd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* fast-charge mirror
* During FC, IREF sets a small fast diode and a PMOS mirror sources eight times IREF into VBN
* and IREF into VBNC. Every helper current thus tracks IREF, whatever the
* supply, the resistor corner and the temperature. The mirror's source is switched, and its
* gate is pulled up after FC, so that only leakage reaches VBN in operation. The pull-up must be
* strong. With a minimum device the gate rose over tens of ns while the switched source still
* held its charge, and that charge kicked VBN up by some 8 mV when FC fell. The PMOS are lvt
* at l=2, because a regular PMOS needs 1.3 V of Vsg here and leaves no headroom at ss_cold,
* and a shorter channel lets the supply move the ratio by 8% at ff_hot.
xsfn nin FC vbf VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsfp nin fcb vbf VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfd vbf vbf VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfdoff vbf fcb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfm pg vbf VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=32 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfsw sp fcb VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfpoff pg FC VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfpd pg pg sp VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=32 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fast charge of VBN
* A helper diode of 1400 core units takes the mirror's current beside the reference diode. That
* is seven times the diode, less 2.4% for the helper's higher Vds, so VBN sits within 4% of
* current of its final value when FC falls (bias operating points at every corner). Its gate is
* switched off VBN after FC, so that only the window sees its load.
xfpo VBN pg sp VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=32 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfns VBN fcd nfh VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfngn VBN fcd nfg VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfngp VBN fcdb nfg VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfngoff nfg fcdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfnh nfh nfg VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=1400 mult=1400 ad=0.122 as=0.122 pd=1.42 ps=1.42

* fast charge of VBNC
* IREF into a helper replica of 205 cascode units, the replica's own density. Its resistor is
* 11.7 um rather than a quarter of 53.2 um because the end resistance weighs more in a short one.
xfpc VBNC pg sp VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfcs VBNC fcd nch VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfch nch VBNC ncr VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=205 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfchr ncr VSS VSS sky130_fd_pr__res_high_po w=0.69 l=11.7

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
* During FC a plain PMOS from VDDDRV adds 0.3 to 1 mA, so the decap is up within 100 ns, and
* the follower takes the excess once VH is there.
xvfc VH fcb VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w=4 l=1 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
