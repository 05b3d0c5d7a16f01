#!/usr/bin/env python3
"""SNDR and SFDR of a coherent tone, from a transient waveform or a sequence of ADC codes."""

import argparse
import math
import sys

import numpy as np

from wavefile import MeasureError, read_columns


def integral(time, value, points):
    """Integral of the piecewise-linear waveform from its first point to each of points."""
    steps = np.diff(time)
    if np.any(steps < 0):
        raise MeasureError("time does not increase")
    total = np.concatenate([[0.0], np.cumsum(steps * (value[1:] + value[:-1]) / 2)])
    k = np.clip(np.searchsorted(time, points, side="right") - 1, 0, len(time) - 2)
    span = time[k + 1] - time[k]
    into = points - time[k]
    slope = np.divide(value[k + 1] - value[k], span, out=np.zeros_like(into), where=span > 0)
    return total[k] + into * (value[k] + slope * into / 2)


def window_means(time, value, edges):
    """Exact mean of the piecewise-linear waveform over each window between consecutive edges."""
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasureError(f"the record covers {time[0]:.4g} to {time[-1]:.4g} s, not {edges[0]:.4g} to {edges[-1]:.4g} s")
    return np.diff(integral(time, value, edges)) / np.diff(edges)


def resample(time, value, start, fs, periods, points):
    """The waveform as points means a period over exactly periods periods.

    Each point is the exact mean over its 1/points of a period, so content near multiples of
    points x fs is filtered rather than folded into the band.
    """
    edges = start + np.arange(periods * points + 1) / (points * fs)
    return window_means(time, value, edges)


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
