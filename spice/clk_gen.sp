* zinmnc clock generator: five RZ phases, CLK40 and the power-down release
.subckt clk_gen CLK PD PH0 PH1 PH2 PH3 PH4 CLK40 CLKO PDS PDSB FC VDDDRV VSS

* input clock, stopped by PD
* The pin gates the clock directly so that nothing toggles in PD. A runt edge at release
* only reaches the synchroniser, whose second flop resolves it.
xpdinv PD VSS VSS VDDDRV VDDDRV pd_n sky130_fd_sc_hd__clkinv_1
xclkin CLK pd_n VSS VSS VDDDRV VDDDRV clki sky130_fd_sc_hd__and2_4

* PD release synchroniser
* PD sets both flops at once, so PDS asserts without a clock. Release passes two CLK edges,
* which keeps the phase ring out of its recovery window (one release in five hit it unsynchronised).
xsync1 clki VSS pd_n VSS VSS VDDDRV VDDDRV sync1 sky130_fd_sc_hd__dfstp_1
xsync2 clki sync1 pd_n VSS VSS VDDDRV VDDDRV pds_int sky130_fd_sc_hd__dfstp_1
xpdsinv pds_int VSS VSS VDDDRV VDDDRV pdsb_int sky130_fd_sc_hd__clkinv_2
xpdsbuf pds_int VSS VSS VDDDRV VDDDRV PDS sky130_fd_sc_hd__buf_4
xpdsbbuf pdsb_int VSS VSS VDDDRV VDDDRV PDSB sky130_fd_sc_hd__buf_4

* one-hot phase ring
* The first stage takes the NOR of the first four, so any state, 00000 or 11000 included,
* returns to one-hot within five CLK periods. Held at 00000 in PD, it starts in PH0.
xnor4 q0 q1 q2 q3 VSS VSS VDDDRV VDDDRV d0 sky130_fd_sc_hd__nor4_1
xff0 clki d0 pdsb_int VSS VSS VDDDRV VDDDRV q0 sky130_fd_sc_hd__dfrtp_1
xff1 clki q0 pdsb_int VSS VSS VDDDRV VDDDRV q1 sky130_fd_sc_hd__dfrtp_1
xff2 clki q1 pdsb_int VSS VSS VDDDRV VDDDRV q2 sky130_fd_sc_hd__dfrtp_1
xff3 clki q2 pdsb_int VSS VSS VDDDRV VDDDRV q3 sky130_fd_sc_hd__dfrtp_1
xff4 clki q3 pdsb_int VSS VSS VDDDRV VDDDRV q4 sky130_fd_sc_hd__dfrtp_1

* phase drivers
* PH0 and PH1 each fan out to 34 drivers along the array, so they get the larger buffers.
xph0 q0 VSS VSS VDDDRV VDDDRV PH0 sky130_fd_sc_hd__clkbuf_8
xph1 q1 VSS VSS VDDDRV VDDDRV PH1 sky130_fd_sc_hd__clkbuf_8
xph2 q2 VSS VSS VDDDRV VDDDRV PH2 sky130_fd_sc_hd__clkbuf_4
xph3 q3 VSS VSS VDDDRV VDDDRV PH3 sky130_fd_sc_hd__clkbuf_4
xph4 q4 VSS VSS VDDDRV VDDDRV PH4 sky130_fd_sc_hd__clkbuf_4

* CLK40 over PH2 and PH3
xor40 q2 q3 VSS VSS VDDDRV VDDDRV clk40_int sky130_fd_sc_hd__or2_2
xclk40 clk40_int VSS VSS VDDDRV VDDDRV CLK40 sky130_fd_sc_hd__clkbuf_8

* gated sampler and logic clock
xgate clki pdsb_int VSS VSS VDDDRV VDDDRV clkg sky130_fd_sc_hd__dlclkp_4
xclko clkg VSS VSS VDDDRV VDDDRV CLKO sky130_fd_sc_hd__clkbuf_4

* fast-charge window
* A ripple count of eight CLK40 periods (200 ns). The count stops itself by gating its own clock,
* and the gate can only shorten a high pulse, so no extra edge reaches the counter.
xnq3 q3c VSS VSS VDDDRV VDDDRV q3c_n sky130_fd_sc_hd__clkinv_1
xcgate clk40_int q3c_n VSS VSS VDDDRV VDDDRV cclk sky130_fd_sc_hd__and2_1
xc0 cclk q0c_n pdsb_int VSS VSS VDDDRV VDDDRV q0c q0c_n sky130_fd_sc_hd__dfrbp_1
xc1 q0c_n q1c_n pdsb_int VSS VSS VDDDRV VDDDRV q1c q1c_n sky130_fd_sc_hd__dfrbp_1
xc2 q1c_n q2c_n pdsb_int VSS VSS VDDDRV VDDDRV q2c q2c_n sky130_fd_sc_hd__dfrbp_1
xc3 q2c_n q3c_n pdsb_int VSS VSS VDDDRV VDDDRV q3c q3c_n sky130_fd_sc_hd__dfrbp_1
xfc pds_int q3c VSS VSS VDDDRV VDDDRV fc_int sky130_fd_sc_hd__nor2_2
xfcbuf fc_int VSS VSS VDDDRV VDDDRV FC sky130_fd_sc_hd__buf_4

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
