Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below is a failing case they could
show. The table keeps the fix and the run that covers it. "Not yet" means the
part is not built, and the finding stands in ``signoff/pending`` until it is.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - Background adaptation at the foreground loop gain lets coefficient
       noise grow some 30,000 times on a -1 dBFS sine, so x_c clips and SNDR
       falls near 30 dB.
     - Background gain at least 2^15 below the fine foreground gain, starting
       from the foreground coefficients.
     - The background gain is 2^-36 against a fine foreground gain of
       2^-21, and ADAPT_EN starts from whatever the coefficients hold. The
       mnc bench runs the toggle and then the sine with background adaptation
       in the loop model (by hand, README). The loop does not converge yet,
       because r's DC enters every update (design notes), so SNDR with MNC on
       is still open.
   * - R2
     - high
     - Adaptation with DEM_EN or MNC_EN low integrates the ADC offset or an
       open loop, and the coefficients ramp out of range.
     - Accumulators update only with DEM_EN and MNC_EN high, saturate, and the
       mode pins pass two-flop synchronisers.
     - rtl bench cases: no update with DEM_EN low, none with MNC_EN low, none
       in PD, and an accumulator driven to each rail without wrapping. The
       logic fault (accumulators that wrap) fails the bench.
   * - R3
     - high
     - The whole-circuit transient does not fit CI.
     - Every bench's CPU time is measured and printed. corr_dnl uses one
       operating point per code.
     - Each bench's CPU time is in the README, from the CI run. The whole
       run is still far over its budget, which stays open in
       ``signoff/pending``. A whole deck that ngspice ran twice (``.meas`` in
       batch mode) and looser tolerances are in the design notes.
   * - R4
     - high
     - A drawn core of unit devices extracts as about 9,800 MOSFETs.
     - Parallel units merged with m and mult in the simulated netlist.
     - make pex prints the device count (10,064 extracted, 434 merged). The
       core's own configuration checks over 30 samples that a source of 1, 4
       and 64 units has 4.77%, 2.59% and 0.66% of sigma per unit.
   * - R5
     - high
     - The DEM error was overstated, so mnc_drop binds, and x_c near zero sits
       on the correction DAC's 31 to 32 carry.
     - Error budget restated, LSB-segment units near 1.5%, carry held to about
       0.2 of its LSB.
     - corr_dnl prints the 31 to 32 step. The in-band error comes with the mnc
       bench. The 1.5% units, built as stacks, ran 7.4% short of the 64s, a
       larger sawtooth than the one they were to prevent. The LSB segment now
       uses the 64s' unit (near 3%), so the budget's LSB-segment term is to be
       restated with the model (design notes).
   * - R6
     - medium
     - A fully parallel MNC engine is about 43,000 cells.
     - Budget of 20,000 cells with stochastic rounding or serialised updates.
     - The FIR is time-shared over the five CLK edges of a sample and each
       coefficient is updated on one sample in five. The stock flow's
       synthesis counts 19,423 cells. Timing at the slow corner is still open
       (flow rows in ``signoff/pending``).
   * - R7
     - medium
     - With the h_c peak between two decimated outputs the loop need not
       converge.
     - Decimation phase chosen with P and Q at the smallest convergence ratio,
       deserialiser alignment fixed after reset and PD.
     - The alignment is fixed in the logic and checked by the rtl bench. The
       mnc bench measures h_c in the loop model and prints r_ratio, 0.61 at
       tt with the peak at Q = 7 (hand run).
   * - R8
     - medium
     - A V/I pair with PMOS diode loads leaves saturation over most of the
       input range.
     - Folded V/I with PMOS cascodes into the rings.
     - vi_range, which sweeps each corner's own output range, with the rows
       vi_saturation, ring_fmin and ring_fmax at every corner.
   * - R9
     - medium
     - PD release races the 200 MHz divider and can leave the phase ring
       stopped or doubled.
     - Release synchronised by two flops, self-restoring one-hot ring.
     - wake and adc_start release PD 0.1 ns before a CLK edge, and both are
       run at every corner in CI.
   * - R10
     - low
     - A switch gate at VDDDRV pushes the switch out of saturation at the
       lowest output.
     - Driver high level from a replica, one switch Vgs plus 0.1 V above the
       lowest output.
     - cell_headroom bench, run at every corner by hand (README). The least
       margin over vdsat is 0.149 V, at tt.
   * - R11
     - low
     - IREF keeps flowing in PD, 25 times the stretch limit.
     - A series switch opens the IREF pin in PD.
     - pd bench, with IREF fed from VDDA through a resistor. The IREF switch
       now leaks 0.02 uA. What is left at ff_hot flows in the drivers and
       the ring samplers (README), against the 2 uA stretch row, which gates
       nothing.
   * - R12
     - low
     - The thermal noise line left out the bias diode.
     - Budget restated at -76 dBFS.
     - noise bench, an estimate from ``.noise`` at every corner (README).
       It misses the budget by 4 to 5 dB, which costs under 0.2 dB of SNDR,
       and stays open.
   * - R13
     - low
     - The loop sign is fixed nowhere, and a reversed ring subtraction or
       correction polarity makes the loop diverge.
     - The ring subtraction order is fixed in one place in the logic.
     - rtl bench for the decoder and subtraction, and its convergence case,
       whose plant takes the loop sign, converges from zero coefficients. The
       circuit fault that swaps the correction DAC's outputs flips the block
       runs' correction levels and the model's h_c[Q] (README).

Second review
-------------

A second reading of the plan raised three more cases, each of which needs the
correlators or the model.

.. list-table::
   :header-rows: 1
   :widths: 5 45 30 30

   * - #
     - Failing case
     - Fix
     - Covered by
   * - S1
     - Stochastic rounding leaves a steady coefficient variance of about
       d E|r| / 2 whatever the loop gain. With a 16-bit register over
       +-2 D_avg in background mode this is about 0.9 D_avg^2, worse than MNC
       off, and a short mnc run would only ever report the foreground
       coefficients.
     - Set the accumulator LSB from that variance (near 2^-24 D_avg), and add
       a background run at scaled-up gain that starts from wrong coefficients
       and must converge.
     - The accumulator LSB is 2^-24 D_avg. The mnc bench makes a background
       run at 2^-16 from zero coefficients and prints its drop, which was
       0 dB at tt (hand run, cause not traced). Open in ``signoff/pending``.
   * - S2
     - The 0.2 D_avg^2 DEM error includes gain error that follows the signal
       and cannot be cancelled. The cancellable part is nearer 0.12 D_avg^2 in
       band, and with the weakest of five samples near 0.075 the planned
       0.016 residual gives about 7 dB, not 10.
     - Budget the residual near 0.0075 D_avg^2, lower the final foreground
       gain until coefficient noise is under 0.001, and cut the carry and the
       rest to match.
     - The mnc bench prints each term from its own run (quantisation 0.0043,
       LSB-segment sawtooth 0.0022, rounding 0.0006 D_avg^2 at tt) and the
       least foreground shift that brings coefficient noise under 0.001. Not
       yet from the weakest of five samples (pending).
   * - S3
     - No transistor run checks the correction loop's delay and sign. An extra
       CLK40 period in the drivers or deserialiser, or a swapped correction
       DAC output pair, passes every planned row while the loop drifts.
     - A short transistor run with the logic: hold D, step x_c, and require
       the sign, gain and delay of r to match the h_c used for P and Q.
     - Not yet (pending).

Review of the first cut
-----------------------

The first cut of the whole circuit was read as at a design review, with short
runs where a number was needed. Its seven findings and the run or test that
covers each are below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - high
     - At ff_hot ring A runs at 23 MHz at the low end of the output range,
       and the whole run's ADC SNDR is 2.0 dB. vi_range swept a fixed window
       that missed each corner's real output range.
     - V/I centred over each corner's output range, both rings kept within
       40 to 160 MHz.
     - vi_range, which sweeps the corner's own output range and prints the
       lowest and highest ring frequency, and whole's adc_sndr_db.
   * - V2
     - high
     - wake could not fail for a dead or stuck output, because its final
       level was the mean of its own last periods.
     - The final level is compared with the level that the code gives.
     - wake, with a test of its measure on a stuck output.
   * - V3
     - medium
     - wake and adc_start left about 22% of VBN's gate load out, so the
       VBN time constant was 20 to 27% short.
     - VBN loaded with the correction DAC's sources and the V/I mirror.
     - wake and adc_start.
   * - V4
     - high
     - One whole run cost about 60 CPU-min and CI took 90 of its 120 minutes.
     - Sizes written out in the ring files, a clock buffer's edges on the
       bench clock, the record started earlier once the bias settles faster.
     - Each bench's CPU time in the README, from the CI run.
   * - V5
     - high
     - The element bits changed 0.35 ns after PH1 fell, while latch A's tail
       was still on, so falling bits overwrote latch A at ss_cold (32.8 dB).
     - The logic launches the bits on the falling edge of CLK40, at the start
       of PH4, 10 ns clear of PH1 on both sides.
     - launch bench at every corner (rows launch_hold, launch_setup and
       launch_nominal), and whole at every corner.
   * - V6
     - low
     - Two different power-down currents were quoted for one corner.
     - One figure from one named run.
     - pd, quoted once in the README.
   * - V7
     - medium
     - With the 64s' unit in the LSB segment, the segment's random gain
       against the 64s (about 0.27%) leaves a sawtooth near 0.002 D_avg^2
       in band that no correlator sees.
     - Kept, because the segment's units must stay of the 64s' geometry for
       an exact ratio at every corner (design notes). The residual budget is
       restated with the model.
     - Not yet. The mnc bench comes with the model (pending).

Review of the second landing
----------------------------

The second landing was read the same way, with probe runs of the tone_off
deck where a number was needed. V8, V9 and V13 concern the accuracy and
cost of the whole-circuit runs, and V10 to V12 the MNC loop and the engine's
timing.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V8
     - high
     - The sign-off options (reltol 1e-3, ``xtrtol=20``, ``chgtol=1e-13``)
       left tone_off's period means 1.3 to 3.5 LSB rms off a reltol 1e-5
       run, inside the switching edges, so the misses of main_typ,
       main_corners, tone_off at tt and agree were mostly the simulator's.
     - Sign-off options chosen from a convergence check: the cheapest within
       0.1 LSB rms of a reltol 1e-5 run at every corner.
     - The convergence bench of the hand-run configuration, run at tt,
       ss_cold and ff_hot (design notes, "Sign-off options that missed the
       output by over an LSB"). ``xtrtol=20 reltol=1e-4`` with chgtol at its
       default is the sign-off line, 0.027 to 0.098 LSB from the reference.
       The bench has not yet been rerun on the final decks.
   * - V9
     - high
     - At converged options a 128-period whole run would take CI's two hours
       on its own. 750 ns of each run was start-up, tone_off simulated the
       stopped ADC, and the clock source's corners set most time points.
     - Faster bias settling, tone_off without the stopped ADC, whole and
       tone_off as segments side by side, a smooth clock source tried again.
     - Segmented whole and tone_off, pooled runs handed out longest first,
       tone_off without the rings and samplers (0.003 LSB from the full deck
       at tt), the smooth clock tried and dropped (design notes), and each
       bench's CPU time printed by CI and listed in the README. The pre-check
       run of 9c264ba still took over 100 minutes (pending). A joined record against one single
       run was compared on 16 periods at tt (0.027 LSB rms), not yet on the
       full record.
   * - V10
     - high
     - The correlators take r with the wanted signal in it, so each update is
       a random walk some 630 times the ADC noise's power.
     - Correlate r_e = r - m - g (D - 511.5), loop gains as engine inputs.
     - Not yet (pending).
   * - V11
     - high
     - mnc_drop is marginal by analysis, near 10 dB at the 10th percentile.
     - The schedule and five-sample pre-sum of the analysis, five samples at
       every corner.
     - Not yet (pending).
   * - V12
     - high
     - The engine misses timing at the slow corner by 7.26 ns before layout,
       in the FIR share, the DEM, the popcount, the store and the correlator
       step.
     - Pipelining, a synchronised PD on clk, reset coefficients as a
       parameter.
     - Not yet (pending).
   * - V13
     - medium
     - whole's ADC gave 10.5 dB SNDR from its codes at ff_hot in the CI run
       of a08e9f5.
     - Traced on converged runs, and loop_step on transistors.
     - whole's adc_sndr_db at every corner at the sign-off options: 38.7,
       38.4 and 36.1 dB at tt, ss_cold and ff_hot in the pre-check run of
       9034372, with both rings inside 50 to 134 MHz (README). loop_step is
       not built (pending).
   * - V14
     - high
     - corr_dnl swept the code in DC with PH0 held low. Clocked, the
       correction DAC missed 0.5 LSB at ss_cold.
     - Unit cells, local common nodes, 0.5 um switches.
     - corr_dnl clocked in CI, worst 0.329 LSB (pre-check run of 9034372).
