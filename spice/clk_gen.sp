* zinmnc clock generator: five RZ phases, CLK40 and the power-down release
.subckt clk_gen CLK PD PH0 PH1 PH2 PH3 PH4 CLK40 CLKO PDS PDSB FC VDDDRV VSS

* Gate widths are those of the kit cells that the first version used, hvt PMOS included. Every
* multi-finger stage is one device with m, and the seven flops on clki share one clock inverter,
* which takes the block from 541 simulated devices, a sixth of the whole circuit, to 326.

* input clock, stopped by PD
* The pin gates the clock directly so that nothing toggles in PD. A runt edge at release
* only reaches the synchroniser, whose second flop resolves it.
xpdp pd_n PD VDDDRV VDDDRV sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 m=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpdn pd_n PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgap clkn CLK VDDDRV VDDDRV sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgbp clkn pd_n VDDDRV VDDDRV sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgan clkn CLK gx VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xgbn gx pd_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xclkip clki clkn VDDDRV VDDDRV sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclkin clki clkn VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xckbp ckb clki VDDDRV VDDDRV sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckbn ckb clki VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* PD release synchroniser
* PD sets both flops at once, so PDS asserts without a clock. Release passes two CLK edges,
* which keeps the phase ring out of its recovery window (one release in five hit it unsynchronised).
xsync1 VSS clki ckb PD pd_n sync1 VDDDRV VSS clk_gen_dffs
xsync2 sync1 clki ckb PD pd_n pds_int VDDDRV VSS clk_gen_dffs
xpdsbp pdsb_int pds_int VDDDRV VDDDRV sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdsbn pdsb_int pds_int VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpds pds_int PDS VDDDRV VSS clk_gen_bufd4
xpdsbb pdsb_int PDSB VDDDRV VSS clk_gen_bufd4

* one-hot phase ring
* The first stage takes the NOR of the first four, so any state, 00000 or 11000 included,
* returns to one-hot within five CLK periods. Held at 00000 in PD, it starts in PH0.
xn4pa n4a q0 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4pb n4b q1 n4a VDDDRV sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4pc n4c q2 n4b VDDDRV sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4pd d0 q3 n4c VDDDRV sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4n0 d0 q0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xn4n1 d0 q1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xn4n2 d0 q2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xn4n3 d0 q3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xff0 d0 clki ckb pds_int pdsb_int q0 VDDDRV VSS clk_gen_dffr
xff1 q0 clki ckb pds_int pdsb_int q1 VDDDRV VSS clk_gen_dffr
xff2 q1 clki ckb pds_int pdsb_int q2 VDDDRV VSS clk_gen_dffr
xff3 q2 clki ckb pds_int pdsb_int q3 VDDDRV VSS clk_gen_dffr
xff4 q3 clki ckb pds_int pdsb_int q4 VDDDRV VSS clk_gen_dffr

* phase drivers
* PH0 and PH1 each fan out to 34 drivers along the array, so they get the larger buffers.
xph0 q0 PH0 VDDDRV VSS clk_gen_buf8
xph1 q1 PH1 VDDDRV VSS clk_gen_buf8
xph2 q2 PH2 VDDDRV VSS clk_gen_buf4
xph3 q3 PH3 VDDDRV VSS clk_gen_buf4
xph4 q4 PH4 VDDDRV VSS clk_gen_buf4

* CLK40 over PH2 and PH3
xorpa orx q2 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xorpb or_n q3 orx VDDDRV sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xorna or_n q2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xornb or_n q3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xorp clk40_int or_n VDDDRV VDDDRV sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xorn clk40_int or_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xc40 clk40_int CLK40 VDDDRV VSS clk_gen_buf8

* gated sampler and logic clock
* The enable latch is open while clki is low, so the gate can only change between pulses.
xenn pdsb_int ckb en VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenp pdsb_int clki en VDDDRV sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenbp en_n en VDDDRV VDDDRV sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xenbn en_n en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xekp1 ek1 en_n VDDDRV VDDDRV sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xekp2 en ckb ek1 VDDDRV sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xekn2 en clki ek2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xekn1 ek2 en_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgcpa gclk_n clki VDDDRV VDDDRV sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgcpb gclk_n en VDDDRV VDDDRV sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgcna gclk_n clki gcx VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xgcnb gcx en VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xgclkp clkg gclk_n VDDDRV VDDDRV sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgclkn clkg gclk_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xclko clkg CLKO VDDDRV VSS clk_gen_buf4

* fast-charge window
* A ripple count of eight CLK40 periods (200 ns). The count stops itself by gating its own clock,
* and the gate can only shorten a high pulse, so no extra edge reaches the counter.
xccpa cclk_n clk40_int VDDDRV VDDDRV sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xccpb cclk_n q3c_n VDDDRV VDDDRV sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xccna cclk_n clk40_int ccx VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xccnb ccx q3c_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcclkp cclk cclk_n VDDDRV VDDDRV sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcclkn cclk cclk_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xc0 cclk pds_int pdsb_int q0c q0c_n VDDDRV VSS clk_gen_count
xc1 q0c_n pds_int pdsb_int q1c q1c_n VDDDRV VSS clk_gen_count
xc2 q1c_n pds_int pdsb_int q2c q2c_n VDDDRV VSS clk_gen_count
xc3 q2c_n pds_int pdsb_int q3c q3c_n VDDDRV VSS clk_gen_count
xfcpa fcx pds_int VDDDRV VDDDRV sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfcpb fc_int q3c fcx VDDDRV sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfcna fc_int pds_int VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xfcnb fc_int q3c VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xfc fc_int FC VDDDRV VSS clk_gen_bufd4

* estimated wire loads
* The phase lines run the length of the array (about 400 um of met2 each).
cw_ph0 PH0 VSS 80f
cw_ph1 PH1 VSS 80f
cw_clko CLKO VSS 60f
cw_clk40 CLK40 VSS 30f
cw_pds PDS VSS 30f
cw_pdsb PDSB VSS 30f
cw_fc FC VSS 20f
.ends clk_gen

* rising-edge flop, Q low while R (RB low)
.subckt clk_gen_dffr D CK CKB R RB Q VDD VSS

* master, open while CK is low
xm1n D CKB ma VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p D CK ma VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2pa mb ma VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2pb mb RB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2na mb ma mx VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xm2nb mx RB VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xm3pa mk1 mb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3pb ma CKB mk1 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3nb ma CK mk2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3na mk2 mb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave, open while CK is high
xs1n mb CK sa VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1p mb CKB sa VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2pa sx sa VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2pb Q R sx VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2na Q sa VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2nb Q R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3pa sk1 Q VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3pb sa CK sk1 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3nb sa CKB sk2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3na sk2 Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends clk_gen_dffr

* rising-edge flop, Q high while S (SB low)
.subckt clk_gen_dffs D CK CKB S SB Q VDD VSS

* master, open while CK is low
xm1n D CKB ma VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p D CK ma VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2pa mx ma VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2pb mb S mx VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2na mb ma VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2nb mb S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3pa mk1 mb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3pb ma CKB mk1 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3nb ma CK mk2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3na mk2 mb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave, open while CK is high
xs1n mb CK sa VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1p mb CKB sa VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2pa Q sa VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2pb Q SB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2na Q sa sx VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xs2nb sx SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xs3pa sk1 Q VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3pb sa CK sk1 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3nb sa CKB sk2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3na sk2 Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends clk_gen_dffs

* clkbuf_8 widths
.subckt clk_gen_buf8 A Y VDD VSS
xip m A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin m A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xop Y m VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon Y m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends clk_gen_buf8

* clkbuf_4 widths
.subckt clk_gen_buf4 A Y VDD VSS
xip m A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin m A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xop Y m VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon Y m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends clk_gen_buf4

* buf_4 widths
.subckt clk_gen_bufd4 A Y VDD VSS
xip m A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin m A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xop Y m VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon Y m VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends clk_gen_bufd4

* ripple-count stage, toggling on the rising CK
.subckt clk_gen_count CK R RB Q QN VDD VSS
xckp ckb CK VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xckn ckb CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xff QN CK ckb R RB Q VDD VSS clk_gen_dffr
xqp QN Q VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqn QN Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends clk_gen_count
