#!/usr/bin/env python3
"""Writes rtl_coef.hex, the coefficient file of the logic testbench."""

from pathlib import Path

BLOCKS, TAPS = 27, 9

# a spread of values within +-400/1024 of a step
lines = ["// a_km at line k*9+m, 16-bit two's complement with 10 fractional bits, written by make_rtl_coef.py"]
for k in range(BLOCKS):
    for m in range(TAPS):
        value = (350 * k + 150 * m) % 850 - 400
        lines.append(f"{value & 0xFFFF:04x}")
Path(__file__).with_name("rtl_coef.hex").write_text("\n".join(lines) + "\n")
