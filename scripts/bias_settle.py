#!/usr/bin/env python3
"""Settling of the bias lines' period means after the drivers start."""

import argparse
import sys

import numpy as np

from spectrum import window_means
from wavefile import MeasureError, read_table


def period_means(time, value, period):
    """Exact mean of value over each whole period from t = 0."""
    count = int(np.floor(time[-1] / period + 1e-9))
    if time[0] > 0 or count < 1:
        raise MeasureError(f"the record covers {time[0]:.4g} to {time[-1]:.4g} s, not a whole period from 0")
    return window_means(time, value, np.arange(count + 1) * period)


def settling(means, period, tolerance, final_periods):
    """(final value, time from which every period mean stays within tolerance of it)."""
    if len(means) < 2 * final_periods + 1:
        raise MeasureError(f"{len(means)} periods are too few to call a final value")
    final = float(np.mean(means[-final_periods:]))
    outside = np.nonzero(np.abs(means - final) > tolerance)[0]
    if len(outside) and outside[-1] >= len(means) - final_periods - 1:
        raise MeasureError("the line is not settled within the run")
    settled = outside[-1] + 1 if len(outside) else 0
    return final, settled * period


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--waveform", required=True, help="wrdata file with wr_singlescale and wr_vecnames")
    parser.add_argument("--lines", nargs="+", required=True, help="vector names of the bias lines")
    parser.add_argument("--period", type=float, default=25e-9)
    parser.add_argument("--tolerance", type=float, default=10e-6, help="allowed distance from the final value in volts")
    parser.add_argument("--final-periods", type=int, default=4)
    parser.add_argument("--at", type=float, nargs="*", default=[100e-9, 150e-9, 200e-9, 300e-9],
                        help="starts of the periods whose distance is printed, in seconds")
    args = parser.parse_args(argv)
    try:
        table = read_table(args.waveform)
        time = table["time"]
        figures, worst = [], 0.0
        for line in args.lines:
            if line.lower() not in table:
                raise MeasureError(f"{args.waveform} holds no vector {line}")
            means = period_means(time, table[line.lower()], args.period)
            final, settle_s = settling(means, args.period, args.tolerance, args.final_periods)
            name = line.lower().replace("v(", "").replace(")", "").split(".")[-1]
            figures.append(f"{name}_final_v = {final:.6f}")
            for start in args.at:
                index = int(round(start / args.period))
                if index >= len(means):
                    raise MeasureError(f"no period starts at {start:.4g} s")
                figures.append(f"{name}_{start * 1e9:.0f}ns_uv = {(means[index] - final) * 1e6:.2f}")
            figures.append(f"{name}_settle_ns = {settle_s * 1e9:.1f}")
            worst = max(worst, settle_s)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(figures))
    print(f"settle_ns = {worst * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
