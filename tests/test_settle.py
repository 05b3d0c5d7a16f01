"""Known-answer tests of the wake-up measurement."""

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
import settle  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 25e-9
RELEASE = 10.4e-9
LOAD = 500.0
UNIT = 0.2444e-6


def wake(code=1086, tau=100e-9, stop=1.21e-6, vdda=1.8, delay=20e-9, step=50e-12):
    """Loaded outputs of an RZ array at code whose current rises as 1 - exp(-t / tau) after release.

    Each period holds one 5 ns reset phase, in which the two sources of a sub-DAC split between
    the sides, so the per-period difference is 0.8 of the data-phase difference.
    """
    time = np.arange(0, stop, step)
    rise = np.where(time > RELEASE + delay, 1 - np.exp(-(time - RELEASE - delay) / tau), 0.0)
    total = 4 * settle.UNITS * UNIT * rise
    share = np.where(((time - RELEASE) % PERIOD) < 5e-9, 0.5, code / settle.UNITS)
    outn = vdda - LOAD * total * share
    outp = vdda - LOAD * total * (1 - share)
    return np.column_stack([time, outp, time, outn, time, np.full_like(time, vdda)])


def run(data):
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "wake.txt")
        np.savetxt(path, data)
        return run_file(path)


def run_file(path):
    out = io.StringIO()
    with redirect_stdout(out):
        code = settle.main(["--waveform", str(path), "--release", str(RELEASE), "--code", "1086"])
    figures = dict(line.split(" = ") for line in out.getvalue().splitlines() if " = " in line)
    return code, {name: float(value) for name, value in figures.items()}


class Wake(unittest.TestCase):
    def test_known_time_constant(self):
        code, figures = run(wake(tau=100e-9))
        self.assertEqual(code, 0)
        final = 0.8 * LOAD * 4 * UNIT * (2 * 1086 - 1150)
        self.assertAlmostEqual(figures["final_vout_v"], final, delta=1e-4)
        self.assertAlmostEqual(figures["final_code"], 1086, delta=0.2)
        # 20 ns of delay plus 100 ns times ln(final / LSB), rounded up to a whole period
        self.assertAlmostEqual(figures["settle_us"], 0.650, delta=0.026)

    def test_twice_the_time_constant(self):
        _, fast = run(wake(tau=60e-9))
        _, slow = run(wake(tau=120e-9))
        self.assertAlmostEqual(slow["settle_us"] - 0.020, 2 * (fast["settle_us"] - 0.020), delta=0.05)

    def test_swapped_outputs_fail(self):
        data = wake()
        data[:, [1, 3]] = data[:, [3, 1]]
        code, figures = run(data)
        self.assertEqual(code, 1)
        self.assertNotIn("settle_us", figures)

    def test_output_stuck_at_one_side_fails(self):
        data = wake(code=1150)
        code, _ = run(data)
        self.assertEqual(code, 1)

    def test_dead_output_fails(self):
        data = wake()
        data[:, 1] = data[:, 5]
        data[:, 3] = data[:, 5]
        code, figures = run(data)
        self.assertEqual(code, 1)
        self.assertNotIn("settle_us", figures)

    def test_flat_output_at_the_right_level_settles_at_once(self):
        code, figures = run(wake(tau=1e-12, delay=-20e-9))
        self.assertEqual(code, 0)
        self.assertEqual(figures["settle_us"], 0.0)

    def test_late_step_is_found(self):
        data = wake(tau=50e-9)
        late = (data[:, 0] > 0.5e-6) & (data[:, 0] < 0.525e-6)
        data[late, 1] += 0.01
        code, figures = run(data)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["settle_us"], 0.525, delta=1e-4)

    def test_not_settled_within_the_run_fails(self):
        code, _ = run(wake(tau=400e-9))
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
