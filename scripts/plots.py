#!/usr/bin/env python3
"""Draws the datasheet's plots as small PNG files from the benches' own records."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import settle  # noqa: E402
from spectrum import resample, tone_figures  # noqa: E402
from wavefile import MeasureError, read_columns  # noqa: E402

FS = 40e6
PERIODS = 128
POINTS = 40
SIGNAL_BIN = 17
BAND_BIN = 53
SIZE = (6.0, 3.0)
DPI = 100


class PlotError(Exception):
    pass


def tone_spectrum(time, value, start, periods=PERIODS, signal_bin=SIGNAL_BIN, band_bin=BAND_BIN):
    """(bins, power in dBc, SNDR, SFDR) of a coherent record, bins 1 to the first Nyquist zone."""
    samples = resample(time, value, start, FS, periods, POINTS)
    sndr, sfdr = tone_figures(samples, periods, signal_bin, band_bin)
    power = np.abs(np.fft.rfft(samples - np.mean(samples))) ** 2
    bins = np.arange(1, periods // 2 + 1)
    relative = power[bins] / power[signal_bin]
    return bins, 10 * np.log10(np.maximum(relative, 1e-30)), sndr, sfdr


def finish(figure, axes, out):
    axes.grid(True, linewidth=0.4, alpha=0.5)
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def draw_spectrum(records, out, periods=PERIODS, signal_bin=SIGNAL_BIN, band_bin=BAND_BIN):
    """One spectrum a record, each given as (label, time, value, start)."""
    figure, axes = plt.subplots(figsize=SIZE)
    for label, time, value, start in records:
        bins, power, sndr, sfdr = tone_spectrum(time, value, start, periods, signal_bin, band_bin)
        axes.plot(bins * FS / periods / 1e6, power, linewidth=0.9,
                  label=f"{label}SNDR {sndr:.1f} dB, SFDR {sfdr:.1f} dBc")
    axes.axvline(band_bin * FS / periods / 1e6, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_xlim(0, FS / 2e6)
    axes.set_ylim(-120, 5)
    axes.legend(loc="upper right", fontsize=8)
    finish(figure, axes, out)


def spectrum(args):
    data = read_columns(args.waveform)
    draw_spectrum([("", data[:, 0], data[:, 1], args.start)], Path(args.out))


def wake(args):
    data = settle.read_waveform(args.waveform)
    settle_s, final, _ = settle.settle(data, args.release, args.period, args.code, args.lsb, args.tolerance)
    time, outp, outn, _ = data.T
    means = settle.period_means(time, outp - outn, args.release, args.period)
    after = (np.arange(len(means)) + 0.5) * args.period

    figure, (level, error) = plt.subplots(1, 2, figsize=SIZE)
    level.plot(after * 1e6, means, marker=".", markersize=3, linewidth=0.8)
    level.set_xlabel("time after PD release (us)")
    level.set_ylabel("OUTP - OUTN, period mean (V)")
    error.semilogy(after * 1e6, np.maximum(np.abs(means - final) / args.lsb, 1e-3), marker=".", markersize=3,
                   linewidth=0.8)
    error.axhline(1.0, color="gray", linestyle="--", linewidth=0.8)
    error.axvline(settle_s * 1e6, color="tab:red", linewidth=0.8, label=f"within 1 LSB after {settle_s * 1e6:.2f} us")
    error.set_xlabel("time after PD release (us)")
    error.set_ylabel("error from final level (LSB)")
    error.legend(loc="upper right", fontsize=8)
    level.grid(True, linewidth=0.4, alpha=0.5)
    finish(figure, error, Path(args.out))


def model_spectrum(args):
    records = []
    for label, path in (("MNC off: ", args.off), ("MNC on: ", args.on)):
        data = read_columns(path)
        records.append((label, data[:, 0], data[:, 1], data[0, 0]))
    draw_spectrum(records, Path(args.out), args.periods, args.signal_bin, args.band_bin)


def read_coefficients(path):
    """a_km from one of the model's coefficient files (lines of k, m and the value in x steps)."""
    data = read_columns(path, 3, exact=True)
    index = data[:, :2]
    if np.any(index != np.round(index)) or np.any(index < 0):
        raise PlotError(f"{path}: k and m must be whole numbers")
    order = np.lexsort((index[:, 1], index[:, 0]))
    return index[order].astype(int), data[order, 2]


def foreground_snapshots(plan):
    """(samples so far, coefficient file) after each foreground segment of the model's plan.txt.

    A plan line reads: segment NAME PERIODS DEM MNC CAL ADAPT SOURCE RECORD PROBE COEF.
    """
    snapshots = []
    total = 0
    for number, line in enumerate(read_text(plan).splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] != "segment" or len(words) != 11:
            raise PlotError(f"{plan}:{number}: not a segment line")
        try:
            periods, cal, coef = int(words[2]), int(words[5]), int(words[10])
        except ValueError:
            raise PlotError(f"{plan}:{number}: not a segment line") from None
        total += periods
        if cal and coef:
            snapshots.append((total, Path(plan).parent / f"{words[1]}.coef.txt"))
    if len(snapshots) < 2:
        raise PlotError(f"{plan} has {len(snapshots)} foreground segments that keep coefficients, not two or more")
    return snapshots


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None


def convergence(args):
    snapshots = foreground_snapshots(args.plan)
    index, first = read_coefficients(snapshots[0][1])
    history = [first]
    for _, path in snapshots[1:]:
        other, values = read_coefficients(path)
        if other.shape != index.shape or np.any(other != index):
            raise PlotError(f"{path} holds other coefficients than {snapshots[0][1]}")
        history.append(values)
    history = np.array(history)
    taps = np.nonzero(index[:, 1] == args.tap)[0]
    if not len(taps):
        raise PlotError(f"no coefficient of tap {args.tap}")

    figure, axes = plt.subplots(figsize=SIZE)
    samples = np.array([total for total, _ in snapshots])
    for column in taps:
        axes.plot(samples / 1e6, history[:, column], linewidth=0.8)
    axes.set_xlabel("samples since the run started (millions)")
    axes.set_ylabel(f"a_k{args.tap} (correction steps)")
    finish(figure, axes, Path(args.out))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    plots = parser.add_subparsers(dest="plot", required=True)

    tone = plots.add_parser("spectrum", help="whole-circuit output spectrum from a tone bench's vout.txt")
    tone.add_argument("--waveform", required=True)
    tone.add_argument("--start", type=float, default=750e-9, help="start of the 128-period record in seconds")
    tone.add_argument("--out", required=True)
    tone.set_defaults(draw=spectrum)

    wakeup = plots.add_parser("wake", help="wake-up from the wake bench's wake.txt")
    wakeup.add_argument("--waveform", required=True)
    wakeup.add_argument("--release", type=float, default=10.4e-9)
    wakeup.add_argument("--code", type=float, default=1086)
    wakeup.add_argument("--period", type=float, default=25e-9)
    wakeup.add_argument("--lsb", type=float, default=0.78e-3)
    wakeup.add_argument("--tolerance", type=float, default=24)
    wakeup.add_argument("--out", required=True)
    wakeup.set_defaults(draw=wake)

    model = plots.add_parser("model-spectrum", help="the loop model's output with MNC off and on")
    model.add_argument("--off", required=True, help="the model's off.vout.txt")
    model.add_argument("--on", required=True, help="the model's on.vout.txt")
    model.add_argument("--periods", type=int, default=4096)
    model.add_argument("--signal-bin", type=int, default=543)
    model.add_argument("--band-bin", type=int, default=53 * 4096 // 128)
    model.add_argument("--out", required=True)
    model.set_defaults(draw=model_spectrum)

    coefficients = plots.add_parser("convergence", help="coefficients after each foreground segment of the model")
    coefficients.add_argument("--plan", required=True, help="the model's plan.txt, beside its NAME.coef.txt files")
    coefficients.add_argument("--tap", type=int, default=0)
    coefficients.add_argument("--out", required=True)
    coefficients.set_defaults(draw=convergence)

    args = parser.parse_args(argv)
    try:
        args.draw(args)
    except (MeasureError, PlotError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
