* zinmnc output loads
.subckt dac_load OUTP OUTN VDDA VSS

* 500 ohm each, 2.85 um wide to carry the full 1 mA
xrp VDDA OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
xrn VDDA OUTN VSS sky130_fd_pr__res_high_po w=2.85 l=3.13

.ends dac_load
