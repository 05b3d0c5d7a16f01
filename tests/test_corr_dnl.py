"""Known-answer tests of the correction DAC's clocked DNL measurement."""

import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import corr_dnl  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 25e-9
FIRST_EDGE = 2.8e-9
LSB = 0.25e-6
LOAD = 800.0


def record(weights=(1, 2, 4, 8, 16, 32), offset=0.0, first=1, hold=2, step=50e-12, sign=1.0):
    """Outputs that hold corr_dnl.SEQUENCE's codes, each for hold periods after code 0's first.

    The data phase (PH0 low, 20 ns) carries the code's level and the reset phase none, and a
    1 ns spike at each edge of the data phase adds area that the exact mean must keep.
    """
    codes = [0] * (first + 1)
    for code in corr_dnl.SEQUENCE[1:]:
        codes += [code] * hold
    codes += [codes[-1]]
    time = np.arange(0, FIRST_EDGE + PERIOD * len(codes), step) + step / 3
    since = time - FIRST_EDGE
    index = np.clip(np.floor(since / PERIOD).astype(int), 0, len(codes) - 1)
    phase = since - index * PERIOD
    ph0 = np.where((phase >= 0) & (phase < 5e-9) & (since >= 0), 1.8, 0.0)
    level = np.array([sum(w for bit, w in enumerate(weights) if code >> bit & 1) for code in codes])[index]
    data = (phase >= 5e-9) * (level * LSB * 1.25 + offset)
    spike = ((phase >= 5e-9) & (phase < 6e-9)) * 0.4e-6
    imn = 8e-6 + sign * (data + spike) / 2
    imp = 8e-6 - sign * (data + spike) / 2
    return time, 1.8 - LOAD * imp, 1.8 - LOAD * imn, ph0, imp, imn


def write(folder, columns, names=("time", "v(outp)", "v(outn)", "v(ph0)", "i(vmp)", "i(vmn)")):
    path = os.path.join(folder, "corr.txt")
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, np.column_stack(columns))
    return path


def run_file(path, *extra):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        code = corr_dnl.main(["--waveform", str(path), *extra])
    figures = dict(line.split(" = ") for line in out.getvalue().splitlines() if " = " in line)
    return code, {name: float(value) for name, value in figures.items()}, err.getvalue()


def run(columns, *extra):
    with tempfile.TemporaryDirectory() as folder:
        return run_file(write(folder, columns), *extra)


class KnownAnswers(unittest.TestCase):
    def test_ideal_dac(self):
        code, figures, _ = run(record())
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["dnl_lsb"], 0.0, delta=2e-3)
        self.assertAlmostEqual(figures["superposition_lsb"], 0.0, delta=2e-3)
        # 20 of 25 ns carry the level, plus the spike's 0.3 mV over 1 ns
        self.assertAlmostEqual(figures["lsb_ua"], LSB * 1e6, delta=1e-4)

    def test_heavy_msb(self):
        # bit 5 at 32.6 units: the 31 to 32 step is 1.6 of an end-point LSB of 63.6 / 63
        code, figures, _ = run(record(weights=(1, 2, 4, 8, 16, 32.6)))
        self.assertEqual(code, 0)
        lsb = 63.6 / 63
        self.assertAlmostEqual(figures["step_31_32_lsb"], 1.6 / lsb - 1, delta=2e-3)
        self.assertAlmostEqual(figures["step_31_32_weights_lsb"], 1.6 / lsb - 1, delta=2e-3)
        self.assertAlmostEqual(figures["dnl_lsb"], 1.6 / lsb - 1, delta=2e-3)
        self.assertAlmostEqual(figures["lsb_ua"], LSB * 1e6 * lsb, delta=1e-4)

    def test_light_msb_is_negative(self):
        code, figures, _ = run(record(weights=(1, 2, 4, 8, 16, 31.5)))
        self.assertEqual(code, 0)
        self.assertLess(figures["step_31_32_lsb"], -0.4)
        self.assertAlmostEqual(figures["dnl_lsb"], -figures["step_31_32_lsb"], delta=1e-6)

    def test_worst_step_in_either_place(self):
        # one error at bit 5, the other at bit 4, larger each way round
        _, at5, _ = run(record(weights=(1, 2, 4, 8, 16, 32.3)))
        _, at4, _ = run(record(weights=(1, 2, 4, 8, 15.6, 31.6)))
        self.assertAlmostEqual(at5["dnl_lsb"], abs(at5["step_bit5_lsb"]), delta=1e-6)
        self.assertAlmostEqual(at4["dnl_lsb"], abs(at4["step_bit4_lsb"]), delta=1e-6)
        self.assertGreater(abs(at5["step_bit5_lsb"]), 10 * abs(at5["step_bit4_lsb"]))
        self.assertGreater(abs(at4["step_bit4_lsb"]), 10 * abs(at4["step_bit5_lsb"]))

    def test_sign_of_the_outputs_does_not_matter(self):
        weights = (1, 2, 4, 8, 16, 32.6)
        _, plain, _ = run(record(weights=weights))
        _, swapped, _ = run(record(weights=weights, sign=-1.0))
        self.assertAlmostEqual(plain["dnl_lsb"], swapped["dnl_lsb"], delta=1e-6)
        self.assertAlmostEqual(plain["lsb_ua"], -swapped["lsb_ua"], delta=1e-6)

    def test_voltage_across_the_loads(self):
        # the loads turn the sunk current into a drop, so OUTN less OUTP falls with the code
        code, figures, _ = run(record(weights=(1, 2, 4, 8, 16, 32.6)), "--signal", "voltage")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["lsb_mv"], -LOAD * LSB * 1e3 * 63.6 / 63, delta=1e-5)
        self.assertAlmostEqual(figures["step_31_32_lsb"], 1.6 / (63.6 / 63) - 1, delta=2e-3)

    def test_offset_does_not_move_the_steps(self):
        _, figures, _ = run(record(weights=(1, 2, 4, 8, 16, 32.6), offset=3e-6))
        self.assertAlmostEqual(figures["step_31_32_lsb"], 1.6 / (63.6 / 63) - 1, delta=2e-3)

    def test_wrong_first_period_reads_other_codes(self):
        code, figures, _ = run(record(), "--first", "2")
        self.assertTrue(code != 0 or figures["dnl_lsb"] > 0.5)


class BadInput(unittest.TestCase):
    def test_missing_file(self):
        code, _, err = run_file("/nonexistent/corr.txt")
        self.assertEqual(code, 1)
        self.assertIn("corr_dnl:", err)

    def test_garbled_file(self):
        code, _, err = run_file(CASES / "garbled_waveform.txt")
        self.assertEqual(code, 1)

    def test_no_ph0(self):
        time, outp, outn, _, imp, imn = record()
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, (time, outp, outn, imp, imn), ("time", "v(outp)", "v(outn)", "i(vmp)", "i(vmn)"))
            code, _, err = run_file(path)
        self.assertEqual(code, 1)
        self.assertIn("no v(ph0)", err)

    def test_stopped_clock(self):
        time, outp, outn, ph0, imp, imn = record()
        code, _, err = run((time, outp, outn, np.zeros_like(ph0), imp, imn))
        self.assertEqual(code, 1)
        self.assertIn("clock is not running", err)

    def test_short_record(self):
        columns = record()
        keep = columns[0] < 300e-9
        code, _, err = run(tuple(column[keep] for column in columns))
        self.assertEqual(code, 1)
        self.assertIn("whole periods", err)

    def test_dac_that_does_not_switch(self):
        code, _, err = run(record(weights=(0, 0, 0, 0, 0, 0)))
        self.assertEqual(code, 1)
        self.assertIn("does not switch", err)


if __name__ == "__main__":
    unittest.main()
