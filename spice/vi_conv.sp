* zinmnc V/I converter, a degenerated NMOS pair folded into the two ring supplies
.subckt vi_conv INP INN RA RB VBN PD VDDA VSS

* power-down inverter
xpdp pdb PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpdn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reference from VBN
* 123 core source units (w=0.42 l=4) give 30 uA. This one mirror is all that hangs on VBN, because
* the pair's sources swing with the signal and must not couple into the array's gate line.
* The series switch frees VBN when the V/I is off while the array runs (MNC_EN low).
* Every PMOS on vbp is 16/1 per 10 uA. The long channel keeps the folding current within a few
* percent of its ratio although the folding drains sit only 0.35 V under VDDA. The reference
* runs at 30 uA because vbp must slew about 1 V from VDDA after PD across some 3 pF of gate,
* which took 100 ns at 10 uA and delayed the ADC start by as much.
xref nref VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=123 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrsw vbp pdb nref VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd vbp vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=1 m=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpup vbp pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* tail bias, 20 uA into a 2-unit diode
xptb vtn vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=1 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtd vtn vtn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtdn vtn PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* cascode gate
* The resistor stands in for the folding source and the diode for the cascode, at the
* cascode's density for 80 uA and with the same source-to-bulk voltage, so the folding sources
* sit one resistor drop (about 0.35 V at 10 uA) under VDDA at every corner. A bare diode moved
* that drop by 0.3 V between ss_cold and ff_hot, which left either the folding sources or the
* input pair out of saturation at one end. The cascode and its diode are lvt, because with
* regular-Vt devices at ss_cold the diode left the 10 uA sink under it in triode.
xcbn vcp vtn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcbr VDDA vcs VSS sky130_fd_pr__res_high_po w=0.69 l=70
xcbp vcp vcp vcs VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair with split tails
* lvt inputs for a low Vgs, so the tails keep their margin at the lowest output of ss_cold
* (1.05 V). Each tail carries 40 uA against at most 22 uA of signal current. About 19 kohm of
* res_high_po plus 2/gm gives 22 kohm, so a full-scale output (about +-0.5 V differential)
* moves each ring's current by about +-21 uA. The resistor tracks the loads, so the current
* swing follows the array's current rather than the load's resistance.
xina fa INP sa VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinb fb INN sb VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdeg sa sb VSS sky130_fd_pr__res_high_po w=0.69 l=38
xta sa vtn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtb sb vtn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* folding sources and cascodes
* 100 uA per side less the 40 uA tail leaves near 58 uA for each ring at mid-scale, and the
* ring current falls as its own input rises. A ring gives up to 1.7 times more frequency per
* current at -40 C than at ff_hot, so the ring current must stay within about 34 to 88 uA for
* 40 to 160 MHz at every corner. The swing of +-21 uA leaves some margin at both ends.
xfa fa vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=1 m=10 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfb fb vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=1 m=10 ad=4.64 as=4.64 pd=32.58 ps=32.58
xca RA vcp fa VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcb RB vcp fb VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* estimated wire loads
* The inputs run from the output pads, the ring supplies about 50 um to the rings.
cwinp INP VSS 10f
cwinn INN VSS 10f
cwa RA VSS 5f
cwb RB VSS 5f
.ends vi_conv
