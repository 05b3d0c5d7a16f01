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

The current-source core (dac_core) is drawn, checked and extracted, and every bench that
holds it simulates its extraction with parallel units merged. Every other block is still
the schematic, with junction areas and estimated wire loads. The specification's rows are
judged by `signoff run` in CI at tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and
capacitors high) and ff_hot (1.98 V, 105 C, resistors and capacitors low), at simulator
options shown to leave tone_off's period means within 0.1 LSB rms of a reltol 1e-5 run at
every corner (Simulator options, below). The tables below come from one run of `.ci/run`
on a clean clone of commit 9034372, named "pre-check run", with the extracted core. The
commits after it change documents and comments only.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| main_typ, main_corners: SNDR, whole circuit | at least 56 dB | 58.49 dB | 59.08 dB | 57.53 dB | whole |
| SFDR, whole circuit | (printed) | 66.36 dBc | 68.34 dBc | 65.00 dBc | whole |
| ADC SNDR from the decimated codes | (printed) | 38.73 dB | 38.42 dB | 36.15 dB | whole |
| power: analog and driver supplies | at most 12 mW at tt | 4.98 mW | 4.17 mW | 5.90 mW | whole |
| sfdr: DEM and MNC off, ADC off | at least 50 dBc, extracted core | 67.98 dBc | 69.35 dBc | 67.66 dBc | tone_off |
| SNDR, DEM and MNC off, ADC off | (printed) | 61.45 dB | 62.12 dB | 60.87 dB | tone_off |
| agree: model against transistors | at most 2 dB | 0.74 dB | 0.07 dB | 1.26 dB | tone_off |
| wake: PD release to 1 LSB, no capacitance on IREF | at most 1.0 us | 0.425 us | 0.475 us | 0.450 us | wake |
| adc_start: both rings within 5% | at most 1.0 us | 0.191 us | 0.249 us | 0.263 us | adc_start |
| pd_current (stretch), ff_hot, every element and correction bit low | at most 2 uA |  | | 4.39 uA | pd |
| corr_dnl: worst of 30 mismatch samples, clocked | at most 0.5 LSB | 0.286 LSB | 0.329 LSB | 0.243 LSB | corr_dnl |
| rtl_bench, rtl_reset | 0 failures, 0 unknown outputs | 0, 0 | | | rtl |

Once the runs were converged, main_typ and main_corners hold at every corner with 1.5 to
3.1 dB to spare, the loop model agrees with tone_off within 0.07 to 1.26 dB, and the ADC
gives 36 to 39 dB from its codes at every corner, including ff_hot. whole's SNDR at tt and
ff_hot is about 1.1 dB under the pre-check run of 9c264ba (59.58 and 58.73 dB), with the
correction DAC's unit cells running beside the array and whole in three segments, and which
of the two moves it is not traced. The misses of earlier landings (51.9 and 49.3 dB at tt and ss_cold, 10.5 dB of ADC
SNDR at ff_hot, tone_off's fall at tt when the clock generator was rewritten) were the
simulator's: the old options (``chgtol=1e-13``, reltol 1e-3) put the output 1 to 3.5 LSB rms
off inside the switching edges (design notes, "Sign-off options that missed the output by
over an LSB"). pd_current stays a missed stretch row. It rose to 7.89 uA at ff_hot when the
correction DAC's latches were held in reset in power-down, which left the standard-Vt PMOS of
its ph0b and EVC drivers off and leaking 3.5 uA. They are hvt now, and a hand run of the pd
bench at ff_hot gave 4.39 uA, as did the pre-check run, 3.80 uA of it from the driver supply
(design notes). That figure is for the pd bench's state, with every element and
correction bit low: the driver latches leak according to the code they hold, so with bits
high the current in power-down is higher. The wake figures hold for the wake bench's
reference, an ideal 50 uA source with no capacitance on the IREF pin. In power-down the pin's
switch opens and such a source pulls the pin up, so capacitance there is charged and dumped
into the bias at release, which lengthens the wake-up.

corr_dnl clocks the correction DAC as the macro does and holds the codes 0, 1, 2, 4, 8, 16,
32, 31 and 63 for two periods each. scripts/corr_dnl.py takes each code's level as the exact
mean of the output current over its second period, PH0 rise to PH0 rise, because the first
carries the previous code's return-to-zero edge. The weights of the one-hot codes give every
step of the binary DAC, and the step from 31 to 32 and the end points come from their own
codes. PH0 comes from the clock generator's own PH0 driver and wire, fed by an ideal phase
pulse. With the whole clock generator (corr_dnl_clk in corners/by_hand.toml) a run costs six
times as much, and one mismatch sample at ss_cold gave the same steps within 0.0001 LSB (design
notes, where the simulator options are shown converged). The DC sweep with the clock stopped,
which sees only the static mismatch of the sources, stays as the project's row corr_dc_dnl.

Clocked, the correction DAC of the pre-check run of 9c264ba missed corr_dnl at ss_cold (0.69
LSB on one of five samples), although its DC sweep gave at most 0.26 LSB. Bit k is now 2^k
unit cells, each with its own latch, switch-gate inverters, switches and local common nodes,
so every bit has the same edges and the same charge a unit, and the switches are 0.5 um
long, which halves the Vth mismatch that pumps charge through each switching half's common
node. A powered-down correction DAC holds every latch in reset (design notes, "Correction
DAC DNL with its clock running" and the entries after it). The samples of one netlist are the
same 30 dies at every corner (sample n's steps correlate by 0.97 to 0.98 between corners), so
the three corners' worst figures come from one set of dies, and any change of devices in the
netlist draws another set. The rise from 0.208 to 0.344 LSB at ss_cold when the latches were
held in reset was such a new set, whose 31 to 32 step spreads by 0.13 LSB against 0.106 LSB
(design notes, "Corner runs of corr_dnl share their dies").

The project adds rows of its own. The launch rows come from a bench that sweeps the
element bits' launch around latch A's evaluation window (PH1), and the ring rows from
vi_range, which sweeps the V/I over the corner's own output range.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| launch_hold: from CLK40's fall back to the nearest launch that overwrites latch A | at least 3 ns | 10.20 ns | 10.22 ns | 10.02 ns |
| launch_setup: from CLK40's fall to the nearest launch that latch A misses | at least 3 ns | 14.80 ns | 14.77 ns | 14.98 ns |
| launch_nominal: wrong element states away from the swept launches | 0 | 0 | 0 | 0 |
| ring_fmin: slowest ring over the output range | at least 40 MHz | 72.6 MHz | 74.6 MHz | 50.4 MHz |
| ring_fmax: fastest ring over the output range | at most 160 MHz | 128.5 MHz | 134.3 MHz | 99.9 MHz |
| vi_saturation: least V/I saturation margin over the output range | at least 0.05 V | 0.188 V | 0.126 V | 0.180 V |
| corr_dc_dnl: correction DAC DNL from a DC sweep with the clock stopped, worst of 30 samples at tt | at most 0.5 LSB | 0.184 LSB | | |

The launch margins are counted at the drivers' inputs from CLK40's falling edge at the
clock generator, where the logic launches the bits, so the logic's own clock-to-output
delay adds to the hold margin and takes from the setup margin. Latch A is transparent for
all of PH1, so the window closes as PH1 falls, about 10.2 ns before CLK40 falls. launch runs
in signoff/zinmnc_launch.toml at ``xtrtol=20`` with reltol at 1e-3, because its rows are
margins of several ns, and a hand run of that configuration at tt took half the Newton
iterations of the macro's options for the same margins to 0.01 ns.

### Simulator options

The sign-off options are ``klu xtrtol=20 reltol=1e-4`` with chgtol at its default. The
convergence bench of corners/by_hand.toml runs the tone_off deck for 1.2 us at candidate
options and at reltol 1e-5, and compares the exact means over each 25 ns period, worst over
ten window phases. Of the candidates only these options stayed within 0.1 LSB rms at every
corner: 0.027 to 0.034 LSB at tt, 0.084 to 0.098 at ss_cold and 0.028 to 0.037 at ff_hot,
for about 2.4 times the CPU time of the old options (design notes, with the table). At
ss_cold a run at ``xtrtol=7 reltol=1e-4`` lay 0.06 to 0.09 LSB from the reference, so the
simulator leaves about 0.1 LSB rms of doubt there. SNDR and SFDR are taken from exact means
over each 1/40 of a period, so content near multiples of 40 fs is filtered rather than
folded into the band. On the records of the pre-check run of 9c264ba at tt, point samples
taken from the waveform as before give 58.01 dB and 65.22 dBc for whole and 60.76 dB and 67.41 dBc for
tone_off, against 59.58 dB and 67.32 dBc and 61.34 dB and 67.91 dBc from the exact means.

### The drawn core

![dac_core](doc/dac_core.png)

The core holds the 4600 unit sources (0.42/4) and 4600 cascodes (0.42/0.5) of the 28
elements in a 74-row array of unit pairs, 377.7 um by 191.5 um (72,333 um2). Each half of
a sub-DAC is a cluster point-mirrored about the centre, so every element's centroid is at
the centre, the sixteen 64s are interleaved, and the LSB segment sits in the centre rows.
A ring of dummies surrounds the array, VBN and VBNC are strapped top and bottom, and each
of the 112 drains runs on metal2 to a labelled pin at the top edge. `make core` draws it
with layout/dac_core.tcl, and `make pex` checks it, extracts it and merges its parallel
units, which takes Magic's 10,064 devices to 434 (m and mult equal to the count, so the
kit's mismatch still scales). The picture is written by scripts/layout_png.py.

Its own configuration, signoff/dac_core.toml, ends SIGNOFF PASS in the CI run: KLayout and
Magic DRC clean, LVS matched, and these rows on the extracted core.

| Row | Limit | Figure |
|---|---|---|
| weight_error: largest element error against its weight, no mismatch, worst corner | at most 0.1% | 7.1e-9 % |
| source_sigma_1: one-unit source, sigma/mean over 30 samples | 3 to 8% | 4.77% |
| source_sigma_4: four-unit source, per unit | 1.5 to 4% | 2.59% |
| source_sigma_64: 64-unit source, per unit | 0.35 to 1% | 0.66% |
| unit_sigma: one unit of weight (four sources) | 1.5 to 4% | 2.26% |

The three source rows scale as 1/sqrt(K) within the spread of 30 samples (4.77%, 2.39%
and 0.60% expected from the one-unit figure). The core's layout fault, one cluster of
a 16 named as its neighbour's, is caught by LVS.

### The MNC engine

The logic in rtl/ is one synthesisable SystemVerilog design, clocked by CLK40 except for
the ring capture and the time-shared FIR and correlators, which run on CLK. Beside the
segmented tree DEM, the FIR, the phase decoders and the decimator it now holds the
correlators, the calibration toggle and background adaptation.

| Part | Operation |
|---|---|
| Correlators | a_km += 2^-S s_k[n+P-Q-m] r[n] for the 27 switching blocks and 9 taps, Q = 7, each coefficient updated on one sample in five, saturating at +-8 correction steps, never wrapping |
| Accumulators | 26 bits, LSB 2^-24 D_avg, gains above 2^-22 applied by stochastic rounding with the engine's own LFSR |
| Foreground (CAL_EN) | D replaced by a toggle between 411 and 412, coarse gain 2^-14 for 2^20 samples, then 2^-21 |
| Background (ADAPT_EN) | the live input at 2^-36, from whatever the coefficients hold |
| Mode gating | updates only with DEM_EN and MNC_EN high, after 64 samples in that state, never in PD; RST_N restores the reset values |
| FIR | 50 coefficients read at each of the five CLK edges of a sample into a carry-save share and a running sum |

The loop sign is set once, in the ring subtraction of mnc_residue.sv. With CAL_EN and
ADAPT_EN low the engine's outputs c, x, adc_off and r match those of the engine before
the correlators at every CLK edge outside PD (Icarus, 80,000 comparisons with each of
three coefficient sets), so the whole-circuit benches see the same logic. The stock flow's
synthesis maps the engine to 19,423 sky130_fd_sc_hd cells against the budget of 20,000.

The rtl bench (`make rtl-check`) checks the DEM, FIR, decoders and decimator against its
own reference and adds cases for the correlators: convergence from zero coefficients on
the toggle with a real-number plant in the bench, no update with DEM_EN or MNC_EN low,
none in PD, and saturation at both rails. It ends with 0 failures and 0 unknown outputs
after reset. The logic fault, tests/faults/coef_wrap.patch, turns the accumulators'
overflow test round so that they wrap, and the bench then reports 1914 failures.

### The loop model

model/ is a real-number model of the whole loop around the engine's own RTL, run by
Verilator (model/README.md). Its parameters come from block runs that
scripts/block_params.py makes at the corner and mismatch sample of each run: the 112
source currents of the extracted core, the correction DAC's 64 levels, the loads and the
output nodes' capacitance, each sub-DAC's data and reset edges from a run of bias, clock
generator and the whole array, and both rings' frequencies at three points of the output
range. These block runs take about 3.5 CPU-min a corner.

tone_off is a command bench (scripts/tone_off.py). It runs the transistor deck, then the
block runs and the model on the same 128-period record, and prints model_sndr_db and
agree_db. In the pre-check run the model gave 62.18, 62.04 and 62.13 dB at tt, ss_cold and
ff_hot against 61.34, 62.12 and 60.68 dB from the transistors, so agree_db is 0.84, 0.08 and
1.45 dB against its 2 dB. The 3.7 to 8.7 dB of earlier landings came from the transistor
runs' simulator error, not from the model.

whole and tone_off split their 128 periods into segments (three for whole and two for tone_off) that run side by
side, each its own ngspice run from reset in its own folder (scripts/segments.py). The
segment runner writes a sample shift to tone_start.txt there, and the tone wrapper starts
its data source at that sample and steps the DEM's LFSR as far ahead after reset, so a
segment plays the tone and makes the DEM choices that a single run makes at the same
samples, from its first edge on. A later segment can add a warm-up of a few samples before
its own record (`--warmup`). tone_off takes 4, and whole none, because its 500 ns start-up
already plays ten periods of the right samples before each record. The pieces are joined on the single run's time axis into
vout.txt, whole also joins the ADC codes into r.txt and takes its power over the record
from the supply currents, and both print each segment's transient CPU time and the sum
(tran_cpu_s). In CI every ngspice run of these benches holds one slot of the pool (see
Slot pool below), so no more runs go at once than cores and memory allow. A hand run takes
up to `--jobs` segments at once. In a hand run of whole at tt (`klu xtrtol=20 reltol=1e-4`,
extracted core, record from 750 ns), 16 periods as two segments of 8 gave period means
within 0.027 LSB rms (0.069 LSB at most) of one 16-period run, for 1402 and 1584 CPU-s of
transient against 1769 CPU-s. The second segment's ADC codes differ from the single run's
by the rings' own quantization error (design notes).

launch, wake, adc_start and pd are command benches as well, so that their ngspice runs hold a
slot too. scripts/pooled.py builds each plain deck on signoff's header and cell netlist, runs
it in the bench's run folder and then calls the deck's own measurement script on the file it
wrote: scripts/launch_margin.py, scripts/settle.py, scripts/ring_start.py (the later of the two
rings' start-up) and scripts/supply_current.py (the mean current of VDDA and VDDDRV over the
window). Each also prints its transient CPU seconds (tran_cpu_s). corners/by_hand.toml runs the
same decks as plain decks with the same scripts as post. In CI the pool alone bounds the heavy
runs, and the macro's signoff jobs only bound how many benches can wait for a slot. Run by
hand at tt with the configuration's options and the extracted core, launch, wake and adc_start
printed their plain decks' figures to the last digit (10.290 and 15.314 ns, 0.65 us, 0.223732
us), and pd gave 0.155598 against 0.155308 uA for a reason given in the design notes.

The mnc bench (`make mnc`, corners/by_hand.toml) makes the block runs and then runs the
model through the foreground toggle from zero coefficients and a -1 dBFS sine with
background adaptation. It is not in CI, because five samples at three corners cost about
150 CPU-min. A hand run at tt without mismatch gave 60.7 dB with MNC off and 48.6 dB with
it on, an in-band error 17.3 dB worse, because r carries about 410 counts of DC on the
toggle, which the correlators turn into coefficient noise (design notes). r_ratio, the
convergence ratio of the subsampling MNC paper (Section IV), is 0.61 there with h_c
peaking at Q = 7. The circuit fault for the model, tests/faults/corr_output_swap.patch,
flips the correction levels of the block runs (-0.479 to +0.479 uA a step at tt) and is
not yet a fault entry.

### Flow and datasheet

flow/ and scripts/flow_run.py take the engine through the kit's stock OpenROAD flow with
both Liberty corners and a 5% derate, and scripts/flow_report.py reads the flow's reports
(`make flow`). One hand run on a snapshot of the logic taken before its last changes
routed 19,447 cells with no routing, antenna or KLayout DRC violation and +0.099 ns of
slack at the fast corner, but left -7.09 ns of setup slack at the slow corner, in the
time-shared FIR's carry-save share and the path from D through the DEM. It took 95
minutes and 282 CPU-min against the flow's budget of 25 minutes, so it is not yet a bench
of signoff/zinmnc.toml, and the rows slack_slow, slack_fast and route stay open. `make
datasheet RUN="..."` writes doc/datasheet.rst from a sign-off run's table and figures, with
the plots in doc/img/ made by scripts/plots.py. The committed datasheet holds the figures
of the CI run of a08e9f5.

### Benches with no row

| Bench | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| cell_headroom | lowest output (V) | 1.257 | 1.031 | 1.486 |
| cell_headroom | switch, cascode, source Vds of a weight-1 element (V) | 0.438, 0.518, 0.301 | 0.455, 0.259, 0.317 | 0.438, 0.768, 0.280 |
| cell_headroom | switch margin over vdsat (V) | 0.384 | 0.413 | 0.373 |
| noise | .noise estimate of bias, cell and loads (dBFS) (8) | -71.47 | -71.52 | -71.90 |
| vi_range | V/I input range (V) | 1.267 to 1.768 | 1.041 to 1.585 | 1.496 to 1.950 |

cell_headroom's figures are single-corner runs of commit 9034372, which reads the cell once
the lines have settled (design notes, "Headroom read before the lines settled"), and
vi_range's come from the pre-check run, both with the extracted core. (8) marks single-corner
runs with the fourfold reference of the bias and the schematic core. The core devices' own
vdsat needs the schematic core (`signoff sim ... --schematic`), because the extracted devices
are renumbered. CI runs neither cell_headroom nor noise, since no row uses them.

The noise of this clocked circuit is an estimate from `.noise` at one static code, because
ngspice's devices are silent in a transient. It misses the -76 dBFS budget at every
corner, set by the reference diode's kT/C on the VBN line. Against a -1 dBFS tone it
costs 0.16 dB at tt, 0.17 dB at ss_cold and 0.14 dB at ff_hot of a 56 dB SNDR
(single-corner runs, schematic core).

### Crossed corners

Each block's shortest bench was run once by hand (`make crossed`, configuration
corners/by_hand.toml) at corners that pair the process the other way round from the
locked ones: ss at 1.62 V and 105 C (ss_hot), ff at 1.62 V and -40 C (ff_cold), and ss
and ff at 1.8 V and 27 C with resistors and capacitors at the opposite extreme (ss_rlow,
ff_rhigh). They are single-corner runs of commit 39513bf at the sign-off options of
signoff/zinmnc.toml with the extracted core, launch included (CI runs launch at reltol 1e-3).
wake, launch, adc_start and cell_headroom ran before that commit's ph0b and EVC drivers took
hvt PMOS. Of them only wake holds the correction DAC, powered down and still.
corr_dnl ran its 30 mismatch samples, the others none.

| Bench | Figure | ss_hot | ff_cold | ss_rlow | ff_rhigh |
|---|---|---|---|---|---|
| cell_headroom | lowest output (V) | 1.064 | 1.092 | 1.338 | 1.180 |
| cell_headroom | switch, cascode, source Vds of a weight-1 element (V) | 0.410, 0.349, 0.304 | 0.435, 0.364, 0.293 | 0.513, 0.573, 0.252 | 0.468, 0.365, 0.347 |
| cell_headroom | switch margin over vdsat (V) | 0.341 | 0.396 | 0.457 | 0.417 |
| corr_dc | LSB without mismatch (uA) | 0.444 | 0.514 | 0.468 | 0.492 |
| corr_dnl | worst of 30 samples (LSB), at most 0.5 | 0.259 | 0.284 | 0.271 | 0.241 |
| core_dc | element 0, four sources (uA) | 0.974 | 0.973 | 0.978 | 0.982 |
| launch | hold, setup (ns), at least 3 | 10.17, 14.83 | 10.18, 14.81 | 10.41, 15.09 | 10.05, 14.95 |
| wake | PD release to 1 LSB (us), at most 1.0 | 0.400 | 0.375 | 0.425 | 0.450 |
| adc_start | both rings within 5% (us), at most 1.0 | 0.195 | 0.192 | 0.192 | 0.183 |
| pd | supply current in PD (uA) | 0.18 | 0.03 | 0.04 | 0.28 |
| vi_range | ring frequency range (MHz), 40 to 160 | 63.8 to 109.9 | 80.1 to 145.0 | 71.3 to 123.5 | 72.2 to 130.6 |
| vi_range | least saturation margin (V), at least 0.05 | 0.157 | 0.173 | 0.129 | 0.198 |

Every block kept working and met its rows at the crossed corners. rz_error, a diagnostic of
the array's return-to-zero error rather than a block's shortest bench, ran at the crossed
corners only on an earlier revision with the schematic core and the old options (0.48, 0.53
and 0.45 LSB rms at ss_hot, ff_cold and ss_rlow, not run at ff_rhigh), and was not rerun.

## CPU time

Transient CPU time of every bench in the pre-check run of 9034372, at the sign-off options
with eight runs sharing the eight cores. Segmented benches give the sum of their segments,
and the longest single run in parentheses.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| whole, three segments | 98.4 min (33.2) | 99.7 min (33.6) | 91.0 min (31.0) |
| tone_off, two segments | 44.3 min (23.3) | 42.5 min (22.2) | 44.8 min (23.2) |
| tone_off's block runs | 4.4 min | 4.0 min | 3.9 min |
| wake | 13.0 min | 13.0 min | 13.0 min |
| adc_start | 4.5 min | 3.8 min | 4.6 min |
| launch | 9.0 min | 7.8 min | 9.0 min |
| pd | | | 3.4 min |
| corr_dnl, 30 samples | 16.9 min | 17.3 min | 17.4 min |

The pre-check run took 79 minutes, under CI's hard two hours and the 100 minutes that CI
aims at. The pre-check run of 95341bf, with the same benches, took 92 minutes, and each of its
benches several CPU-min more, so the machine's speed moves these figures by about a tenth. corr_dnl's 90 runs, about half a CPU-min each, fill the pool's gaps at the lowest
priority. To make room for them whole went from four segments to three: each segment spends
20 periods in start-up before the ADC's codes are valid, so three segments simulate 188
periods a corner against 208. Before these runs, the levers were the bias settling within
about 200 ns, so the record starts at 300 ns in tone_off and 500 ns in whole, tone_off without
the stopped rings and samplers (0.003 LSB rms from the full deck at tt), the segments run side
by side, and a slot pool that starts the longest runs first. A smooth clock source was tried
and dropped (design notes). wake takes about 13 CPU-min against its budget of 10, and corr_dnl about 34 CPU-s a sample against the few seconds that
the plan gave its DC sweep. Both stay in `signoff/pending`, and adc_start, at 3.8 to 4.6 CPU-min here, took 5.0 to 9.5 in
the run of 95341bf.

The whole list of what is not yet met or not yet built is `signoff/pending`, which CI
prints.

### Slot pool

CI must fit about 800 CPU-min of runs into 100 minutes on 8 cores, so the long runs have to
start first. A 35-minute segment of whole that starts last would end CI 35 minutes after
everything else. `.ci/run` therefore starts a slot server (`scripts/slots.py serve`) with one
slot for every run that cores and memory allow, names its folder in ZINMNC_SLOTS, and stops
it when CI ends, also on a failure. A run connects to the server's socket, sends its
priority and waits for the grant. It holds the connection open while ngspice runs, so the
slot comes back when the run ends or dies. The server grants every free slot to the waiting
run of highest priority, ties in order of arrival. It grants nothing for a short while after
the first request, so that the benches which start first cannot fill the pool before
whole has asked. The priority ranks a run's expected length:

| Runs | Priority |
|---|---|
| segments of whole | 4 |
| segments of tone_off, launch, wake | 3 |
| adc_start, pd | 2 |
| tone_off's block runs and loop model | 1 |
| corr_dnl's 90 runs | 0.5 |

The benches' command lines in `signoff/zinmnc.toml` carry the priority, except for the
block runs and the model, whose rank is set in scripts/tone_off.py. The light plain decks
(corr_dc, rtl, vi_range and the rest) and the dac_core configuration run beside the pool
without a slot, because their runs are short and small beside a 2.3 GB whole-circuit run.
Without ZINMNC_SLOTS, as in a hand run, nothing waits for a slot. With it set and no server
answering, a run fails rather than run outside the pool. `python3 scripts/slots.py status
build/ci/slots` prints the slots held and the runs waiting, and CI prints every grant from
build/ci/slots/server.log at the end.

## Set-up

The project needs the machine's EDA tools on PATH (ngspice 45 with d_cosim and Icarus,
Icarus Verilog, Verilator, Yosys, OpenROAD with its stock flow in `$FLOW_HOME`, Magic,
Netgen and KLayout, the SKY130 PDK under `$PDK_ROOT`), Python 3 with NumPy and Matplotlib, and the
sign-off command `signoff`.
Only a last line of `SIGNOFF PASS` from `signoff run signoff/zinmnc.toml` is signed off;
`SIGNOFF OPEN` means that what failed is on the pending list.

```
make typ     # the whole DAC at tt, coherent 128-sample tone at 17/128 fs, prints SFDR and SNDR
make test    # builds the logic and runs the script tests
```

`make typ` draws and extracts the core first, because every bench that holds it simulates
its extraction. Other targets: `make core` and `make pex` (draw the core, then check,
extract and merge it, printing the device count), `make corners` (the whole run at every
corner), `make wake` (settling after PD release), `make mismatch` (the correction DAC's clocked DNL
over 30 mismatch samples at each corner), `make crossed` and `make rz-error` (the hand-run benches of
corners/by_hand.toml), `make rtl-check` (the logic's self-checking bench and reset test),
`make model` (the loop model's three Verilator builds), `make mnc` (the mnc bench at tt,
ss_cold and ff_hot), `make flow` (the engine through the stock OpenROAD flow),
`make datasheet` and `make signoff`.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, sizes explained beside the devices |
| benches/ | ngspice decks, the logic's cosimulation wrapper and bridges |
| rtl/ | the MNC engine in synthesisable SystemVerilog |
| model/ | the real-number loop model around the engine's RTL |
| flow/ | the engine's configuration and constraints for the stock OpenROAD flow |
| scripts/ | measurement scripts |
| tests/ | script tests, the logic's testbench, test inputs in tests/cases/ |
| layout/ | the Magic script that draws the current-source core |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| corners/ | the configuration of the benches and crossed corners run by hand |
| doc/ | design review, design notes, the datasheet and its plots, the core's picture |
