#!/usr/bin/env python3
"""Ring oscillator frequencies from the vi_range waveforms."""

import argparse
import sys
from pathlib import Path

HYSTERESIS_V = 0.1
SETTLE_TOLERANCE = 0.02


class MeasureError(Exception):
    pass


def read_waveforms(path):
    """Reads wrdata columns (time, ring A difference, time, ring B difference)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    time, ring_a, ring_b = [], [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}")
        if len(values) != 4:
            raise MeasureError(f"{path}:{number}: expected 4 columns, found {len(values)}")
        if time and values[0] <= time[-1]:
            raise MeasureError(f"{path}:{number}: time does not increase")
        time.append(values[0])
        ring_a.append(values[1])
        ring_b.append(values[3])
    if len(time) < 2:
        raise MeasureError(f"{path}: no waveform")
    return time, ring_a, ring_b


def rising_crossings(time, difference):
    # A crossing counts only after the difference has been below -HYSTERESIS_V, so a stalled
    # ring sitting at its midpoint cannot count noise as edges.
    crossings = []
    armed = False
    for i in range(1, len(time)):
        if difference[i - 1] < -HYSTERESIS_V:
            armed = True
        if armed and difference[i - 1] <= 0 < difference[i]:
            fraction = -difference[i - 1] / (difference[i] - difference[i - 1])
            crossings.append(time[i - 1] + fraction * (time[i] - time[i - 1]))
            armed = False
    return crossings


def frequency(time, difference, start, min_periods):
    crossings = [t for t in rising_crossings(time, difference) if t >= start]
    periods = len(crossings) - 1
    if periods < min_periods:
        raise MeasureError(f"{periods} periods after {start:g} s, at least {min_periods} needed")

    # a ring that stops before the end of the record has stalled
    period = (crossings[-1] - crossings[0]) / periods
    if time[-1] - crossings[-1] > 2 * period:
        raise MeasureError(f"no edge in the last {time[-1] - crossings[-1]:.4g} s, stalled")

    # first half against second half, so a ring still changing mode is refused
    half = periods // 2
    early = (crossings[half] - crossings[0]) / half
    late = (crossings[-1] - crossings[-1 - half]) / half
    if abs(late / early - 1) > SETTLE_TOLERANCE:
        raise MeasureError(f"period moves from {early:.4g} s to {late:.4g} s, not settled")

    return 1 / period


def measure(paths, start, min_periods):
    results = []
    for path in paths:
        time, ring_a, ring_b = read_waveforms(path)
        for name, difference in (("a", ring_a), ("b", ring_b)):
            try:
                hertz = frequency(time, difference, start, min_periods)
            except MeasureError as error:
                raise MeasureError(f"{path}, ring {name.upper()}: {error}")
            results.append((Path(path).stem, name, hertz / 1e6))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveforms", nargs="+", help="wrdata files, one for each input point")
    parser.add_argument("--start", type=float, required=True, help="first time counted (s)")
    parser.add_argument("--min-periods", type=int, default=6)
    args = parser.parse_args(argv)

    try:
        results = measure(args.waveforms, args.start, args.min_periods)
    except MeasureError as error:
        print(f"ring_freq: {error}", file=sys.stderr)
        return 1

    for point, ring, mhz in results:
        print(f"ring_{ring}_{point}_mhz = {mhz:.3f}")
    print(f"ring_fmin_mhz = {min(mhz for _, _, mhz in results):.3f}")
    print(f"ring_fmax_mhz = {max(mhz for _, _, mhz in results):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
