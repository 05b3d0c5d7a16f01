import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import command_deck  # noqa: E402
import tone_off  # noqa: E402


class Build(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)
        (self.root / "spice").mkdir()
        (self.root / "benches").mkdir()
        (self.root / "build").mkdir()
        (self.root / "build/logic.vvp").write_text("")
        (self.root / "spice/cell.sp").write_text(".subckt cell a b\nr1 a b 1k\n.ends cell\n")
        (self.root / "spice/top.sp").write_text(".subckt top a\nxc a 0 cell\nxb a 0 0 1 1 y\n+ sky130_fd_sc_hd__inv_1\n.ends top\n")
        (self.root / "benches/deck.sp").write_text(
            "title line\n.param vdd=1.8 vddd=1.8 iref_ua=50\n.include ../spice/cell.sp\n.include ../spice/top.sp\n"
            "xt n top\n.model m d_cosim sim_args=[\"$ROOT/build/logic.vvp\"]\n.end\n")
        self.netlist = self.root / "cells.spice"
        self.netlist.write_text(".subckt cell a b\nr1 a b 2k\n.ends cell\n")

    def tearDown(self):
        self.folder.cleanup()

    def test_deck_takes_cells_from_the_netlist(self):
        run = self.root / "run"
        run.mkdir()
        text = command_deck.build(self.root / "benches/deck.sp", "header.spice", self.netlist, run, self.root)
        lines = text.splitlines()
        self.assertEqual(lines[0], "title line")
        self.assertEqual(lines[1:3], [".include header.spice", f".include {self.netlist}"])
        # the deck's own copy of the cell is gone, the other subcircuit stays
        self.assertNotIn("r1 a b 1k", text)
        self.assertIn(".subckt top a", text)
        # supplies come from the header, other parameters stay
        self.assertIn(".param iref_ua=50", lines)
        self.assertNotIn("vdd=1.8", text)
        # the kit cell the top uses is written out
        self.assertIn(".subckt sky130_fd_sc_hd__inv_1", text.lower())
        # the cosimulation points at a link in the run folder
        self.assertIn('sim_args=["./cosim0_logic"]', text)
        self.assertTrue((run / "cosim0_logic").is_symlink())

    def test_include_under_root(self):
        (self.root / "benches/bits.inc").write_text("vbit b 0 pwl(0 0 1n {vddd})\n")
        (self.root / "benches/rooted.sp").write_text("title\n.include $ROOT/benches/bits.inc\n.end\n")
        text = command_deck.build(self.root / "benches/rooted.sp", "h", self.netlist, self.root, self.root)
        self.assertIn("vbit b 0 pwl(0 0 1n {vddd})", text.splitlines())

    def test_missing_include_fails(self):
        (self.root / "benches/bad.sp").write_text("title\n.include ../spice/none.sp\n.end\n")
        with self.assertRaises(command_deck.DeckError):
            command_deck.build(self.root / "benches/bad.sp", "h", self.netlist, self.root, self.root)

    def test_unbuilt_cosimulation_fails(self):
        (self.root / "build/logic.vvp").unlink()
        with self.assertRaises(command_deck.DeckError):
            command_deck.build(self.root / "benches/deck.sp", "h", self.netlist, self.root, self.root)

    def test_unknown_kit_cell_fails(self):
        (self.root / "spice/top.sp").write_text(".subckt top a\nxb a y sky130_fd_sc_hd__nokit_1\n.ends top\n")
        with self.assertRaises(command_deck.DeckError):
            command_deck.build(self.root / "benches/deck.sp", "h", self.netlist, self.root, self.root)


class ToneOff(unittest.TestCase):
    def test_missing_environment_fails(self):
        saved = {name: value for name, value in tone_off.os.environ.items() if name.startswith("SIGNOFF_")}
        for name in saved:
            del tone_off.os.environ[name]
        try:
            self.assertEqual(tone_off.main(["--start", "750e-9"]), 1)
        finally:
            tone_off.os.environ.update(saved)


if __name__ == "__main__":
    unittest.main()
