#!/usr/bin/env python3
"""Writes benches/launch_bits.inc, the bit pattern of the launch bench."""

import argparse

PERIOD_NS = 25.0
# The CLK rising edge that starts PH4 in the first checked period, with PD released at 10.1 ns.
FIRST_EDGE_NS = 42.575
EDGE_NS = 0.08
ELEMENTS = (0, 6, 8, 12)
WARM_UP = 4
HOLD_STEPS = [-11.5 + 0.5 * i for i in range(7)]
SETUP_STEPS = [13.0 + 0.5 * i for i in range(10)]


def lfsr_bits(seed=0x5A5A):
    state = seed
    while True:
        bit = ((state >> 15) ^ (state >> 13) ^ (state >> 12) ^ (state >> 10)) & 1
        state = ((state << 1) | bit) & 0xFFFF
        yield bit


def schedule():
    """(delay from the PH4 edge in ns, bits of the four elements, kind) for every launch."""
    random = lfsr_bits()
    launches = []
    for _ in range(WARM_UP):
        launches.append((0.0, [next(random) for _ in ELEMENTS], "warm"))
    for point, delay in enumerate(HOLD_STEPS + SETUP_STEPS):
        launches.append((0.0, [next(random) for _ in ELEMENTS], "random"))
        before = [(point + e) % 2 for e in range(len(ELEMENTS))]
        launches.append((0.0, before, "before"))
        kind = "hold" if delay < 0 else "setup"
        launches.append((delay, [1 - bit for bit in before], kind))
    return launches


def write(path):
    launches = schedule()
    lines = [
        "* launch bench bit pattern, written by scripts/launch_pattern.py (do not edit)",
        "* launch k, delay from the PH4 edge (ns), bits of elements 0 6 8 12, kind",
    ]
    for k, (delay, bits, kind) in enumerate(launches):
        lines.append(f"* launch {k} {delay:.2f} {' '.join(map(str, bits))} {kind}")
    for index, element in enumerate(ELEMENTS):
        volts = ("0", "{vddd}")
        points = ["0 0"]
        level = 0
        for k, (delay, bits, _) in enumerate(launches):
            if bits[index] == level:
                continue
            time = FIRST_EDGE_NS + k * PERIOD_NS + delay
            points.append(f"{time - EDGE_NS / 2:.3f}n {volts[level]}")
            level = bits[index]
            points.append(f"{time + EDGE_NS / 2:.3f}n {volts[level]}")
        lines.append(f"vbit{element} bit{element}_s 0 pwl(")
        for start in range(0, len(points), 6):
            lines.append("+ " + " ".join(points[start:start + 6]))
        lines.append("+ )")
    stop = FIRST_EDGE_NS + (len(launches) + 1) * PERIOD_NS
    lines.append(f"* the last checked period ends at {stop:.1f} ns")
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="benches/launch_bits.inc")
    write(parser.parse_args().out)
