#!/usr/bin/env python3
"""Writes model_params.json, plausible block parameters for the loop model's tests."""

import json
from pathlib import Path

import numpy as np

WEIGHTS = [1, 1, 2, 2, 4, 4, 8, 8, 16, 16, 32, 32] + [64] * 16
UNIT_A = 0.2444e-6
CORR_UNIT_A = 0.122e-6

# spreads near the block runs' own: 4.77% for a one-unit source, 1.8% for a correction unit
SOURCE_SIGMA = 0.0477
CORR_SIGMA = 0.018
LOAD_SIGMA = 0.005
DELAY_SIGMA_S = 3e-12

random = np.random.default_rng(20261221)

sources = []
for weight in WEIGHTS:
    spread = 1 + SOURCE_SIGMA / np.sqrt(weight) * random.standard_normal(4)
    sources.append((weight * UNIT_A * spread).tolist())

# Each correction bit is one RZ sub-DAC of two sources, both on OUTP for a 0 and on OUTN for a 1.
pairs = []
for bit in range(6):
    weight = 1 << bit
    pairs.append(float(np.sum(weight * CORR_UNIT_A * (1 + CORR_SIGMA / np.sqrt(weight) * random.standard_normal(2)))))
levels = [sum(-pair if (code >> bit) & 1 else pair for bit, pair in enumerate(pairs)) for code in range(64)]

# The larger switches load their drivers more, so their edges come later and their pulses
# run longer, as in the block runs at tt.
octave = np.log2(WEIGHTS)[:, None]
delays = (13 * octave - 55) * 1e-12 + DELAY_SIGMA_S * random.standard_normal((28, 2))
widths = (19 * octave - 50) * 1e-12 + DELAY_SIGMA_S * random.standard_normal((28, 2))
mean = delays.mean(axis=0)
resets = delays + widths - mean
delays -= mean

vdiff = np.linspace(-0.55, 0.55, 12)
ring_a = 100e6 - 56e6 * vdiff - 8e6 * vdiff ** 2
ring_b = 98e6 + 54e6 * vdiff - 7e6 * vdiff ** 2

params = {
    "about": "test input written by tests/cases/make_model_params.py from plausible values, not from block runs",
    "corner": "tt",
    "seed": 1,
    "vdda_v": 1.8,
    "weights": WEIGHTS,
    "sources_a": sources,
    "load_ohm": (500 * (1 + LOAD_SIGMA * random.standard_normal(2))).tolist(),
    "load_cap_f": [1.5e-12, 1.5e-12],
    "corr_levels_a": levels,
    "data_delay_s": delays.tolist(),
    "reset_delay_s": resets.tolist(),
    "ring_hz": {"vdiff_v": vdiff.tolist(), "a": ring_a.tolist(), "b": ring_b.tolist()},
}
Path(__file__).with_name("model_params.json").write_text(json.dumps(params, indent=1) + "\n")
