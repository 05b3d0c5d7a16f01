"""Tests of the block-parameter check and the loop model's flat parameter file."""

import copy
import io
import json
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_params  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "model_params.json"


class Params(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = folder.name
        self.raw = json.loads(CASE.read_text())

    def write(self, raw):
        path = os.path.join(self.folder, "params.json")
        Path(path).write_text(json.dumps(raw))
        return path

    def test_flat_order(self):
        lines = model_params.flat_lines(model_params.load(CASE))
        names = [line.split()[0] for line in lines]
        self.assertEqual(names[0], "vdda_v")
        self.assertEqual(names[1:10], ["weight_0", "source_0_a1", "source_0_a2", "source_0_b1", "source_0_b2",
                                       "delay_0_a", "delay_0_b", "reset_delay_0_a", "reset_delay_0_b"])
        self.assertEqual(names[-1], "end")
        rings = len(self.raw["ring_hz"]["vdiff_v"])
        self.assertEqual(len(lines), 1 + 28 * 9 + 4 + 64 + 1 + 3 * rings + 1)

    def test_values_kept_exactly(self):
        lines = dict(line.split() for line in model_params.flat_lines(model_params.load(CASE)))
        self.assertEqual(float(lines["source_27_b2"]), self.raw["sources_a"][27][3])
        self.assertEqual(float(lines["corr_level_63"]), self.raw["corr_levels_a"][63])
        self.assertEqual(float(lines["delay_5_b"]), self.raw["data_delay_s"][5][1])
        self.assertEqual(float(lines["reset_delay_6_a"]), self.raw["reset_delay_s"][6][0])
        self.assertEqual(float(lines["cap_n_f"]), self.raw["load_cap_f"][1])

    def rejects(self, change):
        raw = copy.deepcopy(self.raw)
        change(raw)
        with self.assertRaises(model_params.ParamError):
            model_params.load(self.write(raw))

    def test_missing_key(self):
        self.rejects(lambda raw: raw.pop("load_cap_f"))

    def test_wrong_weights(self):
        self.rejects(lambda raw: raw["weights"].reverse())

    def test_source_not_positive(self):
        self.rejects(lambda raw: raw["sources_a"][3].__setitem__(1, -2e-7))

    def test_short_correction_table(self):
        self.rejects(lambda raw: raw["corr_levels_a"].pop())

    def test_delay_of_half_a_clock(self):
        self.rejects(lambda raw: raw["data_delay_s"][9].__setitem__(0, 2.5e-9))
        self.rejects(lambda raw: raw["reset_delay_s"][2].__setitem__(1, -2.6e-9))

    def test_ring_table_not_rising(self):
        self.rejects(lambda raw: raw["ring_hz"]["vdiff_v"].reverse())

    def test_text_in_place_of_a_number(self):
        self.rejects(lambda raw: raw["load_ohm"].__setitem__(0, "500"))

    def test_garbled_file_fails_from_the_command_line(self):
        path = os.path.join(self.folder, "garbled.json")
        Path(path).write_text(CASE.read_text()[:400])
        out = io.StringIO()
        with redirect_stdout(out):
            code = model_params.main([path, os.path.join(self.folder, "flat.txt")])
        self.assertEqual(code, 1)
        self.assertIn("Error:", out.getvalue())
        self.assertFalse(os.path.exists(os.path.join(self.folder, "flat.txt")))


if __name__ == "__main__":
    unittest.main()
