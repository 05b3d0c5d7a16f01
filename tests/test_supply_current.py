"""Known-answer tests of the power-down supply current measurement."""

import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import supply_current  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def supplies(stop=600e-9):
    """i(vdda) and i(vdrv) as ngspice gives them, negative while the supplies feed the circuit.

    VDDA draws 1.5 uA after a 1 mA start-up spike that ends before the window. VDRV ramps from
    0.25 to 0.75 uA across the window, so its mean there is 0.5 uA. The steps are uneven, as a
    simulator's are.
    """
    coarse = np.linspace(0, 400e-9, 37)
    fine = 400e-9 + np.cumsum(np.tile([0.3e-9, 1.7e-9, 0.05e-9], 200))
    time = np.concatenate([coarse, fine[fine < stop], [stop]])
    analog = np.where(time < 300e-9, -1e-3, -1.5e-6)
    driver = -(0.25e-6 + 0.5e-6 * np.clip((time - 400e-9) / 200e-9, 0, 1))
    return np.column_stack([time, analog, driver])


class Current(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def run_file(self, path, start="400e-9", stop="600e-9"):
        out = io.StringIO()
        with redirect_stdout(out), redirect_stderr(io.StringIO()):
            code = supply_current.main(["--waveform", str(path), "--from", start, "--to", stop])
        figures = dict(line.split(" = ") for line in out.getvalue().splitlines() if " = " in line)
        return code, {name: float(value) for name, value in figures.items()}

    def write(self, data, header="time i(vdda) i(vdrv)"):
        path = os.path.join(self.folder.name, "supply.txt")
        np.savetxt(path, data, header=header, comments="")
        return path

    def test_known_currents(self):
        code, figures = self.run_file(self.write(supplies()))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["ia_ua"], 1.5, delta=1e-6)
        self.assertAlmostEqual(figures["id_ua"], 0.5, delta=1e-6)
        self.assertAlmostEqual(figures["idd_ua"], 2.0, delta=1e-6)

    def test_window_part_way(self):
        # VDRV over its first quarter averages 0.3125 uA
        code, figures = self.run_file(self.write(supplies()), "400e-9", "450e-9")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["id_ua"], 0.3125, delta=1e-6)

    def test_window_beyond_the_run_fails(self):
        code, figures = self.run_file(self.write(supplies(stop=550e-9)))
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})

    def test_missing_supply_fails(self):
        code, _ = self.run_file(self.write(supplies(), header="time i(vdda) i(vddd)"))
        self.assertEqual(code, 1)

    def test_garbled_file_fails(self):
        code, _ = self.run_file(CASES / "garbled_waveform.txt")
        self.assertEqual(code, 1)

    def test_missing_file_fails(self):
        code, _ = self.run_file(CASES / "no_such_file.txt")
        self.assertEqual(code, 1)


if __name__ == "__main__":
    unittest.main()
