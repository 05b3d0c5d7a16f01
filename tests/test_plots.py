"""Known-answer tests of the datasheet plots' own parsing and spectrum."""

import io
import sys
import tempfile
import unittest
from contextlib import redirect_stderr
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plots  # noqa: E402

FS = 40e6
PLAN = """segment off 4192 1 0 0 0 sine 4096 0 0
segment fg01 1000 1 1 1 0 mid 0 0 1
segment fg02 3000 1 1 1 0 mid 0 0 1
segment on 4288 1 1 0 1 sine 4096 0 1
"""


def tone(spur_dbc, spur_bin=5, signal_bin=17, periods=128):
    """A coherent tone and one spur, sampled finely over exactly periods sample periods."""
    time = np.arange(0, periods / FS + 1e-12, 1 / (FS * 200))
    phase = 2 * np.pi * FS / periods * time
    value = 0.5 * np.sin(signal_bin * phase) + 0.5 * 10 ** (spur_dbc / 20) * np.sin(spur_bin * phase + 0.3)
    return time, value


def coefficients(path, scale):
    rows = [f"{k} {m} {scale * (k - m):.6f}" for k in range(2) for m in range(3)]
    Path(path).write_text("\n".join(reversed(rows)) + "\n")


def run(argv):
    err = io.StringIO()
    with redirect_stderr(err):
        code = plots.main(argv)
    return code, err.getvalue()


class Spectrum(unittest.TestCase):
    def test_tone_and_spur(self):
        time, value = tone(-40)
        bins, power, sndr, sfdr = plots.tone_spectrum(time, value, 0.0)
        self.assertAlmostEqual(power[bins == 17][0], 0.0, places=6)
        self.assertAlmostEqual(power[bins == 5][0], -40.0, delta=0.05)
        self.assertAlmostEqual(sfdr, 40.0, delta=0.05)
        self.assertAlmostEqual(sndr, 40.0, delta=0.05)

    def test_spur_level_follows(self):
        time, value = tone(-60)
        _, power, _, sfdr = plots.tone_spectrum(time, value, 0.0)
        self.assertAlmostEqual(sfdr, 60.0, delta=0.05)

    def test_short_record_fails(self):
        time, value = tone(-40)
        with self.assertRaises(plots.MeasureError):
            plots.tone_spectrum(time, value, 1e-6)

    def test_draws_a_small_file(self):
        time, value = tone(-50)
        with tempfile.TemporaryDirectory() as folder:
            waveform = Path(folder) / "vout.txt"
            np.savetxt(waveform, np.column_stack([time, value]))
            out = Path(folder) / "img" / "spectrum.png"
            code, _ = run(["spectrum", "--waveform", str(waveform), "--start", "0", "--out", str(out)])
            self.assertEqual(code, 0)
            self.assertLess(out.stat().st_size, 100_000)

    def test_missing_waveform_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            code, err = run(["spectrum", "--waveform", str(Path(folder) / "none.txt"), "--out",
                             str(Path(folder) / "out.png")])
        self.assertEqual(code, 1)
        self.assertIn("plots:", err)


class Wake(unittest.TestCase):
    def test_garbled_waveform_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            waveform = Path(folder) / "wake.txt"
            waveform.write_text("0 1.8 0 1.8 0\n1e-9 1.8 1e-9 1.8 1e-9 1.8\n")
            code, err = run(["wake", "--waveform", str(waveform), "--out", str(Path(folder) / "wake.png")])
        self.assertEqual(code, 1)
        self.assertIn("plots:", err)


class Convergence(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)
        (self.root / "plan.txt").write_text(PLAN)

    def tearDown(self):
        self.folder.cleanup()

    def test_snapshots_count_samples(self):
        snapshots = plots.foreground_snapshots(self.root / "plan.txt")
        self.assertEqual([total for total, _ in snapshots], [5192, 8192])
        self.assertEqual([path.name for _, path in snapshots], ["fg01.coef.txt", "fg02.coef.txt"])

    def test_coefficients_sorted(self):
        coefficients(self.root / "fg01.coef.txt", 0.5)
        index, values = plots.read_coefficients(self.root / "fg01.coef.txt")
        self.assertEqual(index[:, 0].tolist(), [0, 0, 0, 1, 1, 1])
        self.assertEqual(index[:, 1].tolist(), [0, 1, 2, 0, 1, 2])
        self.assertEqual(values.tolist(), [0.0, -0.5, -1.0, 0.5, 0.0, -0.5])

    def test_draws_with_two_snapshots(self):
        coefficients(self.root / "fg01.coef.txt", 0.5)
        coefficients(self.root / "fg02.coef.txt", 0.25)
        out = self.root / "convergence.png"
        code, _ = run(["convergence", "--plan", str(self.root / "plan.txt"), "--out", str(out)])
        self.assertEqual(code, 0)
        self.assertTrue(out.is_file())

    def test_missing_snapshot_fails(self):
        coefficients(self.root / "fg01.coef.txt", 0.5)
        code, err = run(["convergence", "--plan", str(self.root / "plan.txt"), "--out", str(self.root / "c.png")])
        self.assertEqual(code, 1)
        self.assertIn("fg02.coef.txt", err)

    def test_one_foreground_segment_fails(self):
        (self.root / "plan.txt").write_text(PLAN.replace("segment fg02 3000 1 1 1 0", "segment fg02 3000 1 1 0 0"))
        with self.assertRaises(plots.PlotError):
            plots.foreground_snapshots(self.root / "plan.txt")

    def test_garbled_plan_fails(self):
        (self.root / "plan.txt").write_text(PLAN.replace("fg01 1000", "fg01 many"))
        with self.assertRaises(plots.PlotError):
            plots.foreground_snapshots(self.root / "plan.txt")

    def test_missing_plan_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.foreground_snapshots(self.root / "none.txt")

    def test_fractional_index_fails(self):
        (self.root / "fg01.coef.txt").write_text("0 0.5 0.1\n0 1 0.2\n")
        with self.assertRaises(plots.PlotError):
            plots.read_coefficients(self.root / "fg01.coef.txt")


if __name__ == "__main__":
    unittest.main()
