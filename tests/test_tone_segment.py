"""The tone wrapper in Icarus: a shifted run must make a single run's codes and DEM choices."""

import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SHIFT = 20

# The element bits carry real tone from the tenth clk40 edge after time zero, and r nine
# edges after that, once the decimator holds no reset history.
FIRST_C = 10
FIRST_R = 19


def trace(folder):
    rows = [line.split() for line in (Path(folder) / "trace.txt").read_text().splitlines()]
    return [(row[1], row[2], int(row[3])) for row in rows]


class ToneShift(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.build = Path(cls.folder.name)
        # A missing Icarus must fail this test, not skip it.
        sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
        subprocess.run(["iverilog", "-g2012", "-o", str(cls.build / "tb.vvp"), "-s", "tone_segment_tb",
                        "-Pzinmnc_cosim.TONE=1", *sources, str(ROOT / "benches/zinmnc_cosim.sv"),
                        str(ROOT / "tests/rtl/tone_segment_tb.sv")],
                       check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
        cls.single = cls.simulate("single", None, 80)
        cls.shifted = cls.simulate("shifted", f"{SHIFT}\n", 80 - SHIFT)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    @classmethod
    def simulate(cls, name, start, edges):
        folder = cls.build / name
        folder.mkdir()
        if start is not None:
            (folder / "tone_start.txt").write_text(start)
        result = subprocess.run(["vvp", "-n", str(cls.build / "tb.vvp"), f"+edges={edges}"], cwd=folder,
                                capture_output=True, text=True, check=True)
        return folder, result.stdout

    def test_shifted_run_makes_the_single_run_choices(self):
        single, shifted = trace(self.single[0]), trace(self.shifted[0])
        self.assertEqual(len(shifted), 80 - SHIFT)
        for edge in range(FIRST_C, len(shifted)):
            self.assertEqual(shifted[edge][:2], single[edge + SHIFT][:2], f"c and x at edge {edge}")
        for edge in range(FIRST_R, len(shifted)):
            self.assertEqual(shifted[edge][2], single[edge + SHIFT][2], f"r at edge {edge}")
        # the DEM varies and r is no constant, so the match means something
        self.assertGreater(len({row[0] for row in shifted[FIRST_C:]}), 30)
        self.assertGreater(len({row[2] for row in shifted[FIRST_R:]}), 20)

    def test_off_by_one_shift_differs(self):
        single, shifted = trace(self.single[0]), trace(self.shifted[0])
        for offset in (SHIFT - 1, SHIFT + 1):
            same = sum(shifted[edge][0] == single[edge + offset][0] for edge in range(FIRST_C, len(shifted) - 1))
            self.assertLess(same, 5, f"offset {offset}")

    def test_shift_reported(self):
        self.assertEqual((self.shifted[0] / "tone_shift.txt").read_text().split()[0], str(SHIFT))
        self.assertFalse((self.single[0] / "tone_shift.txt").exists())

    def test_garbled_start_stops_the_logic(self):
        folder, output = self.simulate("garbled", "twenty\n", 40)
        self.assertIn("tone_start.txt holds no sample count", output)
        self.assertFalse((folder / "tone_shift.txt").exists())
        self.assertFalse((folder / "trace.txt").exists() and trace(folder))


if __name__ == "__main__":
    if shutil.which("iverilog") is None:
        raise SystemExit("iverilog is not on PATH")
    unittest.main()
