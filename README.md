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
and ff_hot (1.98 V, 105 C). The first table comes from a CI run of `.ci/run` on a clean
clone of this revision (later changes touch only `signoff/pending` and the documents).
A dash marks a corner where the bench printed no figure.

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| main_typ, main_corners: SNDR, whole circuit | at least 56 dB | 56.6 dB | 32.8 dB | 52.8 dB | whole |
| SFDR, whole circuit | (printed) | 66.6 dBc | 44.1 dBc | 61.8 dBc | whole |
| ADC SNDR from the decimated codes | (printed) | 37.9 dB | 32.3 dB | 2.0 dB | whole |
| power: analog and driver supplies | at most 12 mW at tt | 4.24 mW | 3.33 mW | 5.11 mW | whole |
| sfdr: DEM and MNC off, ADC off | at least 50 dBc, extracted core | 67.1 dBc | 63.6 dBc | 63.5 dBc | tone_off |
| SNDR, DEM and MNC off, ADC off | (printed) | 58.6 dB | 53.1 dB | 52.6 dB | tone_off |
| wake: PD release to 1 LSB | at most 1.0 us | 0.600 us | 0.800 us | 0.750 us | wake |
| adc_start: both rings within 5% | at most 1.0 us | 0.213 us | 0.302 us | - | adc_start |
| pd_current (stretch), ff_hot | at most 2 uA | | | 4.84 uA | pd |
| corr_dnl: worst of 30 mismatch samples | at most 0.5 LSB | 0.283 LSB | 0.313 LSB | 0.259 LSB | corr_dnl |
| rtl_bench, rtl_reset | 0 failures, 0 unknown outputs | 0, 0 | | | rtl |

main_typ is met with 0.6 dB to spare. The tone_off figures move by about 1 dB with the
simulator's truncation tolerance (design notes), so that margin is within the
simulation's own accuracy. The sfdr figures are those of the schematic core, so the
row's extracted-core condition is still open. At ss_cold the whole run loses some 20 dB
against tone_off, and the cause is not found yet.

The benches with no row of their own were run once at each corner with
`signoff sim` and are recorded here. cell_headroom and noise were run on this revision.
vi_range was run at tt after the ring feed-forward was added, and at ss_cold and ff_hot
only before it.

| Bench | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| cell_headroom | lowest output (V) | 1.266 | 1.051 | 1.471 |
| cell_headroom | switch, cascode, source Vds (V) | 0.439, 0.531, 0.296 | 0.494, 0.237, 0.319 | 0.662, 0.435, 0.374 |
| cell_headroom | least margin over vdsat (V) | 0.149 | 0.181 | 0.205 |
| vi_range | least input-device margin over vdsat, 1.0 to 1.98 V (V) | 0.144 | 0.124 | DC sweep did not converge |
| vi_range | ring frequency over the input range (MHz) | measure failed | measure failed | not reached |
| noise | .noise estimate of bias, cell and loads (dBFS) | -72.3 | -64.7 | -72.7 |

At tt the vi_range measure now fails because ring A makes fewer than six rising
crossings between 60 and 180 ns at the lowest input. A copy of the deck that runs to
300 ns and counts from 100 ns gives 44.5 to 148.9 MHz.

The noise of this clocked circuit is an estimate from `.noise` at one static code,
because ngspice's devices are silent in a transient.

## CPU time

Each figure is the wall time of a one-thread ngspice run in the CI run above, with eight
runs sharing eight cores, so it is close to the run's CPU time but includes the slowdown
that eight runs cause each other. A whole or tone_off run covers 750 ns of start-up and
128 periods.

| Bench at tt | Minutes |
|---|---|
| whole | 88.8 |
| tone_off | 72.2 |
| wake | 13.5 |
| adc_start | 11.5 |
| pd (ff_hot) | 7.0 |
| corr_dnl, one sample | 0.1 |

The whole CI run took 94 minutes. The whole-circuit run misses the plan's 25 CPU-min
by far. In a 400 ns tone_off run at tt with the earlier `xtrtol=7`, about 250 time
points fell in every 25 ns period, in bursts after each edge of the 200 MHz clock,
whether the data moved or not, and each point took some five Newton iterations over
about 3,000 devices, so trimming one block cannot recover a factor of
three. What would is splitting the record in two: the ADC half runs on its own and
writes the correction codes, and the DAC half replays them, which holds while the
coefficients are fixed. That split is not built, so `whole_cpu_time` stays in
`signoff/pending`.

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
