"""Known-answer tests of the parallel-unit merge of the extracted core."""

import io
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import merge_units  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def run(text=None, path=None):
    """Merge a netlist given as text or as a file. Returns the exit code, devices and capacitors."""
    with tempfile.TemporaryDirectory() as folder:
        source = Path(folder) / "in.spice"
        if text is not None:
            source.write_text(text)
        output = Path(folder) / "out.spice"
        with redirect_stdout(io.StringIO()), redirect_stderr(io.StringIO()):
            code = merge_units.main([str(path or source), str(output)])
        if code:
            return code, None, None
        devices, capacitors = {}, {}
        for line in output.read_text().splitlines():
            words = line.split()
            if line.startswith("X"):
                values = dict(word.split("=") for word in words[6:])
                devices[(words[2], frozenset((words[1], words[3])), values["l"])] = values
            elif line.startswith("C"):
                capacitors[frozenset(words[1:3])] = float(words[3])
        return code, devices, capacitors


class KnownNetlist(unittest.TestCase):
    def setUp(self):
        self.code, self.devices, self.capacitors = run(path=CASES / "core_units.spice")

    def test_unit_counts(self):
        self.assertEqual(self.code, 0)
        self.assertEqual(len(self.devices), 5)
        expected = {
            ("VBNC", frozenset(("D1", "m1")), "0.5"): 3,
            ("VBN", frozenset(("m1", "VSS")), "4"): 3,
            ("VBNC", frozenset(("D2", "m2")), "0.5"): 2,
            ("VBN", frozenset(("m2", "VSS")), "4"): 2,
            ("VBN", frozenset(("VSS",)), "4"): 1,
        }
        for key, units in expected.items():
            self.assertEqual(int(self.devices[key]["m"]), units, key)
            self.assertEqual(int(self.devices[key]["mult"]), units, key)

    def test_areas_are_per_unit_and_follow_the_drain(self):
        # X1 is written source first, so its as (0.12) is drain area.
        cascode = self.devices[("VBNC", frozenset(("D1", "m1")), "0.5")]
        self.assertAlmostEqual(float(cascode["ad"]), 0.11, places=6)
        self.assertAlmostEqual(float(cascode["as"]), 0.06, places=6)
        self.assertAlmostEqual(float(cascode["pd"]), 3.8 / 3, places=5)

    def test_capacitors_summed_and_small_couplings_grounded(self):
        self.assertEqual(len(self.capacitors), 4)
        self.assertAlmostEqual(self.capacitors[frozenset(("D1", "VSS"))], 3.4e-15, delta=1e-20)
        self.assertAlmostEqual(self.capacitors[frozenset(("D2", "VSS"))], 0.4e-15, delta=1e-20)
        self.assertAlmostEqual(self.capacitors[frozenset(("D2", "m2"))], 3e-15, delta=1e-20)
        self.assertNotIn(frozenset(("D1", "D2")), self.capacitors)


class Order(unittest.TestCase):
    def test_reversed_lines_give_the_same_counts(self):
        lines = (CASES / "core_units.spice").read_text().splitlines()
        body = [line for line in lines[2:-1]]
        # keep X8's continuation with it
        joined = []
        for line in body:
            if line.startswith("+"):
                joined[-1] += "\n" + line
            else:
                joined.append(line)
        text = "\n".join(lines[:2] + joined[::-1] + lines[-1:]) + "\n"
        _, forward, _ = run(path=CASES / "core_units.spice")
        code, backward, _ = run(text)
        self.assertEqual(code, 0)
        self.assertEqual({key: value["m"] for key, value in forward.items()},
                         {key: value["m"] for key, value in backward.items()})

    def test_already_merged_devices_add_their_units(self):
        text = """.subckt core D1 VBN VSS
X0 D1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=2 mult=2 ad=0.1 as=0.1 pd=1 ps=1
X1 VSS VBN D1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1 as=0.1 pd=1 ps=1
.ends
"""
        code, devices, _ = run(text)
        self.assertEqual(code, 0)
        self.assertEqual(int(devices[("VBN", frozenset(("D1", "VSS")), "4")]["m"]), 3)


class BadInput(unittest.TestCase):
    def test_missing_file(self):
        code, _, _ = run(path=CASES / "no_such_netlist.spice")
        self.assertEqual(code, 1)

    def test_garbled_width(self):
        code, _, _ = run(path=CASES / "core_units_garbled.spice")
        self.assertEqual(code, 1)

    def test_m_and_mult_disagree(self):
        text = ".subckt core D1 VBN VSS\nX0 D1 VBN VSS VSS n w=0.42 l=4 m=4 mult=1\n.ends\n"
        self.assertEqual(run(text)[0], 1)

    def test_missing_ends(self):
        text = ".subckt core D1 VBN VSS\nX0 D1 VBN VSS VSS n w=0.42 l=4\n"
        self.assertEqual(run(text)[0], 1)

    def test_three_terminal_device(self):
        text = ".subckt core D1 VBN VSS\nX0 D1 VBN VSS n w=0.42 l=4\n.ends\n"
        self.assertEqual(run(text)[0], 1)

    def test_no_transistors(self):
        text = ".subckt core D1 VBN VSS\nC0 D1 VSS 1f\n.ends\n"
        self.assertEqual(run(text)[0], 1)


if __name__ == "__main__":
    unittest.main()
