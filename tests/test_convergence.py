"""Known-answer tests of the period-mean comparison of the convergence bench."""

import os
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import convergence  # noqa: E402
from wavefile import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = convergence.PERIOD
LSB = convergence.LSB


def staircase(levels, start=0.0, points=50, jitter=False):
    """A waveform holding one level a period, on an uneven grid like a simulator's."""
    rng = np.random.default_rng(3)
    time, value = [], []
    for k, level in enumerate(levels):
        grid = np.sort(rng.uniform(0, PERIOD, points)) if jitter else np.linspace(0, PERIOD, points, endpoint=False)
        time += list(start + k * PERIOD + grid)
        value += [level] * points
    return np.array(time), np.array(value)


class Distance(unittest.TestCase):
    def test_equal_runs_agree(self):
        run = staircase(np.linspace(0, 0.1, 20))
        self.assertEqual(convergence.distance(run, run, 0.0, 19 * PERIOD), (0.0, 0.0))

    def test_one_lsb_offset(self):
        levels = np.linspace(0, 0.1, 20)
        reference = staircase(levels)
        candidate = (reference[0], reference[1] + LSB)
        worst, best = convergence.distance(candidate, reference, 0.0, 19 * PERIOD)
        self.assertAlmostEqual(worst, 1.0, places=6)
        self.assertAlmostEqual(best, 1.0, places=6)

    def test_exact_means_on_uneven_grid(self):
        # A ramp's mean over a window is its value at the window's centre, whatever the grid.
        time = np.sort(np.random.default_rng(1).uniform(0, 10 * PERIOD, 3000))
        time[0], time[-1] = 0.0, 10 * PERIOD
        means = convergence.period_means(time, 2.0 * time / PERIOD, 0.0, 8, 1)[0]
        self.assertTrue(np.allclose(means, 2.0 * (np.arange(8) + 0.5)))

    def test_error_in_one_period_seen_by_some_phases(self):
        levels = np.zeros(20)
        reference = staircase(levels)
        bumped = levels.copy()
        bumped[10] = 2 * LSB
        candidate = staircase(bumped)
        worst, best = convergence.distance(candidate, reference, 0.0, 19 * PERIOD, phases=10)
        # Aligned windows see 2 LSB in one of 18 periods, less the ramps between grid points;
        # shifted ones split it over two periods.
        self.assertAlmostEqual(worst, 2 / np.sqrt(18), delta=0.01)
        self.assertLess(best, worst)

    def test_worst_is_symmetric(self):
        a = staircase(np.linspace(0, 0.05, 20))
        b = staircase(np.linspace(0, 0.05, 20) + np.r_[np.zeros(10), 3 * LSB * np.ones(10)])
        self.assertEqual(convergence.distance(a, b, 0.0, 19 * PERIOD), convergence.distance(b, a, 0.0, 19 * PERIOD))

    def test_record_too_short(self):
        run = staircase(np.zeros(5))
        with self.assertRaises(MeasureError):
            convergence.distance(run, run, 0.0, 2 * PERIOD)

    def test_reference_ending_early(self):
        long, short = staircase(np.zeros(20)), staircase(np.zeros(8))
        with self.assertRaises(MeasureError):
            convergence.distance(long, short, 0.0, 19 * PERIOD)


class Inputs(unittest.TestCase):
    def test_missing_waveform(self):
        with self.assertRaises(MeasureError):
            convergence.read_waveform(CASES / "no_such_file.txt")

    def test_garbled_waveform(self):
        with self.assertRaises(MeasureError):
            convergence.read_waveform(CASES / "garbled_waveform.txt")

    def test_log_without_rusage(self):
        with self.assertRaises(MeasureError):
            convergence.log_figures("Total iterations = 12\n", "c1")

    def test_log_figures(self):
        text = "Transient analysis time = 812.5\n\nTransient timepoints = 20943\n"
        self.assertEqual(convergence.log_figures(text, "c1"), (812.5, 20943))

    def test_header_options_replaced(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "header.spice")
            Path(path).write_text(".lib x\n.option seed=7 klu xtrtol=20 chgtol=1e-13\n.temp 27\n")
            text = convergence.header_with(path, "klu reltol=1e-5")
        self.assertIn(".option seed=7 klu reltol=1e-5\n", text)
        self.assertNotIn("chgtol", text)

    def test_header_without_option_line(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "header.spice")
            Path(path).write_text(".temp 27\n")
            with self.assertRaises(MeasureError):
                convergence.header_with(path, "klu")


if __name__ == "__main__":
    unittest.main()
