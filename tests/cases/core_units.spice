* three parallel unit stacks of one sub-DAC, two of another, a dummy and wiring
.subckt core D1 D2 VBN VBNC VSS
X0 D1 VBNC m1 VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.4 as=0.06 ps=0.7 w=0.42 l=0.5
X1 m1 VBNC D1 VSS sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.12 ps=1.4 w=0.42 l=0.5
X2 D1 VBNC m1 VSS sky130_fd_pr__nfet_01v8 ad=0.09 pd=1.0 as=0.06 ps=0.7 w=0.42 l=0.5
X3 m1 VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.06 ps=0.7 w=0.42 l=4
X4 VSS VBN m1 VSS sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.06 ps=0.7 w=0.42 l=4
X5 m1 VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.06 ps=0.7 w=0.42 l=4
X6 D2 VBNC m2 VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.4 as=0.06 ps=0.7 w=0.42 l=0.5
X7 D2 VBNC m2 VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.4 as=0.06 ps=0.7 w=0.42 l=0.5
X8 m2 VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.06 ps=0.7
+ w=0.42 l=4
X9 m2 VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.06 ps=0.7 w=0.42 l=4
X10 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.06 ps=0.7 w=0.42 l=4
Cw0 D1 D2 0.4f
Cw1 D1 VSS 2e-15
Cw2 D1 VSS 1e-15
Cw3 D2 m2 3e-15
Cw4 VBN VSS 10f
.ends core
