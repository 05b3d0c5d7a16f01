#!/usr/bin/env python3
"""Mean current drawn from the analog and driver supplies over a window of a transient."""

import argparse
import sys

import numpy as np

from wavefile import MeasureError, read_table

SUPPLIES = ("i(vdda)", "i(vdrv)")


def window_mean(time, value, start, stop):
    """Mean of value from start to stop by the trapezoid rule, the ends interpolated."""
    if not start < stop:
        raise MeasureError(f"the window {start:.6g} to {stop:.6g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the run covers {time[0]:.6g} to {time[-1]:.6g} s, not {start:.6g} to {stop:.6g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, value)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (stop - start))


def drawn(table, start, stop):
    """Current drawn from each supply in A, positive into the circuit.

    ngspice gives a voltage source's current from its plus node through the source, so a supply
    that feeds the circuit shows a negative current.
    """
    currents = {}
    for name in SUPPLIES:
        if name not in table:
            raise MeasureError(f"the waveform has no column {name}")
        currents[name] = -window_mean(table["time"], table[name], start, stop)
    return currents


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--waveform", required=True, help="wrdata file of i(vdda) and i(vdrv) with vector names")
    parser.add_argument("--from", dest="start", type=float, required=True, help="start of the window in seconds")
    parser.add_argument("--to", dest="stop", type=float, required=True, help="end of the window in seconds")
    args = parser.parse_args(argv)
    try:
        currents = drawn(read_table(args.waveform), args.start, args.stop)
    except MeasureError as error:
        print(f"supply_current: {error}", file=sys.stderr)
        return 1
    analog, driver = (currents[name] * 1e6 for name in SUPPLIES)
    print(f"ia_ua = {analog:.6f}")
    print(f"id_ua = {driver:.6f}")
    print(f"idd_ua = {analog + driver:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
