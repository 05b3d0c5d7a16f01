Design notes
============

Each entry is a failure met while building the design, with its cause and
the fix. Figures name the run that showed them and come from the schematic.

Logic and cosimulation
----------------------

Wide cosimulated ports
   d_cosim's Icarus shim passes only the low 32 bits of a port, so wider bits
   arrived as x or z and ngspice stalled. The wrapper splits its input and
   output into ports of at most 32 bits, declared from the top down, so the
   node lists still read as one vector.

Size cast in the DEM
   ``5'(~up)`` widens ``up`` before inverting it, which gave 30 in place of 0
   and spread wrong counts down the tree. A concatenation fixed it, and the
   rtl bench's sum check catches the slip.

Icarus array limits
   Icarus takes neither array parameters nor variable indexes into packed
   multi-dimensional arrays. Wide ports and tables are flat vectors with part
   selects, and the decimation taps come from a function.

Yosys with slang and coefficient registers
   A register with an asynchronous reset and no other branch was refused. The
   coefficient store now has a write port for the correlators, tied off until
   they exist.

Parameter expressions in the ring files
   Reading the netlist took 140 to 157 s of every run that holds the rings,
   because ring_osc.sp and ring_sampler.sp sized every device by subcircuit
   parameters and brace expressions. With the values written out the netlist
   reads in about 13 s and the circuit is the same, so the sizes are now
   written on every device and the size comments say what they are.

ngspice trtol with XSPICE devices
   ngspice drops trtol from 7 to 1 as soon as a circuit holds an XSPICE
   element, which multiplied the time points of the whole-circuit run. The
   sign-off options set ``xtrtol=7``, which restores the usual truncation
   tolerance. The bridges' own event timing is set by their breakpoints.

Whole-circuit run done twice
   After the whole bench had printed its power and written its waveform,
   ngspice started the transient again. In batch mode a deck with ``.meas``
   lines is run once more after its control script ends, here with the
   cosimulated logic already torn down. A 60 ns run of the deck at tt showed
   the second transient start. A whole run would thus take twice its time,
   and the CI run of the first cut did not finish within its two hours. Every
   control script now ends with ``quit``.

Simulator tolerances and run time
   With ``xtrtol=7`` a 128-sample tone_off run at tt took 4677 s of transient
   time, and the whole run was stopped after 70 minutes at 80 of its 142
   periods, with six other runs sharing the machine. That would not fit CI.
   ``xtrtol=20`` with ``chgtol=1e-13`` took tone_off to 3313 s and the whole
   run to 4024 s, and moved tone_off at tt from 53.9 to 52.8 dB SNDR and from
   64.7 to 63.2 dBc SFDR (single-corner runs, record at 350 ns, schematic).
   Flat parts of the two waveforms agree within 0.2 LSB, but the edges differ
   by about 1.8 LSB rms averaged over a period, so about 1 dB of the figure is
   the simulator's. A looser ``reltol=2e-3`` was faster still but left 2 LSB
   rms of scatter on the flat parts (45.0 dB), so reltol stays at 1e-3.

Sign-off options that missed the output by over an LSB
   The sign-off options were ``klu xtrtol=20 chgtol=1e-13`` with reltol at
   1e-3, chosen for run time. A review of the second landing showed that they
   left tone_off's period means 1.3 to 3.5 LSB rms off a run at reltol 1e-5,
   inside the switching edges, where flat levels do not show it, and that
   chgtol=1e-13 was the largest single cause. The convergence bench of the
   hand-run configuration now runs the tone_off deck for 1.2 us at candidate
   options and at ``xtrtol=20 chgtol=1e-13 reltol=1e-5``, and prints each
   candidate's period means against that reference over 750 ns to 1.2 us (17
   periods, each the exact integral of the differential output over 25 ns),
   worst and best over ten window phases, in LSB rms. Runs of commit 19a230a,
   extracted core, three candidates and the reference side by side with four
   to six other runs on the machine, so the CPU times carry some 20% of load
   noise:

   .. list-table::
      :header-rows: 1

      * - Options
        - tt
        - ss_cold
        - ff_hot
      * - ``xtrtol=20 reltol=1e-4``
        - 0.027 to 0.034 LSB, 1704 s, 24,309 points
        - 0.084 to 0.098 LSB, 1383 s, 23,449 points
        - 0.028 to 0.037 LSB, 1679 s, 24,284 points
      * - ``xtrtol=7 reltol=3e-4``
        - 0.041 to 0.046 LSB, 1655 s, 23,862 points
        - 0.19 to 0.22 LSB, 1357 s, 22,945 points
        - 0.056 to 0.070 LSB, 1591 s, 23,104 points
      * - ``xtrtol=5 reltol=5e-4``
        - stopped to free the machine
        - 0.28 to 0.36 LSB, 1359 s, 20,035 points
        - stopped to free the machine
      * - reference
        - 2061 s, 30,267 points
        - 1727 s, 28,557 points
        - 2461 s, 28,960 points

   Only ``xtrtol=20 reltol=1e-4`` stays within 0.1 LSB at every corner, and
   no candidate was cheaper, so it is the sign-off line (chgtol at its default
   1e-14). ss_cold binds. A hand run there at ``xtrtol=7 reltol=1e-4`` (2956 s)
   lay 0.063 to 0.091 LSB from the reference and 0.10 to 0.12 LSB from the
   chosen options, so at ss_cold the simulator leaves about 0.1 LSB rms of
   doubt whichever tight run is taken as true. Error of this kind is
   noise-like and only lowers SNDR and SFDR. At tt the runs took exactly the
   time points of the review's runs of the same deck, which put the old
   options at 1.31 to 2.49 LSB and ``xtrtol=20 reltol=1e-4`` at 2.38 times
   their CPU time. The bench's candidates that failed were stopped where the
   machine was short of memory, so at ff_hot and tt the bench ended without
   its printed table and the figures above were taken from its runs' files
   with its own functions.

Device bypass in ngspice
   The sign-off options once held ``bypass=1``, which lets ngspice keep a
   device's last currents while its terminal voltages move less than the
   tolerances. It gave wrong answers. The vi_range DC sweep at tt printed a
   saturation margin of -0.073 V where full evaluation gives +0.144 V, and in
   the wake bench at tt the output's per-period average wandered by about
   1 mV in the tail, so the output never stayed within 1 LSB (1.05 us against
   0.725 us without bypass). The option is gone. It had saved about 15% of the
   wake run's time.

Clock source without breakpoints
   At the loose options about 110 of the 153 time points of a 25 ns period
   sat at the clock source's ten edges, because ngspice cuts its step to a
   tenth of the ramp at each corner of a pulse and then only doubles it. A
   smooth clock (a tanh of a sine, no corners) needed 927 time points for
   400 ns against 2537, but at ``xtrtol=20`` and the default reltol its steps
   crossed whole clock edges, and the output went wrong in the 16th period
   (400 ns runs, extracted core).

   It was tried again at the accurate options, in 1.0 us tone_off runs at tt
   (extracted core, the deck without the stopped ADC but with RA and RB
   floating). The smooth clock rose and fell at the pulse's times, with the
   same 120 ps from 10 to 90%. Period means are taken from 750 ns over ten phases of the
   window, against the smooth clock at ``klu xtrtol=20 chgtol=1e-13
   reltol=1e-5``. Time points and transient CPU are ngspice's own counts,
   with about eight runs sharing the eight cores. The pulse row also holds
   the difference between the two clocks' shapes.

   .. list-table::
      :header-rows: 1

      * - Clock and options
        - Transient CPU
        - Time points
        - Period means against the reference
      * - pulse, ``klu xtrtol=20 reltol=1e-4``
        - 864 s
        - 20,234
        - 0.22 to 0.29 LSB rms
      * - smooth, ``klu xtrtol=20 reltol=1e-4``
        - 896 s
        - 16,589
        - 0.57 to 0.79 LSB rms
      * - smooth, ``klu xtrtol=20 chgtol=1e-13 reltol=1e-5``
        - 1,096 s
        - 22,668
        - reference
      * - pulse, ``klu xtrtol=20 chgtol=1e-13 reltol=1e-5``
        - 1,131 s
        - 25,240
        - 0.25 to 0.31 LSB rms

   The smooth clock took about a fifth fewer time points but more Newton
   iterations in all (90,142 against 87,909), so it saved nothing. It was 0.8
   LSB rms off its own reference, and 0.55 to 0.69 LSB rms off the pulse
   clock's run at the same options. ngspice still stepped across the source's
   edges. The step that holds an edge's midpoint was 213 ps long in the median
   at reltol 1e-4, and 149 ps (up to 500 ps) in the reference. The clock input
   is two small gates, on which chgtol's 1e-14 C is several volts, so the
   truncation error there cannot see an edge. It probably sees one only once
   the clock generator's larger nodes move. The pulse clock at reltol 1e-4 was
   0.02 to 0.03 LSB rms off the pulse clock's own reference run, which had RA
   and RB tied (the ties moved the period means by under 0.001 LSB). The pulse
   source stays, and with it the accuracy at the edges rests on its corners.

Stopped ADC in tone_off
   With DEM and MNC off the ADC is powered down, yet its rings and samplers
   (814 devices) still cost tone_off a quarter of its transient. tone_off
   now includes a bench-side top that leaves them out and keeps the V/I
   converter as the output's load, while whole keeps the product top. The
   sampler outputs are tied low in the deck, the level at which every
   sampler latch settles within 2 ns of the start and stays. Without the rings, RA
   and RB were held by nothing and drifted to 2.2 V, above VDDA, so the top
   ties them low through 1 Mohm (the stopped rings hold them near 0.25 V).

   In 1.0 us runs at tt at ``klu xtrtol=20 reltol=1e-4`` (extracted core,
   pulse clock) the full deck took 1,160 s of transient, 88,158 iterations
   and 20,234 time points. The deck without the rings took 864 s, 87,909
   iterations and the same time points, with RA and RB floating and the two
   runs sharing the machine alike. With the ties it took the same
   iterations and points (941 s with more runs sharing). The period means
   of both from 750 ns were within 0.003 LSB rms of the full deck's (0.0021
   to 0.0027 over ten phases of the window).

Clock generator from kit cells
   The clock generator was built from kit cells, whose netlists write every
   finger as a device, and it was 541 of the whole circuit's 3301 simulated
   devices. It is now written as transistors with the kit cells' widths and
   hvt PMOS, each multi-finger stage as one device with m and the seven
   flops on clki sharing one clock inverter, 326 devices in all. In a 400 ns
   run at tt every edge stayed within 50 ps of the kit version's (164 ps for
   PDS), with the same edges of PH0 to PH4, CLK40, CLKO and FC. In the CI run
   of commit a08e9f5 a whole run took 57 to 72 minutes of transient against
   96 to 111, tone_off 49 to 54 against 72 to 78, and the CI run 76 minutes
   against 117. A Newton iteration of a whole run fell from about 27 to about
   19 ms with eight runs sharing the machine, more than the device count alone
   explains.

Memory of parallel sign-off runs
   Each whole-circuit or tone run holds about 2.3 GB, most of it the kit's
   model cards. Eight of them beside a few hand runs filled the machine's
   24 GB, and the kernel killed one tone_off run, which sign-off counts as a
   failed run. CI now starts no more runs at a time than the free memory holds
   at 2.6 GB a run.

Joined tone record one rounding short
   The first record joined from four synthetic segments ended a rounding
   step before the spectrum's last window edge, and the spectrum refused it.
   Each piece's end had been taken from its own segment's start, and the
   joined waveform was written with 16 significant digits, so its last time
   did not read back as the edge. The pieces' ends are now set from the
   record start exactly as the spectrum sets its edges, and the joined
   waveform keeps 17 digits.

Correlator clamp compared unsigned
   The first correlator step clamped its scaled increment with a comparison
   against a cast concatenation, which SystemVerilog treats as unsigned, so
   every positive increment read as below the lower limit. In the loop model
   an r of +394 gave an increment of -(2^27 - 1), and every coefficient sat
   at a rail within 80 samples. With every shift at 22 or less the same clamp
   also cut its limit to -1. The step needs no clamp, because a shift of at
   least 13 keeps the largest step within half the accumulator's range, so
   the clamp is gone and elaboration stops on a smaller shift. The
   accumulator itself saturates, and the rtl bench's saturation case drives
   one accumulator to each rail.

The correction FIR in parallel
   Written as one sum of 243 terms, the FIR mapped to about 23,500
   sky130_fd_sc_hd cells alone, over the engine's budget of 20,000. It now
   reads 50 coefficients at each of the five clk edges of a sample into a
   carry-save share and a running sum, and each coefficient is updated on one
   sample in five. The stock flow's synthesis counts 19,423 cells for the
   engine, a plain Yosys and abc mapping 20,834, because abc writes each full
   adder as four or five gates. A static timing run of the unplaced netlist
   at the slow corner left -7.2 ns in the FIR's share stage and -4.4 ns from D
   through the DEM, so the engine still needs pipelining (flow rows open).

DC in the correlators' input (open)
   On the 411/412 toggle the output sits about 0.1 V below mid-scale, so r
   carries about 410 counts of DC against about 15 counts rms of ADC noise.
   s_k is zero-mean, so the DC does not bias a coefficient, but it enters
   every update as noise, about 900 times what the ADC alone gives. In the
   mnc bench at tt without mismatch the coefficients wandered and the
   in-band error rose by 17.3 dB with MNC on (hand run). A private copy of
   the logic that takes r's running mean (1024 samples) off before the
   correlators converged on the test-case parameters, to a 9.2 dB drop after
   3M foreground samples. The product logic does not do this yet.

Flow time spent on repair (open)
   The stock flow's first full run on the engine with the correlators took 95
   minutes (282 CPU-min) against the flow's budget of 25. Clock-tree and global
   routing repair took 8 and 13 minutes on paths they could not mend, and
   detailed routing 55 minutes with three antenna repair passes. An earlier
   snapshot of 20,855 cells stopped in global routing on congestion
   (GRT-0116). The slow corner's worst setup paths, -7.09 ns in the FIR's
   carry-save share and -5.15 ns from D through the DEM without an input
   register, are the first to pipeline, which should also cut the repair
   time (hand runs of flow/ on snapshots of the logic).

DAC, bias and drivers
---------------------

LSB segment short of its weight
   The first tone_off run at tt gave 40.0 dB SNDR and 52.0 dBc SFDR with no
   mismatch at all (CI run, schematic). A least-squares fit of the element
   weights to the DEM-off map put every binary element of the LSB segment 5
   to 8% under its weight against the 64s. A unit of the LSB segment was two
   0.42/4 sources in parallel over two in series, and a DC operating point of
   the bias and core gave 0.2261 uA for it against 0.2441 uA for a single
   0.42/4 source of the 64s (7.4% at tt, 6.7% at ss_cold, 7.5% at ff_hot). A
   deeper stack only narrows the gap (3.5% for two over four of 0.42/2 against
   two 0.42/2 in series). With DEM on, the top block moves up to 126 units
   between the segment and the 64s at random, so the deficit became noise,
   and the whole run at tt gave 33.2 dB. The LSB segment now uses the same
   single source as the 64s, which makes the ratio exact at every corner. Its
   sigma is that of the 64s (near 3% a unit of weight), not the 1.5% of the
   plan, which leaves about 0.27% of random segment gain against the 64s.
   tone_off at tt went to 53.9 dB and 64.7 dBc with the record still at
   350 ns, and the whole run to 54.5 dB and 64.6 dBc with the looser
   simulator tolerances (single-corner runs, schematic).

LSB segment against the 64s
   Before the core was drawn we settled how the LSB segment matches the 64s.
   Its 126 units are the 64s' own 0.42/4 source, so the segment's gain
   against them is exact at every corner and off only by mismatch. With the
   measured unit sigma of 2.26% (core_dc, 30 samples at tt, extracted core,
   CI run) that is 2.26% / sqrt(126), or 0.20%, and the top block's sawtooth
   is then near (64 x 0.0020)^2 / 12, about 0.0014 D_avg^2, most of it in
   band. A
   segment of larger units would halve this, but only with a device of
   another geometry or a stack, whose current differs from the 64s' by a few
   percent and moves with the corner (the stacks gave 7.4% less). We kept
   the 64s' unit, and the residual budget is restated with the loop model,
   where this term is carried in full.

Record starting inside the start-up
   With the record at 250 ns, and then at 350 ns, the first twelve samples of
   tone_off at tt still carried a few LSB of error (up to 3.6 LSB at 400 ns,
   under 0.5 LSB after 650 ns, single-corner run). The error follows the
   signal, so it is the array's gain settling after the drivers start
   switching from the operating point. Later samples fit the DEM-off map to
   0.2 to 0.4 LSB rms where the output is flat. The record now starts at
   750 ns, which costs 11% more run time. With the driver latches' delayed
   feet (commit 976a6b8) we cut one whole run at each corner at earlier
   starts (single-corner runs, extracted core). Against the record from
   750 ns, one from 650 ns changes SNDR by +0.04 dB at tt, +0.07 dB at
   ss_cold and -0.25 dB at ff_hot, and one from 550 ns by +0.12, -0.19 and
   -0.53 dB. The output at ff_hot is still settling at 650 ns, so the record
   stays at 750 ns until the bias settles faster.

Element bits overwriting latch A at ss_cold
   The whole run at ss_cold gave 32.8 dB against 56.6 dB at tt (CI run of the
   first cut, schematic), with flat levels up to 53 LSB off. The element bits
   left the logic on the rising edge of CLK40, which comes as PH1 falls, and
   reached the drivers 0.35 ns later, while latch A's evaluation tail was
   still half on at ss_cold. A falling bit then pulled latch A over to the
   next period's value, and latch B copied it. The logic now launches the
   bits on the falling edge of CLK40, at the start of PH4, so they change
   10 ns after PH1 closes and 10 ns before it opens again, and latch A still
   evaluates the same period. The launch bench sweeps the launch and finds
   latch A overwritten only by changes up to 10.1 ns before CLK40 falls and
   missed only by changes from 14.9 ns after it, at tt, 10.05 and 14.85 ns at
   ss_cold, 10.04 and 14.96 ns at ff_hot (single-corner runs, schematic core
   at tt and ss_cold, extracted core at ff_hot). The whole run at ss_cold then
   kept every flat level within 6 LSB (1.2 LSB rms) but gave only 35.5 dB,
   which the next entry follows up.

Errors in the transitions at ss_cold
   With the latches right, the whole run at ss_cold (35.5 dB, single-corner
   run, schematic core) still departed from the code in the segments where
   latch A and then latch B move their switches from reset into data (PH1 and
   PH2). One cause is that every weight has the same driver, so a 64's gate
   carries 64 unit switches and crosses mid-swing 0.80 ns into PH1 against
   0.33 ns for a 1 at ss_cold (rz_error bench). Drivers scaled with the weight
   lined the edges up within 0.03 ns, but cut the rz_error bench's period
   error at ss_cold only from 0.78 to 0.64 LSB and raised the ff_hot one from
   0.24 to 0.47 LSB, because they took a third more charge from VH, which then
   sagged 50 mV at ff_hot. They were not kept. The larger cause is the next
   entry. ``trtol=20`` in the rz_error bench at ss_cold moved its period SNDR
   only from 51.9 to 51.3 dB, so the tone runs' looser truncation tolerance
   is not the cause.

Latch A collapsing at ss_cold
   A 1.3 us rerun of tone_off at ss_cold with the latch nodes saved (extracted
   core) showed latch A of the 64s, in some periods, pulling both sides down
   together as PH1 rose, the side whose input was off falling first. Both
   sides then sat near 0 V, so both pairs of sub-DAC A went to opposite
   outputs and cancelled, and the output fell toward zero for 2 to 4 ns of
   the A half while the right side recovered through the weak cross-coupled
   PMOS. The cross-coupled pair's foot came on with ph0b, one inverter after
   PH0 fell, no later than the tail (PH1A), so with both sides precharged the
   foot pulled them down in common and the first small imbalance decided the
   side. What set that imbalance was not traced. The feet now come from FTA
   and FTB, NOT PH0 and NOT PH1 whose rise two long-channel inverters hold back
   by about 1 ns and whose fall follows the phase at once. The input pair then
   pulls its side down alone, the other side is held by the cross-coupled
   PMOS, and the foot only holds the state. In a rerun of the same bench the
   ratio of the A half's level to the full level, 4.5 ns into PH1, spread with
   a standard deviation of 0.059 over 25 periods against 0.138 before (lowest
   0.38 against 0.06, the ideal being 0.5), and the rz_error bench's period
   SNDR at ss_cold rose from 51.9 to 52.6 dB (single-corner runs, extracted
   core). The launch bench still gives 10.12 and 14.88 ns at ss_cold.

Slower data edges at tt after the foot change (open)
   With the feet held back, the CI run of commit 06a7fc5 (extracted core)
   gave tone_off 50.9 dB at ss_cold against 35.4 dB before, but 59.0 dB at tt
   and 55.9 dB at ff_hot against 60.6 and 57.5 dB, and the whole run 51.5 dB
   at tt against 54.1 dB. For the first nanosecond of PH1 the input pair alone
   now pulls the chosen side down, through the gates of up to 64 unit
   switches, so the 64s' edges are likely to lag the LSB segment's more than
   before. This is not measured yet. Separately, a 1.5 us whole run at tt of
   the revision before this change (DEM on, ADC and correction DAC powered
   down) put 0.21 LSB rms of period-mean error on the output over 500 to
   1475 ns, against 0.53 LSB rms over the same periods of the CI run of
   12a56ce with them running. The correction DAC's latches decided right in
   all 168 cases checked in a second run, so the running ADC is the likely
   source. Its path into the output is not traced.

tone_off at tt after the clock generator change (open)
   With the clock generator written as transistors, the CI run of commit
   a08e9f5 (extracted core) gave tone_off 53.2 dB SNDR and 63.5 dBc SFDR at
   tt against 59.0 dB and 68.5 dBc in the CI run of 06a7fc5, and 53.7 and
   58.2 dB at ss_cold and ff_hot against 50.9 and 55.9 dB. The whole run
   rose at every corner (51.9, 49.3 and 58.6 dB against 51.5, 48.4 and
   56.8 dB). In a run of the block alone at tt every edge of the new clock
   generator lies within 50 ps of the old one's, and over the first 400 ns
   of tone_off at tt the flat levels agree within 0.55 LSB. The loss at tt
   spreads over the whole band rather than into a few harmonics. Its cause
   is not traced, but the error at tt depends strongly on the phase
   buffers. In 1.2 us tone_off runs at tt (extracted core) the period means
   left after a sine fit over 700 to 1175 ns were 0.47 LSB rms with the kit
   cells, 0.49 LSB with the transistor version, 0.88 LSB with PH0 and PH1
   output stages of m=12 in place of 8, and 0.19 LSB with no junction areas
   on the phase buffers. Over the CI run's record the same fit, made over
   each 19-period window, leaves 0.38 to 0.77 LSB rms, and the fitted
   amplitude and offset wander by about 0.7 and 0.4 LSB from window to
   window.

Longer pulses in the 64s (open)
   The loop model's edge run (bias, clock generator and the whole array with
   alternate elements toggling, tt, no mismatch) puts a 64's data edge about
   80 ps and its reset edge about 180 ps after those of a weight-1 element in
   sub-DAC A, so a 64's current pulse is about 100 ps, or 0.5%, longer. Every
   weight has the same driver, and a 64's switch gates are 64 times the load.
   Weighted over the LSB segment this leaves the segment's gain about 0.3%
   under the 64s', the size of the sawtooth term of the second review, and
   with DEM on the top block turns it into noise. It is not yet known how
   much of the main_typ shortfall it explains. Drivers scaled with the weight
   were tried before and took too much charge from VH (entry above).

Ring periods in the block runs
   The first block run timed each ring over 60 ns of each code step, which
   held only three periods of the slow ring at tt, and the bench stopped. The
   steps are now 90 ns with the last 75 ns timed and at least three whole
   periods required, which still covers the slowest ring over the corners
   (49 MHz at ff_hot).

Port names that differ from a node only in case
   The first version of the delayed feet named the driver's new ports FA and
   FB, while the driver's foot nodes were already called fa and fb. ngspice
   folds case, so each latch's cross-coupled pair had its source on the foot
   enable line. The held low side sat near 0.5 V, the rz_error bench's flat
   error rose from 1.1 to 4.4 LSB, and the tone runs' operating point needed
   true gmin stepping and started with VH at 0 V. The ports are now FTA and
   FTB.

Latch B reading latch A's latch nodes
   Latch B first evaluated from latch A's latch nodes, which are both high
   while A resets in PH0, so B's two sides shorted through its input pair and
   lost the state. B now reads A's inverted outputs, which are both low during
   A's reset.

VH from a follower
   VH sits within one Vgs of VDDDRV, so an NMOS follower cannot reach it, and
   with a 5 pF decap every phase edge (about 2 pC of switch gates) sagged it by
   0.4 V. VH is now a shunt regulator: a 400 uA PMOS source, a PMOS follower
   that takes the excess, and 40 pF of MOS decap.

Slow VH mirror after PD
   The mirror gate feeding the VH source slewed for about 300 ns from 24 unit
   currents, which held every switch off past the fast-charge window, and wake
   missed at 1.025 us. The mirror runs at 96 units with a smaller output device,
   and wake settles in 0.725 us at tt (wake bench, schematic).

VH replica target
   A replica target of 0.25 V of switch Vds put VH within 0.1 V of VDDDRV and
   pushed the replica mirror into triode. The target is 0.4 V below the lowest
   output. Note that the literal rule (one switch Vgs plus 0.1 V above the
   lowest output) would put the switch source above its drain.

Latches in an operating point
   A latch has no defined state in an operating point. 1 Mohm hints lost to the
   gmin-stepping path, and operating points run in sequence landed opposite to
   the hint. The corr_dnl bench uses 1 kohm hints that follow VH.

Code sweep in corr_dnl
   An alter and a fresh operating point cost about 0.4 s of set-up per code. A
   DC sweep of the code runs all 64 codes in a few seconds.

MOS decap outside the model bins
   A 50 x 50 um MOS decap has no model bin in the kit, so it is 20 x 20 um with
   m=12.

Run starting with the PD synchroniser set
   In the first whole-circuit runs the operating point left the PD synchroniser
   flops set, so the bias came up from power-down during the record. The tone
   benches give the synchroniser a ``.nodeset`` at its released state, which is
   the state of a macro that has run for a while. With the clock generator's
   own flops the ``.nodeset`` no longer held, and the operating point came up
   with PDS set and the fast-charge count at zero (400 ns tone_off run at tt).
   The tone benches now clamp each flop's output and slave node with ``.ic``
   for the operating point only: synchroniser released, phase ring empty and
   count stopped at eight, the state that the kit-cell version's operating
   point had. Its flat levels then agree with the kit-cell version's within
   0.55 LSB (0.34 LSB rms) over the first 400 ns.

Slow bias lines after the drivers start
   In a 1.0 us tone_off run at tt (accurate options, extracted core) VBN was
   still 1.8 mV from its final level at 200 ns, and VBNC and VH 7.9 and
   11.4 mV. An .ac run of the bias with the core and cells frozen at code 937
   gave VBN 1.58 kohm against about 64 pF of gates, a 100 ns time constant,
   and showed VBNC and VH following VBN at 4.7 and 6.1 times, through the
   replica mirrors on VBN. VBN now comes from a diode of 820 units at four
   times IREF, fed by a mirror, which gives 0.39 kohm and about 25 ns, and
   the VBNC replica runs from the mirror instead of VBN.

Mirror noise in the wider VBN band
   The first mirror for the fourfold reference, an input pair and PMOS mirror
   at 50 uA with no filtering, took the .noise estimate at tt from -71.4 to
   -68.5 dBFS, because the pair's noise now reached VBN over four times the
   band. Degenerating the pair (5 kohm) and the PMOS mirror, and 20 pF on the
   PMOS gate line, bring it back to -71.5 dBFS. The gate line's time constant
   does not slow the tone benches, because nothing switching reaches it, and
   at wake-up a sink of three IREF with matched PMOS copies slews it during FC.

PMOS mirror squeezing the pair at ss_cold
   With 4/2 PMOS at 0.2 V of degeneration the pair's output sat at 0.42 V at
   ss_cold, which left its copy 0.16 V of Vds against a vdsat of 0.24 V, and
   the reference got 186 uA for 200 (bias operating point). The PMOS are now
   8/2 with 0.1 V of degeneration, which leaves 0.30 V against 0.22 V.

Latches metastable in the tone benches' operating point
   The tone benches' operating point put latch A of every driver at its
   metastable point (0.52 V on both sides), whose crowbar current held VH at
   1.05 V. Recovering from it in the first 75 ns kicked VBNC 30 mV up. The
   benches now clamp one side of each latch A low for the operating point.

Correction DAC powering down after the operating point
   The logic's outputs start low in the operating point, so with MNC_EN low
   the ADC and the correction DAC were powered up there and powered down in
   the first nanoseconds of the tone_off run. That pulled VBN about 3 mV down
   for 100 ns (the reference diode got 8 uA less than the mirror gave). The
   tone benches now hold adc_pd high for the operating point when MNC_EN is
   low.

VBNC kicked by the first switching edges
   With VBN steady, the first edges still kicked VBNC 8.4 mV down, and the
   old replica (192 units over 6.4 kohm, about 8 kohm) took it back with
   about 60 ns, still 200 uV away at 175 ns. The replica now runs at 615 units
   on three IREF over a third of the resistance, about 2.7 kohm.

Bias lines carrying the tone
   With the changes above, a 0.6 us tone_off run at tt (accurate options,
   extracted core) has VBN within 2 uV of its level at 175 ns from 100 ns on,
   VBNC within 10 uV from 125 ns and VH within 70 uV from 100 ns, before the
   tone's data reach the drivers near 200 ns. From then on the period means of VBNC and VH move with the data by
   about 0.55 mV peak to peak, and VBN by 70 uV, as they did in the run before
   the changes. That is the drivers' and cells' load following the code, not
   start-up, so a record can start near 200 ns, but the lines cannot be held
   to 10 uV of one final level while a tone plays.

Sampler clock with the ADC off
   With the ADC powered down both sides of every sense amplifier sit equal, so
   a running sampler clock resolved noise in every period and cost power and
   simulation time. The sampler clock is now gated with the ADC's power-down.

Correction DAC DNL with its clock running
   corr_dnl swept the code in DC with PH0 held low, so no latch, reset device
   or switch of the correction DAC ever moved, and it saw only the static
   mismatch of the sources (at most 0.26 LSB over 30 samples). Clocked, the
   charge that a bit delivers in a period also depends on when its switches
   move. The bench now clocks the DAC as the macro does and holds the codes
   0, 1, 2, 4, 8, 16, 32, 31 and 63 for two periods each. On the DAC of the
   pre-check run of 9c264ba it gave 0.29, 0.17, 0.69, 0.37 and 0.08 LSB at
   ss_cold for samples 1 to 5, and 0.04 LSB without mismatch (hand runs with
   the whole clock generator at reltol 1e-5, chgtol 1e-16 and 20 ps steps).
   The first period after a code change carries the previous code's
   return-to-zero edge, about 3 LSB in these runs, so a code is read over
   its second period.

Scaled latch for each bit
   The first repair sized each bit's latch and switch-gate inverters with
   its weight, which gives bit 5 the edges of bit 0. The 31 to 32 step
   without mismatch went from +0.04 to -0.16 LSB at ss_cold, and sample 1
   from 0.29 to 0.31 LSB (hand runs, whole clock generator). Each bit now
   carried about 0.04 LSB of charge that does not scale with its weight,
   from the 4 fF of wire that every bit's common node had whatever its size.

Common node charge pumped by the switch pair's mismatch
   The second repair made bit k of 2^k unit cells, each with its own latch,
   inverters, switches and common nodes with the main cell's 4 fF of wire.
   The step without mismatch fell to 0.001 LSB, but samples 1 to 4 at
   ss_cold gave 0.75, 0.56, 1.17 and 0.79 LSB. In every period one half of a
   unit hands its common node from one switch to the other and back, and the
   pair's Vth mismatch (about 28 mV for two minimum switches) moves the node
   between the two. That charge on the node's 5.5 fF pumps from one output to
   the other, about 4% of a unit's charge, random from unit to unit. Local
   common nodes of 0.5 fF a unit gave 0.32, 0.31, 0.39 and 0.34 LSB.

Longer switches
   Switches 0.5 um long halve the pair's Vth mismatch and add next to nothing
   to the common node, whose capacitance is the junctions and overlaps. With
   them samples 1 to 8 at ss_cold gave 0.19, 0.21, 0.16, 0.16, 0.13, 0.20,
   0.11 and 0.07 LSB, and 1 um switches 0.18, 0.20, 0.13 and 0.13 LSB on the
   first four, too little more for twice the gate load. An inverter for the
   complement of X shared by a whole bit, tried to cut leakage in PD, left
   both input devices of bit 5 on for about a nanosecond as X rose in the
   data phase, which pulled the latch side that was high towards ground. One
   sample at ss_cold then showed a 6 ns excursion of the output, so each
   unit keeps its own inverter. Figures in this entry and the one before are
   hand runs of corr_dnl at reltol 1e-5, chgtol 1e-16 and 20 ps steps.

Correction DAC clocked while powered down
   The first CI run with the unit cells (pre-check run of 5cfc507) missed agree
   at ff_hot, 2.141 dB against 2. tone_off's transistor SNDR fell from 61.34,
   62.12 and 60.68 dB (pre-check run of 9c264ba) to 60.67, 61.70 and 59.99
   dB at tt, ss_cold and ff_hot, while the model stayed at 62.0 to 62.2 dB.
   With MNC_EN low the correction DAC is powered down, but its latches still
   reset and evaluated every period, and the 63 unit latches and their
   longer switches loaded VH, which the main drivers share, several times
   more than the six latches before. The ph0b and EVC drivers' middle stages
   are now NANDs with PD's complement, so a powered-down DAC holds every
   latch in reset and its switches still (hand run with PD high: ph0b and
   EVC flat). In the pre-check run of 95341bf tone_off gave 61.45, 62.12 and
   60.87 dB and agree 0.74, 0.07 and 1.26 dB. pd at ff_hot rose from 5.93 to
   7.89 uA and corr_dnl's worst from 0.208 to 0.344 LSB, both traced in the
   two entries below.

Power-down current of the unit cells
   The 63 unit cells' complement inverters and the larger ph0b and EVC drivers
   leak from the driver supply in PD. pd at ff_hot rose from 4.38 to 5.93 uA
   (hand run of the pd bench), 5.34 uA of it from the driver supply, on a
   stretch row that was already missed.

Driver leakage with the latches held in reset
   Held in reset, ph0b and EVC sit low in PD, which leaves the PMOS of their
   last stages off (24 and 12 um of standard-Vt width). Device currents of a
   pd run at ff_hot put 2.33 and 1.16 uA in them, of the 7.29 uA from the
   driver supply. Before, ph0b sat high, which leaves its 12 um NMOS off
   instead. The two PMOS are now hvt, as in the clock generator: 0.4 and
   0.3 nA, 3.80 uA from the driver supply and 4.39 uA in all (hand runs of
   the pd bench with device currents saved, ff_hot, and the same 4.39 uA in
   the pre-check run of 9034372). With them corr_dnl at ss_cold gave 0.329
   LSB worst of 30 (hand run and that pre-check run).

Corner runs of corr_dnl share their dies
   The gated DAC's corr_dnl rose from 0.208 to 0.344 LSB worst of 30 at
   ss_cold, and its 31 to 32 step spread from 0.106 to 0.13 to 0.145 LSB at
   every corner. Samples of one netlist are the same dies at every corner:
   the steps of sample n correlate by 0.97 to 0.98 between ss_hot and
   ff_cold. A netlist with other devices draws other dies (correlation -0.16
   and -0.39 between netlists). So the rise was one set of 30 dies against
   another, and the spread of each, 0.106 LSB before the gating (5cfc507)
   and 0.132 LSB after it at ss_hot, differs by about two standard errors of
   a 30-sample estimate. With the hvt drivers the same step spreads by 0.100
   to 0.112 LSB. sqrt(63) times the spread of one unit (weight 0, 0.014 to
   0.018 LSB) gives 0.11 to 0.14 LSB. Hand runs of 30 samples at each of
   ss_cold and the four crossed corners.

corr_dnl at a cost CI can carry
   A run with the whole clock generator took about 7 CPU-min at reltol 1e-5,
   mostly in time steps at the phase ring's edges, and the row needs 90 runs.
   corr_dnl therefore feeds the clock generator's own PH0 driver and wire
   from an ideal phase pulse, and corr_dnl_clk (corners/by_hand.toml) keeps
   the whole clock generator as its reference. The two gave every step within
   0.0003 LSB of each other without mismatch at ss_cold, on the DAC before
   the repair and on the scaled latch, and within 0.0001 LSB on the final DAC
   at sample 1 of ss_cold (hand runs at reltol 1e-5, chgtol 1e-16 and 20 ps
   steps). At the sign-off options (``klu xtrtol=20 reltol=1e-4``) the
   trapezoidal rule left every step within 0.0006 LSB of those options on
   samples 1 and 2 at each corner, but in the first run of all 90 samples it
   stopped on a time step too small at 202.95 ns, a PH0 rising edge, in 4 of
   the 30 samples at ss_cold. A larger iteration limit, gmin, a shunt on
   every node and 100 ohm in the clock generator's static lines did not
   help. Gear integration at the same tolerances ran every
   sample and left every step within 0.018 LSB of the trapezoidal reference
   on samples 1 and 2 at each corner, for about 45 CPU-s a run, so corr_dnl
   runs with it. reltol 1e-3 stopped with a time step too small. The levels
   from the output currents and from the voltages across the loads agree
   within 0.0001 LSB.

Core layout
-----------

Substrate taps too far apart
   With taps only in the ring around the core, Magic's full rules found
   9,984 places where n-diffusion lay more than 15 um from a p-tap, while the
   KLayout deck was clean. Every second gap between unit periods is now
   0.68 um wider and holds a p-tap column tied to each row's VSS track. The
   columns sit after odd periods, so the array stays point-symmetric, and
   they cost about 11 um of width.

Dummies kept by LVS
   LVS drops only devices whose drain, gate and source share one net. The
   dummies' gates are on the VBN and VBNC stripes, so the schematic carries
   them as two devices of 432 units, which also gives VBN its real gate load.

Top cell named after its path
   Saving the layout as build/layout/dac_core named the GDS top cell after
   the whole path. The script now changes into build/layout before it saves.

Dense coupling capacitance
   Magic gives 14,982 coupling capacitors among about 330 core nets, which
   would make that part of the circuit matrix nearly dense. The merge moves
   couplings under 1 fF between two signal nets (13,510 of them, 1.17 pF in
   all) to VSS at both ends and sums capacitors in parallel. This leaves
   1,301 capacitors and keeps all of Magic's capacitance.

Extraction needing its own output
   signoff extract refuses to run while the configured extracted netlist is
   missing. The configuration takes the merged netlist's path from a
   variable, and make pex sets it empty to get Magic's own netlist first.

Probes of the drawn core
   cell_headroom read the midpoint and device parameters of element 27 in the
   core. The drawn core names only the weight-1 midpoints and renumbers its
   devices, so the bench now reads element 0, and the core devices' own
   vdsat comes from a run with the schematic core.

ADC
---

Rings starting with three edges
   At tt adc_start printed no figure, because ring B started with three edges
   circulating and its period pattern never settled. In the 15-stage ring with
   full-strength coupling inverters, three or five evenly spaced edges run as
   stably as one, and noise at power-up picks the mode, on silicon as in
   simulation. Each stage now also takes a three-quarter size inverter from
   three stages back, which works against every multi-edge mode, so three
   edges merge into one in under 80 ns (ring alone at 72 uA, tt). adc_start
   then gives 0.213 us at tt and 0.301 us at ss_cold (single-corner runs,
   schematic). The feed-forward widens the tt tuning range from 48.3 to
   134.5 MHz to 44.5 to 148.9 MHz.

Fast charge fed from resistors
   The VBN and VBNC helpers were fed from VDDA through poly resistors, so at
   ff_hot the ring current was 45% over its final value when the window
   closed and VBN then decayed for about 700 ns, and adc_start printed no
   figure. During FC, IREF now drives a small fast diode, and a PMOS mirror
   sources eight times IREF into a 1400-unit helper diode beside the
   reference and IREF into a helper replica on VBNC, so every helper current
   follows IREF whatever the supply, resistor corner and temperature. In the
   bias operating points VBN ends the window within 0.5% of its final current
   at tt, 4% low at ss_cold and 4% high at ff_hot. The mirror is lvt at
   l = 2 um, because a regular PMOS needed 1.3 V of Vsg and a shorter lvt
   device let VDDA move the ratio by 8% at ff_hot.

Kick when FC falls
   The helpers let go before the mirror stopped, so the mirror's last
   nanosecond of current went into VBN alone, which jumped 8 mV at ff_hot and
   decayed for 300 ns. The mirror gate now has a strong pull-up, and the
   helpers drop out on FC delayed by two slow inverters.

Pass switches off at ss_cold
   The IREF pin sits near 0.8 to 0.95 V, where an NMOS pass device with its
   gate at 1.62 V is off at ss_cold. In the first version with two switches
   the diode got 18.6 uA. Every switch in the pin's path is now an lvt
   transmission gate. The PD switch has a 1 um channel, because at minimum
   length it leaked 1.4 uA from the pin in PD at ff_hot (0.02 uA now).

Slow VBNC replica
   A 48-unit replica over 25.6 kohm against the 7 pF of the cascode gates
   settled in about 250 ns, and VBN followed it through the reference
   diode's cascode, which held the wake output 2 to 3 LSB off until 600 ns at
   tt. The replica now runs at 192 units, which cost about 1 dB of the tt
   noise estimate.

Wake bench blind to a dead output
   The wake bench took its final level as the mean of its own last periods,
   so an output held flat printed settle_us = 0. The final level is now also
   checked against the code, as the loads' difference over the sum of their
   drops, in which the unit current and the load resistance cancel. A dead,
   stuck or swapped output misses by 64 codes or more and fails. The bench now
   also instances the correction DAC, the V/I and the rings, so that VBN
   carries its whole gate load.

Ring frequency per current over corners
   A ring with its sampler gives about 1.7 times more frequency per current
   at the cold corners than at ff_hot (49 MHz at 40 uA at ff_hot against 80 at
   ss_cold). The first V/I swung each ring from about 21 to 97 uA, so the slow
   ring fell near 23 to 28 MHz at ff_hot, and the whole run's ADC gave 2.0 dB
   there. The V/I now holds each ring between about 37 and 80 uA at every
   corner (tails of 40 uA, folding sources of 100 uA, a longer degeneration
   resistor), which gives 49.3 to 145.7 MHz over the seven corners of the
   vi_range runs. Halving the coupling inverters raised the frequency per
   current by a quarter to a third but hardly narrowed the spread between
   corners, so the ring is unchanged.

Folding sources against the input pair
   With a bare PMOS diode setting the cascode gate, the folding sources' Vsd
   moved about 0.3 V between ss_cold and ff_hot, and the least margin fell
   below zero at one end or the other. A resistor under VDDA now stands in for
   the folding source and an lvt diode at the cascode's density for the
   cascode, so the folding Vsd is one resistor drop (about 0.35 V) at every
   corner.

Slow V/I reference after PD
   The longer folding mirrors put about 3 pF on the PMOS reference line, which
   slewed from 150 to 250 ns after release at 10 uA and moved adc_start at tt
   from 0.213 to 0.287 us. A 30 uA reference brings it to 0.237 us.

vi_range window
   The first bench held the V/I at 1.52 V plus or minus 0.25 V at every corner,
   above VDDA at ss_cold and below the lowest output at ff_hot. It now drives
   the V/I through the real loads from a replica of the array current on the
   corner's own VBN, so the range follows supply, resistor corner and
   temperature. The rings start with one edge set by an initial condition,
   and a script that refuses stalled or unsettled rings gives the
   frequencies.

Folding sources in triode
   The first cascode-gate diode (w=1 l=0.5) held the folding nodes at 1.67 V,
   so the folding PMOS had 0.13 V against a vdsat of 0.18 V and each ring got
   31 uA instead of 60. A weaker diode (w=0.8 l=1) brought the nodes to 1.52 V.

Input-pair tails without margin
   With a regular-Vt input pair, body effect raised Vgs to 0.88 V and left the
   tails 0.12 V at a 1.0 V input, under their vdsat of 0.13 V. An lvt pair
   leaves the tails about 0.18 V.

Start-up bench counting noise as edges
   In power-down both sides of each ring sit near 0 V, and numerical noise
   crossed zero hundreds of times. An edge now counts only after the
   difference has been below -0.1 V.

ngspice vectors across analyses
   A vector made before a ``dc`` sweep is not visible in the sweep's plot, so
   the first vi_range run stopped. The results now pass between analyses in
   shell variables.

ADC codes of a later segment
   In a whole run of 16 periods split into two segments of 8 (tt,
   ``klu xtrtol=20 reltol=1e-4``, extracted core), the first segment's eight
   ADC codes equal the single run's, while the second segment's follow the
   tone but differ by up to 60 counts (27.6 counts rms). The output itself
   agrees within 0.04 LSB rms there. The rings run freely from time zero, so
   the phase that each sample's quantization starts from is analog state
   that a segment from reset cannot inherit. A sine fit leaves 14 to 20
   counts rms in either record, so the two sets of codes are two draws of
   the same quantization error. adc_sndr_db from joined codes therefore
   measures the same ADC, but not from the single run's codes.

Sign-off runs
-------------

Headroom read before the lines settled
   cell_headroom read the cell 49.5 ns after its operating point. At ss_cold
   the cascode's drain was then still rising: the cascode's Vds read 0.217 V
   at 49.5 ns, 0.256 V at 99.5 ns and 0.259 V from 150 ns on, the lowest
   output 1.011 V against 1.031 V (hand run to 350 ns, extracted core). So
   the fall from 0.276 V that the fourfold reference seemed to cost was
   mostly a read in start-up, and the 0.276 V before it was read the same
   way. The bench now reads at 199.5 ns, the end of PH4 of the eighth period.

Power-down current off by the first step
   The pd bench, once a command bench, gave 0.155598 uA at tt against the
   plain deck's 0.155308 uA (configuration options, extracted core). The
   plain deck rerun with a wrdata line gave 0.155308 uA from its own .meas
   and 0.155598 uA from scripts/supply_current.py on the same points, so the
   run was the same. ngspice's ``.meas avg`` began at the point 5 ps after
   400 ns and averaged over the rest of the window, which reproduces its
   figure exactly. The 400 ns point is written as 400 ns but evidently lies
   a rounding error below ``from``. The driver supply's current swings by
   tens of microamps from one time point to the next around its 0.1 uA
   mean, so that one dropped step moves the figure by 0.3%. The script
   integrates from exactly 400 ns and keeps the step.

CI past its two hours at the sign-off options
   The first run of ``.ci/run`` at ``xtrtol=20 reltol=1e-4`` (commit
   9c264ba, whole and tone_off in four segments each, launch in the macro's
   configuration) was on course for about two hours. Each of whole's
   segments took 2014 to 2221 s of transient, 8517 to 9158 s a corner, and
   tone_off's about 1020 s for its first segment and more for the later
   ones, whose 100 ns warm-up and 300 ns start-up are paid again. tone_off now
   runs as two segments of 64 periods, which saves two start-ups a corner and
   keeps each run near 32 CPU-min, and launch moved to a configuration of its
   own at ``xtrtol=20`` with reltol at 1e-3, because its rows are margins of
   several ns and not the output to an LSB. whole stays at four segments,
   because three would take some 44 CPU-min a run against the 45 minutes
   that one CI job may take, but its later segments drop their warm-up. A
   segment plays the single run's samples, shifted, from its tone's first
   edge, so the ten periods before whole's record at 500 ns are already the
   right history, as they are for the first segment.
