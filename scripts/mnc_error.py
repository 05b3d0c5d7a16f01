#!/usr/bin/env python3
"""In-band mismatch error of loop-model records, the output less its ideal shadow, in D_avg^2."""

import argparse
import math
import sys

import numpy as np

from spectrum import resample
from wavefile import MeasureError, read_columns


def inband_error(vout, ideal, periods, signal_bin, band_bin, amplitude):
    """In-band power of vout - ideal in D_avg^2, with the ideal's tone taken as amplitude codes.

    Both are uniform records of exactly periods sample periods. The error is summed over bins 1
    to band_bin without the signal bin, where the shadow's own gain differs from the output's.
    """
    if len(vout) != len(ideal):
        raise MeasureError("the output and its shadow differ in length")
    if not 0 < signal_bin <= band_bin < len(vout) // 2:
        raise MeasureError(f"bins 1 to {band_bin} with the tone in {signal_bin} do not fit {len(vout)} points")
    if len(vout) % periods:
        raise MeasureError(f"{len(vout)} points are not a whole number of {periods} periods")
    error = np.fft.rfft(vout - ideal)
    tone = np.abs(np.fft.rfft(ideal)[signal_bin]) ** 2
    if not tone > 0:
        raise MeasureError("no tone in the shadow's signal bin")
    power = np.abs(error[1: band_bin + 1]) ** 2
    power[signal_bin - 1] = 0.0
    return float(np.sum(power) / tone * amplitude ** 2 / 2)


def read_record(vout_path, ideal_path, start, fs, periods, points):
    records = []
    for path in (vout_path, ideal_path):
        data = read_columns(path)
        records.append(resample(data[:, 0], data[:, 1], start, fs, periods, points))
    return records


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", nargs=4, action="append", required=True,
                        metavar=("NAME", "VOUT", "IDEAL", "START"),
                        help="a record's name (off, on or other), its output and shadow files and start in seconds")
    parser.add_argument("--amplitude", type=float, required=True, help="the tone's amplitude in codes")
    parser.add_argument("--fs", type=float, default=40e6)
    parser.add_argument("--periods", type=int, default=128)
    parser.add_argument("--points", type=int, default=40)
    parser.add_argument("--signal-bin", type=int, default=17)
    parser.add_argument("--band-bin", type=int, default=53)
    args = parser.parse_args(argv)
    try:
        errors = {}
        for name, vout_path, ideal_path, start in args.record:
            try:
                start = float(start)
            except ValueError:
                raise MeasureError(f"record {name}: start {start!r} is not a number") from None
            vout, ideal = read_record(vout_path, ideal_path, start, args.fs, args.periods, args.points)
            errors[name] = inband_error(vout, ideal, args.periods, args.signal_bin, args.band_bin, args.amplitude)
        if "off" in errors and "on" in errors and not errors["on"] > 0:
            raise MeasureError("no error at all with MNC on")
        for name, value in errors.items():
            print(f"error_{name}_d2 = {value:.6g}")
        if "off" in errors and "on" in errors:
            print(f"error_drop_db = {10 * math.log10(errors['off'] / errors['on']):.3f}")
    except MeasureError as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
