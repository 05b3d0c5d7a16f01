* zinmnc ring sampler, a clocked sense amplifier and a latch for each ring stage
.subckt ring_sampler CLK P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 VDDDRV VSS

* device sizes
* PMOS inputs, because the ring nodes swing only between VSS and VR.
* The latch PMOS are long so that the set and reset pull-downs win the ratio.
.param winput=1 wtail=2 wcrossp=1 wcrossn=0.64 wreset=0.42 lmin=0.15
.param wlatchn=0.42 wlatchp=0.42 llatchp=0.3 wforce=0.84 wclkn=2 wclkp=4

* clock inverter
* CLKB low is the evaluate phase, so every sense amplifier fires on the rising CLK edge.
xclkp clkb CLK VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wclkp} l={lmin} ad={wclkp*0.29} as={wclkp*0.29} pd={2*(wclkp+0.29)} ps={2*(wclkp+0.29)}
xclkn clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w={wclkn} l={lmin} ad={wclkn*0.29} as={wclkn*0.29} pd={2*(wclkn+0.29)} ps={2*(wclkn+0.29)}

* The lower input draws more tail current, so set (under the N input) rises when Pi > Ni.
* Both outputs rest low while CLK is low, which leaves the latch holding Qi.

* bit 0
xtail0 tail0 clkb VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wtail} l={lmin} ad={wtail*0.29} as={wtail*0.29} pd={2*(wtail+0.29)} ps={2*(wtail+0.29)}
xinp0 xp0 P0 tail0 VDDDRV sky130_fd_pr__pfet_01v8 w={winput} l={lmin} ad={winput*0.29} as={winput*0.29} pd={2*(winput+0.29)} ps={2*(winput+0.29)}
xinn0 xn0 N0 tail0 VDDDRV sky130_fd_pr__pfet_01v8 w={winput} l={lmin} ad={winput*0.29} as={winput*0.29} pd={2*(winput+0.29)} ps={2*(winput+0.29)}
xcpp0 reset0 set0 xp0 VDDDRV sky130_fd_pr__pfet_01v8 w={wcrossp} l={lmin} ad={wcrossp*0.29} as={wcrossp*0.29} pd={2*(wcrossp+0.29)} ps={2*(wcrossp+0.29)}
xcpn0 set0 reset0 xn0 VDDDRV sky130_fd_pr__pfet_01v8 w={wcrossp} l={lmin} ad={wcrossp*0.29} as={wcrossp*0.29} pd={2*(wcrossp+0.29)} ps={2*(wcrossp+0.29)}
xcnp0 reset0 set0 VSS VSS sky130_fd_pr__nfet_01v8 w={wcrossn} l={lmin} ad={wcrossn*0.29} as={wcrossn*0.29} pd={2*(wcrossn+0.29)} ps={2*(wcrossn+0.29)}
xcnn0 set0 reset0 VSS VSS sky130_fd_pr__nfet_01v8 w={wcrossn} l={lmin} ad={wcrossn*0.29} as={wcrossn*0.29} pd={2*(wcrossn+0.29)} ps={2*(wcrossn+0.29)}
xrsp0 reset0 clkb VSS VSS sky130_fd_pr__nfet_01v8 w={wreset} l={lmin} ad={wreset*0.29} as={wreset*0.29} pd={2*(wreset+0.29)} ps={2*(wreset+0.29)}
xrsn0 set0 clkb VSS VSS sky130_fd_pr__nfet_01v8 w={wreset} l={lmin} ad={wreset*0.29} as={wreset*0.29} pd={2*(wreset+0.29)} ps={2*(wreset+0.29)}
xlpq0 Q0 qb0 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wlatchp} l={llatchp} ad={wlatchp*0.29} as={wlatchp*0.29} pd={2*(wlatchp+0.29)} ps={2*(wlatchp+0.29)}
xlnq0 Q0 qb0 VSS VSS sky130_fd_pr__nfet_01v8 w={wlatchn} l={lmin} ad={wlatchn*0.29} as={wlatchn*0.29} pd={2*(wlatchn+0.29)} ps={2*(wlatchn+0.29)}
xlpb0 qb0 Q0 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wlatchp} l={llatchp} ad={wlatchp*0.29} as={wlatchp*0.29} pd={2*(wlatchp+0.29)} ps={2*(wlatchp+0.29)}
xlnb0 qb0 Q0 VSS VSS sky130_fd_pr__nfet_01v8 w={wlatchn} l={lmin} ad={wlatchn*0.29} as={wlatchn*0.29} pd={2*(wlatchn+0.29)} ps={2*(wlatchn+0.29)}
xsetq0 qb0 set0 VSS VSS sky130_fd_pr__nfet_01v8 w={wforce} l={lmin} ad={wforce*0.29} as={wforce*0.29} pd={2*(wforce+0.29)} ps={2*(wforce+0.29)}
xrstq0 Q0 reset0 VSS VSS sky130_fd_pr__nfet_01v8 w={wforce} l={lmin} ad={wforce*0.29} as={wforce*0.29} pd={2*(wforce+0.29)} ps={2*(wforce+0.29)}

* bit 1
xtail1 tail1 clkb VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wtail} l={lmin} ad={wtail*0.29} as={wtail*0.29} pd={2*(wtail+0.29)} ps={2*(wtail+0.29)}
xinp1 xp1 P1 tail1 VDDDRV sky130_fd_pr__pfet_01v8 w={winput} l={lmin} ad={winput*0.29} as={winput*0.29} pd={2*(winput+0.29)} ps={2*(winput+0.29)}
xinn1 xn1 N1 tail1 VDDDRV sky130_fd_pr__pfet_01v8 w={winput} l={lmin} ad={winput*0.29} as={winput*0.29} pd={2*(winput+0.29)} ps={2*(winput+0.29)}
xcpp1 reset1 set1 xp1 VDDDRV sky130_fd_pr__pfet_01v8 w={wcrossp} l={lmin} ad={wcrossp*0.29} as={wcrossp*0.29} pd={2*(wcrossp+0.29)} ps={2*(wcrossp+0.29)}
xcpn1 set1 reset1 xn1 VDDDRV sky130_fd_pr__pfet_01v8 w={wcrossp} l={lmin} ad={wcrossp*0.29} as={wcrossp*0.29} pd={2*(wcrossp+0.29)} ps={2*(wcrossp+0.29)}
xcnp1 reset1 set1 VSS VSS sky130_fd_pr__nfet_01v8 w={wcrossn} l={lmin} ad={wcrossn*0.29} as={wcrossn*0.29} pd={2*(wcrossn+0.29)} ps={2*(wcrossn+0.29)}
xcnn1 set1 reset1 VSS VSS sky130_fd_pr__nfet_01v8 w={wcrossn} l={lmin} ad={wcrossn*0.29} as={wcrossn*0.29} pd={2*(wcrossn+0.29)} ps={2*(wcrossn+0.29)}
xrsp1 reset1 clkb VSS VSS sky130_fd_pr__nfet_01v8 w={wreset} l={lmin} ad={wreset*0.29} as={wreset*0.29} pd={2*(wreset+0.29)} ps={2*(wreset+0.29)}
xrsn1 set1 clkb VSS VSS sky130_fd_pr__nfet_01v8 w={wreset} l={lmin} ad={wreset*0.29} as={wreset*0.29} pd={2*(wreset+0.29)} ps={2*(wreset+0.29)}
xlpq1 Q1 qb1 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wlatchp} l={llatchp} ad={wlatchp*0.29} as={wlatchp*0.29} pd={2*(wlatchp+0.29)} ps={2*(wlatchp+0.29)}
xlnq1 Q1 qb1 VSS VSS sky130_fd_pr__nfet_01v8 w={wlatchn} l={lmin} ad={wlatchn*0.29} as={wlatchn*0.29} pd={2*(wlatchn+0.29)} ps={2*(wlatchn+0.29)}
xlpb1 qb1 Q1 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wlatchp} l={llatchp} ad={wlatchp*0.29} as={wlatchp*0.29} pd={2*(wlatchp+0.29)} ps={2*(wlatchp+0.29)}
xlnb1 qb1 Q1 VSS VSS sky130_fd_pr__nfet_01v8 w={wlatchn} l={lmin} ad={wlatchn*0.29} as={wlatchn*0.29} pd={2*(wlatchn+0.29)} ps={2*(wlatchn+0.29)}
xsetq1 qb1 set1 VSS VSS sky130_fd_pr__nfet_01v8 w={wforce} l={lmin} ad={wforce*0.29} as={wforce*0.29} pd={2*(wforce+0.29)} ps={2*(wforce+0.29)}
xrstq1 Q1 reset1 VSS VSS sky130_fd_pr__nfet_01v8 w={wforce} l={lmin} ad={wforce*0.29} as={wforce*0.29} pd={2*(wforce+0.29)} ps={2*(wforce+0.29)}

* bit 2
xtail2 tail2 clkb VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wtail} l={lmin} ad={wtail*0.29} as={wtail*0.29} pd={2*(wtail+0.29)} ps={2*(wtail+0.29)}
xinp2 xp2 P2 tail2 VDDDRV sky130_fd_pr__pfet_01v8 w={winput} l={lmin} ad={winput*0.29} as={winput*0.29} pd={2*(winput+0.29)} ps={2*(winput+0.29)}
xinn2 xn2 N2 tail2 VDDDRV sky130_fd_pr__pfet_01v8 w={winput} l={lmin} ad={winput*0.29} as={winput*0.29} pd={2*(winput+0.29)} ps={2*(winput+0.29)}
xcpp2 reset2 set2 xp2 VDDDRV sky130_fd_pr__pfet_01v8 w={wcrossp} l={lmin} ad={wcrossp*0.29} as={wcrossp*0.29} pd={2*(wcrossp+0.29)} ps={2*(wcrossp+0.29)}
xcpn2 set2 reset2 xn2 VDDDRV sky130_fd_pr__pfet_01v8 w={wcrossp} l={lmin} ad={wcrossp*0.29} as={wcrossp*0.29} pd={2*(wcrossp+0.29)} ps={2*(wcrossp+0.29)}
xcnp2 reset2 set2 VSS VSS sky130_fd_pr__nfet_01v8 w={wcrossn} l={lmin} ad={wcrossn*0.29} as={wcrossn*0.29} pd={2*(wcrossn+0.29)} ps={2*(wcrossn+0.29)}
xcnn2 set2 reset2 VSS VSS sky130_fd_pr__nfet_01v8 w={wcrossn} l={lmin} ad={wcrossn*0.29} as={wcrossn*0.29} pd={2*(wcrossn+0.29)} ps={2*(wcrossn+0.29)}
xrsp2 reset2 clkb VSS VSS sky130_fd_pr__nfet_01v8 w={wreset} l={lmin} ad={wreset*0.29} as={wreset*0.29} pd={2*(wreset+0.29)} ps={2*(wreset+0.29)}
xrsn2 set2 clkb VSS VSS sky130_fd_pr__nfet_01v8 w={wreset} l={lmin} ad={wreset*0.29} as={wreset*0.29} pd={2*(wreset+0.29)} ps={2*(wreset+0.29)}
xlpq2 Q2 qb2 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wlatchp} l={llatchp} ad={wlatchp*0.29} as={wlatchp*0.29} pd={2*(wlatchp+0.29)} ps={2*(wlatchp+0.29)}
xlnq2 Q2 qb2 VSS VSS sky130_fd_pr__nfet_01v8 w={wlatchn} l={lmin} ad={wlatchn*0.29} as={wlatchn*0.29} pd={2*(wlatchn+0.29)} ps={2*(wlatchn+0.29)}
xlpb2 qb2 Q2 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wlatchp} l={llatchp} ad={wlatchp*0.29} as={wlatchp*0.29} pd={2*(wlatchp+0.29)} ps={2*(wlatchp+0.29)}
xlnb2 qb2 Q2 VSS VSS sky130_fd_pr__nfet_01v8 w={wlatchn} l={lmin} ad={wlatchn*0.29} as={wlatchn*0.29} pd={2*(wlatchn+0.29)} ps={2*(wlatchn+0.29)}
xsetq2 qb2 set2 VSS VSS sky130_fd_pr__nfet_01v8 w={wforce} l={lmin} ad={wforce*0.29} as={wforce*0.29} pd={2*(wforce+0.29)} ps={2*(wforce+0.29)}
xrstq2 Q2 reset2 VSS VSS sky130_fd_pr__nfet_01v8 w={wforce} l={lmin} ad={wforce*0.29} as={wforce*0.29} pd={2*(wforce+0.29)} ps={2*(wforce+0.29)}

* bit 3
xtail3 tail3 clkb VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wtail} l={lmin} ad={wtail*0.29} as={wtail*0.29} pd={2*(wtail+0.29)} ps={2*(wtail+0.29)}
xinp3 xp3 P3 tail3 VDDDRV sky130_fd_pr__pfet_01v8 w={winput} l={lmin} ad={winput*0.29} as={winput*0.29} pd={2*(winput+0.29)} ps={2*(winput+0.29)}
xinn3 xn3 N3 tail3 VDDDRV sky130_fd_pr__pfet_01v8 w={winput} l={lmin} ad={winput*0.29} as={winput*0.29} pd={2*(winput+0.29)} ps={2*(winput+0.29)}
xcpp3 reset3 set3 xp3 VDDDRV sky130_fd_pr__pfet_01v8 w={wcrossp} l={lmin} ad={wcrossp*0.29} as={wcrossp*0.29} pd={2*(wcrossp+0.29)} ps={2*(wcrossp+0.29)}
xcpn3 set3 reset3 xn3 VDDDRV sky130_fd_pr__pfet_01v8 w={wcrossp} l={lmin} ad={wcrossp*0.29} as={wcrossp*0.29} pd={2*(wcrossp+0.29)} ps={2*(wcrossp+0.29)}
xcnp3 reset3 set3 VSS VSS sky130_fd_pr__nfet_01v8 w={wcrossn} l={lmin} ad={wcrossn*0.29} as={wcrossn*0.29} pd={2*(wcrossn+0.29)} ps={2*(wcrossn+0.29)}
xcnn3 set3 reset3 VSS VSS sky130_fd_pr__nfet_01v8 w={wcrossn} l={lmin} ad={wcrossn*0.29} as={wcrossn*0.29} pd={2*(wcrossn+0.29)} ps={2*(wcrossn+0.29)}
xrsp3 reset3 clkb VSS VSS sky130_fd_pr__nfet_01v8 w={wreset} l={lmin} ad={wreset*0.29} as={wreset*0.29} pd={2*(wreset+0.29)} ps={2*(wreset+0.29)}
xrsn3 set3 clkb VSS VSS sky130_fd_pr__nfet_01v8 w={wreset} l={lmin} ad={wreset*0.29} as={wreset*0.29} pd={2*(wreset+0.29)} ps={2*(wreset+0.29)}
xlpq3 Q3 qb3 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wlatchp} l={llatchp} ad={wlatchp*0.29} as={wlatchp*0.29} pd={2*(wlatchp+0.29)} ps={2*(wlatchp+0.29)}
xlnq3 Q3 qb3 VSS VSS sky130_fd_pr__nfet_01v8 w={wlatchn} l={lmin} ad={wlatchn*0.29} as={wlatchn*0.29} pd={2*(wlatchn+0.29)} ps={2*(wlatchn+0.29)}
xlpb3 qb3 Q3 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wlatchp} l={llatchp} ad={wlatchp*0.29} as={wlatchp*0.29} pd={2*(wlatchp+0.29)} ps={2*(wlatchp+0.29)}
xlnb3 qb3 Q3 VSS VSS sky130_fd_pr__nfet_01v8 w={wlatchn} l={lmin} ad={wlatchn*0.29} as={wlatchn*0.29} pd={2*(wlatchn+0.29)} ps={2*(wlatchn+0.29)}
xsetq3 qb3 set3 VSS VSS sky130_fd_pr__nfet_01v8 w={wforce} l={lmin} ad={wforce*0.29} as={wforce*0.29} pd={2*(wforce+0.29)} ps={2*(wforce+0.29)}
xrstq3 Q3 reset3 VSS VSS sky130_fd_pr__nfet_01v8 w={wforce} l={lmin} ad={wforce*0.29} as={wforce*0.29} pd={2*(wforce+0.29)} ps={2*(wforce+0.29)}

* bit 4
xtail4 tail4 clkb VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wtail} l={lmin} ad={wtail*0.29} as={wtail*0.29} pd={2*(wtail+0.29)} ps={2*(wtail+0.29)}
xinp4 xp4 P4 tail4 VDDDRV sky130_fd_pr__pfet_01v8 w={winput} l={lmin} ad={winput*0.29} as={winput*0.29} pd={2*(winput+0.29)} ps={2*(winput+0.29)}
xinn4 xn4 N4 tail4 VDDDRV sky130_fd_pr__pfet_01v8 w={winput} l={lmin} ad={winput*0.29} as={winput*0.29} pd={2*(winput+0.29)} ps={2*(winput+0.29)}
xcpp4 reset4 set4 xp4 VDDDRV sky130_fd_pr__pfet_01v8 w={wcrossp} l={lmin} ad={wcrossp*0.29} as={wcrossp*0.29} pd={2*(wcrossp+0.29)} ps={2*(wcrossp+0.29)}
xcpn4 set4 reset4 xn4 VDDDRV sky130_fd_pr__pfet_01v8 w={wcrossp} l={lmin} ad={wcrossp*0.29} as={wcrossp*0.29} pd={2*(wcrossp+0.29)} ps={2*(wcrossp+0.29)}
xcnp4 reset4 set4 VSS VSS sky130_fd_pr__nfet_01v8 w={wcrossn} l={lmin} ad={wcrossn*0.29} as={wcrossn*0.29} pd={2*(wcrossn+0.29)} ps={2*(wcrossn+0.29)}
xcnn4 set4 reset4 VSS VSS sky130_fd_pr__nfet_01v8 w={wcrossn} l={lmin} ad={wcrossn*0.29} as={wcrossn*0.29} pd={2*(wcrossn+0.29)} ps={2*(wcrossn+0.29)}
xrsp4 reset4 clkb VSS VSS sky130_fd_pr__nfet_01v8 w={wreset} l={lmin} ad={wreset*0.29} as={wreset*0.29} pd={2*(wreset+0.29)} ps={2*(wreset+0.29)}
xrsn4 set4 clkb VSS VSS sky130_fd_pr__nfet_01v8 w={wreset} l={lmin} ad={wreset*0.29} as={wreset*0.29} pd={2*(wreset+0.29)} ps={2*(wreset+0.29)}
xlpq4 Q4 qb4 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wlatchp} l={llatchp} ad={wlatchp*0.29} as={wlatchp*0.29} pd={2*(wlatchp+0.29)} ps={2*(wlatchp+0.29)}
xlnq4 Q4 qb4 VSS VSS sky130_fd_pr__nfet_01v8 w={wlatchn} l={lmin} ad={wlatchn*0.29} as={wlatchn*0.29} pd={2*(wlatchn+0.29)} ps={2*(wlatchn+0.29)}
xlpb4 qb4 Q4 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wlatchp} l={llatchp} ad={wlatchp*0.29} as={wlatchp*0.29} pd={2*(wlatchp+0.29)} ps={2*(wlatchp+0.29)}
xlnb4 qb4 Q4 VSS VSS sky130_fd_pr__nfet_01v8 w={wlatchn} l={lmin} ad={wlatchn*0.29} as={wlatchn*0.29} pd={2*(wlatchn+0.29)} ps={2*(wlatchn+0.29)}
xsetq4 qb4 set4 VSS VSS sky130_fd_pr__nfet_01v8 w={wforce} l={lmin} ad={wforce*0.29} as={wforce*0.29} pd={2*(wforce+0.29)} ps={2*(wforce+0.29)}
xrstq4 Q4 reset4 VSS VSS sky130_fd_pr__nfet_01v8 w={wforce} l={lmin} ad={wforce*0.29} as={wforce*0.29} pd={2*(wforce+0.29)} ps={2*(wforce+0.29)}

* bit 5
xtail5 tail5 clkb VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wtail} l={lmin} ad={wtail*0.29} as={wtail*0.29} pd={2*(wtail+0.29)} ps={2*(wtail+0.29)}
xinp5 xp5 P5 tail5 VDDDRV sky130_fd_pr__pfet_01v8 w={winput} l={lmin} ad={winput*0.29} as={winput*0.29} pd={2*(winput+0.29)} ps={2*(winput+0.29)}
xinn5 xn5 N5 tail5 VDDDRV sky130_fd_pr__pfet_01v8 w={winput} l={lmin} ad={winput*0.29} as={winput*0.29} pd={2*(winput+0.29)} ps={2*(winput+0.29)}
xcpp5 reset5 set5 xp5 VDDDRV sky130_fd_pr__pfet_01v8 w={wcrossp} l={lmin} ad={wcrossp*0.29} as={wcrossp*0.29} pd={2*(wcrossp+0.29)} ps={2*(wcrossp+0.29)}
xcpn5 set5 reset5 xn5 VDDDRV sky130_fd_pr__pfet_01v8 w={wcrossp} l={lmin} ad={wcrossp*0.29} as={wcrossp*0.29} pd={2*(wcrossp+0.29)} ps={2*(wcrossp+0.29)}
xcnp5 reset5 set5 VSS VSS sky130_fd_pr__nfet_01v8 w={wcrossn} l={lmin} ad={wcrossn*0.29} as={wcrossn*0.29} pd={2*(wcrossn+0.29)} ps={2*(wcrossn+0.29)}
xcnn5 set5 reset5 VSS VSS sky130_fd_pr__nfet_01v8 w={wcrossn} l={lmin} ad={wcrossn*0.29} as={wcrossn*0.29} pd={2*(wcrossn+0.29)} ps={2*(wcrossn+0.29)}
xrsp5 reset5 clkb VSS VSS sky130_fd_pr__nfet_01v8 w={wreset} l={lmin} ad={wreset*0.29} as={wreset*0.29} pd={2*(wreset+0.29)} ps={2*(wreset+0.29)}
xrsn5 set5 clkb VSS VSS sky130_fd_pr__nfet_01v8 w={wreset} l={lmin} ad={wreset*0.29} as={wreset*0.29} pd={2*(wreset+0.29)} ps={2*(wreset+0.29)}
xlpq5 Q5 qb5 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wlatchp} l={llatchp} ad={wlatchp*0.29} as={wlatchp*0.29} pd={2*(wlatchp+0.29)} ps={2*(wlatchp+0.29)}
xlnq5 Q5 qb5 VSS VSS sky130_fd_pr__nfet_01v8 w={wlatchn} l={lmin} ad={wlatchn*0.29} as={wlatchn*0.29} pd={2*(wlatchn+0.29)} ps={2*(wlatchn+0.29)}
xlpb5 qb5 Q5 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wlatchp} l={llatchp} ad={wlatchp*0.29} as={wlatchp*0.29} pd={2*(wlatchp+0.29)} ps={2*(wlatchp+0.29)}
xlnb5 qb5 Q5 VSS VSS sky130_fd_pr__nfet_01v8 w={wlatchn} l={lmin} ad={wlatchn*0.29} as={wlatchn*0.29} pd={2*(wlatchn+0.29)} ps={2*(wlatchn+0.29)}
xsetq5 qb5 set5 VSS VSS sky130_fd_pr__nfet_01v8 w={wforce} l={lmin} ad={wforce*0.29} as={wforce*0.29} pd={2*(wforce+0.29)} ps={2*(wforce+0.29)}
xrstq5 Q5 reset5 VSS VSS sky130_fd_pr__nfet_01v8 w={wforce} l={lmin} ad={wforce*0.29} as={wforce*0.29} pd={2*(wforce+0.29)} ps={2*(wforce+0.29)}

* bit 6
xtail6 tail6 clkb VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wtail} l={lmin} ad={wtail*0.29} as={wtail*0.29} pd={2*(wtail+0.29)} ps={2*(wtail+0.29)}
xinp6 xp6 P6 tail6 VDDDRV sky130_fd_pr__pfet_01v8 w={winput} l={lmin} ad={winput*0.29} as={winput*0.29} pd={2*(winput+0.29)} ps={2*(winput+0.29)}
xinn6 xn6 N6 tail6 VDDDRV sky130_fd_pr__pfet_01v8 w={winput} l={lmin} ad={winput*0.29} as={winput*0.29} pd={2*(winput+0.29)} ps={2*(winput+0.29)}
xcpp6 reset6 set6 xp6 VDDDRV sky130_fd_pr__pfet_01v8 w={wcrossp} l={lmin} ad={wcrossp*0.29} as={wcrossp*0.29} pd={2*(wcrossp+0.29)} ps={2*(wcrossp+0.29)}
xcpn6 set6 reset6 xn6 VDDDRV sky130_fd_pr__pfet_01v8 w={wcrossp} l={lmin} ad={wcrossp*0.29} as={wcrossp*0.29} pd={2*(wcrossp+0.29)} ps={2*(wcrossp+0.29)}
xcnp6 reset6 set6 VSS VSS sky130_fd_pr__nfet_01v8 w={wcrossn} l={lmin} ad={wcrossn*0.29} as={wcrossn*0.29} pd={2*(wcrossn+0.29)} ps={2*(wcrossn+0.29)}
xcnn6 set6 reset6 VSS VSS sky130_fd_pr__nfet_01v8 w={wcrossn} l={lmin} ad={wcrossn*0.29} as={wcrossn*0.29} pd={2*(wcrossn+0.29)} ps={2*(wcrossn+0.29)}
xrsp6 reset6 clkb VSS VSS sky130_fd_pr__nfet_01v8 w={wreset} l={lmin} ad={wreset*0.29} as={wreset*0.29} pd={2*(wreset+0.29)} ps={2*(wreset+0.29)}
xrsn6 set6 clkb VSS VSS sky130_fd_pr__nfet_01v8 w={wreset} l={lmin} ad={wreset*0.29} as={wreset*0.29} pd={2*(wreset+0.29)} ps={2*(wreset+0.29)}
xlpq6 Q6 qb6 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wlatchp} l={llatchp} ad={wlatchp*0.29} as={wlatchp*0.29} pd={2*(wlatchp+0.29)} ps={2*(wlatchp+0.29)}
xlnq6 Q6 qb6 VSS VSS sky130_fd_pr__nfet_01v8 w={wlatchn} l={lmin} ad={wlatchn*0.29} as={wlatchn*0.29} pd={2*(wlatchn+0.29)} ps={2*(wlatchn+0.29)}
xlpb6 qb6 Q6 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wlatchp} l={llatchp} ad={wlatchp*0.29} as={wlatchp*0.29} pd={2*(wlatchp+0.29)} ps={2*(wlatchp+0.29)}
xlnb6 qb6 Q6 VSS VSS sky130_fd_pr__nfet_01v8 w={wlatchn} l={lmin} ad={wlatchn*0.29} as={wlatchn*0.29} pd={2*(wlatchn+0.29)} ps={2*(wlatchn+0.29)}
xsetq6 qb6 set6 VSS VSS sky130_fd_pr__nfet_01v8 w={wforce} l={lmin} ad={wforce*0.29} as={wforce*0.29} pd={2*(wforce+0.29)} ps={2*(wforce+0.29)}
xrstq6 Q6 reset6 VSS VSS sky130_fd_pr__nfet_01v8 w={wforce} l={lmin} ad={wforce*0.29} as={wforce*0.29} pd={2*(wforce+0.29)} ps={2*(wforce+0.29)}

* bit 7
xtail7 tail7 clkb VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wtail} l={lmin} ad={wtail*0.29} as={wtail*0.29} pd={2*(wtail+0.29)} ps={2*(wtail+0.29)}
xinp7 xp7 P7 tail7 VDDDRV sky130_fd_pr__pfet_01v8 w={winput} l={lmin} ad={winput*0.29} as={winput*0.29} pd={2*(winput+0.29)} ps={2*(winput+0.29)}
xinn7 xn7 N7 tail7 VDDDRV sky130_fd_pr__pfet_01v8 w={winput} l={lmin} ad={winput*0.29} as={winput*0.29} pd={2*(winput+0.29)} ps={2*(winput+0.29)}
xcpp7 reset7 set7 xp7 VDDDRV sky130_fd_pr__pfet_01v8 w={wcrossp} l={lmin} ad={wcrossp*0.29} as={wcrossp*0.29} pd={2*(wcrossp+0.29)} ps={2*(wcrossp+0.29)}
xcpn7 set7 reset7 xn7 VDDDRV sky130_fd_pr__pfet_01v8 w={wcrossp} l={lmin} ad={wcrossp*0.29} as={wcrossp*0.29} pd={2*(wcrossp+0.29)} ps={2*(wcrossp+0.29)}
xcnp7 reset7 set7 VSS VSS sky130_fd_pr__nfet_01v8 w={wcrossn} l={lmin} ad={wcrossn*0.29} as={wcrossn*0.29} pd={2*(wcrossn+0.29)} ps={2*(wcrossn+0.29)}
xcnn7 set7 reset7 VSS VSS sky130_fd_pr__nfet_01v8 w={wcrossn} l={lmin} ad={wcrossn*0.29} as={wcrossn*0.29} pd={2*(wcrossn+0.29)} ps={2*(wcrossn+0.29)}
xrsp7 reset7 clkb VSS VSS sky130_fd_pr__nfet_01v8 w={wreset} l={lmin} ad={wreset*0.29} as={wreset*0.29} pd={2*(wreset+0.29)} ps={2*(wreset+0.29)}
xrsn7 set7 clkb VSS VSS sky130_fd_pr__nfet_01v8 w={wreset} l={lmin} ad={wreset*0.29} as={wreset*0.29} pd={2*(wreset+0.29)} ps={2*(wreset+0.29)}
xlpq7 Q7 qb7 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wlatchp} l={llatchp} ad={wlatchp*0.29} as={wlatchp*0.29} pd={2*(wlatchp+0.29)} ps={2*(wlatchp+0.29)}
xlnq7 Q7 qb7 VSS VSS sky130_fd_pr__nfet_01v8 w={wlatchn} l={lmin} ad={wlatchn*0.29} as={wlatchn*0.29} pd={2*(wlatchn+0.29)} ps={2*(wlatchn+0.29)}
xlpb7 qb7 Q7 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wlatchp} l={llatchp} ad={wlatchp*0.29} as={wlatchp*0.29} pd={2*(wlatchp+0.29)} ps={2*(wlatchp+0.29)}
xlnb7 qb7 Q7 VSS VSS sky130_fd_pr__nfet_01v8 w={wlatchn} l={lmin} ad={wlatchn*0.29} as={wlatchn*0.29} pd={2*(wlatchn+0.29)} ps={2*(wlatchn+0.29)}
xsetq7 qb7 set7 VSS VSS sky130_fd_pr__nfet_01v8 w={wforce} l={lmin} ad={wforce*0.29} as={wforce*0.29} pd={2*(wforce+0.29)} ps={2*(wforce+0.29)}
xrstq7 Q7 reset7 VSS VSS sky130_fd_pr__nfet_01v8 w={wforce} l={lmin} ad={wforce*0.29} as={wforce*0.29} pd={2*(wforce+0.29)} ps={2*(wforce+0.29)}

* bit 8
xtail8 tail8 clkb VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wtail} l={lmin} ad={wtail*0.29} as={wtail*0.29} pd={2*(wtail+0.29)} ps={2*(wtail+0.29)}
xinp8 xp8 P8 tail8 VDDDRV sky130_fd_pr__pfet_01v8 w={winput} l={lmin} ad={winput*0.29} as={winput*0.29} pd={2*(winput+0.29)} ps={2*(winput+0.29)}
xinn8 xn8 N8 tail8 VDDDRV sky130_fd_pr__pfet_01v8 w={winput} l={lmin} ad={winput*0.29} as={winput*0.29} pd={2*(winput+0.29)} ps={2*(winput+0.29)}
xcpp8 reset8 set8 xp8 VDDDRV sky130_fd_pr__pfet_01v8 w={wcrossp} l={lmin} ad={wcrossp*0.29} as={wcrossp*0.29} pd={2*(wcrossp+0.29)} ps={2*(wcrossp+0.29)}
xcpn8 set8 reset8 xn8 VDDDRV sky130_fd_pr__pfet_01v8 w={wcrossp} l={lmin} ad={wcrossp*0.29} as={wcrossp*0.29} pd={2*(wcrossp+0.29)} ps={2*(wcrossp+0.29)}
xcnp8 reset8 set8 VSS VSS sky130_fd_pr__nfet_01v8 w={wcrossn} l={lmin} ad={wcrossn*0.29} as={wcrossn*0.29} pd={2*(wcrossn+0.29)} ps={2*(wcrossn+0.29)}
xcnn8 set8 reset8 VSS VSS sky130_fd_pr__nfet_01v8 w={wcrossn} l={lmin} ad={wcrossn*0.29} as={wcrossn*0.29} pd={2*(wcrossn+0.29)} ps={2*(wcrossn+0.29)}
xrsp8 reset8 clkb VSS VSS sky130_fd_pr__nfet_01v8 w={wreset} l={lmin} ad={wreset*0.29} as={wreset*0.29} pd={2*(wreset+0.29)} ps={2*(wreset+0.29)}
xrsn8 set8 clkb VSS VSS sky130_fd_pr__nfet_01v8 w={wreset} l={lmin} ad={wreset*0.29} as={wreset*0.29} pd={2*(wreset+0.29)} ps={2*(wreset+0.29)}
xlpq8 Q8 qb8 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wlatchp} l={llatchp} ad={wlatchp*0.29} as={wlatchp*0.29} pd={2*(wlatchp+0.29)} ps={2*(wlatchp+0.29)}
xlnq8 Q8 qb8 VSS VSS sky130_fd_pr__nfet_01v8 w={wlatchn} l={lmin} ad={wlatchn*0.29} as={wlatchn*0.29} pd={2*(wlatchn+0.29)} ps={2*(wlatchn+0.29)}
xlpb8 qb8 Q8 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wlatchp} l={llatchp} ad={wlatchp*0.29} as={wlatchp*0.29} pd={2*(wlatchp+0.29)} ps={2*(wlatchp+0.29)}
xlnb8 qb8 Q8 VSS VSS sky130_fd_pr__nfet_01v8 w={wlatchn} l={lmin} ad={wlatchn*0.29} as={wlatchn*0.29} pd={2*(wlatchn+0.29)} ps={2*(wlatchn+0.29)}
xsetq8 qb8 set8 VSS VSS sky130_fd_pr__nfet_01v8 w={wforce} l={lmin} ad={wforce*0.29} as={wforce*0.29} pd={2*(wforce+0.29)} ps={2*(wforce+0.29)}
xrstq8 Q8 reset8 VSS VSS sky130_fd_pr__nfet_01v8 w={wforce} l={lmin} ad={wforce*0.29} as={wforce*0.29} pd={2*(wforce+0.29)} ps={2*(wforce+0.29)}

* bit 9
xtail9 tail9 clkb VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wtail} l={lmin} ad={wtail*0.29} as={wtail*0.29} pd={2*(wtail+0.29)} ps={2*(wtail+0.29)}
xinp9 xp9 P9 tail9 VDDDRV sky130_fd_pr__pfet_01v8 w={winput} l={lmin} ad={winput*0.29} as={winput*0.29} pd={2*(winput+0.29)} ps={2*(winput+0.29)}
xinn9 xn9 N9 tail9 VDDDRV sky130_fd_pr__pfet_01v8 w={winput} l={lmin} ad={winput*0.29} as={winput*0.29} pd={2*(winput+0.29)} ps={2*(winput+0.29)}
xcpp9 reset9 set9 xp9 VDDDRV sky130_fd_pr__pfet_01v8 w={wcrossp} l={lmin} ad={wcrossp*0.29} as={wcrossp*0.29} pd={2*(wcrossp+0.29)} ps={2*(wcrossp+0.29)}
xcpn9 set9 reset9 xn9 VDDDRV sky130_fd_pr__pfet_01v8 w={wcrossp} l={lmin} ad={wcrossp*0.29} as={wcrossp*0.29} pd={2*(wcrossp+0.29)} ps={2*(wcrossp+0.29)}
xcnp9 reset9 set9 VSS VSS sky130_fd_pr__nfet_01v8 w={wcrossn} l={lmin} ad={wcrossn*0.29} as={wcrossn*0.29} pd={2*(wcrossn+0.29)} ps={2*(wcrossn+0.29)}
xcnn9 set9 reset9 VSS VSS sky130_fd_pr__nfet_01v8 w={wcrossn} l={lmin} ad={wcrossn*0.29} as={wcrossn*0.29} pd={2*(wcrossn+0.29)} ps={2*(wcrossn+0.29)}
xrsp9 reset9 clkb VSS VSS sky130_fd_pr__nfet_01v8 w={wreset} l={lmin} ad={wreset*0.29} as={wreset*0.29} pd={2*(wreset+0.29)} ps={2*(wreset+0.29)}
xrsn9 set9 clkb VSS VSS sky130_fd_pr__nfet_01v8 w={wreset} l={lmin} ad={wreset*0.29} as={wreset*0.29} pd={2*(wreset+0.29)} ps={2*(wreset+0.29)}
xlpq9 Q9 qb9 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wlatchp} l={llatchp} ad={wlatchp*0.29} as={wlatchp*0.29} pd={2*(wlatchp+0.29)} ps={2*(wlatchp+0.29)}
xlnq9 Q9 qb9 VSS VSS sky130_fd_pr__nfet_01v8 w={wlatchn} l={lmin} ad={wlatchn*0.29} as={wlatchn*0.29} pd={2*(wlatchn+0.29)} ps={2*(wlatchn+0.29)}
xlpb9 qb9 Q9 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wlatchp} l={llatchp} ad={wlatchp*0.29} as={wlatchp*0.29} pd={2*(wlatchp+0.29)} ps={2*(wlatchp+0.29)}
xlnb9 qb9 Q9 VSS VSS sky130_fd_pr__nfet_01v8 w={wlatchn} l={lmin} ad={wlatchn*0.29} as={wlatchn*0.29} pd={2*(wlatchn+0.29)} ps={2*(wlatchn+0.29)}
xsetq9 qb9 set9 VSS VSS sky130_fd_pr__nfet_01v8 w={wforce} l={lmin} ad={wforce*0.29} as={wforce*0.29} pd={2*(wforce+0.29)} ps={2*(wforce+0.29)}
xrstq9 Q9 reset9 VSS VSS sky130_fd_pr__nfet_01v8 w={wforce} l={lmin} ad={wforce*0.29} as={wforce*0.29} pd={2*(wforce+0.29)} ps={2*(wforce+0.29)}

* bit 10
xtail10 tail10 clkb VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wtail} l={lmin} ad={wtail*0.29} as={wtail*0.29} pd={2*(wtail+0.29)} ps={2*(wtail+0.29)}
xinp10 xp10 P10 tail10 VDDDRV sky130_fd_pr__pfet_01v8 w={winput} l={lmin} ad={winput*0.29} as={winput*0.29} pd={2*(winput+0.29)} ps={2*(winput+0.29)}
xinn10 xn10 N10 tail10 VDDDRV sky130_fd_pr__pfet_01v8 w={winput} l={lmin} ad={winput*0.29} as={winput*0.29} pd={2*(winput+0.29)} ps={2*(winput+0.29)}
xcpp10 reset10 set10 xp10 VDDDRV sky130_fd_pr__pfet_01v8 w={wcrossp} l={lmin} ad={wcrossp*0.29} as={wcrossp*0.29} pd={2*(wcrossp+0.29)} ps={2*(wcrossp+0.29)}
xcpn10 set10 reset10 xn10 VDDDRV sky130_fd_pr__pfet_01v8 w={wcrossp} l={lmin} ad={wcrossp*0.29} as={wcrossp*0.29} pd={2*(wcrossp+0.29)} ps={2*(wcrossp+0.29)}
xcnp10 reset10 set10 VSS VSS sky130_fd_pr__nfet_01v8 w={wcrossn} l={lmin} ad={wcrossn*0.29} as={wcrossn*0.29} pd={2*(wcrossn+0.29)} ps={2*(wcrossn+0.29)}
xcnn10 set10 reset10 VSS VSS sky130_fd_pr__nfet_01v8 w={wcrossn} l={lmin} ad={wcrossn*0.29} as={wcrossn*0.29} pd={2*(wcrossn+0.29)} ps={2*(wcrossn+0.29)}
xrsp10 reset10 clkb VSS VSS sky130_fd_pr__nfet_01v8 w={wreset} l={lmin} ad={wreset*0.29} as={wreset*0.29} pd={2*(wreset+0.29)} ps={2*(wreset+0.29)}
xrsn10 set10 clkb VSS VSS sky130_fd_pr__nfet_01v8 w={wreset} l={lmin} ad={wreset*0.29} as={wreset*0.29} pd={2*(wreset+0.29)} ps={2*(wreset+0.29)}
xlpq10 Q10 qb10 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wlatchp} l={llatchp} ad={wlatchp*0.29} as={wlatchp*0.29} pd={2*(wlatchp+0.29)} ps={2*(wlatchp+0.29)}
xlnq10 Q10 qb10 VSS VSS sky130_fd_pr__nfet_01v8 w={wlatchn} l={lmin} ad={wlatchn*0.29} as={wlatchn*0.29} pd={2*(wlatchn+0.29)} ps={2*(wlatchn+0.29)}
xlpb10 qb10 Q10 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wlatchp} l={llatchp} ad={wlatchp*0.29} as={wlatchp*0.29} pd={2*(wlatchp+0.29)} ps={2*(wlatchp+0.29)}
xlnb10 qb10 Q10 VSS VSS sky130_fd_pr__nfet_01v8 w={wlatchn} l={lmin} ad={wlatchn*0.29} as={wlatchn*0.29} pd={2*(wlatchn+0.29)} ps={2*(wlatchn+0.29)}
xsetq10 qb10 set10 VSS VSS sky130_fd_pr__nfet_01v8 w={wforce} l={lmin} ad={wforce*0.29} as={wforce*0.29} pd={2*(wforce+0.29)} ps={2*(wforce+0.29)}
xrstq10 Q10 reset10 VSS VSS sky130_fd_pr__nfet_01v8 w={wforce} l={lmin} ad={wforce*0.29} as={wforce*0.29} pd={2*(wforce+0.29)} ps={2*(wforce+0.29)}

* bit 11
xtail11 tail11 clkb VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wtail} l={lmin} ad={wtail*0.29} as={wtail*0.29} pd={2*(wtail+0.29)} ps={2*(wtail+0.29)}
xinp11 xp11 P11 tail11 VDDDRV sky130_fd_pr__pfet_01v8 w={winput} l={lmin} ad={winput*0.29} as={winput*0.29} pd={2*(winput+0.29)} ps={2*(winput+0.29)}
xinn11 xn11 N11 tail11 VDDDRV sky130_fd_pr__pfet_01v8 w={winput} l={lmin} ad={winput*0.29} as={winput*0.29} pd={2*(winput+0.29)} ps={2*(winput+0.29)}
xcpp11 reset11 set11 xp11 VDDDRV sky130_fd_pr__pfet_01v8 w={wcrossp} l={lmin} ad={wcrossp*0.29} as={wcrossp*0.29} pd={2*(wcrossp+0.29)} ps={2*(wcrossp+0.29)}
xcpn11 set11 reset11 xn11 VDDDRV sky130_fd_pr__pfet_01v8 w={wcrossp} l={lmin} ad={wcrossp*0.29} as={wcrossp*0.29} pd={2*(wcrossp+0.29)} ps={2*(wcrossp+0.29)}
xcnp11 reset11 set11 VSS VSS sky130_fd_pr__nfet_01v8 w={wcrossn} l={lmin} ad={wcrossn*0.29} as={wcrossn*0.29} pd={2*(wcrossn+0.29)} ps={2*(wcrossn+0.29)}
xcnn11 set11 reset11 VSS VSS sky130_fd_pr__nfet_01v8 w={wcrossn} l={lmin} ad={wcrossn*0.29} as={wcrossn*0.29} pd={2*(wcrossn+0.29)} ps={2*(wcrossn+0.29)}
xrsp11 reset11 clkb VSS VSS sky130_fd_pr__nfet_01v8 w={wreset} l={lmin} ad={wreset*0.29} as={wreset*0.29} pd={2*(wreset+0.29)} ps={2*(wreset+0.29)}
xrsn11 set11 clkb VSS VSS sky130_fd_pr__nfet_01v8 w={wreset} l={lmin} ad={wreset*0.29} as={wreset*0.29} pd={2*(wreset+0.29)} ps={2*(wreset+0.29)}
xlpq11 Q11 qb11 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wlatchp} l={llatchp} ad={wlatchp*0.29} as={wlatchp*0.29} pd={2*(wlatchp+0.29)} ps={2*(wlatchp+0.29)}
xlnq11 Q11 qb11 VSS VSS sky130_fd_pr__nfet_01v8 w={wlatchn} l={lmin} ad={wlatchn*0.29} as={wlatchn*0.29} pd={2*(wlatchn+0.29)} ps={2*(wlatchn+0.29)}
xlpb11 qb11 Q11 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wlatchp} l={llatchp} ad={wlatchp*0.29} as={wlatchp*0.29} pd={2*(wlatchp+0.29)} ps={2*(wlatchp+0.29)}
xlnb11 qb11 Q11 VSS VSS sky130_fd_pr__nfet_01v8 w={wlatchn} l={lmin} ad={wlatchn*0.29} as={wlatchn*0.29} pd={2*(wlatchn+0.29)} ps={2*(wlatchn+0.29)}
xsetq11 qb11 set11 VSS VSS sky130_fd_pr__nfet_01v8 w={wforce} l={lmin} ad={wforce*0.29} as={wforce*0.29} pd={2*(wforce+0.29)} ps={2*(wforce+0.29)}
xrstq11 Q11 reset11 VSS VSS sky130_fd_pr__nfet_01v8 w={wforce} l={lmin} ad={wforce*0.29} as={wforce*0.29} pd={2*(wforce+0.29)} ps={2*(wforce+0.29)}

* bit 12
xtail12 tail12 clkb VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wtail} l={lmin} ad={wtail*0.29} as={wtail*0.29} pd={2*(wtail+0.29)} ps={2*(wtail+0.29)}
xinp12 xp12 P12 tail12 VDDDRV sky130_fd_pr__pfet_01v8 w={winput} l={lmin} ad={winput*0.29} as={winput*0.29} pd={2*(winput+0.29)} ps={2*(winput+0.29)}
xinn12 xn12 N12 tail12 VDDDRV sky130_fd_pr__pfet_01v8 w={winput} l={lmin} ad={winput*0.29} as={winput*0.29} pd={2*(winput+0.29)} ps={2*(winput+0.29)}
xcpp12 reset12 set12 xp12 VDDDRV sky130_fd_pr__pfet_01v8 w={wcrossp} l={lmin} ad={wcrossp*0.29} as={wcrossp*0.29} pd={2*(wcrossp+0.29)} ps={2*(wcrossp+0.29)}
xcpn12 set12 reset12 xn12 VDDDRV sky130_fd_pr__pfet_01v8 w={wcrossp} l={lmin} ad={wcrossp*0.29} as={wcrossp*0.29} pd={2*(wcrossp+0.29)} ps={2*(wcrossp+0.29)}
xcnp12 reset12 set12 VSS VSS sky130_fd_pr__nfet_01v8 w={wcrossn} l={lmin} ad={wcrossn*0.29} as={wcrossn*0.29} pd={2*(wcrossn+0.29)} ps={2*(wcrossn+0.29)}
xcnn12 set12 reset12 VSS VSS sky130_fd_pr__nfet_01v8 w={wcrossn} l={lmin} ad={wcrossn*0.29} as={wcrossn*0.29} pd={2*(wcrossn+0.29)} ps={2*(wcrossn+0.29)}
xrsp12 reset12 clkb VSS VSS sky130_fd_pr__nfet_01v8 w={wreset} l={lmin} ad={wreset*0.29} as={wreset*0.29} pd={2*(wreset+0.29)} ps={2*(wreset+0.29)}
xrsn12 set12 clkb VSS VSS sky130_fd_pr__nfet_01v8 w={wreset} l={lmin} ad={wreset*0.29} as={wreset*0.29} pd={2*(wreset+0.29)} ps={2*(wreset+0.29)}
xlpq12 Q12 qb12 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wlatchp} l={llatchp} ad={wlatchp*0.29} as={wlatchp*0.29} pd={2*(wlatchp+0.29)} ps={2*(wlatchp+0.29)}
xlnq12 Q12 qb12 VSS VSS sky130_fd_pr__nfet_01v8 w={wlatchn} l={lmin} ad={wlatchn*0.29} as={wlatchn*0.29} pd={2*(wlatchn+0.29)} ps={2*(wlatchn+0.29)}
xlpb12 qb12 Q12 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wlatchp} l={llatchp} ad={wlatchp*0.29} as={wlatchp*0.29} pd={2*(wlatchp+0.29)} ps={2*(wlatchp+0.29)}
xlnb12 qb12 Q12 VSS VSS sky130_fd_pr__nfet_01v8 w={wlatchn} l={lmin} ad={wlatchn*0.29} as={wlatchn*0.29} pd={2*(wlatchn+0.29)} ps={2*(wlatchn+0.29)}
xsetq12 qb12 set12 VSS VSS sky130_fd_pr__nfet_01v8 w={wforce} l={lmin} ad={wforce*0.29} as={wforce*0.29} pd={2*(wforce+0.29)} ps={2*(wforce+0.29)}
xrstq12 Q12 reset12 VSS VSS sky130_fd_pr__nfet_01v8 w={wforce} l={lmin} ad={wforce*0.29} as={wforce*0.29} pd={2*(wforce+0.29)} ps={2*(wforce+0.29)}

* bit 13
xtail13 tail13 clkb VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wtail} l={lmin} ad={wtail*0.29} as={wtail*0.29} pd={2*(wtail+0.29)} ps={2*(wtail+0.29)}
xinp13 xp13 P13 tail13 VDDDRV sky130_fd_pr__pfet_01v8 w={winput} l={lmin} ad={winput*0.29} as={winput*0.29} pd={2*(winput+0.29)} ps={2*(winput+0.29)}
xinn13 xn13 N13 tail13 VDDDRV sky130_fd_pr__pfet_01v8 w={winput} l={lmin} ad={winput*0.29} as={winput*0.29} pd={2*(winput+0.29)} ps={2*(winput+0.29)}
xcpp13 reset13 set13 xp13 VDDDRV sky130_fd_pr__pfet_01v8 w={wcrossp} l={lmin} ad={wcrossp*0.29} as={wcrossp*0.29} pd={2*(wcrossp+0.29)} ps={2*(wcrossp+0.29)}
xcpn13 set13 reset13 xn13 VDDDRV sky130_fd_pr__pfet_01v8 w={wcrossp} l={lmin} ad={wcrossp*0.29} as={wcrossp*0.29} pd={2*(wcrossp+0.29)} ps={2*(wcrossp+0.29)}
xcnp13 reset13 set13 VSS VSS sky130_fd_pr__nfet_01v8 w={wcrossn} l={lmin} ad={wcrossn*0.29} as={wcrossn*0.29} pd={2*(wcrossn+0.29)} ps={2*(wcrossn+0.29)}
xcnn13 set13 reset13 VSS VSS sky130_fd_pr__nfet_01v8 w={wcrossn} l={lmin} ad={wcrossn*0.29} as={wcrossn*0.29} pd={2*(wcrossn+0.29)} ps={2*(wcrossn+0.29)}
xrsp13 reset13 clkb VSS VSS sky130_fd_pr__nfet_01v8 w={wreset} l={lmin} ad={wreset*0.29} as={wreset*0.29} pd={2*(wreset+0.29)} ps={2*(wreset+0.29)}
xrsn13 set13 clkb VSS VSS sky130_fd_pr__nfet_01v8 w={wreset} l={lmin} ad={wreset*0.29} as={wreset*0.29} pd={2*(wreset+0.29)} ps={2*(wreset+0.29)}
xlpq13 Q13 qb13 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wlatchp} l={llatchp} ad={wlatchp*0.29} as={wlatchp*0.29} pd={2*(wlatchp+0.29)} ps={2*(wlatchp+0.29)}
xlnq13 Q13 qb13 VSS VSS sky130_fd_pr__nfet_01v8 w={wlatchn} l={lmin} ad={wlatchn*0.29} as={wlatchn*0.29} pd={2*(wlatchn+0.29)} ps={2*(wlatchn+0.29)}
xlpb13 qb13 Q13 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wlatchp} l={llatchp} ad={wlatchp*0.29} as={wlatchp*0.29} pd={2*(wlatchp+0.29)} ps={2*(wlatchp+0.29)}
xlnb13 qb13 Q13 VSS VSS sky130_fd_pr__nfet_01v8 w={wlatchn} l={lmin} ad={wlatchn*0.29} as={wlatchn*0.29} pd={2*(wlatchn+0.29)} ps={2*(wlatchn+0.29)}
xsetq13 qb13 set13 VSS VSS sky130_fd_pr__nfet_01v8 w={wforce} l={lmin} ad={wforce*0.29} as={wforce*0.29} pd={2*(wforce+0.29)} ps={2*(wforce+0.29)}
xrstq13 Q13 reset13 VSS VSS sky130_fd_pr__nfet_01v8 w={wforce} l={lmin} ad={wforce*0.29} as={wforce*0.29} pd={2*(wforce+0.29)} ps={2*(wforce+0.29)}

* bit 14
xtail14 tail14 clkb VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wtail} l={lmin} ad={wtail*0.29} as={wtail*0.29} pd={2*(wtail+0.29)} ps={2*(wtail+0.29)}
xinp14 xp14 P14 tail14 VDDDRV sky130_fd_pr__pfet_01v8 w={winput} l={lmin} ad={winput*0.29} as={winput*0.29} pd={2*(winput+0.29)} ps={2*(winput+0.29)}
xinn14 xn14 N14 tail14 VDDDRV sky130_fd_pr__pfet_01v8 w={winput} l={lmin} ad={winput*0.29} as={winput*0.29} pd={2*(winput+0.29)} ps={2*(winput+0.29)}
xcpp14 reset14 set14 xp14 VDDDRV sky130_fd_pr__pfet_01v8 w={wcrossp} l={lmin} ad={wcrossp*0.29} as={wcrossp*0.29} pd={2*(wcrossp+0.29)} ps={2*(wcrossp+0.29)}
xcpn14 set14 reset14 xn14 VDDDRV sky130_fd_pr__pfet_01v8 w={wcrossp} l={lmin} ad={wcrossp*0.29} as={wcrossp*0.29} pd={2*(wcrossp+0.29)} ps={2*(wcrossp+0.29)}
xcnp14 reset14 set14 VSS VSS sky130_fd_pr__nfet_01v8 w={wcrossn} l={lmin} ad={wcrossn*0.29} as={wcrossn*0.29} pd={2*(wcrossn+0.29)} ps={2*(wcrossn+0.29)}
xcnn14 set14 reset14 VSS VSS sky130_fd_pr__nfet_01v8 w={wcrossn} l={lmin} ad={wcrossn*0.29} as={wcrossn*0.29} pd={2*(wcrossn+0.29)} ps={2*(wcrossn+0.29)}
xrsp14 reset14 clkb VSS VSS sky130_fd_pr__nfet_01v8 w={wreset} l={lmin} ad={wreset*0.29} as={wreset*0.29} pd={2*(wreset+0.29)} ps={2*(wreset+0.29)}
xrsn14 set14 clkb VSS VSS sky130_fd_pr__nfet_01v8 w={wreset} l={lmin} ad={wreset*0.29} as={wreset*0.29} pd={2*(wreset+0.29)} ps={2*(wreset+0.29)}
xlpq14 Q14 qb14 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wlatchp} l={llatchp} ad={wlatchp*0.29} as={wlatchp*0.29} pd={2*(wlatchp+0.29)} ps={2*(wlatchp+0.29)}
xlnq14 Q14 qb14 VSS VSS sky130_fd_pr__nfet_01v8 w={wlatchn} l={lmin} ad={wlatchn*0.29} as={wlatchn*0.29} pd={2*(wlatchn+0.29)} ps={2*(wlatchn+0.29)}
xlpb14 qb14 Q14 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w={wlatchp} l={llatchp} ad={wlatchp*0.29} as={wlatchp*0.29} pd={2*(wlatchp+0.29)} ps={2*(wlatchp+0.29)}
xlnb14 qb14 Q14 VSS VSS sky130_fd_pr__nfet_01v8 w={wlatchn} l={lmin} ad={wlatchn*0.29} as={wlatchn*0.29} pd={2*(wlatchn+0.29)} ps={2*(wlatchn+0.29)}
xsetq14 qb14 set14 VSS VSS sky130_fd_pr__nfet_01v8 w={wforce} l={lmin} ad={wforce*0.29} as={wforce*0.29} pd={2*(wforce+0.29)} ps={2*(wforce+0.29)}
xrstq14 Q14 reset14 VSS VSS sky130_fd_pr__nfet_01v8 w={wforce} l={lmin} ad={wforce*0.29} as={wforce*0.29} pd={2*(wforce+0.29)} ps={2*(wforce+0.29)}

* estimated wire loads
cwclkb clkb VSS 20f
cwq0 Q0 VSS 5f
cwq1 Q1 VSS 5f
cwq2 Q2 VSS 5f
cwq3 Q3 VSS 5f
cwq4 Q4 VSS 5f
cwq5 Q5 VSS 5f
cwq6 Q6 VSS 5f
cwq7 Q7 VSS 5f
cwq8 Q8 VSS 5f
cwq9 Q9 VSS 5f
cwq10 Q10 VSS 5f
cwq11 Q11 VSS 5f
cwq12 Q12 VSS 5f
cwq13 Q13 VSS 5f
cwq14 Q14 VSS 5f
.ends ring_sampler
