"""Known-answer tests of the tone measurement."""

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
import spectrum  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
FS = 40e6


def tone(spurs=(), periods=128, points=40, start=1e-6, amplitude=0.45):
    """A transient record of a bin-17 tone plus (bin, dBc) spurs, as ngspice would write it."""
    time = start + np.arange(periods * points + 200) / (points * FS) - 100 / (points * FS)
    phase = 2 * np.pi * FS * (time - start) / periods
    value = amplitude * np.sin(17 * phase + 0.3)
    for bin_, dbc in spurs:
        value += amplitude * 10 ** (dbc / 20) * np.cos(bin_ * phase)
    return np.column_stack([time, value + 1.0])


def run(*args):
    out = io.StringIO()
    with redirect_stdout(out):
        code = spectrum.main([str(arg) for arg in args])
    figures = dict(line.split(" = ") for line in out.getvalue().splitlines() if " = " in line)
    return code, {name: float(value) for name, value in figures.items()}, out.getvalue()


class Waveform(unittest.TestCase):
    def measure(self, data, **options):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "vout.txt")
            np.savetxt(path, data)
            return run("--waveform", path, "--start", options.get("start", 1e-6))

    def test_known_spur(self):
        code, figures, _ = self.measure(tone([(51, -60)]))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["sndr_db"], 60.0, delta=0.05)
        self.assertAlmostEqual(figures["sfdr_db"], 60.0, delta=0.05)

    def test_twice_the_spur_costs_six_db(self):
        _, figures, _ = self.measure(tone([(51, -60 + 20 * math.log10(2))]))
        self.assertAlmostEqual(figures["sfdr_db"], 60 - 6.02, delta=0.05)

    def test_inverted_output_same_figures(self):
        data = tone([(30, -55)])
        data[:, 1] = 2.0 - data[:, 1]
        _, figures, _ = self.measure(data)
        self.assertAlmostEqual(figures["sfdr_db"], 55.0, delta=0.05)
        self.assertGreater(figures["sndr_db"], 0)

    def test_worst_spur_in_either_order(self):
        for spurs in ([(5, -50), (40, -62)], [(5, -62), (40, -50)]):
            _, figures, _ = self.measure(tone(spurs))
            self.assertAlmostEqual(figures["sfdr_db"], 50.0, delta=0.05)
            expected = -10 * math.log10(10 ** -5 + 10 ** -6.2)
            self.assertAlmostEqual(figures["sndr_db"], expected, delta=0.05)

    def test_out_of_band_spur_ignored(self):
        _, figures, _ = self.measure(tone([(60, -30), (47, -70)]))
        self.assertAlmostEqual(figures["sfdr_db"], 70.0, delta=0.1)

    def test_record_too_short(self):
        code, _, text = self.measure(tone(periods=100))
        self.assertEqual(code, 1)
        self.assertIn("Error:", text)


class Inputs(unittest.TestCase):
    def test_missing_file(self):
        code, figures, text = run("--waveform", CASES / "no_such_file.txt", "--start", 0)
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})
        self.assertIn("Error:", text)

    def test_garbled_line(self):
        code, figures, _ = run("--waveform", CASES / "garbled_waveform.txt", "--start", 0)
        self.assertEqual((code, figures), (1, {}))

    def test_short_record(self):
        code, figures, _ = run("--waveform", CASES / "short_waveform.txt", "--start", 0)
        self.assertEqual((code, figures), (1, {}))


class Codes(unittest.TestCase):
    def test_code_sequence(self):
        n = np.arange(300)
        codes = np.round(200 * np.sin(2 * np.pi * 17 * n / 128))
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "r.txt")
            np.savetxt(path, codes, fmt="%d")
            code, figures, _ = run("--codes", path)
        self.assertEqual(code, 0)
        # A 200-step sine quantised to whole codes, in 53 of 64 bins
        expected = 10 * math.log10(200 ** 2 / 2 / (1 / 12) * 64 / 53)
        self.assertAlmostEqual(figures["adc_sndr_db"], expected, delta=1.5)


if __name__ == "__main__":
    unittest.main()
