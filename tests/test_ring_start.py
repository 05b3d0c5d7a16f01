"""Known-answer tests of the ADC start-up measurement."""

import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import ring_start  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
STEP = 50e-12
STOP = 610e-9
RELEASE = 10.4e-9


def ring(time, on, switch, slow_hz, final_hz, chirp=0.0):
    """Stage-0 sides of a ring that starts at on, runs at slow_hz and from switch at final_hz.

    The difference starts at its low peak, so it is armed at once, and rises through zero a
    quarter period later. With chirp the final frequency keeps rising by that fraction a
    microsecond.
    """
    rate = np.where(time < switch, slow_hz, final_hz * (1 + chirp * (time - switch) / 1e-6))
    rate = np.where(time < on, 0.0, rate)
    phase = np.concatenate([[0.0], np.cumsum((rate[1:] + rate[:-1]) / 2 * np.diff(time))]) * 2 * np.pi
    difference = np.where(time < on, 0.004 * np.sin(2 * np.pi * time / 0.3e-9), -0.6 * np.cos(phase))
    return 0.4 + difference / 2, 0.4 - difference / 2


def table(ring_a, ring_b):
    time = np.arange(0, STOP, STEP)
    pa, na = ring(time, **ring_a)
    pb, nb = ring(time, **ring_b)
    return time, np.column_stack([time, pa, na, pb, nb])


def run_file(path):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        code = ring_start.main(["--waveform", str(path), "--release", str(RELEASE)])
    figures = dict(line.split(" = ") for line in out.getvalue().splitlines() if " = " in line)
    return code, {name: float(value) for name, value in figures.items()}


# Ring A's first edge is at 25 ns and its slow edges 20 ns apart, so its tenth slow period ends
# exactly at the switch to 100 MHz, 225 ns. Ring B switches to 120 MHz after six, at 145 ns.
SLOW_A = dict(on=20e-9, switch=225e-9, slow_hz=50e6, final_hz=100e6)
EARLY_B = dict(on=20e-9, switch=145e-9, slow_hz=50e6, final_hz=120e6)


class Start(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def run_table(self, ring_a, ring_b, header="time v(pa0) v(na0) v(pb0) v(nb0)"):
        _, data = table(ring_a, ring_b)
        path = os.path.join(self.folder.name, "rings.txt")
        np.savetxt(path, data, header=header, comments="")
        return run_file(path)

    def test_known_start_and_frequencies(self):
        code, figures = self.run_table(SLOW_A, EARLY_B)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["start_us"], 0.2146, delta=0.0002)
        self.assertAlmostEqual(figures["f_final_a_mhz"], 100.0, delta=0.05)
        self.assertAlmostEqual(figures["f_final_b_mhz"], 120.0, delta=0.05)

    def test_later_ring_sets_the_start_in_either_order(self):
        code, figures = self.run_table(EARLY_B, SLOW_A)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["start_us"], 0.2146, delta=0.0002)
        self.assertAlmostEqual(figures["f_final_a_mhz"], 120.0, delta=0.05)

    def test_ring_at_its_final_frequency_starts_at_its_second_edge(self):
        at_once = dict(on=20e-9, switch=0.0, slow_hz=100e6, final_hz=100e6)
        code, figures = self.run_table(at_once, at_once)
        self.assertEqual(code, 0)
        # edges at 22.5 and 32.5 ns
        self.assertAlmostEqual(figures["start_us"], (32.5e-9 - RELEASE) * 1e6, delta=0.0002)

    def test_noise_in_power_down_is_no_edge(self):
        time, data = table(SLOW_A, EARLY_B)
        edges = ring_start.rising_edges(time, data[:, 1] - data[:, 2], RELEASE)
        self.assertAlmostEqual(edges[0], 25e-9, delta=0.05e-9)

    def test_stalled_ring_fails(self):
        stalled = dict(SLOW_A, on=500e-9)
        code, figures = self.run_table(SLOW_A, stalled)
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})

    def test_drifting_rings_fail(self):
        code, _ = self.run_table(dict(SLOW_A, chirp=0.3), EARLY_B)
        self.assertEqual(code, 1)

    def test_missing_column_fails(self):
        code, _ = self.run_table(SLOW_A, EARLY_B, header="time v(pa0) v(na0) v(pb0) v(xb0)")
        self.assertEqual(code, 1)

    def test_garbled_file_fails(self):
        code, figures = run_file(CASES / "garbled_waveform.txt")
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})

    def test_missing_file_fails(self):
        code, _ = run_file(CASES / "no_such_file.txt")
        self.assertEqual(code, 1)


if __name__ == "__main__":
    unittest.main()
