"""Tests of the mnc bench's reading of the loop model's summary."""

import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import mnc_bench  # noqa: E402
from wavefile import MeasureError  # noqa: E402

SUMMARY = """param Q 7
param CAL_SHIFT 18
record off 2.5025e-06 4096
rstat foreground 100 4.0e+02 2.0e+02 4.0e+02
sk on {fractions}
xclip on 3 4288
done on 208483
end 208485
""".format(fractions=" ".join(["0.5"] * 27))


class Summary(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.path = os.path.join(folder.name, "model.txt")

    def read(self, text):
        Path(self.path).write_text(text)
        return mnc_bench.read_summary(self.path)

    def test_known_summary(self):
        summary = self.read(SUMMARY)
        self.assertEqual(summary["param"]["Q"], 7)
        self.assertEqual(summary["record"]["off"], 2.5025e-06)
        # r is 400 counts on average with a variance of 200, and the correlators take its mean square
        self.assertEqual(summary["rstat"]["foreground"]["square"], 160200.0)
        self.assertEqual(len(summary["sk"]["on"]), 27)
        self.assertEqual(summary["xclip"]["on"], (3, 4288))

    def test_unfinished_run(self):
        with self.assertRaises(MeasureError):
            self.read(SUMMARY.replace("end 208485\n", ""))

    def test_garbled_lines(self):
        for bad in ("rstat foreground 100 many\n", "sk on 0.5 0.5\n", "param Q seven\n", "gibberish\n"):
            with self.assertRaises(MeasureError):
                self.read(bad + SUMMARY)

    def test_missing_file(self):
        with self.assertRaises(MeasureError):
            mnc_bench.read_summary(self.path)

    def test_missing_model(self):
        with self.assertRaises(MeasureError):
            mnc_bench.run_model(Path(self.path).with_name("no_model"), Path(self.path).parent, [], [])


if __name__ == "__main__":
    unittest.main()
