* zinmnc main cell: switch quad of one dual RZ element of weight K
.subckt dac_cell OUTP OUTN DA1 DA2 DB1 DB2 GA1P GA1N GA2P GA2N GB1P GB1N GB2P GB2N VSS K=1

* Every switch is K unit switches. A unit carries 0.24 uA, so at 0.42/0.15 it sits in weak
* inversion with a vdsat near 0.1 V and keeps its gate load small for the driver.

* sub-DAC A, pair 1 and pair 2
xa1p OUTP GA1P DA1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={K} mult={K} ad=0.122 as=0.122 pd=1.42 ps=1.42
xa1n OUTN GA1N DA1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={K} mult={K} ad=0.122 as=0.122 pd=1.42 ps=1.42
xa2p OUTP GA2P DA2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={K} mult={K} ad=0.122 as=0.122 pd=1.42 ps=1.42
xa2n OUTN GA2N DA2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={K} mult={K} ad=0.122 as=0.122 pd=1.42 ps=1.42

* sub-DAC B, pair 1 and pair 2
xb1p OUTP GB1P DB1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={K} mult={K} ad=0.122 as=0.122 pd=1.42 ps=1.42
xb1n OUTN GB1N DB1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={K} mult={K} ad=0.122 as=0.122 pd=1.42 ps=1.42
xb2p OUTP GB2P DB2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={K} mult={K} ad=0.122 as=0.122 pd=1.42 ps=1.42
xb2n OUTN GB2N DB2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={K} mult={K} ad=0.122 as=0.122 pd=1.42 ps=1.42

* common nodes run from the core to the switches
cwa1 DA1 VSS 4f
cwa2 DA2 VSS 4f
cwb1 DB1 VSS 4f
cwb2 DB2 VSS 4f

.ends dac_cell
