#!/usr/bin/env python3
"""Hold and setup margins of the element bits at latch A, from the launch bench's waveforms."""

import argparse
import sys

import numpy as np

from wavefile import MeasureError, read_table

ELEMENTS = (0, 6, 8, 12)
# Latch sides must differ by this much to count as decided.
DECIDED_V = 0.2
# Latch states are read in the middle of PH3, which ends when CLK40 falls.
SAMPLE_BEFORE_FALL = 2.5e-9


def read_pattern(path):
    """(delay, bits, kind) of every launch, from the comment table of the pattern file."""
    launches = []
    try:
        with open(path) as stream:
            for line in stream:
                words = line.split()
                if len(words) < 3 or words[:2] != ["*", "launch"] or not words[2].isdigit():
                    continue
                if len(words) != 5 + len(ELEMENTS) or int(words[2]) != len(launches):
                    raise MeasureError(f"{path}: garbled launch line {line.strip()!r}")
                try:
                    delay = float(words[3])
                    bits = [int(word) for word in words[4:4 + len(ELEMENTS)]]
                except ValueError:
                    raise MeasureError(f"{path}: garbled launch line {line.strip()!r}") from None
                if any(bit not in (0, 1) for bit in bits) or words[-1] not in ("warm", "random", "before", "hold", "setup"):
                    raise MeasureError(f"{path}: garbled launch line {line.strip()!r}")
                launches.append((delay, bits, words[-1]))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not launches:
        raise MeasureError(f"{path} holds no launches")
    return launches


def crossings(time, value, level, rising):
    """Interpolated times at which value crosses level in one direction."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising:
        index = index[above[index + 1]]
    else:
        index = index[~above[index + 1]]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def column(table, name):
    if name not in table:
        raise MeasureError(f"the waveform has no column {name}")
    return table[name]


def margins(table, launches):
    """(hold_ns, setup_ns, nominal_errors, wrong samples) from the waveforms and the pattern."""
    time = column(table, "time")
    clock = column(table, "v(clk40)")
    vdd = float(np.max(clock))
    if vdd < 1.0:
        raise MeasureError("CLK40 never rises")
    falls = crossings(time, clock, vdd / 2, rising=False)

    # each launch against its CLK40 fall
    bit_edges = {e: np.sort(np.concatenate([
        crossings(time, column(table, f"v(c{e})"), vdd / 2, True),
        crossings(time, column(table, f"v(c{e})"), vdd / 2, False)])) for e in ELEMENTS}
    offset = None
    measured = []
    previous = [0] * len(ELEMENTS)
    for k, (delay, bits, _) in enumerate(launches):
        moved = [e for e, old, new in zip(ELEMENTS, previous, bits) if old != new]
        previous = bits
        if not moved:
            measured.append(None)
            continue
        if offset is not None and offset + k < len(falls):
            target = falls[offset + k] + delay * 1e-9
        else:
            target = None
        times = []
        for e in moved:
            edges = bit_edges[e]
            if not len(edges):
                raise MeasureError(f"element {e} never switches")
            pick = edges[np.argmin(np.abs(edges - target))] if target is not None else edges[0]
            times.append(pick)
        launch_time = float(np.mean(times))
        nearest = int(np.argmin(np.abs(falls - (launch_time - delay * 1e-9))))
        if offset is None:
            offset = nearest - k
        elif nearest - k != offset:
            raise MeasureError(f"launch {k} does not line up with the CLK40 edges")
        measured.append((launch_time - falls[nearest]) * 1e9)
    if offset is None:
        raise MeasureError("no bit ever switches")

    # latch states in the middle of PH3 of the period after each launch
    wrong = []
    hold_fails = []
    setup_fails = []
    nominal_errors = 0
    for j, (_, bits, kind) in enumerate(launches):
        if kind == "warm" or offset + j + 1 >= len(falls):
            continue
        at = falls[offset + j + 1] - SAMPLE_BEFORE_FALL
        if at > time[-1]:
            raise MeasureError("the run ends before the last checked period")
        bad = False
        for e, bit in zip(ELEMENTS, bits):
            for latch in ("a", "b"):
                low = float(np.interp(at, time, column(table, f"v(xarray.g{latch}1p{e})")))
                high = float(np.interp(at, time, column(table, f"v(xarray.g{latch}2n{e})")))
                if abs(high - low) < DECIDED_V or (high > low) != bool(bit):
                    bad = True
        if not bad:
            continue
        wrong.append(j)
        if j + 1 < len(launches) and launches[j + 1][2] == "hold":
            hold_fails.append(measured[j + 1])
        elif kind == "setup":
            setup_fails.append(measured[j])
        else:
            nominal_errors += 1
    if not hold_fails:
        raise MeasureError("no swept launch reached latch A's hold edge, so the hold margin is unknown")
    if not setup_fails:
        raise MeasureError("no swept launch missed latch A, so the setup margin is unknown")
    return -max(hold_fails), min(setup_fails), nominal_errors, wrong


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--waveform", required=True)
    parser.add_argument("--pattern", required=True)
    args = parser.parse_args(argv)
    try:
        hold, setup, nominal, wrong = margins(read_table(args.waveform), read_pattern(args.pattern))
    except MeasureError as error:
        print(f"launch_margin: {error}", file=sys.stderr)
        return 1
    print(f"wrong periods: {' '.join(map(str, wrong)) or 'none'}")
    print(f"hold_ns = {hold:.3f}")
    print(f"setup_ns = {setup:.3f}")
    print(f"nominal_errors = {nominal}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
