#!/usr/bin/env python3
"""Writes benches/rz_bits.inc, the DEM-off element bits of the rz_error bench."""

import argparse
import math

PERIOD_NS = 25.0
# The CLK rising edge that starts PH4 in the first period, with PD released at 10.1 ns.
FIRST_EDGE_NS = 42.575
# The logic's flops and the boundary buffers put the bits out about this long after that edge.
LAUNCH_DELAY_NS = 0.8
EDGE_NS = 0.08
WEIGHTS = (1, 1, 2, 2, 4, 4, 8, 8, 16, 16, 32, 32) + (64,) * 16
WARM_UP = 12
RECORD = 32


def tone_code(n):
    """The tone of the whole-circuit benches, 17/128 fs at -1 dBFS."""
    return int(511.5 + 455.9 * math.sin(2.0 * math.pi * 17.0 * n / 128.0) + 0.5)


def dem_off_bits(code):
    """Element bits c[0..27] for a 10-bit code with every free DEM choice at +1."""
    if not 0 <= code <= 1023:
        raise ValueError(f"code {code} out of range")
    units = code + 63
    bits = [0] * 28

    # top block and the tree of the 64s
    count = {1: units >> 6}
    segment = units & 63
    for node in range(1, 16):
        half = count[node] >> 1
        count[2 * node] = half + (count[node] & 1)
        count[2 * node + 1] = half
    for leaf in range(16):
        bits[12 + leaf] = count[16 + leaf] & 1

    # segmenting blocks, 32 pair first
    take = [0] * 6
    for pair in range(5, 0, -1):
        quotient = segment >> pair
        remainder = segment & ((1 << pair) - 1)
        if 1 <= quotient <= 2 and remainder <= (1 << pair) - 2:
            take[pair] = quotient
        else:
            take[pair] = 2 if quotient == 3 else quotient
        segment -= take[pair] << pair
    take[0] = segment & 3

    # pair blocks
    for pair in range(6):
        if take[pair] == 2:
            bits[2 * pair] = bits[2 * pair + 1] = 1
        elif take[pair] == 1:
            bits[2 * pair] = 1
    return bits


def schedule():
    """Codes of the launches, one a period, warm-up first."""
    return [tone_code(n) for n in range(WARM_UP + RECORD)]


def write(path):
    codes = schedule()
    lines = [
        "* rz_error bench element bits, written by scripts/rz_pattern.py (do not edit)",
        "* launch k, launch time (ns), code, kind",
    ]
    for k, code in enumerate(codes):
        kind = "warm" if k < WARM_UP else "record"
        time = FIRST_EDGE_NS + k * PERIOD_NS + LAUNCH_DELAY_NS
        lines.append(f"* launch {k} {time:.3f} {code} {kind}")
    patterns = [dem_off_bits(code) for code in codes]
    for element in range(28):
        volts = ("0", "{vddd}")
        level = patterns[0][element]
        points = [f"0 {volts[level]}"]
        for k, bits in enumerate(patterns[1:], 1):
            if bits[element] == level:
                continue
            time = FIRST_EDGE_NS + k * PERIOD_NS + LAUNCH_DELAY_NS
            points.append(f"{time - EDGE_NS / 2:.3f}n {volts[level]}")
            level = bits[element]
            points.append(f"{time + EDGE_NS / 2:.3f}n {volts[level]}")
        lines.append(f"vbit{element} bit{element}_s 0 pwl(")
        for start in range(0, len(points), 6):
            lines.append("+ " + " ".join(points[start:start + 6]))
        lines.append("+ )")
    stop = FIRST_EDGE_NS + len(codes) * PERIOD_NS + 5.0
    lines.append(f"* the last period ends at {stop:.3f} ns")
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="benches/rz_bits.inc")
    write(parser.parse_args().out)
