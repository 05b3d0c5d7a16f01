import os
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import launch_margin
import launch_pattern

STEP = 0.05e-9
FIRST_FALL = 50e-9
VDD = 1.8


def synthetic(launches, capture_ns, stuck=False):
    """A table in which latch A takes the bit value capture_ns after each CLK40 fall."""
    count = len(launches) + 3
    time = np.arange(0, FIRST_FALL + count * 25e-9, STEP)
    falls = FIRST_FALL + 25e-9 * np.arange(count)
    clock = np.zeros_like(time)
    for fall in falls:
        clock[(time >= fall - 10e-9) & (time < fall)] = VDD
    table = {"time": time, "v(clk40)": clock}
    for index, element in enumerate(launch_margin.ELEMENTS):
        edges = [0.0]
        values = [0]
        for k, (delay, bits, _) in enumerate(launches):
            edges.append(falls[k] + delay * 1e-9)
            values.append(bits[index])
        edges = np.array(edges)
        level = np.array(values)[np.searchsorted(edges, time, side="right") - 1]
        table[f"v(c{element})"] = level * VDD
        state = np.zeros_like(time)
        for fall in falls:
            seen = np.array(values)[np.searchsorted(edges, fall + capture_ns * 1e-9, side="right") - 1]
            window = (time >= fall + capture_ns * 1e-9) & (time < fall + capture_ns * 1e-9 + 25e-9)
            state[window] = 0 if stuck else seen
        for latch in ("a", "b"):
            table[f"v(xarray.g{latch}1p{element})"] = (1 - state) * 1.3
            table[f"v(xarray.g{latch}2n{element})"] = state * 1.3
    return table


class LaunchMarginTest(unittest.TestCase):
    def setUp(self):
        self.launches = launch_pattern.schedule()

    def test_known_window(self):
        # captured 10.8 ns before the next fall: late launches fail from 14.2 ns, early ones below -10.8 ns
        hold, setup, nominal, _ = launch_margin.margins(synthetic(self.launches, -10.8), self.launches)
        self.assertAlmostEqual(hold, 11.0, places=2)
        self.assertAlmostEqual(setup, 14.5, places=2)
        self.assertEqual(nominal, 0)

    def test_window_moves_with_capture(self):
        hold, setup, _, _ = launch_margin.margins(synthetic(self.launches, -9.3), self.launches)
        self.assertAlmostEqual(hold, 9.5, places=2)
        self.assertAlmostEqual(setup, 16.0, places=2)

    def test_sweep_order_does_not_matter(self):
        hold_points = [launch for launch in self.launches if launch[2] == "hold"]
        flipped = []
        taken = iter(reversed(hold_points))
        for launch in self.launches:
            flipped.append(next(taken) if launch[2] == "hold" else launch)
        # the reversed sweep keeps each point's own bits, so re-derive the toggles
        rebuilt = []
        for k, launch in enumerate(flipped):
            if launch[2] == "hold":
                before = rebuilt[-1][1]
                rebuilt.append((launch[0], [1 - bit for bit in before], "hold"))
            else:
                rebuilt.append(launch)
        hold, setup, _, _ = launch_margin.margins(synthetic(rebuilt, -10.8), rebuilt)
        self.assertAlmostEqual(hold, 11.0, places=2)
        self.assertAlmostEqual(setup, 14.5, places=2)

    def test_stuck_latch_counts_as_errors(self):
        hold, setup, nominal, _ = launch_margin.margins(synthetic(self.launches, -10.8, stuck=True), self.launches)
        self.assertGreater(nominal, 10)

    def test_no_failure_means_no_margin(self):
        quiet = [(0.0, bits, kind if kind != "hold" else "before") for delay, bits, kind in self.launches]
        with self.assertRaises(launch_margin.MeasureError):
            launch_margin.margins(synthetic(quiet, -10.8), quiet)

    def test_missing_column_fails(self):
        table = synthetic(self.launches, -10.8)
        del table["v(xarray.gb2n8)"]
        with self.assertRaises(launch_margin.MeasureError):
            launch_margin.margins(table, self.launches)

    def test_garbled_files_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            wave = os.path.join(folder, "launch.txt")
            with open(wave, "w") as stream:
                stream.write("time v(clk40)\n0 0\n1e-9 nan\n")
            with self.assertRaises(launch_margin.MeasureError):
                launch_margin.read_table(wave)
            pattern = os.path.join(folder, "bits.inc")
            with open(pattern, "w") as stream:
                stream.write("* launch 0 0.00 1 0 1 warm\n")
            with self.assertRaises(launch_margin.MeasureError):
                launch_margin.read_pattern(pattern)
            self.assertEqual(launch_margin.main(["--waveform", os.path.join(folder, "none.txt"),
                                                 "--pattern", pattern]), 1)


if __name__ == "__main__":
    unittest.main()
