import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import rz_error
import rz_pattern

STEP = 20e-12
LSB = 0.78e-3
VDD = 1.8


def synthetic(folder, ph0_offset=0.0, ph1_toggle=0.0, swap=False, stop_short=False):
    """Files of an ideal array output, with a constant PH0 error and an alternating PH1 error in LSB."""
    pattern = Path(folder) / "bits.inc"
    rz_pattern.write(pattern)
    launches = rz_error.read_pattern(pattern)
    per_phase = round(5e-9 / STEP)
    starts = [round((time + 4.2e-9) / STEP) for time, _, _ in launches]
    count = starts[-1] + (per_phase * 2 if stop_short else per_phase * 6)
    time = np.arange(count) * STEP
    phase = np.zeros(count)
    level = np.zeros(count)
    error = np.zeros(count)
    for k, start in enumerate(starts):
        code = launches[k][1]
        previous = launches[k - 1][1] if k else code
        first, second, third = start, start + per_phase, start + 2 * per_phase
        level[first:second] = (2 * previous - 1023) / 2
        level[second:third] = (2 * code - 1023) / 2
        level[third:start + 5 * per_phase] = 2 * code - 1023
        error[first:second] = ph0_offset
        error[second:third] = ph1_toggle * (1 if k % 2 else -1)
        # PH0 crosses half its swing exactly at the period start
        phase[first] = VDD / 2
        phase[first + 1:second] = VDD
    differential = level * LSB / 2 + error * LSB + 1e-3
    sign = -1 if swap else 1
    outp = 1.5 + sign * differential / 2
    outn = 1.5 - sign * differential / 2
    waveform = Path(folder) / "rz.txt"
    with open(waveform, "w") as stream:
        stream.write(" time v(outp) v(outn) v(ph0)\n")
        for row in zip(time, outp, outn, phase):
            stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return waveform, pattern


class RzErrorTest(unittest.TestCase):
    def run_files(self, waveform, pattern):
        return rz_error.measure(rz_error.read_waveform(waveform), rz_error.read_pattern(pattern))[0]

    def test_ideal_output(self):
        with tempfile.TemporaryDirectory() as folder:
            figures = self.run_files(*synthetic(folder))
        self.assertAlmostEqual(figures["lsb_mv"], 0.78, delta=0.005)
        self.assertLess(figures["flat_rms_lsb"], 0.02)
        self.assertLess(figures["period_nl_lsb"], 0.02)

    def test_constant_error_in_ph0(self):
        with tempfile.TemporaryDirectory() as folder:
            figures = self.run_files(*synthetic(folder, ph0_offset=2.0))
        self.assertAlmostEqual(figures["ph0_mean_lsb"], 2.0, delta=0.05)
        self.assertAlmostEqual(figures["period_mean_lsb"], 0.4, delta=0.02)
        self.assertLess(figures["ph0_nl_lsb"], 0.02)
        self.assertLess(figures["ph2_mean_lsb"], 0.02)

    def test_alternating_error_in_ph1(self):
        with tempfile.TemporaryDirectory() as folder:
            figures = self.run_files(*synthetic(folder, ph1_toggle=1.0))
        self.assertGreater(figures["ph1_nl_lsb"], 0.85)
        self.assertLess(figures["ph1_nl_lsb"], 1.02)
        self.assertGreater(figures["period_nl_lsb"], 0.17)
        self.assertLess(figures["period_nl_lsb"], 0.21)
        self.assertLess(figures["ph0_nl_lsb"], 0.02)

    def test_swapped_outputs_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(rz_error.MeasureError):
                self.run_files(*synthetic(folder, swap=True))

    def test_short_waveform_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(rz_error.MeasureError):
                self.run_files(*synthetic(folder, stop_short=True))

    def test_missing_and_garbled_inputs_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            waveform, pattern = synthetic(folder)
            self.assertEqual(rz_error.main(["--waveform", str(Path(folder) / "none.txt"), "--pattern", str(pattern)]), 1)
            lines = waveform.read_text().splitlines()
            lines[500] = lines[500].replace("e", "x", 1)
            waveform.write_text("\n".join(lines) + "\n")
            self.assertEqual(rz_error.main(["--waveform", str(waveform), "--pattern", str(pattern)]), 1)
            waveform, pattern = synthetic(folder)
            text = pattern.read_text().replace("* launch 20 ", "* launch 20 x", 1)
            pattern.write_text(text)
            self.assertEqual(rz_error.main(["--waveform", str(waveform), "--pattern", str(pattern)]), 1)
            waveform.write_text(" time v(outp) v(outn)\n0 1 1\n")
            with self.assertRaises(rz_error.MeasureError):
                rz_error.read_waveform(waveform)


class PatternTest(unittest.TestCase):
    def test_dem_off_bits_add_up(self):
        for code in (0, 1, 62, 63, 64, 511, 512, 1022, 1023):
            bits = rz_pattern.dem_off_bits(code)
            self.assertEqual(sum(w * b for w, b in zip(rz_pattern.WEIGHTS, bits)), code + 63)

    def test_known_codes(self):
        self.assertEqual(rz_pattern.dem_off_bits(0)[:12], [1, 0] * 6)
        self.assertEqual(sum(rz_pattern.dem_off_bits(0)[12:]), 0)
        self.assertEqual(sum(rz_pattern.dem_off_bits(1023)[12:]), 16)
        with self.assertRaises(ValueError):
            rz_pattern.dem_off_bits(1024)


if __name__ == "__main__":
    unittest.main()
