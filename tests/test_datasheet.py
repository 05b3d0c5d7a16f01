"""Known-answer tests of the datasheet generator on the made-up run in tests/cases/datasheet_*."""

import io
import sys
import tempfile
import unittest
from contextlib import redirect_stderr
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CONFIG = CASES / "datasheet_config.toml"
VALUES = CASES / "datasheet_values.csv"
TABLE = CASES / "datasheet_table.md"
IMAGES = ["img/spectrum_tt.png", "img/wake_tt.png", "dac_core.png", "img/mnc_spectrum.png", "img/mnc_convergence.png"]


def lines(values=VALUES, table=TABLE):
    config = datasheet.load_config(CONFIG)
    verdicts = datasheet.read_table(table) if table else None
    rows = datasheet.performance(config, datasheet.read_values(values), verdicts, "test run")
    return {row[0]: row for row in rows}


class Rows(unittest.TestCase):
    def test_config_order_and_corners(self):
        config = datasheet.load_config(CONFIG)
        self.assertEqual([corner["name"] for corner in config["corner"]], ["tt", "ss_cold"])
        self.assertEqual([spec["name"] for spec in config["spec"]][:3], ["sfdr", "agree", "launch_hold"])

    def test_single_figures(self):
        row = lines()["sfdr"]
        self.assertEqual(row[2], "at least 50 dBc")
        self.assertEqual(row[3:5], ["63.54 dBc", "62.42 dBc"])
        self.assertEqual(row[5], "schematic, extracted dac_core")
        self.assertEqual(row[6], "test run")
        self.assertEqual(row[7], "met on the schematic")

    def test_sources(self):
        found = lines()
        self.assertEqual(found["agree"][5], "model against schematic")
        self.assertEqual(found["launch_hold"][5], "schematic, extracted dac_core")
        self.assertEqual(found["launch_hold"][3:5], ["10.29 ns", "10.1 ns"])

    def test_worst_sample_of_a_max_row(self):
        row = lines()["corr_dnl"]
        self.assertEqual(row[3], "0.31 LSB, worst of 3 samples")
        self.assertEqual(row[4], "0.44 LSB, worst of 3 samples")
        self.assertEqual(row[5], "schematic")

    def test_worst_sample_of_a_min_row(self):
        row = lines()["mnc_sndr"]
        self.assertEqual(row[3], "57.1 dB, worst of 3 samples")
        self.assertEqual(row[4], "not run")
        self.assertEqual(row[5], "model")

    def test_worst_in_the_other_order(self):
        text = VALUES.read_text()
        swapped = text.replace("tt sample 1,0.2,", "tt sample 1,0.33,").replace("tt sample 2,0.31,", "tt sample 2,0.2,")
        swapped = swapped.replace("tt sample 1,58.2,", "tt sample 1,56.4,")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "values.csv"
            path.write_text(swapped)
            found = lines(path)
        self.assertEqual(found["corr_dnl"][3], "0.33 LSB, worst of 3 samples")
        self.assertEqual(found["mnc_sndr"][3], "56.4 dB, worst of 3 samples")

    def test_corners_a_row_does_not_name(self):
        found = lines()
        self.assertEqual(found["rtl_bench"][3:5], ["0", ""])
        self.assertEqual(found["rtl_bench"][5], "RTL in Icarus")
        self.assertEqual(found["pd_current"][2], "at most 2 uA (stretch)")
        self.assertEqual(found["pd_current"][3:7], ["", "not run", "", ""])
        self.assertEqual(found["pd_current"][7], "not run")

    def test_without_verdicts(self):
        row = lines(table=None)["sfdr"]
        self.assertEqual(len(row), 7)


class BadInput(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, text):
        path = self.root / name
        path.write_text(text)
        return path

    def assertFails(self, values=VALUES, table=TABLE, run="test run", images=IMAGES, config=CONFIG):
        out = self.root / "doc" / "datasheet.rst"
        for image in images:
            (out.parent / image).parent.mkdir(parents=True, exist_ok=True)
            (out.parent / image).write_bytes(b"")
        argv = ["--config", str(config), "--values", str(values), "--run", run, "--model", "--out", str(out)]
        if table:
            argv += ["--table", str(table)]
        err = io.StringIO()
        with redirect_stderr(err):
            code = datasheet.main(argv)
        self.assertNotEqual(code, 0)
        self.assertFalse(out.exists())
        self.assertIn("datasheet:", err.getvalue())

    def test_good_input_writes_the_file(self):
        out = self.root / "doc" / "datasheet.rst"
        for image in IMAGES:
            (out.parent / image).parent.mkdir(parents=True, exist_ok=True)
            (out.parent / image).write_bytes(b"")
        argv = ["--config", str(CONFIG), "--values", str(VALUES), "--table", str(TABLE), "--run", "test run",
                "--model", "--out", str(out), "--note", "corr_dnl=Swept in DC."]
        self.assertEqual(datasheet.main(argv), 0)
        text = out.read_text()
        self.assertTrue(text.startswith(".. Generated by scripts/datasheet.py"))
        self.assertIn("0.44 LSB, worst of 3 samples", text)
        # notes only for the rows that the configuration holds
        self.assertIn("* corr_dnl: Swept in DC.", text)
        self.assertIn(f"* pd_current: {datasheet.ROW_NOTES['pd_current']}", text)
        self.assertNotIn("* wake:", text)

    def test_note_on_an_unknown_row(self):
        out = self.root / "doc" / "datasheet.rst"
        for image in IMAGES:
            (out.parent / image).parent.mkdir(parents=True, exist_ok=True)
            (out.parent / image).write_bytes(b"")
        argv = ["--config", str(CONFIG), "--values", str(VALUES), "--run", "test run", "--model", "--out", str(out),
                "--note", "nosuchrow=text"]
        err = io.StringIO()
        with redirect_stderr(err):
            self.assertNotEqual(datasheet.main(argv), 0)
        self.assertIn("names no row", err.getvalue())

    def test_missing_values(self):
        self.assertFails(values=self.root / "nothing.csv")

    def test_missing_table(self):
        self.assertFails(table=self.root / "nothing.md")

    def test_values_header(self):
        self.assertFails(values=self.write("values.csv", VALUES.read_text().replace("netlist", "source", 1)))

    def test_garbled_value(self):
        self.assertFails(values=self.write("values.csv", VALUES.read_text().replace("63.538", "63.5.38")))

    def test_infinite_value(self):
        self.assertFails(values=self.write("values.csv", VALUES.read_text().replace("63.538", "inf")))

    def test_short_line(self):
        self.assertFails(values=self.write("values.csv", VALUES.read_text() + "sfdr,tt,60\n"))

    def test_unknown_row(self):
        self.assertFails(values=self.write("values.csv", VALUES.read_text() + "gain,tt,3.0,dB,schematic\n"))

    def test_unknown_corner(self):
        self.assertFails(values=self.write("values.csv", VALUES.read_text() + "sfdr,ff_hot,70.0,dBc,schematic\n"))

    def test_unknown_netlist(self):
        self.assertFails(values=self.write("values.csv", VALUES.read_text().replace("10.101,ns,schematic",
                                                                                     "10.101,ns,guessed")))

    def test_table_header(self):
        self.assertFails(table=self.write("table.md", TABLE.read_text().replace("| Status |", "| Verdict |", 1)))

    def test_table_without_status(self):
        self.assertFails(table=self.write("table.md", TABLE.read_text().replace("| met |", "|  |")))

    def test_table_line_garbled(self):
        self.assertFails(table=self.write("table.md", TABLE.read_text() + "SFDR with DEM and MNC off | 50\n"))

    def test_empty_run_name(self):
        self.assertFails(run="  ")

    def test_missing_image(self):
        self.assertFails(images=IMAGES[:-1])

    def test_missing_deck(self):
        config = self.write("config.toml", CONFIG.read_text().replace("datasheet_plain.sp", "datasheet_none.sp"))
        self.assertFails(config=config)

    def test_command_bench_of_unknown_source(self):
        config = self.write("config.toml", CONFIG.read_text().replace('cell = ["bias", "dac_core"]\n', ""))
        self.assertFails(config=config)

    def test_garbled_config(self):
        self.assertFails(config=self.write("config.toml", CONFIG.read_text().replace("[[bench]]", "[[bench]", 1)))


class Plain(unittest.TestCase):
    def test_deck_reads_through_includes(self):
        self.assertIn("dac_core", datasheet.instances(CASES / "datasheet_core.sp"))
        self.assertNotIn("dac_core", datasheet.instances(CASES / "datasheet_plain.sp"))
        self.assertIn("corr_dac", datasheet.instances(CASES / "datasheet_plain.sp"))


if __name__ == "__main__":
    unittest.main()
