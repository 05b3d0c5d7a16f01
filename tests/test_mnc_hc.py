"""Known-answer tests of h_c and the convergence ratio from a loop probe."""

import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import mnc_hc  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
RESPONSE = {6: -0.05, 7: 0.6, 8: 0.15, 9: 0.03, 16: 0.01}


def maximal_sequence(bits=11):
    """A +-1 maximal-length sequence from the LFSR x^11 + x^9 + 1."""
    state = 1
    values = []
    for _ in range((1 << bits) - 1):
        feedback = ((state >> 10) ^ (state >> 8)) & 1
        values.append(1 if state & 1 else -1)
        state = ((state << 1) | feedback) & ((1 << bits) - 1)
    return np.array(values)


def probe_log(folder, response=RESPONSE, sign=1, repeats=8):
    """A probe log in which r is exactly -h_c convolved with x (x of +-8 steps)."""
    x = 8 * np.tile(maximal_sequence(), repeats)
    r = np.zeros(len(x))
    for lag, value in response.items():
        r[lag:] -= sign * value * x[: len(x) - lag]
    path = os.path.join(folder, "probe.txt")
    np.savetxt(path, np.column_stack([np.arange(len(x)), x, r]), fmt=["%d", "%d", "%.9f"])
    return path


def run(*args):
    out = io.StringIO()
    with redirect_stdout(out):
        code = mnc_hc.main([str(arg) for arg in args])
    figures = {}
    for line in out.getvalue().splitlines():
        name, _, value = line.partition(" = ")
        if value and name != "hc":
            figures[name] = float(value)
    return code, figures, out.getvalue()


class Ratio(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = folder.name

    def test_known_response(self):
        code, figures, _ = run(probe_log(self.folder), "--q", 7, "--skip", 2047)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["hc_q"], 0.6, delta=0.002)
        self.assertAlmostEqual(figures["r_ratio"], (0.05 + 0.15 + 0.03) / 0.6, delta=0.015)
        self.assertEqual(figures["hc_peak_lag"], 7)
        self.assertLess(figures["hc_noise"], 0.002)

    def test_other_q_and_best_q(self):
        # With Q = 8 the taps reach lag 16, and h_c[7] counts against h_c[8].
        _, figures, _ = run(probe_log(self.folder), "--q", 8, "--skip", 2047)
        self.assertAlmostEqual(figures["r_ratio"], (0.05 + 0.6 + 0.03 + 0.01) / 0.15, delta=0.1)
        self.assertEqual(figures["best_q"], 7)

    def test_reversed_loop_sign(self):
        _, figures, _ = run(probe_log(self.folder, sign=-1), "--q", 7, "--skip", 2047)
        self.assertAlmostEqual(figures["hc_q"], -0.6, delta=0.002)
        self.assertLess(figures["r_ratio"], 0)

    def test_missing_file(self):
        code, figures, text = run(CASES / "no_such_probe.txt", "--q", 7)
        self.assertEqual((code, figures), (1, {}))
        self.assertIn("Error:", text)

    def test_garbled_line(self):
        path = probe_log(self.folder)
        lines = Path(path).read_text().splitlines()
        lines[100] = "100 8"
        Path(path).write_text("\n".join(lines) + "\n")
        code, figures, _ = run(path, "--q", 7)
        self.assertEqual((code, figures), (1, {}))

    def test_gap_in_periods(self):
        path = probe_log(self.folder)
        lines = Path(path).read_text().splitlines()
        del lines[500]
        Path(path).write_text("\n".join(lines) + "\n")
        code, figures, _ = run(path, "--q", 7)
        self.assertEqual((code, figures), (1, {}))

    def test_too_short(self):
        path = probe_log(self.folder, repeats=1)
        code, _, _ = run(path, "--q", 7, "--skip", 2000)
        self.assertEqual(code, 1)


if __name__ == "__main__":
    unittest.main()
