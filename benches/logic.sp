* zinmnc logic beside the analog top: Icarus through d_cosim, with bridges at the kit-cell boundary
.subckt logic LCLK LCLK40 RST_N PD DEM_EN MNC_EN CAL_EN ADAPT_EN
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9
+ LQA0 LQA1 LQA2 LQA3 LQA4 LQA5 LQA6 LQA7 LQA8 LQA9 LQA10 LQA11 LQA12 LQA13 LQA14
+ LQB0 LQB1 LQB2 LQB3 LQB4 LQB5 LQB6 LQB7 LQB8 LQB9 LQB10 LQB11 LQB12 LQB13 LQB14
+ LC0 LC1 LC2 LC3 LC4 LC5 LC6 LC7 LC8 LC9 LC10 LC11 LC12 LC13 LC14
+ LC15 LC16 LC17 LC18 LC19 LC20 LC21 LC22 LC23 LC24 LC25 LC26 LC27
+ LX0 LX1 LX2 LX3 LX4 LX5 LADC_OFF

* analog to digital
abridge_in [
+ LQB14 LQB13 LQB12 LQB11 LQB10 LQB9 LQB8 LQB7 LQB6 LQB5 LQB4 LQB3 LQB2 LQB1 LQB0
+ LQA14 LQA13 LQA12 LQA11 LQA10 LQA9 LQA8 LQA7 LQA6 LQA5 LQA4 LQA3 LQA2 LQA1 LQA0
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 ADAPT_EN CAL_EN MNC_EN DEM_EN PD
+ RST_N LCLK40 LCLK
+ ] [
+ lqb14_d lqb13_d lqb12_d lqb11_d lqb10_d lqb9_d lqb8_d lqb7_d lqb6_d lqb5_d lqb4_d lqb3_d lqb2_d lqb1_d lqb0_d
+ lqa14_d lqa13_d lqa12_d lqa11_d lqa10_d lqa9_d lqa8_d lqa7_d lqa6_d lqa5_d lqa4_d lqa3_d lqa2_d lqa1_d lqa0_d
+ d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d adapt_en_d cal_en_d mnc_en_d dem_en_d pd_d
+ rst_n_d lclk40_d lclk_d
+ ] logic_in

* the engine
acosim [
+ lqb14_d lqb13_d lqb12_d lqb11_d lqb10_d lqb9_d lqb8_d lqb7_d lqb6_d lqb5_d lqb4_d lqb3_d lqb2_d lqb1_d lqb0_d
+ lqa14_d lqa13_d lqa12_d lqa11_d lqa10_d lqa9_d lqa8_d lqa7_d lqa6_d lqa5_d lqa4_d lqa3_d lqa2_d lqa1_d lqa0_d
+ d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d adapt_en_d cal_en_d mnc_en_d dem_en_d pd_d
+ rst_n_d lclk40_d lclk_d
+ ] [
+ ladc_off_d lx5_d lx4_d lx3_d lx2_d lx1_d lx0_d lc27_d lc26_d lc25_d lc24_d lc23_d lc22_d lc21_d lc20_d
+ lc19_d lc18_d lc17_d lc16_d lc15_d lc14_d lc13_d lc12_d lc11_d lc10_d lc9_d lc8_d lc7_d lc6_d lc5_d
+ lc4_d lc3_d lc2_d lc1_d lc0_d
+ ] null logic_model

* digital to analog
abridge_out [
+ ladc_off_d lx5_d lx4_d lx3_d lx2_d lx1_d lx0_d lc27_d lc26_d lc25_d lc24_d lc23_d lc22_d lc21_d lc20_d
+ lc19_d lc18_d lc17_d lc16_d lc15_d lc14_d lc13_d lc12_d lc11_d lc10_d lc9_d lc8_d lc7_d lc6_d lc5_d
+ lc4_d lc3_d lc2_d lc1_d lc0_d
+ ] [
+ LADC_OFF LX5 LX4 LX3 LX2 LX1 LX0 LC27 LC26 LC25 LC24 LC23 LC22 LC21 LC20
+ LC19 LC18 LC17 LC16 LC15 LC14 LC13 LC12 LC11 LC10 LC9 LC8 LC7 LC6 LC5
+ LC4 LC3 LC2 LC1 LC0
+ ] logic_out

* Bridge delays are set because XSPICE defaults to 1 ns. The kit buffers behind the output
* bridges give the edges that the drivers see.
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=80p t_fall=80p input_load=1e-15
.ends logic
