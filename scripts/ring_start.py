#!/usr/bin/env python3
"""ADC start-up after PD release: when both rings run within 5% of their final frequency."""

import argparse
import sys

import numpy as np

from wavefile import MeasureError, read_table

# In PD both sides of a ring sit together near 0 V, and their numerical noise would count as
# edges. A rising crossing counts only after the difference has been below -0.1 V.
ARM_V = -0.1
TOLERANCE = 0.05
FINAL_PERIODS = 5
# The five periods before the final five must agree within 1% in both rings together, or the
# run is too short to call anything final.
DRIFT = 0.01
MIN_EDGES = 21


def rising_edges(time, difference, release):
    """Interpolated rising zero crossings after release, each after a dip below ARM_V."""
    edges = []
    armed = False
    for i in range(1, len(time)):
        if difference[i] < ARM_V:
            armed = True
        if armed and difference[i - 1] <= 0 < difference[i] and time[i] > release:
            fraction = -difference[i - 1] / (difference[i] - difference[i - 1])
            edges.append(time[i - 1] + fraction * (time[i] - time[i - 1]))
            armed = False
    return np.array(edges)


def start_time(edges, release):
    """(start-up time from release, final period, drift of the final period) of one ring.

    The start-up ends at the last edge that closes a period more than TOLERANCE off the final
    one, or at the second edge if none does.
    """
    if len(edges) < MIN_EDGES:
        raise MeasureError(f"{len(edges)} edges after release, at least {MIN_EDGES} needed")
    final = (edges[-1] - edges[-1 - FINAL_PERIODS]) / FINAL_PERIODS
    before = (edges[-1 - FINAL_PERIODS] - edges[-1 - 2 * FINAL_PERIODS]) / FINAL_PERIODS
    periods = np.diff(edges)
    off = np.nonzero(np.abs(periods / final - 1) > TOLERANCE)[0]
    end = edges[off[-1] + 1] if len(off) else edges[1]
    return end - release, final, abs(before / final - 1)


def measure(table, release):
    """(start-up in s, final frequency of ring A in Hz, of ring B) from v(pa0), v(na0), v(pb0), v(nb0)."""
    results = []
    drift = 0.0
    for ring in "ab":
        try:
            difference = table[f"v(p{ring}0)"] - table[f"v(n{ring}0)"]
        except KeyError as error:
            raise MeasureError(f"the waveform has no column {error}") from None
        try:
            start, final, moved = start_time(rising_edges(table["time"], difference, release), release)
        except MeasureError as error:
            raise MeasureError(f"ring {ring.upper()}: {error}") from None
        results.append((start, 1 / final))
        drift += moved
    if drift >= DRIFT:
        raise MeasureError(f"the final periods still move by {drift:.2%}, so the rings are not settled within the run")
    return max(results[0][0], results[1][0]), results[0][1], results[1][1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--waveform", required=True, help="wrdata file of v(pa0), v(na0), v(pb0), v(nb0) with vector names")
    parser.add_argument("--release", type=float, required=True, help="PD release in seconds")
    args = parser.parse_args(argv)
    try:
        start, frequency_a, frequency_b = measure(read_table(args.waveform), args.release)
    except MeasureError as error:
        print(f"ring_start: {error}", file=sys.stderr)
        return 1
    print(f"start_us = {start * 1e6:.6f}")
    print(f"f_final_a_mhz = {frequency_a / 1e6:.4f}")
    print(f"f_final_b_mhz = {frequency_b / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
