#!/usr/bin/env python3
"""SNDR and SFDR of a coherent tone, from a transient waveform or a sequence of ADC codes."""

import argparse
import math
import sys

import numpy as np

from wavefile import MeasureError, read_columns


def resample(time, value, start, fs, periods, points):
    """The waveform on a uniform grid of points per period over exactly periods periods."""
    if np.any(np.diff(time) < 0):
        raise MeasureError("time does not increase")
    stop = start + periods / fs
    if time[0] > start or time[-1] < stop - 1 / (points * fs):
        raise MeasureError(f"the record covers {time[0]:.4g} to {time[-1]:.4g} s, not {start:.4g} to {stop:.4g} s")
    grid = start + np.arange(periods * points) / (points * fs)
    return np.interp(grid, time, value)


def tone_figures(samples, periods, signal_bin, band_bin):
    """(SNDR, SFDR) in dB of a record of exactly periods sample periods, over bins 1 to band_bin."""
    if not 0 < signal_bin <= band_bin < len(samples) // 2:
        raise MeasureError(f"bins 1 to {band_bin} with the tone in {signal_bin} do not fit {len(samples)} points")
    if len(samples) % periods:
        raise MeasureError(f"{len(samples)} points are not a whole number of {periods} periods")
    spectrum = np.fft.rfft(samples - np.mean(samples))
    power = np.abs(spectrum[: band_bin + 1]) ** 2
    signal = power[signal_bin]
    others = np.delete(power[1:], signal_bin - 1)
    if signal <= 0:
        raise MeasureError("no tone in the signal bin")
    error = max(float(np.sum(others)), signal * 1e-30)
    spur = max(float(np.max(others)), signal * 1e-30)
    return 10 * math.log10(signal / error), 10 * math.log10(signal / spur)


def waveform_figures(path, start, fs=40e6, periods=128, points=40, signal_bin=17, band_bin=53):
    """(SNDR, SFDR) of a wrdata file of time and differential output, over the record from start."""
    data = read_columns(path)
    samples = resample(data[:, 0], data[:, 1], start, fs, periods, points)
    return tone_figures(samples, periods, signal_bin, band_bin)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--waveform", help="wrdata file of time and differential output")
    parser.add_argument("--start", type=float, help="start of the record in seconds")
    parser.add_argument("--codes", help="file of one ADC code per sample; the last --periods are used")
    parser.add_argument("--fs", type=float, default=40e6)
    parser.add_argument("--periods", type=int, default=128)
    parser.add_argument("--points", type=int, default=40, help="resampled points per period")
    parser.add_argument("--signal-bin", type=int, default=17)
    parser.add_argument("--band-bin", type=int, default=53)
    args = parser.parse_args(argv)
    if not args.waveform and not args.codes:
        parser.error("give --waveform, --codes or both")
    try:
        if args.waveform:
            if args.start is None:
                raise MeasureError("--waveform needs --start")
            sndr, sfdr = waveform_figures(args.waveform, args.start, args.fs, args.periods, args.points,
                                          args.signal_bin, args.band_bin)
            print(f"sndr_db = {sndr:.3f}")
            print(f"sfdr_db = {sfdr:.3f}")
        if args.codes:
            codes = read_columns(args.codes, 1)[:, 0]
            if len(codes) < args.periods:
                raise MeasureError(f"{args.codes} holds {len(codes)} codes, fewer than {args.periods}")
            sndr, _ = tone_figures(codes[-args.periods:], args.periods, args.signal_bin, args.band_bin)
            print(f"adc_sndr_db = {sndr:.3f}")
    except MeasureError as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
