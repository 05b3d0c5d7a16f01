"""Known-answer tests of the loop model's in-band error measurement."""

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
import mnc_error  # noqa: E402

FS = 40e6
PERIODS = 128
POINTS = 40
START = 1e-6
AMPLITUDE_CODES = 455.9
VOLTS_PER_CODE = 0.78e-3


def waveform(errors=(), gain=1.0):
    """A bin-17 tone of AMPLITUDE_CODES codes plus (bin, codes) error tones, and its time axis."""
    time = START + (np.arange(PERIODS * POINTS + 80) - 40) / (POINTS * FS)
    phase = 2 * np.pi * FS * (time - START) / PERIODS
    value = gain * AMPLITUDE_CODES * np.sin(17 * phase + 0.2)
    for bin_, codes in errors:
        value += codes * np.cos(bin_ * phase + 0.7)
    return np.column_stack([time, VOLTS_PER_CODE * value])


def run(*args):
    out = io.StringIO()
    with redirect_stdout(out):
        code = mnc_error.main([str(arg) for arg in args])
    figures = dict(line.split(" = ") for line in out.getvalue().splitlines() if " = " in line)
    return code, {name: float(value) for name, value in figures.items()}, out.getvalue()


class Error(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = folder.name
        np.savetxt(os.path.join(self.folder, "ideal.txt"), waveform())

    def record(self, name, data):
        path = os.path.join(self.folder, f"{name}.txt")
        np.savetxt(path, data)
        return ["--record", name, path, os.path.join(self.folder, "ideal.txt"), START]

    def measure(self, *records):
        args = [word for record in records for word in record]
        return run(*args, "--amplitude", AMPLITUDE_CODES)

    def test_one_error_tone(self):
        # a tone of b codes has b^2 / 2 of power
        code, figures, _ = self.measure(self.record("off", waveform([(40, 0.5)])))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["error_off_d2"], 0.125, delta=0.001)

    def test_twice_the_error_four_times_the_power(self):
        _, figures, _ = self.measure(self.record("off", waveform([(40, 1.0)])))
        self.assertAlmostEqual(figures["error_off_d2"], 0.5, delta=0.004)

    def test_drop_in_either_order(self):
        worse = self.record("off", waveform([(5, 0.4), (33, 0.3)]))
        better = self.record("on", waveform([(5, 0.04), (33, 0.03)]))
        _, figures, _ = self.measure(worse, better)
        self.assertAlmostEqual(figures["error_drop_db"], 20.0, delta=0.05)
        swapped_off = self.record("off", waveform([(5, 0.04), (33, 0.03)]))
        swapped_on = self.record("on", waveform([(5, 0.4), (33, 0.3)]))
        _, figures, _ = self.measure(swapped_off, swapped_on)
        self.assertAlmostEqual(figures["error_drop_db"], -20.0, delta=0.05)

    def test_out_of_band_and_gain_left_out(self):
        data = waveform([(60, 2.0), (50, 0.1)], gain=1.01)
        _, figures, _ = self.measure(self.record("off", data))
        self.assertAlmostEqual(figures["error_off_d2"], 0.005, delta=0.0002)

    def test_missing_file(self):
        record = ["--record", "off", os.path.join(self.folder, "none.txt"), os.path.join(self.folder, "ideal.txt"), START]
        code, figures, text = self.measure(record)
        self.assertEqual((code, figures), (1, {}))
        self.assertIn("Error:", text)

    def test_garbled_start(self):
        record = self.record("off", waveform([(40, 0.5)]))
        record[-1] = "soon"
        code, figures, _ = self.measure(record)
        self.assertEqual((code, figures), (1, {}))

    def test_short_record(self):
        data = waveform([(40, 0.5)])[: PERIODS * POINTS // 2]
        code, figures, _ = self.measure(self.record("off", data))
        self.assertEqual((code, figures), (1, {}))

    def test_no_error_with_mnc_on_fails(self):
        code, figures, _ = self.measure(self.record("off", waveform([(40, 0.5)])), self.record("on", waveform()))
        self.assertEqual(code, 1)
        self.assertNotIn("error_drop_db", figures)


if __name__ == "__main__":
    unittest.main()
