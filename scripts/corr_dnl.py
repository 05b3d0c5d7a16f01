#!/usr/bin/env python3
"""DNL of the correction DAC from a clocked run that holds a sequence of codes.

The level of a code is the exact mean of the differential output current (or voltage) over one
period, PH0 rise to PH0 rise, taken on the simulator's own points. Codes 0 and 2^i give the bit weights, and every
step of a binary DAC is one bit turning on as the bits below it turn off, so the weights give
all 63 steps. The step from 31 to 32 and the end points are read from their own codes.
"""

import argparse
import sys

import numpy as np

from wavefile import MeasureError, read_table

BITS = 6
SEQUENCE = (0, 1, 2, 4, 8, 16, 32, 31, 63)
SIGNALS = {"current": ("i(vmn)", "i(vmp)"), "voltage": ("v(outn)", "v(outp)")}


def rising_edges(time, value, threshold):
    """Times at which value rises through threshold, linearly interpolated."""
    above = value >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def integral(time, value, upto):
    """Integral of the piecewise-linear waveform from its first point to each time in upto."""
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    at = np.clip(np.searchsorted(time, upto, side="right") - 1, 0, len(time) - 2)
    slope = (value[at + 1] - value[at]) / (time[at + 1] - time[at])
    step = upto - time[at]
    return area[at] + step * (value[at] + slope * step / 2)


def period_means(time, value, edges):
    """Exact mean of value between each pair of consecutive edges."""
    area = integral(time, value, edges)
    return np.diff(area) / np.diff(edges)


def levels(table, first, hold, signal="current", sequence=SEQUENCE):
    """{code: level} with each code read in its last held period."""
    plus, minus = SIGNALS[signal]
    for name in ("time", plus, minus, "v(ph0)"):
        if name not in table:
            raise MeasureError(f"the waveform has no {name}")
    time = table["time"]
    ph0 = table["v(ph0)"]
    swing = float(np.max(ph0) - np.min(ph0))
    if swing < 0.5:
        raise MeasureError(f"PH0 swings {swing:.3g} V, so the clock is not running")
    edges = rising_edges(time, ph0, float(np.min(ph0)) + swing / 2)
    means = period_means(time, table[plus] - table[minus], edges)
    last = first + hold * (len(sequence) - 1)
    if len(means) <= last:
        raise MeasureError(f"the run holds {len(means)} whole periods, and the sequence is read up to period {last}")
    return {code: float(means[first + hold * index]) for index, code in enumerate(sequence)}


def dnl(level):
    """Figures in LSB from the read levels of SEQUENCE's codes."""
    missing = [code for code in SEQUENCE if code not in level]
    if missing:
        raise MeasureError(f"no level for codes {missing}")
    lsb = (level[63] - level[0]) / 63
    if abs(lsb) < 1e-9:
        raise MeasureError("codes 0 and 63 give the same level, so the DAC does not switch")
    weights = [(level[1 << bit] - level[0]) / lsb for bit in range(BITS)]
    steps = {}
    for bit in range(BITS):
        steps[bit] = weights[bit] - sum(weights[:bit]) - 1
    steps_from_weights = dict(steps)
    steps[BITS - 1] = (level[32] - level[31]) / lsb - 1
    worst = max(abs(value) for value in steps.values())
    return {
        "dnl_lsb": worst,
        "step_31_32_lsb": steps[BITS - 1],
        "step_31_32_weights_lsb": steps_from_weights[BITS - 1],
        "superposition_lsb": sum(weights) - 63,
        "lsb": lsb,
        "weights": weights,
        "steps": steps,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--waveform", required=True, help="wrdata file of v(outp), v(outn) and v(ph0), with vector names")
    parser.add_argument("--first", type=int, default=1, help="period (from 0) in which code 0 is read")
    parser.add_argument("--hold", type=int, default=2, help="periods that each code is held")
    parser.add_argument("--signal", choices=sorted(SIGNALS), default="current",
                        help="differential output current through the meters, or voltage across the loads")
    args = parser.parse_args(argv)
    try:
        level = levels(read_table(args.waveform), args.first, args.hold, args.signal)
        figures = dnl(level)
    except MeasureError as error:
        print(f"corr_dnl: {error}", file=sys.stderr)
        return 1
    lsb = figures["lsb"]
    for bit, weight in enumerate(figures["weights"]):
        print(f"weight{bit}_lsb = {weight:.5f}")
    for bit, step in figures["steps"].items():
        print(f"step_bit{bit}_lsb = {step:.5f}")
    for name in ("dnl_lsb", "step_31_32_lsb", "step_31_32_weights_lsb", "superposition_lsb"):
        print(f"{name} = {figures[name]:.5f}")
    if args.signal == "current":
        print(f"lsb_ua = {lsb * 1e6:.5f}")
    else:
        print(f"lsb_mv = {lsb * 1e3:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
