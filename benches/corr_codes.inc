* The correction DAC as the macro wires it, with its bias, loads and the kit cells at its
* inputs, but without the main array, holding a sequence of codes for two CLK40 periods each.
* PH0 rises at about 3 ns + k 25 ns.

* supplies and reference
vdda vdda 0 {vdd}
vdrv vdddrv 0 {vdd}
vdig vddd 0 {vddd}
iref vdda irefs 50u
rref irefs iref 1k

* PD and LADC_OFF low throughout
vpd pd_s 0 0
rpd pd_s pd 100
vadcoff adcoff_s 0 0
radcoff adcoff_s ladc_off 100

* code sequence
* The logic launches x on CLK40's rising edge, at the start of PH2 (12.5 ns + k 25 ns here);
* the bits change 0.5 ns later. A code launched in period n is evaluated from period n+1, and
* the codes 1, 2, 4, 8, 16, 32, 31 and 63 follow code 0 at periods 1, 3, 5 and so on.
.param tl=38n te=100p
vx0 lx0_s 0 pwl(0 0 {tl} 0 {tl+te} {vddd} {tl+50n} {vddd} {tl+50n+te} 0
+ {tl+300n} 0 {tl+300n+te} {vddd})
vx1 lx1_s 0 pwl(0 0 {tl+50n} 0 {tl+50n+te} {vddd} {tl+100n} {vddd} {tl+100n+te} 0
+ {tl+300n} 0 {tl+300n+te} {vddd})
vx2 lx2_s 0 pwl(0 0 {tl+100n} 0 {tl+100n+te} {vddd} {tl+150n} {vddd} {tl+150n+te} 0
+ {tl+300n} 0 {tl+300n+te} {vddd})
vx3 lx3_s 0 pwl(0 0 {tl+150n} 0 {tl+150n+te} {vddd} {tl+200n} {vddd} {tl+200n+te} 0
+ {tl+300n} 0 {tl+300n+te} {vddd})
vx4 lx4_s 0 pwl(0 0 {tl+200n} 0 {tl+200n+te} {vddd} {tl+250n} {vddd} {tl+250n+te} 0
+ {tl+300n} 0 {tl+300n+te} {vddd})
vx5 lx5_s 0 pwl(0 0 {tl+250n} 0 {tl+250n+te} {vddd} {tl+300n} {vddd} {tl+300n+te} 0
+ {tl+350n} 0 {tl+350n+te} {vddd})
rx0 lx0_s lx0 100
rx1 lx1_s lx1 100
rx2 lx2_s lx2 100
rx3 lx3_s lx3 100
rx4 lx4_s lx4 100
rx5 lx5_s lx5 100

* bias, correction DAC, loads and the kit cells before them
xbias iref vbn vbnc vh pds pdsb fc vdda vdddrv 0 bias
xload outp outn vdda 0 dac_load
xcorr coutp coutn x0 x1 x2 x3 x4 x5 ph0 vbn vbnc vh adc_pd vdddrv 0 corr_dac
xadcpd ladc_off pds 0 0 vdddrv vdddrv adc_pd sky130_fd_sc_hd__or2_1
xbufx0 lx0 0 0 vddd vddd x0 sky130_fd_sc_hd__buf_1
xbufx1 lx1 0 0 vddd vddd x1 sky130_fd_sc_hd__buf_1
xbufx2 lx2 0 0 vddd vddd x2 sky130_fd_sc_hd__buf_1
xbufx3 lx3 0 0 vddd vddd x3 sky130_fd_sc_hd__buf_1
xbufx4 lx4 0 0 vddd vddd x4 sky130_fd_sc_hd__buf_1
xbufx5 lx5 0 0 vddd vddd x5 sky130_fd_sc_hd__buf_1

* output current meters
vmp coutp outp 0
vmn coutn outn 0

* the macro's wire loads
cwvbn vbn 0 100f
cwvbnc vbnc 0 100f
cwvh vh 0 50f
cwoutp outp 0 100f
cwoutn outn 0 100f

* every correction latch resolved to code 0 for the operating point
.ic v(xcorr.xb0.g2n)=0 v(xcorr.xb1.g2n)=0 v(xcorr.xb2.g2n)=0 v(xcorr.xb3.g2n)=0 v(xcorr.xb4.g2n)=0 v(xcorr.xb5.g2n)=0
