"""Known-answer tests of the ring frequency measurement."""

import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import ring_freq  # noqa: E402

STEP = 50e-12
STOP = 300e-9


def ring(mhz, swing=0.7, stall_after=None, step=STEP):
    """Differential stage-0 voltage of a ring running at mhz, optionally stopping at a time."""
    time = np.arange(0, STOP, step)
    phase = 2 * np.pi * mhz * 1e6 * time + 0.4
    value = swing * np.sin(phase)
    if stall_after is not None:
        value[time > stall_after] = 0.01
    return time, value


def record(folder, name, ring_a, ring_b):
    time, a = ring_a
    _, b = ring_b
    path = os.path.join(folder, name)
    np.savetxt(path, np.column_stack([time, a, time, b]))
    return path


def run(*args):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        code = ring_freq.main([str(arg) for arg in args])
    figures = dict(line.split(" = ") for line in out.getvalue().splitlines() if " = " in line)
    return code, {name: float(value) for name, value in figures.items()}, err.getvalue()


class Frequency(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def path(self, name, mhz_a, mhz_b, **options):
        return record(self.folder.name, name, ring(mhz_a, **options), ring(mhz_b, **options))

    def test_known_frequencies(self):
        code, figures, _ = run("--start", 80e-9, self.path("x0.txt", 47.0, 151.0))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["ring_a_x0_mhz"], 47.0, delta=0.1)
        self.assertAlmostEqual(figures["ring_b_x0_mhz"], 151.0, delta=0.3)
        self.assertAlmostEqual(figures["ring_fmin_mhz"], 47.0, delta=0.1)
        self.assertAlmostEqual(figures["ring_fmax_mhz"], 151.0, delta=0.3)

    def test_inverted_difference_same_frequency(self):
        time, value = ring(63.0)
        path = record(self.folder.name, "x1.txt", (time, -value), (time, value))
        _, figures, _ = run("--start", 80e-9, path)
        self.assertAlmostEqual(figures["ring_a_x1_mhz"], 63.0, delta=0.1)
        self.assertAlmostEqual(figures["ring_b_x1_mhz"], 63.0, delta=0.1)

    def test_worst_in_either_ring_and_file_order(self):
        low_first = self.path("x0.txt", 45.0, 140.0)
        high_first = self.path("x1.txt", 150.0, 42.0)
        for order in ((low_first, high_first), (high_first, low_first)):
            _, figures, _ = run("--start", 80e-9, *order)
            self.assertAlmostEqual(figures["ring_fmin_mhz"], 42.0, delta=0.1)
            self.assertAlmostEqual(figures["ring_fmax_mhz"], 150.0, delta=0.3)

    def test_stalled_ring_fails(self):
        time, running = ring(120.0)
        _, stalled = ring(90.0, stall_after=250e-9)
        path = record(self.folder.name, "x0.txt", (time, running), (time, stalled))
        code, figures, message = run("--start", 80e-9, path)
        self.assertEqual(code, 1)
        self.assertNotIn("ring_fmin_mhz", figures)
        self.assertIn("ring B", message)
        self.assertIn("stalled", message)

    def test_midpoint_noise_is_not_an_edge(self):
        code, figures, _ = run("--start", 80e-9, self.path("x0.txt", 80.0, 80.0, swing=0.05))
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})

    def test_changing_period_fails(self):
        time = np.arange(0, STOP, STEP)
        chirp = 0.7 * np.sin(2 * np.pi * (60e6 * time + 0.5 * 2e14 * time**2))
        path = record(self.folder.name, "x0.txt", (time, chirp), ring(70.0))
        code, _, message = run("--start", 80e-9, path)
        self.assertEqual(code, 1)
        self.assertIn("not settled", message)

    def test_missing_file_fails(self):
        code, figures, _ = run("--start", 80e-9, os.path.join(self.folder.name, "none.txt"))
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})

    def test_garbled_line_fails(self):
        path = self.path("x0.txt", 60.0, 60.0)
        lines = Path(path).read_text().splitlines()
        lines[1000] = lines[1000].replace("e", "x", 1)
        Path(path).write_text("\n".join(lines) + "\n")
        code, figures, message = run("--start", 80e-9, path)
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})
        self.assertIn(":1001:", message)

    def test_missing_column_fails(self):
        path = os.path.join(self.folder.name, "x0.txt")
        time, value = ring(60.0)
        np.savetxt(path, np.column_stack([time, value]))
        code, _, message = run("--start", 80e-9, path)
        self.assertEqual(code, 1)
        self.assertIn("4 columns", message)


if __name__ == "__main__":
    unittest.main()
