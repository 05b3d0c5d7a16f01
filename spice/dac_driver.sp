* zinmnc switch driver: two reset latches on the low-swing rail VH
.subckt dac_driver C PH0B PH1 PH1B EVB FTA FTB GA1P GA1N GA2P GA2N GB1P GB1N GB2P GB2N VH VDDDRV VSS

* Each sub-DAC has one precharged latch on VH. Reset holds both sides high (GA1P and GA2N
* for A), and the data phase pulls the side chosen by C low, so every period has the same
* edges whatever C is. Latch A evaluates C in PH1. Latch B evaluates in PH2 to PH4 (EVB) from
* latch A, because C changes again as PH4 starts. It reads the inverted sides of A, which
* are both low while A resets, so its own two sides never short through the input pair.
* Each latch's cross-coupled foot (FTA, FTB) comes on about 1 ns after its input tail. With both
* sides precharged, a foot that comes on with the tail pulls both sides down together, and
* the first small imbalance, not always the input's, then picks the side (seen at ss_cold).

* complement of the element bit
xcbp cb C VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcbn cb C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* latch A
xapx GA1P PH0B VH VH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xapy GA2N PH0B VH VH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xalpx GA1P GA2N VH VH sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xalpy GA2N GA1P VH VH sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xalnx GA1P GA2N fa VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xalny GA2N GA1P fa VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xafoot fa FTA VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xaex GA1P C ta VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xaey GA2N cb ta VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xatail ta PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* latch B
xbpx GB1P PH1B VH VH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbpy GB2N PH1B VH VH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xblpx GB1P GB2N VH VH sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xblpy GB2N GB1P VH VH sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xblnx GB1P GB2N fb VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xblny GB2N GB1P fb VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbfoot fb FTB VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xbex GB1P GA1N tb VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbey GB2N GA2P tb VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbtail tb EVB VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* complementary switch gates
* The inverters are skewed (strong PMOS) so that the rising gate of a switching pair leads,
* which keeps the gate crossing high and the common node from dropping.
xa1np GA1N GA1P VH VH sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xa1nn GA1N GA1P VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa2pp GA2P GA2N VH VH sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xa2pn GA2P GA2N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb1np GB1N GB1P VH VH sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xb1nn GB1N GB1P VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb2pp GB2P GB2N VH VH sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xb2pn GB2P GB2N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends dac_driver
