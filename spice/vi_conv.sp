* zinmnc V/I converter, a degenerated NMOS pair folded into the two ring supplies
.subckt vi_conv INP INN RA RB VBN PD VDDA VSS

* power-down inverter
xpdp pdb PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpdn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reference from VBN
* 41 core source units (w=0.42 l=4) give 10 uA. This one mirror is all that hangs on VBN, because
* the pair's sources swing with the signal and must not couple into the array's gate line.
* The series switch frees VBN when the V/I is off while the array runs (MNC_EN low).
xref nref VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=41 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrsw vbp pdb nref VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd vbp vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpup vbp pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* tail bias, 20 uA into a 2-unit diode
xptb vtn vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.5 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtd vtn vtn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtdn vtn PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* cascode gate
* A 10 uA PMOS diode at about a seventh of the cascode's W/L per current holds the folding nodes near
* VDDA - 0.3 V, which keeps both the folding sources and the input pair saturated up to 1.98 V in.
xcbn vcp vtn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcbp vcp vcp VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18

* input pair with split tails
* lvt inputs for a low Vgs, so the tails keep 0.18 V of margin at 1.0 V in. The tails carry 60 uA
* each, against at most 38 uA of signal current at full scale. About 8.6 kohm of res_high_po
* plus 2/gm gives 13 kohm, so the ring current moves +-38 uA for +-0.5 V differential.
xina fa INP sa VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinb fb INN sb VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdeg sa sb VSS sky130_fd_pr__res_high_po w=0.69 l=17
xta sa vtn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtb sb vtn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58

* folding sources and cascodes
* 130 uA per side less the 60 uA tail leaves about 60 uA for each ring at zero input. The ring
* current falls as its own input rises.
xfa fa vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.5 m=13 ad=1.74 as=1.74 pd=12.58 ps=12.58
xfb fb vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.5 m=13 ad=1.74 as=1.74 pd=12.58 ps=12.58
xca RA vcp fa VDDA sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcb RB vcp fb VDDA sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* estimated wire loads
* The inputs run from the output pads, the ring supplies about 50 um to the rings.
cwinp INP VSS 10f
cwinn INN VSS 10f
cwa RA VSS 5f
cwb RB VSS 5f
.ends vi_conv
