#!/usr/bin/env python3
"""Code-dependent error of the main array in each phase of the RZ period, from the rz_error bench."""

import argparse
import math
import sys

import numpy as np

from wavefile import MeasureError, read_table

PERIOD = 25e-9
PHASES = 5
POINTS = 500
# Flat parts used to fit gain and offset: the last 2 ns of PH3 and of PH4. The output pole
# (about 1 ns with the switch drains) leaves PH2 unsettled.
FLAT_WINDOWS = ((18e-9, 20e-9), (23e-9, 25e-9))
# rms of the -1 dBFS tone, in LSB
TONE_RMS_LSB = 455.9 / math.sqrt(2.0)


def read_waveform(path):
    """Columns of an ngspice wrdata file with vector names, keyed by name."""
    table = read_table(path)
    for needed in ("v(outp)", "v(outn)", "v(ph0)"):
        if needed not in table:
            raise MeasureError(f"{path}: no column {needed}")
    if len(table["time"]) < 100:
        raise MeasureError(f"{path} holds only {len(table['time'])} rows")
    return table


def read_pattern(path):
    """(launch time in s, code, kind) for every launch listed in the pattern file."""
    launches = []
    try:
        with open(path) as stream:
            for number, line in enumerate(stream, 1):
                words = line.split()
                if words[:2] != ["*", "launch"] or words[2] == "k,":
                    continue
                if len(words) != 6 or words[5] not in ("warm", "record"):
                    raise MeasureError(f"{path}:{number}: garbled launch line")
                try:
                    index, time, code = int(words[2]), float(words[3]), int(words[4])
                except ValueError:
                    raise MeasureError(f"{path}:{number}: garbled launch line") from None
                if index != len(launches) or not 0 <= code <= 1023:
                    raise MeasureError(f"{path}:{number}: launch {index} out of order or out of range")
                launches.append((time * 1e-9, code, words[5]))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not any(kind == "record" for _, _, kind in launches):
        raise MeasureError(f"{path} lists no record launches")
    return launches


def rising_crossings(time, value, level):
    above = value > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def periods(waveform, launches):
    """(start, code, previous code) of every record period, from PH0's rising edges."""
    time = waveform["time"]
    phase = waveform["v(ph0)"]
    starts = rising_crossings(time, phase, 0.5 * np.max(phase))
    found = []
    for k, (launch, code, kind) in enumerate(launches):
        if kind != "record" or k == 0:
            continue
        # Latch A takes the bit in PH1, so the period holding launch k starts 2 to 8 ns after it.
        after = starts[(starts > launch + 2e-9) & (starts < launch + 8e-9)]
        if len(after) != 1:
            raise MeasureError(f"no single PH0 edge after launch {k} at {launch * 1e9:.2f} ns")
        if after[0] + PERIOD > time[-1]:
            raise MeasureError(f"the waveform ends before the period of launch {k}")
        found.append((after[0], code, launches[k - 1][1]))
    return found


def ideal_shape(code, previous):
    """Level on the period grid in element units: B alone in PH0, A alone in PH1, both after."""
    level = np.empty(POINTS)
    step = POINTS // PHASES
    level[:step] = (2 * previous - 1023) / 2
    level[step:2 * step] = (2 * code - 1023) / 2
    level[2 * step:] = 2 * code - 1023
    return level


def measure(waveform, launches):
    record = periods(waveform, launches)
    grid = np.arange(POINTS) * PERIOD / POINTS
    differential = waveform["v(outp)"] - waveform["v(outn)"]
    samples = np.array([np.interp(start + grid, waveform["time"], differential) for start, _, _ in record])
    ideal = np.array([ideal_shape(code, previous) for _, code, previous in record])

    # gain and offset from the flat parts, each allowed a slow drift over the record
    flat = np.zeros(POINTS, bool)
    for begin, end in FLAT_WINDOWS:
        flat |= (grid >= begin) & (grid < end)
    drift = np.linspace(-0.5, 0.5, len(record))[:, None] * np.ones(POINTS)
    columns = [np.ones_like(ideal), drift, ideal, ideal * drift]
    matrix = np.column_stack([column[:, flat].ravel() for column in columns])
    coefficients, *_ = np.linalg.lstsq(matrix, samples[:, flat].ravel(), rcond=None)
    gain = coefficients[2]
    if gain <= 0:
        raise MeasureError("the output falls as the code rises")
    lsb = 2 * gain
    fitted = sum(c * column for c, column in zip(coefficients, columns))
    error = (samples - fitted) / lsb
    flat_rms = float(np.sqrt(np.mean(error[:, flat] ** 2)))

    # per-phase means, and what is left after the part linear in this and the last code
    step = POINTS // PHASES
    codes = np.array([[1.0, code, previous] for _, code, previous in record])
    figures = {"flat_rms_lsb": flat_rms}
    table = {}
    for phase in range(PHASES):
        means = error[:, phase * step:(phase + 1) * step].mean(axis=1)
        fit, *_ = np.linalg.lstsq(codes, means, rcond=None)
        table[f"ph{phase}"] = means
        figures[f"ph{phase}_mean_lsb"] = float(np.sqrt(np.mean(means ** 2)))
        figures[f"ph{phase}_nl_lsb"] = float(np.sqrt(np.mean((means - codes @ fit) ** 2)))
    means = error.mean(axis=1)
    fit, *_ = np.linalg.lstsq(codes, means, rcond=None)
    residual = means - codes @ fit
    table["period"] = means
    figures["period_mean_lsb"] = float(np.sqrt(np.mean(means ** 2)))
    figures["period_nl_lsb"] = float(np.sqrt(np.mean(residual ** 2)))
    figures["period_sndr_db"] = 20 * math.log10(TONE_RMS_LSB / max(figures["period_nl_lsb"], 1e-9))
    figures["lsb_mv"] = lsb * 1e3
    return figures, record, table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--waveform", required=True)
    parser.add_argument("--pattern", required=True)
    parser.add_argument("--table", help="per-period errors in LSB, as CSV")
    args = parser.parse_args(argv)
    try:
        figures, record, table = measure(read_waveform(args.waveform), read_pattern(args.pattern))
    except MeasureError as error:
        print(f"rz_error: {error}", file=sys.stderr)
        return 1
    if args.table:
        with open(args.table, "w") as stream:
            stream.write("start_ns,code,previous," + ",".join(table) + "\n")
            for row, (start, code, previous) in enumerate(record):
                values = ",".join(f"{table[name][row]:.4f}" for name in table)
                stream.write(f"{start * 1e9:.3f},{code},{previous},{values}\n")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
