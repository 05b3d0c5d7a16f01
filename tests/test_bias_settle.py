"""Known-answer tests of the bias lines' settling measurement."""

import io
import math
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bias_settle  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 25e-9


def line(time, level, step, tau):
    """A level that starts step away and decays with tau, under a ripple of zero period mean."""
    ripple = 5e-3 * np.sin(2 * math.pi * time / PERIOD) ** 3
    return level + step * np.exp(-time / tau) + ripple


def write(folder, columns, stop=1.0e-6, step=0.1e-9):
    time = np.arange(0, stop + step / 2, step)
    path = os.path.join(folder, "lines.txt")
    with open(path, "w") as stream:
        stream.write("time " + " ".join(columns) + "\n")
        values = [columns[name](time) for name in columns]
        for row in zip(time, *values):
            stream.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def run(path, lines):
    out = io.StringIO()
    with redirect_stdout(out):
        code = bias_settle.main(["--waveform", path, "--lines", *lines])
    figures = dict(line.split(" = ") for line in out.getvalue().splitlines() if " = " in line)
    return code, {name: float(value) for name, value in figures.items()}


class BiasSettle(unittest.TestCase):
    def test_known_decay(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, {"v(xdut.vbn)": lambda t: line(t, 0.7, 1e-3, 40e-9)})
            code, figures = run(path, ["v(xdut.vbn)"])
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["vbn_final_v"], 0.7, delta=1e-6)
        # mean of 1 mV exp(-t / 40 ns) over 100 to 125 ns
        expected = 1e3 * 40 / 25 * (1 - math.exp(-25 / 40)) * math.exp(-100 / 40)
        self.assertAlmostEqual(figures["vbn_100ns_uv"], expected, delta=0.5)
        # the first period mean under 10 uV begins at 175 ns
        self.assertEqual(figures["vbn_settle_ns"], 175.0)
        self.assertEqual(figures["settle_ns"], 175.0)

    def test_falling_line_keeps_its_sign(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, {"v(xdut.vh)": lambda t: line(t, 1.6, -1e-3, 40e-9)})
            code, figures = run(path, ["v(xdut.vh)"])
        self.assertEqual(code, 0)
        self.assertLess(figures["vh_100ns_uv"], -50)

    def test_slowest_line_in_either_order(self):
        fast = lambda t: line(t, 0.7, 1e-3, 20e-9)
        slow = lambda t: line(t, 1.0, 1e-3, 60e-9)
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, {"v(a)": fast, "v(b)": slow})
            _, first = run(path, ["v(a)", "v(b)"])
            _, second = run(path, ["v(b)", "v(a)"])
        self.assertGreater(first["b_settle_ns"], first["a_settle_ns"])
        self.assertEqual(first["settle_ns"], first["b_settle_ns"])
        self.assertEqual(second["settle_ns"], first["b_settle_ns"])

    def test_unsettled_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, {"v(xdut.vbnc)": lambda t: line(t, 1.0, 10e-3, 300e-9)})
            code, figures = run(path, ["v(xdut.vbnc)"])
        self.assertEqual(code, 1)
        self.assertNotIn("settle_ns", figures)

    def test_missing_vector_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, {"v(xdut.vbn)": lambda t: line(t, 0.7, 1e-3, 40e-9)})
            code, _ = run(path, ["v(xdut.vbnc)"])
        self.assertEqual(code, 1)

    def test_garbled_file_fails(self):
        code, _ = run(str(CASES / "garbled_lines.txt"), ["v(xdut.vbn)"])
        self.assertEqual(code, 1)

    def test_short_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, {"v(xdut.vbn)": lambda t: line(t, 0.7, 1e-3, 40e-9)}, stop=150e-9)
            code, _ = run(path, ["v(xdut.vbn)"])
        self.assertEqual(code, 1)


if __name__ == "__main__":
    unittest.main()
