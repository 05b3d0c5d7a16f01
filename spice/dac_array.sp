* zinmnc main array: matched core, 28 switch quads and their drivers

.subckt dac_core
+ D0A1 D0A2 D0B1 D0B2 D1A1 D1A2 D1B1 D1B2 D2A1 D2A2 D2B1 D2B2 D3A1 D3A2 D3B1 D3B2
+ D4A1 D4A2 D4B1 D4B2 D5A1 D5A2 D5B1 D5B2 D6A1 D6A2 D6B1 D6B2 D7A1 D7A2 D7B1 D7B2
+ D8A1 D8A2 D8B1 D8B2 D9A1 D9A2 D9B1 D9B2 D10A1 D10A2 D10B1 D10B2 D11A1 D11A2 D11B1 D11B2
+ D12A1 D12A2 D12B1 D12B2 D13A1 D13A2 D13B1 D13B2 D14A1 D14A2 D14B1 D14B2 D15A1 D15A2 D15B1 D15B2
+ D16A1 D16A2 D16B1 D16B2 D17A1 D17A2 D17B1 D17B2 D18A1 D18A2 D18B1 D18B2 D19A1 D19A2 D19B1 D19B2
+ D20A1 D20A2 D20B1 D20B2 D21A1 D21A2 D21B1 D21B2 D22A1 D22A2 D22B1 D22B2 D23A1 D23A2 D23B1 D23B2
+ D24A1 D24A2 D24B1 D24B2 D25A1 D25A2 D25B1 D25B2 D26A1 D26A2 D26B1 D26B2 D27A1 D27A2 D27B1 D27B2
+ VBN VBNC VSS

* The unit source is 0.42/4. At 0.24 uA it runs with an overdrive near 0.15 V and a gm/I of 12/V,
* and with the kit's 3.4 mV um vth mismatch (about 1.6 times that at 0.42 um width) one unit
* source has sigma(I)/I near 5%, so a unit of weight (four sources) is near 2.6%. The minimum
* width and the overdrive fix this area, and the gate load of the whole core on VBN with it.
* The LSB segment uses the same single unit source as the 64s, so its gain against them is set
* by identical devices at the same Vds. A unit of two in parallel over two in series would halve
* its sigma but gives 7% less current than a single device at every corner.
* Cascodes are 0.42/0.5 per unit, in weak inversion with a vdsat near 0.1 V.

* element 0, weight 1
xc0a1 D0A1 VBNC s0a1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs0a1 s0a1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc0a2 D0A2 VBNC s0a2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs0a2 s0a2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc0b1 D0B1 VBNC s0b1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs0b1 s0b1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc0b2 D0B2 VBNC s0b2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs0b2 s0b2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* element 1, weight 1
xc1a1 D1A1 VBNC s1a1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1a1 s1a1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc1a2 D1A2 VBNC s1a2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1a2 s1a2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc1b1 D1B1 VBNC s1b1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1b1 s1b1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc1b2 D1B2 VBNC s1b2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1b2 s1b2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* element 2, weight 2
xc2a1 D2A1 VBNC s2a1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2a1 s2a1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc2a2 D2A2 VBNC s2a2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2a2 s2a2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc2b1 D2B1 VBNC s2b1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2b1 s2b1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc2b2 D2B2 VBNC s2b2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2b2 s2b2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* element 3, weight 2
xc3a1 D3A1 VBNC s3a1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs3a1 s3a1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc3a2 D3A2 VBNC s3a2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs3a2 s3a2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc3b1 D3B1 VBNC s3b1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs3b1 s3b1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc3b2 D3B2 VBNC s3b2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs3b2 s3b2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* element 4, weight 4
xc4a1 D4A1 VBNC s4a1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs4a1 s4a1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc4a2 D4A2 VBNC s4a2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs4a2 s4a2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc4b1 D4B1 VBNC s4b1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs4b1 s4b1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc4b2 D4B2 VBNC s4b2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs4b2 s4b2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* element 5, weight 4
xc5a1 D5A1 VBNC s5a1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs5a1 s5a1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc5a2 D5A2 VBNC s5a2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs5a2 s5a2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc5b1 D5B1 VBNC s5b1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs5b1 s5b1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc5b2 D5B2 VBNC s5b2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs5b2 s5b2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* element 6, weight 8
xc6a1 D6A1 VBNC s6a1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs6a1 s6a1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc6a2 D6A2 VBNC s6a2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs6a2 s6a2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc6b1 D6B1 VBNC s6b1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs6b1 s6b1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc6b2 D6B2 VBNC s6b2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs6b2 s6b2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* element 7, weight 8
xc7a1 D7A1 VBNC s7a1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs7a1 s7a1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc7a2 D7A2 VBNC s7a2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs7a2 s7a2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc7b1 D7B1 VBNC s7b1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs7b1 s7b1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc7b2 D7B2 VBNC s7b2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs7b2 s7b2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* element 8, weight 16
xc8a1 D8A1 VBNC s8a1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs8a1 s8a1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc8a2 D8A2 VBNC s8a2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs8a2 s8a2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc8b1 D8B1 VBNC s8b1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs8b1 s8b1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc8b2 D8B2 VBNC s8b2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs8b2 s8b2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42

* element 9, weight 16
xc9a1 D9A1 VBNC s9a1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs9a1 s9a1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc9a2 D9A2 VBNC s9a2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs9a2 s9a2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc9b1 D9B1 VBNC s9b1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs9b1 s9b1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc9b2 D9B2 VBNC s9b2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs9b2 s9b2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42

* element 10, weight 32
xc10a1 D10A1 VBNC s10a1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs10a1 s10a1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc10a2 D10A2 VBNC s10a2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs10a2 s10a2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc10b1 D10B1 VBNC s10b1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs10b1 s10b1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc10b2 D10B2 VBNC s10b2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs10b2 s10b2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42

* element 11, weight 32
xc11a1 D11A1 VBNC s11a1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs11a1 s11a1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc11a2 D11A2 VBNC s11a2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs11a2 s11a2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc11b1 D11B1 VBNC s11b1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs11b1 s11b1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc11b2 D11B2 VBNC s11b2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs11b2 s11b2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42

* element 12, weight 64
xc12a1 D12A1 VBNC s12a1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs12a1 s12a1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc12a2 D12A2 VBNC s12a2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs12a2 s12a2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc12b1 D12B1 VBNC s12b1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs12b1 s12b1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc12b2 D12B2 VBNC s12b2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs12b2 s12b2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42

* element 13, weight 64
xc13a1 D13A1 VBNC s13a1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs13a1 s13a1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc13a2 D13A2 VBNC s13a2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs13a2 s13a2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc13b1 D13B1 VBNC s13b1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs13b1 s13b1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc13b2 D13B2 VBNC s13b2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs13b2 s13b2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42

* element 14, weight 64
xc14a1 D14A1 VBNC s14a1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs14a1 s14a1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc14a2 D14A2 VBNC s14a2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs14a2 s14a2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc14b1 D14B1 VBNC s14b1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs14b1 s14b1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc14b2 D14B2 VBNC s14b2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs14b2 s14b2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42

* element 15, weight 64
xc15a1 D15A1 VBNC s15a1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs15a1 s15a1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc15a2 D15A2 VBNC s15a2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs15a2 s15a2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc15b1 D15B1 VBNC s15b1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs15b1 s15b1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc15b2 D15B2 VBNC s15b2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs15b2 s15b2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42

* element 16, weight 64
xc16a1 D16A1 VBNC s16a1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs16a1 s16a1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc16a2 D16A2 VBNC s16a2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs16a2 s16a2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc16b1 D16B1 VBNC s16b1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs16b1 s16b1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc16b2 D16B2 VBNC s16b2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs16b2 s16b2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42

* element 17, weight 64
xc17a1 D17A1 VBNC s17a1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs17a1 s17a1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc17a2 D17A2 VBNC s17a2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs17a2 s17a2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc17b1 D17B1 VBNC s17b1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs17b1 s17b1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc17b2 D17B2 VBNC s17b2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs17b2 s17b2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42

* element 18, weight 64
xc18a1 D18A1 VBNC s18a1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs18a1 s18a1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc18a2 D18A2 VBNC s18a2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs18a2 s18a2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc18b1 D18B1 VBNC s18b1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs18b1 s18b1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc18b2 D18B2 VBNC s18b2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs18b2 s18b2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42

* element 19, weight 64
xc19a1 D19A1 VBNC s19a1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs19a1 s19a1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc19a2 D19A2 VBNC s19a2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs19a2 s19a2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc19b1 D19B1 VBNC s19b1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs19b1 s19b1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc19b2 D19B2 VBNC s19b2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs19b2 s19b2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42

* element 20, weight 64
xc20a1 D20A1 VBNC s20a1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs20a1 s20a1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc20a2 D20A2 VBNC s20a2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs20a2 s20a2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc20b1 D20B1 VBNC s20b1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs20b1 s20b1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc20b2 D20B2 VBNC s20b2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs20b2 s20b2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42

* element 21, weight 64
xc21a1 D21A1 VBNC s21a1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs21a1 s21a1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc21a2 D21A2 VBNC s21a2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs21a2 s21a2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc21b1 D21B1 VBNC s21b1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs21b1 s21b1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc21b2 D21B2 VBNC s21b2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs21b2 s21b2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42

* element 22, weight 64
xc22a1 D22A1 VBNC s22a1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs22a1 s22a1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc22a2 D22A2 VBNC s22a2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs22a2 s22a2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc22b1 D22B1 VBNC s22b1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs22b1 s22b1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc22b2 D22B2 VBNC s22b2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs22b2 s22b2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42

* element 23, weight 64
xc23a1 D23A1 VBNC s23a1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs23a1 s23a1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc23a2 D23A2 VBNC s23a2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs23a2 s23a2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc23b1 D23B1 VBNC s23b1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs23b1 s23b1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc23b2 D23B2 VBNC s23b2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs23b2 s23b2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42

* element 24, weight 64
xc24a1 D24A1 VBNC s24a1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs24a1 s24a1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc24a2 D24A2 VBNC s24a2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs24a2 s24a2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc24b1 D24B1 VBNC s24b1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs24b1 s24b1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc24b2 D24B2 VBNC s24b2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs24b2 s24b2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42

* element 25, weight 64
xc25a1 D25A1 VBNC s25a1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs25a1 s25a1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc25a2 D25A2 VBNC s25a2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs25a2 s25a2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc25b1 D25B1 VBNC s25b1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs25b1 s25b1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc25b2 D25B2 VBNC s25b2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs25b2 s25b2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42

* element 26, weight 64
xc26a1 D26A1 VBNC s26a1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs26a1 s26a1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc26a2 D26A2 VBNC s26a2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs26a2 s26a2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc26b1 D26B1 VBNC s26b1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs26b1 s26b1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc26b2 D26B2 VBNC s26b2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs26b2 s26b2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42

* element 27, weight 64
xc27a1 D27A1 VBNC s27a1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs27a1 s27a1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc27a2 D27A2 VBNC s27a2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs27a2 s27a2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc27b1 D27B1 VBNC s27b1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs27b1 s27b1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc27b2 D27B2 VBNC s27b2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs27b2 s27b2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bias lines across the core
cwvbn VBN VSS 200f
cwvbnc VBNC VSS 200f

.ends dac_core

.subckt dac_array OUTP OUTN
+ C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13
+ C14 C15 C16 C17 C18 C19 C20 C21 C22 C23 C24 C25 C26 C27
+ PH0 PH1 VBN VBNC VH VDDDRV VSS

* phase buffers
* Latch A resets on PH0 and evaluates on PH1. Latch B resets on PH1 and evaluates on EVB
* (PH2 to PH4), the NOR of PH0 and PH1.
xph0bp ph0b PH0 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=4 ad=0.580 as=0.580 pd=4.58 ps=4.58
xph0bn ph0b PH0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 ad=0.290 as=0.290 pd=2.58 ps=2.58
xph1bp ph1b PH1 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=4 ad=0.580 as=0.580 pd=4.58 ps=4.58
xph1bn ph1b PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 ad=0.290 as=0.290 pd=2.58 ps=2.58
xph1ap ph1a ph1b VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=4 ad=0.580 as=0.580 pd=4.58 ps=4.58
xph1an ph1a ph1b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 ad=0.290 as=0.290 pd=2.58 ps=2.58
xevbp1 evbm PH0 VDDDRV VDDDRV sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xevbp2 evb PH1 evbm VDDDRV sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xevbn1 evb PH0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xevbn2 evb PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* matched sources and cascodes
xcore
+ d0a1 d0a2 d0b1 d0b2 d1a1 d1a2 d1b1 d1b2 d2a1 d2a2 d2b1 d2b2 d3a1 d3a2 d3b1 d3b2
+ d4a1 d4a2 d4b1 d4b2 d5a1 d5a2 d5b1 d5b2 d6a1 d6a2 d6b1 d6b2 d7a1 d7a2 d7b1 d7b2
+ d8a1 d8a2 d8b1 d8b2 d9a1 d9a2 d9b1 d9b2 d10a1 d10a2 d10b1 d10b2 d11a1 d11a2 d11b1 d11b2
+ d12a1 d12a2 d12b1 d12b2 d13a1 d13a2 d13b1 d13b2 d14a1 d14a2 d14b1 d14b2 d15a1 d15a2 d15b1 d15b2
+ d16a1 d16a2 d16b1 d16b2 d17a1 d17a2 d17b1 d17b2 d18a1 d18a2 d18b1 d18b2 d19a1 d19a2 d19b1 d19b2
+ d20a1 d20a2 d20b1 d20b2 d21a1 d21a2 d21b1 d21b2 d22a1 d22a2 d22b1 d22b2 d23a1 d23a2 d23b1 d23b2
+ d24a1 d24a2 d24b1 d24b2 d25a1 d25a2 d25b1 d25b2 d26a1 d26a2 d26b1 d26b2 d27a1 d27a2 d27b1 d27b2
+ VBN VBNC VSS dac_core

* element 0, weight 1
xdrv0 C0 ph0b ph1a ph1b evb ga1p0 ga1n0 ga2p0 ga2n0 gb1p0 gb1n0 gb2p0 gb2n0 VH VDDDRV VSS dac_driver
xcell0 OUTP OUTN d0a1 d0a2 d0b1 d0b2 ga1p0 ga1n0 ga2p0 ga2n0 gb1p0 gb1n0 gb2p0 gb2n0 VSS dac_cell K=1

* element 1, weight 1
xdrv1 C1 ph0b ph1a ph1b evb ga1p1 ga1n1 ga2p1 ga2n1 gb1p1 gb1n1 gb2p1 gb2n1 VH VDDDRV VSS dac_driver
xcell1 OUTP OUTN d1a1 d1a2 d1b1 d1b2 ga1p1 ga1n1 ga2p1 ga2n1 gb1p1 gb1n1 gb2p1 gb2n1 VSS dac_cell K=1

* element 2, weight 2
xdrv2 C2 ph0b ph1a ph1b evb ga1p2 ga1n2 ga2p2 ga2n2 gb1p2 gb1n2 gb2p2 gb2n2 VH VDDDRV VSS dac_driver
xcell2 OUTP OUTN d2a1 d2a2 d2b1 d2b2 ga1p2 ga1n2 ga2p2 ga2n2 gb1p2 gb1n2 gb2p2 gb2n2 VSS dac_cell K=2

* element 3, weight 2
xdrv3 C3 ph0b ph1a ph1b evb ga1p3 ga1n3 ga2p3 ga2n3 gb1p3 gb1n3 gb2p3 gb2n3 VH VDDDRV VSS dac_driver
xcell3 OUTP OUTN d3a1 d3a2 d3b1 d3b2 ga1p3 ga1n3 ga2p3 ga2n3 gb1p3 gb1n3 gb2p3 gb2n3 VSS dac_cell K=2

* element 4, weight 4
xdrv4 C4 ph0b ph1a ph1b evb ga1p4 ga1n4 ga2p4 ga2n4 gb1p4 gb1n4 gb2p4 gb2n4 VH VDDDRV VSS dac_driver
xcell4 OUTP OUTN d4a1 d4a2 d4b1 d4b2 ga1p4 ga1n4 ga2p4 ga2n4 gb1p4 gb1n4 gb2p4 gb2n4 VSS dac_cell K=4

* element 5, weight 4
xdrv5 C5 ph0b ph1a ph1b evb ga1p5 ga1n5 ga2p5 ga2n5 gb1p5 gb1n5 gb2p5 gb2n5 VH VDDDRV VSS dac_driver
xcell5 OUTP OUTN d5a1 d5a2 d5b1 d5b2 ga1p5 ga1n5 ga2p5 ga2n5 gb1p5 gb1n5 gb2p5 gb2n5 VSS dac_cell K=4

* element 6, weight 8
xdrv6 C6 ph0b ph1a ph1b evb ga1p6 ga1n6 ga2p6 ga2n6 gb1p6 gb1n6 gb2p6 gb2n6 VH VDDDRV VSS dac_driver
xcell6 OUTP OUTN d6a1 d6a2 d6b1 d6b2 ga1p6 ga1n6 ga2p6 ga2n6 gb1p6 gb1n6 gb2p6 gb2n6 VSS dac_cell K=8

* element 7, weight 8
xdrv7 C7 ph0b ph1a ph1b evb ga1p7 ga1n7 ga2p7 ga2n7 gb1p7 gb1n7 gb2p7 gb2n7 VH VDDDRV VSS dac_driver
xcell7 OUTP OUTN d7a1 d7a2 d7b1 d7b2 ga1p7 ga1n7 ga2p7 ga2n7 gb1p7 gb1n7 gb2p7 gb2n7 VSS dac_cell K=8

* element 8, weight 16
xdrv8 C8 ph0b ph1a ph1b evb ga1p8 ga1n8 ga2p8 ga2n8 gb1p8 gb1n8 gb2p8 gb2n8 VH VDDDRV VSS dac_driver
xcell8 OUTP OUTN d8a1 d8a2 d8b1 d8b2 ga1p8 ga1n8 ga2p8 ga2n8 gb1p8 gb1n8 gb2p8 gb2n8 VSS dac_cell K=16

* element 9, weight 16
xdrv9 C9 ph0b ph1a ph1b evb ga1p9 ga1n9 ga2p9 ga2n9 gb1p9 gb1n9 gb2p9 gb2n9 VH VDDDRV VSS dac_driver
xcell9 OUTP OUTN d9a1 d9a2 d9b1 d9b2 ga1p9 ga1n9 ga2p9 ga2n9 gb1p9 gb1n9 gb2p9 gb2n9 VSS dac_cell K=16

* element 10, weight 32
xdrv10 C10 ph0b ph1a ph1b evb ga1p10 ga1n10 ga2p10 ga2n10 gb1p10 gb1n10 gb2p10 gb2n10 VH VDDDRV VSS dac_driver
xcell10 OUTP OUTN d10a1 d10a2 d10b1 d10b2 ga1p10 ga1n10 ga2p10 ga2n10 gb1p10 gb1n10 gb2p10 gb2n10 VSS dac_cell K=32

* element 11, weight 32
xdrv11 C11 ph0b ph1a ph1b evb ga1p11 ga1n11 ga2p11 ga2n11 gb1p11 gb1n11 gb2p11 gb2n11 VH VDDDRV VSS dac_driver
xcell11 OUTP OUTN d11a1 d11a2 d11b1 d11b2 ga1p11 ga1n11 ga2p11 ga2n11 gb1p11 gb1n11 gb2p11 gb2n11 VSS dac_cell K=32

* element 12, weight 64
xdrv12 C12 ph0b ph1a ph1b evb ga1p12 ga1n12 ga2p12 ga2n12 gb1p12 gb1n12 gb2p12 gb2n12 VH VDDDRV VSS dac_driver
xcell12 OUTP OUTN d12a1 d12a2 d12b1 d12b2 ga1p12 ga1n12 ga2p12 ga2n12 gb1p12 gb1n12 gb2p12 gb2n12 VSS dac_cell K=64

* element 13, weight 64
xdrv13 C13 ph0b ph1a ph1b evb ga1p13 ga1n13 ga2p13 ga2n13 gb1p13 gb1n13 gb2p13 gb2n13 VH VDDDRV VSS dac_driver
xcell13 OUTP OUTN d13a1 d13a2 d13b1 d13b2 ga1p13 ga1n13 ga2p13 ga2n13 gb1p13 gb1n13 gb2p13 gb2n13 VSS dac_cell K=64

* element 14, weight 64
xdrv14 C14 ph0b ph1a ph1b evb ga1p14 ga1n14 ga2p14 ga2n14 gb1p14 gb1n14 gb2p14 gb2n14 VH VDDDRV VSS dac_driver
xcell14 OUTP OUTN d14a1 d14a2 d14b1 d14b2 ga1p14 ga1n14 ga2p14 ga2n14 gb1p14 gb1n14 gb2p14 gb2n14 VSS dac_cell K=64

* element 15, weight 64
xdrv15 C15 ph0b ph1a ph1b evb ga1p15 ga1n15 ga2p15 ga2n15 gb1p15 gb1n15 gb2p15 gb2n15 VH VDDDRV VSS dac_driver
xcell15 OUTP OUTN d15a1 d15a2 d15b1 d15b2 ga1p15 ga1n15 ga2p15 ga2n15 gb1p15 gb1n15 gb2p15 gb2n15 VSS dac_cell K=64

* element 16, weight 64
xdrv16 C16 ph0b ph1a ph1b evb ga1p16 ga1n16 ga2p16 ga2n16 gb1p16 gb1n16 gb2p16 gb2n16 VH VDDDRV VSS dac_driver
xcell16 OUTP OUTN d16a1 d16a2 d16b1 d16b2 ga1p16 ga1n16 ga2p16 ga2n16 gb1p16 gb1n16 gb2p16 gb2n16 VSS dac_cell K=64

* element 17, weight 64
xdrv17 C17 ph0b ph1a ph1b evb ga1p17 ga1n17 ga2p17 ga2n17 gb1p17 gb1n17 gb2p17 gb2n17 VH VDDDRV VSS dac_driver
xcell17 OUTP OUTN d17a1 d17a2 d17b1 d17b2 ga1p17 ga1n17 ga2p17 ga2n17 gb1p17 gb1n17 gb2p17 gb2n17 VSS dac_cell K=64

* element 18, weight 64
xdrv18 C18 ph0b ph1a ph1b evb ga1p18 ga1n18 ga2p18 ga2n18 gb1p18 gb1n18 gb2p18 gb2n18 VH VDDDRV VSS dac_driver
xcell18 OUTP OUTN d18a1 d18a2 d18b1 d18b2 ga1p18 ga1n18 ga2p18 ga2n18 gb1p18 gb1n18 gb2p18 gb2n18 VSS dac_cell K=64

* element 19, weight 64
xdrv19 C19 ph0b ph1a ph1b evb ga1p19 ga1n19 ga2p19 ga2n19 gb1p19 gb1n19 gb2p19 gb2n19 VH VDDDRV VSS dac_driver
xcell19 OUTP OUTN d19a1 d19a2 d19b1 d19b2 ga1p19 ga1n19 ga2p19 ga2n19 gb1p19 gb1n19 gb2p19 gb2n19 VSS dac_cell K=64

* element 20, weight 64
xdrv20 C20 ph0b ph1a ph1b evb ga1p20 ga1n20 ga2p20 ga2n20 gb1p20 gb1n20 gb2p20 gb2n20 VH VDDDRV VSS dac_driver
xcell20 OUTP OUTN d20a1 d20a2 d20b1 d20b2 ga1p20 ga1n20 ga2p20 ga2n20 gb1p20 gb1n20 gb2p20 gb2n20 VSS dac_cell K=64

* element 21, weight 64
xdrv21 C21 ph0b ph1a ph1b evb ga1p21 ga1n21 ga2p21 ga2n21 gb1p21 gb1n21 gb2p21 gb2n21 VH VDDDRV VSS dac_driver
xcell21 OUTP OUTN d21a1 d21a2 d21b1 d21b2 ga1p21 ga1n21 ga2p21 ga2n21 gb1p21 gb1n21 gb2p21 gb2n21 VSS dac_cell K=64

* element 22, weight 64
xdrv22 C22 ph0b ph1a ph1b evb ga1p22 ga1n22 ga2p22 ga2n22 gb1p22 gb1n22 gb2p22 gb2n22 VH VDDDRV VSS dac_driver
xcell22 OUTP OUTN d22a1 d22a2 d22b1 d22b2 ga1p22 ga1n22 ga2p22 ga2n22 gb1p22 gb1n22 gb2p22 gb2n22 VSS dac_cell K=64

* element 23, weight 64
xdrv23 C23 ph0b ph1a ph1b evb ga1p23 ga1n23 ga2p23 ga2n23 gb1p23 gb1n23 gb2p23 gb2n23 VH VDDDRV VSS dac_driver
xcell23 OUTP OUTN d23a1 d23a2 d23b1 d23b2 ga1p23 ga1n23 ga2p23 ga2n23 gb1p23 gb1n23 gb2p23 gb2n23 VSS dac_cell K=64

* element 24, weight 64
xdrv24 C24 ph0b ph1a ph1b evb ga1p24 ga1n24 ga2p24 ga2n24 gb1p24 gb1n24 gb2p24 gb2n24 VH VDDDRV VSS dac_driver
xcell24 OUTP OUTN d24a1 d24a2 d24b1 d24b2 ga1p24 ga1n24 ga2p24 ga2n24 gb1p24 gb1n24 gb2p24 gb2n24 VSS dac_cell K=64

* element 25, weight 64
xdrv25 C25 ph0b ph1a ph1b evb ga1p25 ga1n25 ga2p25 ga2n25 gb1p25 gb1n25 gb2p25 gb2n25 VH VDDDRV VSS dac_driver
xcell25 OUTP OUTN d25a1 d25a2 d25b1 d25b2 ga1p25 ga1n25 ga2p25 ga2n25 gb1p25 gb1n25 gb2p25 gb2n25 VSS dac_cell K=64

* element 26, weight 64
xdrv26 C26 ph0b ph1a ph1b evb ga1p26 ga1n26 ga2p26 ga2n26 gb1p26 gb1n26 gb2p26 gb2n26 VH VDDDRV VSS dac_driver
xcell26 OUTP OUTN d26a1 d26a2 d26b1 d26b2 ga1p26 ga1n26 ga2p26 ga2n26 gb1p26 gb1n26 gb2p26 gb2n26 VSS dac_cell K=64

* element 27, weight 64
xdrv27 C27 ph0b ph1a ph1b evb ga1p27 ga1n27 ga2p27 ga2n27 gb1p27 gb1n27 gb2p27 gb2n27 VH VDDDRV VSS dac_driver
xcell27 OUTP OUTN d27a1 d27a2 d27b1 d27b2 ga1p27 ga1n27 ga2p27 ga2n27 gb1p27 gb1n27 gb2p27 gb2n27 VSS dac_cell K=64

* estimated wire loads
* Outputs and phase lines run the length of the array.
cwoutp OUTP VSS 100f
cwoutn OUTN VSS 100f
cwph0b ph0b VSS 60f
cwph1b ph1b VSS 60f
cwph1a ph1a VSS 60f
cwevb evb VSS 60f
cwvh VH VSS 100f

.ends dac_array
