# Loop model

The loop model runs the MNC engine's own RTL (rtl/mnc_engine.sv, unchanged) between
real-number models of the analog blocks, under Verilator. The engine sees the same pins as on
the chip: clk at 200 MHz, clk40, the mode pins, D and the two rings' sampler bits. It returns
the element bits c, the correction code x and r. Every analog figure comes from the block
runs of scripts/block_params.py at the corner and mismatch sample of the run.

## Blocks

Time runs in five 5 ns phases a period, each starting at a rising clk edge. clk40 rises as PH2
starts and falls as PH4 starts, where the engine launches c.

| Block | Model |
|---|---|
| Main array | 28 elements of two RZ sub-DACs. Latch A takes c as PH1 starts and resets in PH0. Latch B copies latch A from PH2 and resets in PH1. Each sub-DAC steers its two sources: both to OUTN for a one, both to OUTP for a zero, and source 1 to OUTP with source 2 to OUTN in reset. A sub-DAC moves at the phase edge plus its own data or reset delay. |
| Correction DAC | One RZ sub-DAC. It takes x as PH1 starts, gives its measured data-phase level (split evenly between the outputs) and nothing in PH0 or while the ADC is off. |
| Loads | Each output is its load resistor to VDDA in parallel with its node capacitance, solved exactly between current edges. |
| V/I and rings | Each ring runs at its measured frequency at the differential output, interpolated in the table and extended along its end segments. The phase is the time integral of the frequency. |
| Ring sampler | At every rising clk edge each ring gives the 15 bits of its position among 30 half steps, as rtl/mnc_phase.sv decodes them. The model checks all 30 positions against that decoder before it starts. |
| Shadow | The main array with every source at the mean unit, no edge delays and no correction DAC, on the mean load. The output less the shadow is the mismatch error. |

Not modelled: the V/I's bandwidth, thermal noise and ring phase noise, clock jitter, the
shape of a current edge (the output node smooths each step), settling and ISI inside a cell,
and any supply or bias movement. On tone_off's record the model gives 61.9 dB at tt from the
block runs without mismatch, 8.7 dB above the transistor circuit.

## Runs

A plan file lists segments, one a line, run in order after four periods of reset:

    segment NAME PERIODS DEM MNC CAL ADAPT SOURCE RECORD PROBE COEF

| Field | Meaning |
|---|---|
| DEM, MNC, CAL, ADAPT | the mode pins over the segment (0 or 1) |
| SOURCE | D: `sine` (+sine_amplitude codes at +sine_bin of +sine_periods), `small` (+small_amplitude) or `mid` (code 512) |
| RECORD | periods at the end of the segment written to NAME.vout.txt (time, OUTP - OUTN) and NAME.ideal.txt (the shadow), 40 points a period by default |
| PROBE | 1 drives the correction DAC with x = 32 +- probe_amplitude at random in place of the engine's x, and writes NAME.probe.txt (period, x - 32, r) |
| COEF | 1 writes every a_km at the end of the segment to NAME.coef.txt, in correction steps |

model.txt gives the engine's parameters, each record's start and, for every segment, the mean,
variance and mean magnitude of r over its second half, the share of samples with each s_k
nonzero and the number of samples with x at 0 or 63.

| Build | Use |
|---|---|
| build/model/zinmnc_model | the mnc bench: foreground at 2^-15 for 65536 samples then 2^-18, background at the engine's own gain |
| build/model/zinmnc_model_s1 | the same with background adaptation at 2^-16, for the run from zero coefficients (second review, S1) |
| build/model/zinmnc_model_tone | the agreement run, with the engine and 17/128 fs source of benches/zinmnc_cosim.sv |

`make model` builds all three, and `make mnc` runs the mnc bench through signoff.
scripts/mnc_bench.py is the bench. scripts/model_agree.py runs tone_off's record (128 periods
from 750 ns, DEM and MNC off) and prints model_sndr_db.
