* zinmnc correction DAC: six binary single-RZ elements
.subckt corr_dac OUTP OUTN X0 X1 X2 X3 X4 X5 PH0 VBN VBNC VH PD VDDDRV VSS

* phase and evaluation pulse
* The bits change early in PH2 and only PH0 comes here, so each latch evaluates in a short
* pulse (EVC) after PH0 falls, about 1 ns set by two long-channel inverters. ph0b and EVC drive
* the latches of all 63 units, so each passes two more inverters at a fanout near six. The two
* paths are alike, so the pulse keeps its place against the reset.
xph0bp ph0b0 PH0 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
xph0bn ph0b0 PH0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xdl1p pd1 ph0b0 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdl1n pd1 ph0b0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdl2p pd2 pd1 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdl2n pd2 pd1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xevp1 evm PH0 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
xevp2 evc0 pd2 evm VDDDRV sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
xevn1 evc0 PH0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xevn2 evc0 pd2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* unit drive of ph0b and EVC
* The middle stages are NANDs with PD's complement, so a powered-down DAC holds every latch in
* reset and its switches still. Clocked while off, the 63 unit latches loaded VH every period,
* which cost tone_off 0.4 to 0.7 dB. Held low in PD, ph0b and EVC leave the big PMOS off, and
* standard-Vt ones leaked 3.5 uA at ff_hot, so these two are hvt, as in the clock generator.
xph0xpa ph0x ph0b0 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.580 as=0.580 pd=4.58 ps=4.58
xph0xpb ph0x pdb VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.580 as=0.580 pd=4.58 ps=4.58
xph0xna ph0x ph0b0 ph0xs VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.580 as=0.580 pd=4.58 ps=4.58
xph0xnb ph0xs pdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.580 as=0.580 pd=4.58 ps=4.58
xph0bbp ph0b ph0x VDDDRV VDDDRV sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 m=12 mult=12 ad=0.580 as=0.580 pd=4.58 ps=4.58
xph0bbn ph0b ph0x VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=12 mult=12 ad=0.290 as=0.290 pd=2.58 ps=2.58
xevxpa evx evc0 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
xevxpb evx pdb VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
xevxna evx evc0 evxs VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
xevxnb evxs pdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
xevcp evc evx VDDDRV VDDDRV sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 m=6 mult=6 ad=0.580 as=0.580 pd=4.58 ps=4.58
xevcn evc evx VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=6 mult=6 ad=0.290 as=0.290 pd=2.58 ps=2.58

* power-down
* PD opens the cascode gates and grounds them, so the sources carry no current while their
* own gates stay on VBN and the main array sees no step on its bias line.
xpdbp pdb PD VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpdbn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtgn VBNC pdb vbncx VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xtgp VBNC PD vbncx VDDDRV sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xcoff vbncx PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Bit k is 2^k unit cells, each with its own latch, switch gates, switches and common nodes,
* so that every bit has the same edges and the same charge a unit. With one latch for a whole
* bit, bit 5's latch carried 32 switches on its nodes, and its late, slow edges and the mismatch
* of its latch and switches moved its charge by a percent of its weight.
xb0 OUTP OUTN X0 ph0b evc vbncx VBN VH VDDDRV VSS corr_unit K=1
xb1 OUTP OUTN X1 ph0b evc vbncx VBN VH VDDDRV VSS corr_unit K=2
xb2 OUTP OUTN X2 ph0b evc vbncx VBN VH VDDDRV VSS corr_unit K=4
xb3 OUTP OUTN X3 ph0b evc vbncx VBN VH VDDDRV VSS corr_unit K=8
xb4 OUTP OUTN X4 ph0b evc vbncx VBN VH VDDDRV VSS corr_unit K=16
xb5 OUTP OUTN X5 ph0b evc vbncx VBN VH VDDDRV VSS corr_unit K=32

* estimated wire loads
cwph0b ph0b VSS 40f
cwevc evc VSS 40f
cwvbncx vbncx VSS 20f

.ends corr_dac

* K unit cells of the correction DAC in parallel, one RZ element of weight K
.subckt corr_unit OUTP OUTN X PH0B EVC VBNC VBN VH VDDDRV VSS K=1

* A unit source of 0.122 uA is a parallel pair of 0.42/8 devices over another pair. That is
* half a main unit's W/L at eight times its area, so one source has sigma(I)/I near 1.8% and
* the 31 to 32 step, whose sigma is sqrt(63) units of weight, lands near 0.1 LSB. Cascodes are
* the main cell's units, and each latch is latch A of the main driver. They are written out
* here because the main cell and driver carry two sub-DACs and this one has a single RZ sub-DAC.

* complement of the bit
* Each unit has its own, so that XB falls as X rises. One inverter for a whole bit left both
* input devices on for a nanosecond when X rose, which pulled the latch side that was high
* towards its low side in the data phase.
xib xb X VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m={K} mult={K} ad=0.244 as=0.244 pd=2.26 ps=2.26
xibn xb X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={K} mult={K} ad=0.122 as=0.122 pd=1.42 ps=1.42

* sources, cascodes and switches, two halves
* In every period one half hands its common node from one switch to the other and back. The
* pair's Vth mismatch moves the node, and that charge on the node's capacitance pumps from one
* output to the other, a few percent of a unit's charge with minimum switches and the main
* cell's 4 fF of wire. The switches are 0.5 um long to halve their Vth mismatch, and each unit's
* common node is local (about 0.5 fF of wire).
xcu1 s1 VBN t1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m={2*K} mult={2*K} ad=0.122 as=0.122 pd=1.42 ps=1.42
xcl1 t1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m={2*K} mult={2*K} ad=0.122 as=0.122 pd=1.42 ps=1.42
xcc1 d1 VBNC s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m={K} mult={K} ad=0.122 as=0.122 pd=1.42 ps=1.42
xcu2 s2 VBN t2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m={2*K} mult={2*K} ad=0.122 as=0.122 pd=1.42 ps=1.42
xcl2 t2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m={2*K} mult={2*K} ad=0.122 as=0.122 pd=1.42 ps=1.42
xcc2 d2 VBNC s2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m={K} mult={K} ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1p OUTP g1p d1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m={K} mult={K} ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1n OUTN g1n d1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m={K} mult={K} ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2p OUTP g2p d2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m={K} mult={K} ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2n OUTN g2n d2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m={K} mult={K} ad=0.122 as=0.122 pd=1.42 ps=1.42

* latch, reset high in PH0
xpx g1p PH0B VH VH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m={K} mult={K} ad=0.244 as=0.244 pd=2.26 ps=2.26
xpy g2n PH0B VH VH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m={K} mult={K} ad=0.244 as=0.244 pd=2.26 ps=2.26
xlpx g1p g2n VH VH sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m={K} mult={K} ad=0.122 as=0.122 pd=1.42 ps=1.42
xlpy g2n g1p VH VH sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m={K} mult={K} ad=0.122 as=0.122 pd=1.42 ps=1.42
xlnx g1p g2n f VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m={K} mult={K} ad=0.244 as=0.244 pd=2.26 ps=2.26
xlny g2n g1p f VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m={K} mult={K} ad=0.244 as=0.244 pd=2.26 ps=2.26
xfoot f PH0B VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 m={K} mult={K} ad=0.487 as=0.487 pd=3.94 ps=3.94
xex g1p X e VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m={K} mult={K} ad=0.244 as=0.244 pd=2.26 ps=2.26
xey g2n xb e VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m={K} mult={K} ad=0.244 as=0.244 pd=2.26 ps=2.26
xtail e EVC VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 m={K} mult={K} ad=0.487 as=0.487 pd=3.94 ps=3.94

* complementary switch gates
xo1p g1n g1p VH VH sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 m={K} mult={K} ad=0.487 as=0.487 pd=3.94 ps=3.94
xo1n g1n g1p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={K} mult={K} ad=0.122 as=0.122 pd=1.42 ps=1.42
xo2p g2p g2n VH VH sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 m={K} mult={K} ad=0.487 as=0.487 pd=3.94 ps=3.94
xo2n g2p g2n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={K} mult={K} ad=0.122 as=0.122 pd=1.42 ps=1.42

* each unit's common nodes
cwd1 d1 VSS {0.5e-15*K}
cwd2 d2 VSS {0.5e-15*K}

.ends corr_unit
