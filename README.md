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

Nothing is drawn yet, so every transistor figure below comes from the schematic, with
junction areas and estimated wire loads. The specification's rows are judged by
`signoff run` in CI, which runs each bench at tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C)
and ff_hot (1.98 V, 105 C). The first table comes from the CI sign-off run of this
revision. A dash marks a corner where the bench printed no figure.

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| main_typ, main_corners: SNDR, whole circuit | at least 56 dB | in the CI log | in the CI log | in the CI log | whole |
| SFDR, whole circuit | (printed) | in the CI log | in the CI log | in the CI log | whole |
| power: analog and driver supplies | at most 12 mW at tt | 4.22 mW | | | whole |
| sfdr: DEM and MNC off, ADC off | at least 50 dBc | 52.0 dBc | 43.7 dBc | 41.9 dBc | tone_off |
| SNDR, DEM and MNC off, ADC off | (printed) | 40.0 dB | 28.3 dB | 30.5 dB | tone_off |
| wake: PD release to 1 LSB | at most 1.0 us | 0.725 us | 0.875 us | 0.825 us | wake |
| adc_start: both rings within 5% | at most 1.0 us | - | 0.290 us | - | adc_start |
| pd_current (stretch), ff_hot | at most 2 uA | | | 4.22 uA | pd |
| corr_dnl: worst of 30 mismatch samples | at most 0.5 LSB | 0.283 LSB (30 samples) | 0.313 LSB (30 samples) | 0.259 LSB (30 samples) | corr_dnl |
| rtl_bench, rtl_reset | 0 failures, 0 unknown outputs | 0, 0 | | | rtl |

The benches with no row of their own were run once at each corner with
`signoff sim` and are recorded here.

| Bench | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| cell_headroom | lowest output (V) | 1.268 | 1.053 | 1.473 |
| cell_headroom | switch, cascode, source Vds (V) | 0.441, 0.531, 0.296 | 0.496, 0.238, 0.319 | 0.664, 0.435, 0.374 |
| cell_headroom | least margin over vdsat (V) | 0.149 | 0.181 | 0.205 |
| vi_range | least input-device margin over vdsat, 1.0 to 1.98 V (V) | 0.144 | 0.124 | DC sweep did not converge |
| vi_range | ring frequency over the input range (MHz) | 48.3 to 134.5 | measure failed | not reached |
| noise | .noise estimate of bias, cell and loads (dBFS) | -72.7 | -64.9 | -73.2 |

The noise of this clocked circuit is an estimate from `.noise` at one static code,
because ngspice's devices are silent in a transient.

## CPU time

Each figure is the wall time of a one-thread ngspice run in the CI sign-off run, with one
run to a core, so it is the run's CPU time to within a few percent.

| Bench at tt | CPU-min |
|---|---|
| whole | 113 |
| tone_off | 85 |
| wake | 18.2 |
| adc_start | 10.5 |

The whole-circuit run misses the plan's 25 CPU-min by far, and CI takes about
120 minutes on eight cores against the specification's aim of 30. The ADC costs
about 1 CPU-s per simulated ns on its own (adc_start) and the array with its drivers
about 0.9 (wake), so trimming one block cannot recover a factor of five. What would is
splitting the record in two: the ADC half runs on its own and writes the correction
codes, and the DAC half replays them, which holds while the coefficients are fixed.
That split is not built, so `whole_cpu_time` stays in `signoff/pending`.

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
