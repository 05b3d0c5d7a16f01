* zinmnc current-starved pseudo-differential ring oscillator
.subckt ring_osc VR P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 VSS

* device sizes
* lvt throughout, because VR sits between 0.6 and 1.2 V over the input range and corners.
* The coupling inverters match the main ones, which keeps the two rows complementary. At power-up
* both rows sit at their common trip point and leave it within 15 to 35 ns in simulation.
* Each stage also takes a three-quarter size inverter from three stages back. Without it, three
* or five evenly spaced edges circulate as stably as one, and noise at power-up decides how many
* a ring starts with. The feed-forward opposes every multi-edge mode, so at tt three edges merge
* into one within 100 ns (150 ns at half size) and the frequency moves by a few percent.
.param wmn=0.84 wmp=1.68 wcn=0.84 wcp=1.68 wfn=0.64 wfp=1.26 lenn=0.15 lenp=0.35

* stage 0
xmpp0 P0 P14 VR VR sky130_fd_pr__pfet_01v8_lvt w={wmp} l={lenp} ad={wmp*0.29} as={wmp*0.29} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xmnp0 P0 P14 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wmn} l={lenn} ad={wmn*0.29} as={wmn*0.29} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xmpn0 N0 N14 VR VR sky130_fd_pr__pfet_01v8_lvt w={wmp} l={lenp} ad={wmp*0.29} as={wmp*0.29} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xmnn0 N0 N14 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wmn} l={lenn} ad={wmn*0.29} as={wmn*0.29} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xcpp0 P0 N0 VR VR sky130_fd_pr__pfet_01v8_lvt w={wcp} l={lenp} ad={wcp*0.29} as={wcp*0.29} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
xcnp0 P0 N0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wcn} l={lenn} ad={wcn*0.29} as={wcn*0.29} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xcpn0 N0 P0 VR VR sky130_fd_pr__pfet_01v8_lvt w={wcp} l={lenp} ad={wcp*0.29} as={wcp*0.29} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
xcnn0 N0 P0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wcn} l={lenn} ad={wcn*0.29} as={wcn*0.29} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xfpp0 P0 P12 VR VR sky130_fd_pr__pfet_01v8_lvt w={wfp} l={lenp} ad={wfp*0.29} as={wfp*0.29} pd={2*(wfp+0.29)} ps={2*(wfp+0.29)}
xfnp0 P0 P12 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wfn} l={lenn} ad={wfn*0.29} as={wfn*0.29} pd={2*(wfn+0.29)} ps={2*(wfn+0.29)}
xfpn0 N0 N12 VR VR sky130_fd_pr__pfet_01v8_lvt w={wfp} l={lenp} ad={wfp*0.29} as={wfp*0.29} pd={2*(wfp+0.29)} ps={2*(wfp+0.29)}
xfnn0 N0 N12 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wfn} l={lenn} ad={wfn*0.29} as={wfn*0.29} pd={2*(wfn+0.29)} ps={2*(wfn+0.29)}

* stage 1
xmpp1 P1 P0 VR VR sky130_fd_pr__pfet_01v8_lvt w={wmp} l={lenp} ad={wmp*0.29} as={wmp*0.29} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xmnp1 P1 P0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wmn} l={lenn} ad={wmn*0.29} as={wmn*0.29} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xmpn1 N1 N0 VR VR sky130_fd_pr__pfet_01v8_lvt w={wmp} l={lenp} ad={wmp*0.29} as={wmp*0.29} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xmnn1 N1 N0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wmn} l={lenn} ad={wmn*0.29} as={wmn*0.29} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xcpp1 P1 N1 VR VR sky130_fd_pr__pfet_01v8_lvt w={wcp} l={lenp} ad={wcp*0.29} as={wcp*0.29} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
xcnp1 P1 N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wcn} l={lenn} ad={wcn*0.29} as={wcn*0.29} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xcpn1 N1 P1 VR VR sky130_fd_pr__pfet_01v8_lvt w={wcp} l={lenp} ad={wcp*0.29} as={wcp*0.29} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
xcnn1 N1 P1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wcn} l={lenn} ad={wcn*0.29} as={wcn*0.29} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xfpp1 P1 P13 VR VR sky130_fd_pr__pfet_01v8_lvt w={wfp} l={lenp} ad={wfp*0.29} as={wfp*0.29} pd={2*(wfp+0.29)} ps={2*(wfp+0.29)}
xfnp1 P1 P13 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wfn} l={lenn} ad={wfn*0.29} as={wfn*0.29} pd={2*(wfn+0.29)} ps={2*(wfn+0.29)}
xfpn1 N1 N13 VR VR sky130_fd_pr__pfet_01v8_lvt w={wfp} l={lenp} ad={wfp*0.29} as={wfp*0.29} pd={2*(wfp+0.29)} ps={2*(wfp+0.29)}
xfnn1 N1 N13 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wfn} l={lenn} ad={wfn*0.29} as={wfn*0.29} pd={2*(wfn+0.29)} ps={2*(wfn+0.29)}

* stage 2
xmpp2 P2 P1 VR VR sky130_fd_pr__pfet_01v8_lvt w={wmp} l={lenp} ad={wmp*0.29} as={wmp*0.29} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xmnp2 P2 P1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wmn} l={lenn} ad={wmn*0.29} as={wmn*0.29} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xmpn2 N2 N1 VR VR sky130_fd_pr__pfet_01v8_lvt w={wmp} l={lenp} ad={wmp*0.29} as={wmp*0.29} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xmnn2 N2 N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wmn} l={lenn} ad={wmn*0.29} as={wmn*0.29} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xcpp2 P2 N2 VR VR sky130_fd_pr__pfet_01v8_lvt w={wcp} l={lenp} ad={wcp*0.29} as={wcp*0.29} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
xcnp2 P2 N2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wcn} l={lenn} ad={wcn*0.29} as={wcn*0.29} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xcpn2 N2 P2 VR VR sky130_fd_pr__pfet_01v8_lvt w={wcp} l={lenp} ad={wcp*0.29} as={wcp*0.29} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
xcnn2 N2 P2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wcn} l={lenn} ad={wcn*0.29} as={wcn*0.29} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xfpp2 P2 P14 VR VR sky130_fd_pr__pfet_01v8_lvt w={wfp} l={lenp} ad={wfp*0.29} as={wfp*0.29} pd={2*(wfp+0.29)} ps={2*(wfp+0.29)}
xfnp2 P2 P14 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wfn} l={lenn} ad={wfn*0.29} as={wfn*0.29} pd={2*(wfn+0.29)} ps={2*(wfn+0.29)}
xfpn2 N2 N14 VR VR sky130_fd_pr__pfet_01v8_lvt w={wfp} l={lenp} ad={wfp*0.29} as={wfp*0.29} pd={2*(wfp+0.29)} ps={2*(wfp+0.29)}
xfnn2 N2 N14 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wfn} l={lenn} ad={wfn*0.29} as={wfn*0.29} pd={2*(wfn+0.29)} ps={2*(wfn+0.29)}

* stage 3
xmpp3 P3 P2 VR VR sky130_fd_pr__pfet_01v8_lvt w={wmp} l={lenp} ad={wmp*0.29} as={wmp*0.29} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xmnp3 P3 P2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wmn} l={lenn} ad={wmn*0.29} as={wmn*0.29} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xmpn3 N3 N2 VR VR sky130_fd_pr__pfet_01v8_lvt w={wmp} l={lenp} ad={wmp*0.29} as={wmp*0.29} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xmnn3 N3 N2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wmn} l={lenn} ad={wmn*0.29} as={wmn*0.29} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xcpp3 P3 N3 VR VR sky130_fd_pr__pfet_01v8_lvt w={wcp} l={lenp} ad={wcp*0.29} as={wcp*0.29} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
xcnp3 P3 N3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wcn} l={lenn} ad={wcn*0.29} as={wcn*0.29} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xcpn3 N3 P3 VR VR sky130_fd_pr__pfet_01v8_lvt w={wcp} l={lenp} ad={wcp*0.29} as={wcp*0.29} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
xcnn3 N3 P3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wcn} l={lenn} ad={wcn*0.29} as={wcn*0.29} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xfpp3 P3 P0 VR VR sky130_fd_pr__pfet_01v8_lvt w={wfp} l={lenp} ad={wfp*0.29} as={wfp*0.29} pd={2*(wfp+0.29)} ps={2*(wfp+0.29)}
xfnp3 P3 P0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wfn} l={lenn} ad={wfn*0.29} as={wfn*0.29} pd={2*(wfn+0.29)} ps={2*(wfn+0.29)}
xfpn3 N3 N0 VR VR sky130_fd_pr__pfet_01v8_lvt w={wfp} l={lenp} ad={wfp*0.29} as={wfp*0.29} pd={2*(wfp+0.29)} ps={2*(wfp+0.29)}
xfnn3 N3 N0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wfn} l={lenn} ad={wfn*0.29} as={wfn*0.29} pd={2*(wfn+0.29)} ps={2*(wfn+0.29)}

* stage 4
xmpp4 P4 P3 VR VR sky130_fd_pr__pfet_01v8_lvt w={wmp} l={lenp} ad={wmp*0.29} as={wmp*0.29} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xmnp4 P4 P3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wmn} l={lenn} ad={wmn*0.29} as={wmn*0.29} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xmpn4 N4 N3 VR VR sky130_fd_pr__pfet_01v8_lvt w={wmp} l={lenp} ad={wmp*0.29} as={wmp*0.29} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xmnn4 N4 N3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wmn} l={lenn} ad={wmn*0.29} as={wmn*0.29} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xcpp4 P4 N4 VR VR sky130_fd_pr__pfet_01v8_lvt w={wcp} l={lenp} ad={wcp*0.29} as={wcp*0.29} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
xcnp4 P4 N4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wcn} l={lenn} ad={wcn*0.29} as={wcn*0.29} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xcpn4 N4 P4 VR VR sky130_fd_pr__pfet_01v8_lvt w={wcp} l={lenp} ad={wcp*0.29} as={wcp*0.29} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
xcnn4 N4 P4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wcn} l={lenn} ad={wcn*0.29} as={wcn*0.29} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xfpp4 P4 P1 VR VR sky130_fd_pr__pfet_01v8_lvt w={wfp} l={lenp} ad={wfp*0.29} as={wfp*0.29} pd={2*(wfp+0.29)} ps={2*(wfp+0.29)}
xfnp4 P4 P1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wfn} l={lenn} ad={wfn*0.29} as={wfn*0.29} pd={2*(wfn+0.29)} ps={2*(wfn+0.29)}
xfpn4 N4 N1 VR VR sky130_fd_pr__pfet_01v8_lvt w={wfp} l={lenp} ad={wfp*0.29} as={wfp*0.29} pd={2*(wfp+0.29)} ps={2*(wfp+0.29)}
xfnn4 N4 N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wfn} l={lenn} ad={wfn*0.29} as={wfn*0.29} pd={2*(wfn+0.29)} ps={2*(wfn+0.29)}

* stage 5
xmpp5 P5 P4 VR VR sky130_fd_pr__pfet_01v8_lvt w={wmp} l={lenp} ad={wmp*0.29} as={wmp*0.29} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xmnp5 P5 P4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wmn} l={lenn} ad={wmn*0.29} as={wmn*0.29} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xmpn5 N5 N4 VR VR sky130_fd_pr__pfet_01v8_lvt w={wmp} l={lenp} ad={wmp*0.29} as={wmp*0.29} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xmnn5 N5 N4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wmn} l={lenn} ad={wmn*0.29} as={wmn*0.29} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xcpp5 P5 N5 VR VR sky130_fd_pr__pfet_01v8_lvt w={wcp} l={lenp} ad={wcp*0.29} as={wcp*0.29} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
xcnp5 P5 N5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wcn} l={lenn} ad={wcn*0.29} as={wcn*0.29} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xcpn5 N5 P5 VR VR sky130_fd_pr__pfet_01v8_lvt w={wcp} l={lenp} ad={wcp*0.29} as={wcp*0.29} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
xcnn5 N5 P5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wcn} l={lenn} ad={wcn*0.29} as={wcn*0.29} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xfpp5 P5 P2 VR VR sky130_fd_pr__pfet_01v8_lvt w={wfp} l={lenp} ad={wfp*0.29} as={wfp*0.29} pd={2*(wfp+0.29)} ps={2*(wfp+0.29)}
xfnp5 P5 P2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wfn} l={lenn} ad={wfn*0.29} as={wfn*0.29} pd={2*(wfn+0.29)} ps={2*(wfn+0.29)}
xfpn5 N5 N2 VR VR sky130_fd_pr__pfet_01v8_lvt w={wfp} l={lenp} ad={wfp*0.29} as={wfp*0.29} pd={2*(wfp+0.29)} ps={2*(wfp+0.29)}
xfnn5 N5 N2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wfn} l={lenn} ad={wfn*0.29} as={wfn*0.29} pd={2*(wfn+0.29)} ps={2*(wfn+0.29)}

* stage 6
xmpp6 P6 P5 VR VR sky130_fd_pr__pfet_01v8_lvt w={wmp} l={lenp} ad={wmp*0.29} as={wmp*0.29} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xmnp6 P6 P5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wmn} l={lenn} ad={wmn*0.29} as={wmn*0.29} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xmpn6 N6 N5 VR VR sky130_fd_pr__pfet_01v8_lvt w={wmp} l={lenp} ad={wmp*0.29} as={wmp*0.29} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xmnn6 N6 N5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wmn} l={lenn} ad={wmn*0.29} as={wmn*0.29} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xcpp6 P6 N6 VR VR sky130_fd_pr__pfet_01v8_lvt w={wcp} l={lenp} ad={wcp*0.29} as={wcp*0.29} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
xcnp6 P6 N6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wcn} l={lenn} ad={wcn*0.29} as={wcn*0.29} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xcpn6 N6 P6 VR VR sky130_fd_pr__pfet_01v8_lvt w={wcp} l={lenp} ad={wcp*0.29} as={wcp*0.29} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
xcnn6 N6 P6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wcn} l={lenn} ad={wcn*0.29} as={wcn*0.29} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xfpp6 P6 P3 VR VR sky130_fd_pr__pfet_01v8_lvt w={wfp} l={lenp} ad={wfp*0.29} as={wfp*0.29} pd={2*(wfp+0.29)} ps={2*(wfp+0.29)}
xfnp6 P6 P3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wfn} l={lenn} ad={wfn*0.29} as={wfn*0.29} pd={2*(wfn+0.29)} ps={2*(wfn+0.29)}
xfpn6 N6 N3 VR VR sky130_fd_pr__pfet_01v8_lvt w={wfp} l={lenp} ad={wfp*0.29} as={wfp*0.29} pd={2*(wfp+0.29)} ps={2*(wfp+0.29)}
xfnn6 N6 N3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wfn} l={lenn} ad={wfn*0.29} as={wfn*0.29} pd={2*(wfn+0.29)} ps={2*(wfn+0.29)}

* stage 7
xmpp7 P7 P6 VR VR sky130_fd_pr__pfet_01v8_lvt w={wmp} l={lenp} ad={wmp*0.29} as={wmp*0.29} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xmnp7 P7 P6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wmn} l={lenn} ad={wmn*0.29} as={wmn*0.29} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xmpn7 N7 N6 VR VR sky130_fd_pr__pfet_01v8_lvt w={wmp} l={lenp} ad={wmp*0.29} as={wmp*0.29} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xmnn7 N7 N6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wmn} l={lenn} ad={wmn*0.29} as={wmn*0.29} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xcpp7 P7 N7 VR VR sky130_fd_pr__pfet_01v8_lvt w={wcp} l={lenp} ad={wcp*0.29} as={wcp*0.29} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
xcnp7 P7 N7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wcn} l={lenn} ad={wcn*0.29} as={wcn*0.29} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xcpn7 N7 P7 VR VR sky130_fd_pr__pfet_01v8_lvt w={wcp} l={lenp} ad={wcp*0.29} as={wcp*0.29} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
xcnn7 N7 P7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wcn} l={lenn} ad={wcn*0.29} as={wcn*0.29} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xfpp7 P7 P4 VR VR sky130_fd_pr__pfet_01v8_lvt w={wfp} l={lenp} ad={wfp*0.29} as={wfp*0.29} pd={2*(wfp+0.29)} ps={2*(wfp+0.29)}
xfnp7 P7 P4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wfn} l={lenn} ad={wfn*0.29} as={wfn*0.29} pd={2*(wfn+0.29)} ps={2*(wfn+0.29)}
xfpn7 N7 N4 VR VR sky130_fd_pr__pfet_01v8_lvt w={wfp} l={lenp} ad={wfp*0.29} as={wfp*0.29} pd={2*(wfp+0.29)} ps={2*(wfp+0.29)}
xfnn7 N7 N4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wfn} l={lenn} ad={wfn*0.29} as={wfn*0.29} pd={2*(wfn+0.29)} ps={2*(wfn+0.29)}

* stage 8
xmpp8 P8 P7 VR VR sky130_fd_pr__pfet_01v8_lvt w={wmp} l={lenp} ad={wmp*0.29} as={wmp*0.29} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xmnp8 P8 P7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wmn} l={lenn} ad={wmn*0.29} as={wmn*0.29} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xmpn8 N8 N7 VR VR sky130_fd_pr__pfet_01v8_lvt w={wmp} l={lenp} ad={wmp*0.29} as={wmp*0.29} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xmnn8 N8 N7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wmn} l={lenn} ad={wmn*0.29} as={wmn*0.29} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xcpp8 P8 N8 VR VR sky130_fd_pr__pfet_01v8_lvt w={wcp} l={lenp} ad={wcp*0.29} as={wcp*0.29} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
xcnp8 P8 N8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wcn} l={lenn} ad={wcn*0.29} as={wcn*0.29} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xcpn8 N8 P8 VR VR sky130_fd_pr__pfet_01v8_lvt w={wcp} l={lenp} ad={wcp*0.29} as={wcp*0.29} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
xcnn8 N8 P8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wcn} l={lenn} ad={wcn*0.29} as={wcn*0.29} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xfpp8 P8 P5 VR VR sky130_fd_pr__pfet_01v8_lvt w={wfp} l={lenp} ad={wfp*0.29} as={wfp*0.29} pd={2*(wfp+0.29)} ps={2*(wfp+0.29)}
xfnp8 P8 P5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wfn} l={lenn} ad={wfn*0.29} as={wfn*0.29} pd={2*(wfn+0.29)} ps={2*(wfn+0.29)}
xfpn8 N8 N5 VR VR sky130_fd_pr__pfet_01v8_lvt w={wfp} l={lenp} ad={wfp*0.29} as={wfp*0.29} pd={2*(wfp+0.29)} ps={2*(wfp+0.29)}
xfnn8 N8 N5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wfn} l={lenn} ad={wfn*0.29} as={wfn*0.29} pd={2*(wfn+0.29)} ps={2*(wfn+0.29)}

* stage 9
xmpp9 P9 P8 VR VR sky130_fd_pr__pfet_01v8_lvt w={wmp} l={lenp} ad={wmp*0.29} as={wmp*0.29} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xmnp9 P9 P8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wmn} l={lenn} ad={wmn*0.29} as={wmn*0.29} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xmpn9 N9 N8 VR VR sky130_fd_pr__pfet_01v8_lvt w={wmp} l={lenp} ad={wmp*0.29} as={wmp*0.29} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xmnn9 N9 N8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wmn} l={lenn} ad={wmn*0.29} as={wmn*0.29} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xcpp9 P9 N9 VR VR sky130_fd_pr__pfet_01v8_lvt w={wcp} l={lenp} ad={wcp*0.29} as={wcp*0.29} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
xcnp9 P9 N9 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wcn} l={lenn} ad={wcn*0.29} as={wcn*0.29} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xcpn9 N9 P9 VR VR sky130_fd_pr__pfet_01v8_lvt w={wcp} l={lenp} ad={wcp*0.29} as={wcp*0.29} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
xcnn9 N9 P9 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wcn} l={lenn} ad={wcn*0.29} as={wcn*0.29} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xfpp9 P9 P6 VR VR sky130_fd_pr__pfet_01v8_lvt w={wfp} l={lenp} ad={wfp*0.29} as={wfp*0.29} pd={2*(wfp+0.29)} ps={2*(wfp+0.29)}
xfnp9 P9 P6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wfn} l={lenn} ad={wfn*0.29} as={wfn*0.29} pd={2*(wfn+0.29)} ps={2*(wfn+0.29)}
xfpn9 N9 N6 VR VR sky130_fd_pr__pfet_01v8_lvt w={wfp} l={lenp} ad={wfp*0.29} as={wfp*0.29} pd={2*(wfp+0.29)} ps={2*(wfp+0.29)}
xfnn9 N9 N6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wfn} l={lenn} ad={wfn*0.29} as={wfn*0.29} pd={2*(wfn+0.29)} ps={2*(wfn+0.29)}

* stage 10
xmpp10 P10 P9 VR VR sky130_fd_pr__pfet_01v8_lvt w={wmp} l={lenp} ad={wmp*0.29} as={wmp*0.29} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xmnp10 P10 P9 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wmn} l={lenn} ad={wmn*0.29} as={wmn*0.29} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xmpn10 N10 N9 VR VR sky130_fd_pr__pfet_01v8_lvt w={wmp} l={lenp} ad={wmp*0.29} as={wmp*0.29} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xmnn10 N10 N9 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wmn} l={lenn} ad={wmn*0.29} as={wmn*0.29} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xcpp10 P10 N10 VR VR sky130_fd_pr__pfet_01v8_lvt w={wcp} l={lenp} ad={wcp*0.29} as={wcp*0.29} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
xcnp10 P10 N10 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wcn} l={lenn} ad={wcn*0.29} as={wcn*0.29} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xcpn10 N10 P10 VR VR sky130_fd_pr__pfet_01v8_lvt w={wcp} l={lenp} ad={wcp*0.29} as={wcp*0.29} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
xcnn10 N10 P10 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wcn} l={lenn} ad={wcn*0.29} as={wcn*0.29} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xfpp10 P10 P7 VR VR sky130_fd_pr__pfet_01v8_lvt w={wfp} l={lenp} ad={wfp*0.29} as={wfp*0.29} pd={2*(wfp+0.29)} ps={2*(wfp+0.29)}
xfnp10 P10 P7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wfn} l={lenn} ad={wfn*0.29} as={wfn*0.29} pd={2*(wfn+0.29)} ps={2*(wfn+0.29)}
xfpn10 N10 N7 VR VR sky130_fd_pr__pfet_01v8_lvt w={wfp} l={lenp} ad={wfp*0.29} as={wfp*0.29} pd={2*(wfp+0.29)} ps={2*(wfp+0.29)}
xfnn10 N10 N7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wfn} l={lenn} ad={wfn*0.29} as={wfn*0.29} pd={2*(wfn+0.29)} ps={2*(wfn+0.29)}

* stage 11
xmpp11 P11 P10 VR VR sky130_fd_pr__pfet_01v8_lvt w={wmp} l={lenp} ad={wmp*0.29} as={wmp*0.29} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xmnp11 P11 P10 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wmn} l={lenn} ad={wmn*0.29} as={wmn*0.29} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xmpn11 N11 N10 VR VR sky130_fd_pr__pfet_01v8_lvt w={wmp} l={lenp} ad={wmp*0.29} as={wmp*0.29} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xmnn11 N11 N10 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wmn} l={lenn} ad={wmn*0.29} as={wmn*0.29} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xcpp11 P11 N11 VR VR sky130_fd_pr__pfet_01v8_lvt w={wcp} l={lenp} ad={wcp*0.29} as={wcp*0.29} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
xcnp11 P11 N11 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wcn} l={lenn} ad={wcn*0.29} as={wcn*0.29} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xcpn11 N11 P11 VR VR sky130_fd_pr__pfet_01v8_lvt w={wcp} l={lenp} ad={wcp*0.29} as={wcp*0.29} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
xcnn11 N11 P11 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wcn} l={lenn} ad={wcn*0.29} as={wcn*0.29} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xfpp11 P11 P8 VR VR sky130_fd_pr__pfet_01v8_lvt w={wfp} l={lenp} ad={wfp*0.29} as={wfp*0.29} pd={2*(wfp+0.29)} ps={2*(wfp+0.29)}
xfnp11 P11 P8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wfn} l={lenn} ad={wfn*0.29} as={wfn*0.29} pd={2*(wfn+0.29)} ps={2*(wfn+0.29)}
xfpn11 N11 N8 VR VR sky130_fd_pr__pfet_01v8_lvt w={wfp} l={lenp} ad={wfp*0.29} as={wfp*0.29} pd={2*(wfp+0.29)} ps={2*(wfp+0.29)}
xfnn11 N11 N8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wfn} l={lenn} ad={wfn*0.29} as={wfn*0.29} pd={2*(wfn+0.29)} ps={2*(wfn+0.29)}

* stage 12
xmpp12 P12 P11 VR VR sky130_fd_pr__pfet_01v8_lvt w={wmp} l={lenp} ad={wmp*0.29} as={wmp*0.29} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xmnp12 P12 P11 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wmn} l={lenn} ad={wmn*0.29} as={wmn*0.29} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xmpn12 N12 N11 VR VR sky130_fd_pr__pfet_01v8_lvt w={wmp} l={lenp} ad={wmp*0.29} as={wmp*0.29} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xmnn12 N12 N11 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wmn} l={lenn} ad={wmn*0.29} as={wmn*0.29} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xcpp12 P12 N12 VR VR sky130_fd_pr__pfet_01v8_lvt w={wcp} l={lenp} ad={wcp*0.29} as={wcp*0.29} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
xcnp12 P12 N12 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wcn} l={lenn} ad={wcn*0.29} as={wcn*0.29} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xcpn12 N12 P12 VR VR sky130_fd_pr__pfet_01v8_lvt w={wcp} l={lenp} ad={wcp*0.29} as={wcp*0.29} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
xcnn12 N12 P12 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wcn} l={lenn} ad={wcn*0.29} as={wcn*0.29} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xfpp12 P12 P9 VR VR sky130_fd_pr__pfet_01v8_lvt w={wfp} l={lenp} ad={wfp*0.29} as={wfp*0.29} pd={2*(wfp+0.29)} ps={2*(wfp+0.29)}
xfnp12 P12 P9 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wfn} l={lenn} ad={wfn*0.29} as={wfn*0.29} pd={2*(wfn+0.29)} ps={2*(wfn+0.29)}
xfpn12 N12 N9 VR VR sky130_fd_pr__pfet_01v8_lvt w={wfp} l={lenp} ad={wfp*0.29} as={wfp*0.29} pd={2*(wfp+0.29)} ps={2*(wfp+0.29)}
xfnn12 N12 N9 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wfn} l={lenn} ad={wfn*0.29} as={wfn*0.29} pd={2*(wfn+0.29)} ps={2*(wfn+0.29)}

* stage 13
xmpp13 P13 P12 VR VR sky130_fd_pr__pfet_01v8_lvt w={wmp} l={lenp} ad={wmp*0.29} as={wmp*0.29} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xmnp13 P13 P12 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wmn} l={lenn} ad={wmn*0.29} as={wmn*0.29} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xmpn13 N13 N12 VR VR sky130_fd_pr__pfet_01v8_lvt w={wmp} l={lenp} ad={wmp*0.29} as={wmp*0.29} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xmnn13 N13 N12 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wmn} l={lenn} ad={wmn*0.29} as={wmn*0.29} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xcpp13 P13 N13 VR VR sky130_fd_pr__pfet_01v8_lvt w={wcp} l={lenp} ad={wcp*0.29} as={wcp*0.29} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
xcnp13 P13 N13 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wcn} l={lenn} ad={wcn*0.29} as={wcn*0.29} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xcpn13 N13 P13 VR VR sky130_fd_pr__pfet_01v8_lvt w={wcp} l={lenp} ad={wcp*0.29} as={wcp*0.29} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
xcnn13 N13 P13 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wcn} l={lenn} ad={wcn*0.29} as={wcn*0.29} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xfpp13 P13 P10 VR VR sky130_fd_pr__pfet_01v8_lvt w={wfp} l={lenp} ad={wfp*0.29} as={wfp*0.29} pd={2*(wfp+0.29)} ps={2*(wfp+0.29)}
xfnp13 P13 P10 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wfn} l={lenn} ad={wfn*0.29} as={wfn*0.29} pd={2*(wfn+0.29)} ps={2*(wfn+0.29)}
xfpn13 N13 N10 VR VR sky130_fd_pr__pfet_01v8_lvt w={wfp} l={lenp} ad={wfp*0.29} as={wfp*0.29} pd={2*(wfp+0.29)} ps={2*(wfp+0.29)}
xfnn13 N13 N10 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wfn} l={lenn} ad={wfn*0.29} as={wfn*0.29} pd={2*(wfn+0.29)} ps={2*(wfn+0.29)}

* stage 14
xmpp14 P14 P13 VR VR sky130_fd_pr__pfet_01v8_lvt w={wmp} l={lenp} ad={wmp*0.29} as={wmp*0.29} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xmnp14 P14 P13 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wmn} l={lenn} ad={wmn*0.29} as={wmn*0.29} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xmpn14 N14 N13 VR VR sky130_fd_pr__pfet_01v8_lvt w={wmp} l={lenp} ad={wmp*0.29} as={wmp*0.29} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xmnn14 N14 N13 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wmn} l={lenn} ad={wmn*0.29} as={wmn*0.29} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xcpp14 P14 N14 VR VR sky130_fd_pr__pfet_01v8_lvt w={wcp} l={lenp} ad={wcp*0.29} as={wcp*0.29} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
xcnp14 P14 N14 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wcn} l={lenn} ad={wcn*0.29} as={wcn*0.29} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xcpn14 N14 P14 VR VR sky130_fd_pr__pfet_01v8_lvt w={wcp} l={lenp} ad={wcp*0.29} as={wcp*0.29} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
xcnn14 N14 P14 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wcn} l={lenn} ad={wcn*0.29} as={wcn*0.29} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xfpp14 P14 P11 VR VR sky130_fd_pr__pfet_01v8_lvt w={wfp} l={lenp} ad={wfp*0.29} as={wfp*0.29} pd={2*(wfp+0.29)} ps={2*(wfp+0.29)}
xfnp14 P14 P11 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wfn} l={lenn} ad={wfn*0.29} as={wfn*0.29} pd={2*(wfn+0.29)} ps={2*(wfn+0.29)}
xfpn14 N14 N11 VR VR sky130_fd_pr__pfet_01v8_lvt w={wfp} l={lenp} ad={wfp*0.29} as={wfp*0.29} pd={2*(wfp+0.29)} ps={2*(wfp+0.29)}
xfnn14 N14 N11 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wfn} l={lenn} ad={wfn*0.29} as={wfn*0.29} pd={2*(wfn+0.29)} ps={2*(wfn+0.29)}

* supply reservoir
* About 70 fF holds VR through each stage edge. The pole it makes with the ring sits far above
* the 16.8 MHz band.
xcvr VR VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* estimated wire loads
* Each stage output runs about 30 um to its sampler input.
cwp0 P0 VSS 3f
cwp1 P1 VSS 3f
cwp2 P2 VSS 3f
cwp3 P3 VSS 3f
cwp4 P4 VSS 3f
cwp5 P5 VSS 3f
cwp6 P6 VSS 3f
cwp7 P7 VSS 3f
cwp8 P8 VSS 3f
cwp9 P9 VSS 3f
cwp10 P10 VSS 3f
cwp11 P11 VSS 3f
cwp12 P12 VSS 3f
cwp13 P13 VSS 3f
cwp14 P14 VSS 3f
cwn0 N0 VSS 3f
cwn1 N1 VSS 3f
cwn2 N2 VSS 3f
cwn3 N3 VSS 3f
cwn4 N4 VSS 3f
cwn5 N5 VSS 3f
cwn6 N6 VSS 3f
cwn7 N7 VSS 3f
cwn8 N8 VSS 3f
cwn9 N9 VSS 3f
cwn10 N10 VSS 3f
cwn11 N11 VSS 3f
cwn12 N12 VSS 3f
cwn13 N13 VSS 3f
cwn14 N14 VSS 3f
cwvr VR VSS 5f
.ends ring_osc
