* a width that lost its number
.subckt core D1 VBN VBNC VSS
X0 D1 VBNC m1 VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.4 as=0.06 ps=0.7 w=0.4x2 l=0.5
X1 m1 VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.06 ps=0.7 w=0.42 l=4
.ends core
