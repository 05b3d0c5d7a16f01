#!/usr/bin/env python3
"""Wake-up time of the DAC output after PD release, checked against the level that the code gives."""

import argparse
import math
import sys

import numpy as np

from wavefile import MeasureError, check_time, read_columns

# The elements total 1150 units, and every sub-DAC returns to zero for one of the five phases.
UNITS = 1150
DATA_FRACTION = 0.8


def read_waveform(path):
    """Columns time, v(outp), v(outn), v(vdda) from an ngspice wrdata file of three vectors."""
    data = read_columns(path, 6, exact=True)
    return check_time(data[:, [0, 1, 3, 5]], path)


def period_means(time, value, start, period):
    """Mean of value over each whole period from start, on a 100-point grid a period."""
    count = int(math.floor((time[-1] - start) / period + 1e-9))
    if start < time[0] or count < 1:
        raise MeasureError(f"the record covers {time[0]:.4g} to {time[-1]:.4g} s, no whole period from {start:.4g} s")
    grid = start + (np.arange(count * 100) + 0.5) * period / 100
    return np.interp(grid, time, value).reshape(count, 100).mean(axis=1)


def settle(data, release, period, code, lsb, tolerance_lsb, final_periods=4):
    """(settling time in s, final differential output, code that the final level shows)."""
    time, outp, outn, vdda = data.T
    differential = period_means(time, outp - outn, release, period)
    load_drop = period_means(time, 2 * vdda - outp - outn, release, period)
    if len(differential) < 2 * final_periods + 1:
        raise MeasureError(f"{len(differential)} periods are too few to call a final value")
    final = float(np.mean(differential[-final_periods:]))
    drop = float(np.mean(load_drop[-final_periods:]))

    # The loads carry the whole array current, so the difference over the sum of their drops is the
    # code's share of it, whatever the unit current and the load resistance at this corner.
    if drop < 50 * lsb:
        raise MeasureError(f"the loads drop {drop:.4g} V in all, so the array is not running")
    seen = UNITS / 2 * (1 + final / drop / DATA_FRACTION)
    if abs(seen - code) > tolerance_lsb:
        raise MeasureError(f"the final level shows code {seen:.1f}, not {code}")

    outside = np.nonzero(np.abs(differential - final) > lsb)[0]
    if len(outside) and outside[-1] >= len(differential) - final_periods - 1:
        raise MeasureError("the output is not settled within the run")
    settled = outside[-1] + 1 if len(outside) else 0
    return settled * period, final, seen


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--waveform", required=True, help="wrdata file of v(outp), v(outn) and v(vdda)")
    parser.add_argument("--release", type=float, required=True, help="PD release in seconds")
    parser.add_argument("--code", type=float, required=True, help="units steered to OUTN in the data phase")
    parser.add_argument("--period", type=float, default=25e-9)
    parser.add_argument("--lsb", type=float, default=0.78e-3, help="one average step across the loads in volts")
    # The reset phase's share of a period moves with the drivers' edges (the final level reads
    # 1092 for 1086 at tt), while an output stuck at one side or at the reset level misses by 64
    # codes or more.
    parser.add_argument("--tolerance", type=float, default=24, help="allowed code error of the final level")
    args = parser.parse_args(argv)
    try:
        data = read_waveform(args.waveform)
        settle_s, final, seen = settle(data, args.release, args.period, args.code, args.lsb, args.tolerance)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"final_vout_v = {final:.6f}")
    print(f"final_code = {seen:.2f}")
    print(f"settle_us = {settle_s * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
