* zinmnc top for tone_off, without the rings and samplers that stand still while the ADC is off
.subckt zinmnc VDDA VDDDRV VDDD VSS OUTP OUTN IREF CLK PD CLK40
+ LCLK LCLK40
+ LQA0 LQA1 LQA2 LQA3 LQA4 LQA5 LQA6 LQA7 LQA8 LQA9 LQA10 LQA11 LQA12 LQA13 LQA14
+ LQB0 LQB1 LQB2 LQB3 LQB4 LQB5 LQB6 LQB7 LQB8 LQB9 LQB10 LQB11 LQB12 LQB13 LQB14
+ LC0 LC1 LC2 LC3 LC4 LC5 LC6 LC7 LC8 LC9 LC10 LC11 LC12 LC13 LC14 LC15 LC16 LC17 LC18 LC19 LC20 LC21 LC22 LC23 LC24 LC25 LC26 LC27
+ LX0 LX1 LX2 LX3 LX4 LX5 LADC_OFF

* clocks and power-down release
xclk CLK PD ph0 ph1 ph2 ph3 ph4 clk40_int LCLK pds pdsb fc VDDDRV VSS clk_gen
xclk40 clk40_int VSS VSS VDDDRV VDDDRV CLK40 sky130_fd_sc_hd__buf_4
xclk40l clk40_int VSS VSS VDDD VDDD LCLK40 sky130_fd_sc_hd__buf_2

* bias
xbias IREF vbn vbnc vh pds pdsb fc VDDA VDDDRV VSS bias

* main array and loads
xarray OUTP OUTN
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27
+ ph0 ph1 vbn vbnc vh VDDDRV VSS dac_array
xload OUTP OUTN VDDA VSS dac_load

* correction DAC
xcorr OUTP OUTN x0 x1 x2 x3 x4 x5 ph0 vbn vbnc vh adc_pd VDDDRV VSS corr_dac

* ADC
* MNC_EN low and PD both power the ADC and the correction DAC down.
xadcpd LADC_OFF pds VSS VSS VDDDRV VDDDRV adc_pd sky130_fd_sc_hd__or2_1
xvi OUTP OUTN ra rb vbn adc_pd VDDA VSS vi_conv
* The V/I converter stays as the output's load. Without the rings nothing held RA and RB, and
* they drifted to 2.2 V, above VDDA, so they are tied low. The stopped rings hold them near 0.25 V.
* The LQA and LQB ports are tied in the deck.
rstopa ra VSS 1meg
rstopb rb VSS 1meg

* sampler clock, stopped with the ADC
* With the rings stopped both sides of every sense amplifier sit equal, so a running clock
* would burn power resolving noise in every period.
xsclk adc_pd LCLK VSS VSS VDDDRV VDDDRV sclk sky130_fd_sc_hd__and2b_2

* logic to analog boundary
xbufc0 LC0 VSS VSS VDDD VDDD c0 sky130_fd_sc_hd__buf_1
xbufc1 LC1 VSS VSS VDDD VDDD c1 sky130_fd_sc_hd__buf_1
xbufc2 LC2 VSS VSS VDDD VDDD c2 sky130_fd_sc_hd__buf_1
xbufc3 LC3 VSS VSS VDDD VDDD c3 sky130_fd_sc_hd__buf_1
xbufc4 LC4 VSS VSS VDDD VDDD c4 sky130_fd_sc_hd__buf_1
xbufc5 LC5 VSS VSS VDDD VDDD c5 sky130_fd_sc_hd__buf_1
xbufc6 LC6 VSS VSS VDDD VDDD c6 sky130_fd_sc_hd__buf_1
xbufc7 LC7 VSS VSS VDDD VDDD c7 sky130_fd_sc_hd__buf_1
xbufc8 LC8 VSS VSS VDDD VDDD c8 sky130_fd_sc_hd__buf_1
xbufc9 LC9 VSS VSS VDDD VDDD c9 sky130_fd_sc_hd__buf_1
xbufc10 LC10 VSS VSS VDDD VDDD c10 sky130_fd_sc_hd__buf_1
xbufc11 LC11 VSS VSS VDDD VDDD c11 sky130_fd_sc_hd__buf_1
xbufc12 LC12 VSS VSS VDDD VDDD c12 sky130_fd_sc_hd__buf_1
xbufc13 LC13 VSS VSS VDDD VDDD c13 sky130_fd_sc_hd__buf_1
xbufc14 LC14 VSS VSS VDDD VDDD c14 sky130_fd_sc_hd__buf_1
xbufc15 LC15 VSS VSS VDDD VDDD c15 sky130_fd_sc_hd__buf_1
xbufc16 LC16 VSS VSS VDDD VDDD c16 sky130_fd_sc_hd__buf_1
xbufc17 LC17 VSS VSS VDDD VDDD c17 sky130_fd_sc_hd__buf_1
xbufc18 LC18 VSS VSS VDDD VDDD c18 sky130_fd_sc_hd__buf_1
xbufc19 LC19 VSS VSS VDDD VDDD c19 sky130_fd_sc_hd__buf_1
xbufc20 LC20 VSS VSS VDDD VDDD c20 sky130_fd_sc_hd__buf_1
xbufc21 LC21 VSS VSS VDDD VDDD c21 sky130_fd_sc_hd__buf_1
xbufc22 LC22 VSS VSS VDDD VDDD c22 sky130_fd_sc_hd__buf_1
xbufc23 LC23 VSS VSS VDDD VDDD c23 sky130_fd_sc_hd__buf_1
xbufc24 LC24 VSS VSS VDDD VDDD c24 sky130_fd_sc_hd__buf_1
xbufc25 LC25 VSS VSS VDDD VDDD c25 sky130_fd_sc_hd__buf_1
xbufc26 LC26 VSS VSS VDDD VDDD c26 sky130_fd_sc_hd__buf_1
xbufc27 LC27 VSS VSS VDDD VDDD c27 sky130_fd_sc_hd__buf_1
xbufx0 LX0 VSS VSS VDDD VDDD x0 sky130_fd_sc_hd__buf_1
xbufx1 LX1 VSS VSS VDDD VDDD x1 sky130_fd_sc_hd__buf_1
xbufx2 LX2 VSS VSS VDDD VDDD x2 sky130_fd_sc_hd__buf_1
xbufx3 LX3 VSS VSS VDDD VDDD x3 sky130_fd_sc_hd__buf_1
xbufx4 LX4 VSS VSS VDDD VDDD x4 sky130_fd_sc_hd__buf_1
xbufx5 LX5 VSS VSS VDDD VDDD x5 sky130_fd_sc_hd__buf_1

* estimated wire loads
* Element bits run from the logic edge to the drivers (about 150 um each).
cwc0 c0 VSS 15f
cwc1 c1 VSS 15f
cwc2 c2 VSS 15f
cwc3 c3 VSS 15f
cwc4 c4 VSS 15f
cwc5 c5 VSS 15f
cwc6 c6 VSS 15f
cwc7 c7 VSS 15f
cwc8 c8 VSS 15f
cwc9 c9 VSS 15f
cwc10 c10 VSS 15f
cwc11 c11 VSS 15f
cwc12 c12 VSS 15f
cwc13 c13 VSS 15f
cwc14 c14 VSS 15f
cwc15 c15 VSS 15f
cwc16 c16 VSS 15f
cwc17 c17 VSS 15f
cwc18 c18 VSS 15f
cwc19 c19 VSS 15f
cwc20 c20 VSS 15f
cwc21 c21 VSS 15f
cwc22 c22 VSS 15f
cwc23 c23 VSS 15f
cwc24 c24 VSS 15f
cwc25 c25 VSS 15f
cwc26 c26 VSS 15f
cwc27 c27 VSS 15f
cwvbn vbn VSS 100f
cwvbnc vbnc VSS 100f
cwvh vh VSS 50f
cwoutp OUTP VSS 100f
cwoutn OUTN VSS 100f
.ends zinmnc
