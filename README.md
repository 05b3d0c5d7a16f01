# zinmnc

zinmnc is a 10-bit, 40 MS/s differential current-steering DAC macro in SKY130 for the
transmit path of a radio transceiver. Its unit cells are small and fast, sized for a
unit-current sigma near 3%, and the mismatch error that this leaves is cancelled on chip
by mismatch noise cancellation (MNC). A segmented tree DEM turns each element's mismatch
into a known pseudo-random sequence, a 5x oversampling VCO-based ADC watches the loaded
output, and the logic drives a quarter-LSB correction DAC from a correction FIR. The loop
follows "A 600-MS/s DAC With Over 87-dB SFDR and 77-dB Peak SNDR Enabled by Adaptive
Cancellation of Static and Dynamic Mismatch Error" (Kong, Rivas-Rivera and Galton, IEEE
JSSC 2019, Sections II and III).

```
          D[9:0]    +-------------------- logic (rtl/, cosimulated) --------------------+
  CLK40 <-----------+  sync -> segmented tree DEM -> P-sample delay -> c[27:0] ---------+---> drivers
                    |             | s_k                                                 |
                    |             +-> correction FIR (243 coefficients) -> x[5:0] ------+---> correction DAC
                    |  ring capture (CLK) -> deserialiser -> phase decoders -> decimator |
                    +--------------------------------------------^----------------------+
                                                                 | 2 x 15 ring samples
   CLK ---> clk_gen (PH0..PH4, CLK40, PD release, fast charge)    |
   IREF --> bias (VBN, VBNC, replica VH)                ring_sampler <- ring_osc x2 <- vi_conv
                                                                                   ^
   dac_array: 28 dual-RZ elements (dac_core sources) --+--> OUTP/OUTN <--------------+
   corr_dac: 6 binary RZ elements ---------------------+    dac_load: 2 x 500 ohm to VDDA
```

## Results

Every figure names the run that made it and whether it comes from the schematic, the
model or an extracted layout. Nothing is drawn yet, so every transistor figure is from
the schematic.

| Row | Limit | Result | Run | Source |
|---|---|---|---|---|
| main_typ: SNDR, whole circuit, tt | at least 56 dB | see signoff/pending and the CI log | whole, tt | schematic |

The whole list of what is not yet met or not yet built is `signoff/pending`, which CI
prints.

## Set-up

The project needs the machine's EDA tools on PATH (ngspice 45 with d_cosim and Icarus,
Icarus Verilog, the SKY130 PDK under `$PDK_ROOT`) and the sign-off command `signoff`.
Only a last line of `SIGNOFF PASS` from `signoff run signoff/zinmnc.toml` is signed off;
`SIGNOFF OPEN` means that what failed is on the pending list.

```
make typ     # the whole DAC at tt, coherent 128-sample tone at 17/128 fs, prints SFDR and SNDR
make test    # builds the logic and runs the script tests
```

Other targets: `make corners` (the whole run at every corner), `make wake` (settling after
PD release), `make mismatch` (the correction DAC's DNL over 30 mismatch samples),
`make rtl-check` (the logic's self-checking bench and reset test) and `make signoff`.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, sizes explained beside the devices |
| benches/ | ngspice decks, the logic's cosimulation wrapper and bridges |
| rtl/ | the MNC engine in synthesisable SystemVerilog |
| scripts/ | measurement scripts |
| tests/ | script tests, the logic's testbench, test inputs in tests/cases/ |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| doc/ | design review and design notes |
