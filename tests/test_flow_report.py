"""Known-answer tests of the flow report."""

import io
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import flow_report  # noqa: E402

ROUTE_LOG = """[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 5 violations.
[INFO DRT-0199]   Number of violations = 5.
[INFO DRT-0195] Start 2nd optimization iteration.
    Completing 100% with {drc} violations.
[INFO DRT-0199]   Number of violations = {drc}.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO ANT-0002] Found {nets} net violations.
[INFO ANT-0001] Found {pins} pin violations.
"""

SYNTH_STAT = """
=== mnc_engine ===

        +----------Count including submodules.
        |
     6114 8.27E+04 cells
     1298 3.25E+04   sky130_fd_sc_hd__dfrtp_1
"""


def timing_text(setup, hold, slew=0, capacitance=0, fanout=0, endpoints=3017):
    return (
        f"setup_slack_ns {setup}\nhold_slack_ns {hold}\nsetup_violations 0\nhold_violations 0\n"
        f"max_slew_violations {slew}\nmax_capacitance_violations {capacitance}\n"
        f"max_fanout_violations {fanout}\nendpoints {endpoints}\n"
    )


class FlowTree:
    """A flow work folder holding the reports that flow_report.py reads."""

    def __init__(self, folder):
        self.reports = Path(folder) / "reports" / "sky130hd" / "mnc_engine" / "base"
        self.logs = Path(folder) / "logs" / "sky130hd" / "mnc_engine" / "base"
        self.reports.mkdir(parents=True)
        self.logs.mkdir(parents=True)
        self.write_timing("slow", timing_text(-0.25, 0.1, slew=2))
        self.write_timing("fast", timing_text(0.9, 0.04, capacitance=1))
        self.write_route(drc=6, nets=1, pins=2)
        (self.reports / "6_drc_count.rpt").write_text("7\n")
        (self.reports / "synth_stat.txt").write_text(SYNTH_STAT)
        (self.reports / "flow_time.rpt").write_text("flow_minutes 17.25\n")

    def write_timing(self, corner, text):
        (self.reports / f"timing_{corner}.rpt").write_text(text)

    def write_route(self, drc, nets, pins):
        (self.logs / "5_2_route.log").write_text(ROUTE_LOG.format(drc=drc, nets=nets, pins=pins))


def run(folder):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        code = flow_report.main([str(folder)])
    figures = dict(line.split(" = ") for line in out.getvalue().splitlines())
    return code, {name: float(value) for name, value in figures.items()}, err.getvalue()


class KnownAnswer(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.tree = FlowTree(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def test_figures(self):
        code, figures, _ = run(self.folder.name)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["slack_slow_ns"], -0.25)
        self.assertAlmostEqual(figures["slack_fast_ns"], 0.04)
        self.assertAlmostEqual(figures["setup_slack_fast_ns"], 0.9)
        self.assertEqual(figures["route_drc"], 6)
        self.assertEqual(figures["antenna_nets"], 1)
        self.assertEqual(figures["antenna_pins"], 2)
        self.assertEqual(figures["klayout_drc"], 7)
        self.assertEqual(figures["electrical_violations"], 3)
        self.assertEqual(figures["violations"], 6 + 1 + 2 + 7 + 3)
        self.assertEqual(figures["cells"], 6114)
        self.assertAlmostEqual(figures["flow_minutes"], 17.25)

    def test_worst_of_setup_and_hold_in_both_orders(self):
        self.tree.write_timing("slow", timing_text(0.3, -0.02))
        self.tree.write_timing("fast", timing_text(-0.4, 0.5))
        _, figures, _ = run(self.folder.name)
        self.assertAlmostEqual(figures["slack_slow_ns"], -0.02)
        self.assertAlmostEqual(figures["slack_fast_ns"], -0.4)

    def test_corners_kept_apart(self):
        self.tree.write_timing("slow", timing_text(1.5, 1.2))
        self.tree.write_timing("fast", timing_text(0.2, 0.7))
        _, figures, _ = run(self.folder.name)
        self.assertAlmostEqual(figures["slack_slow_ns"], 1.2)
        self.assertAlmostEqual(figures["slack_fast_ns"], 0.2)

    def test_last_routing_count_is_taken(self):
        self.tree.write_route(drc=0, nets=0, pins=0)
        (self.tree.reports / "6_drc_count.rpt").write_text("0\n")
        self.tree.write_timing("slow", timing_text(0.1, 0.1))
        self.tree.write_timing("fast", timing_text(0.1, 0.1))
        _, figures, _ = run(self.folder.name)
        self.assertEqual(figures["route_drc"], 0)
        self.assertEqual(figures["violations"], 0)


class BadInput(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.tree = FlowTree(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def assertFails(self):
        code, figures, err = run(self.folder.name)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn("flow_report:", err)

    def test_missing_corner(self):
        (self.tree.reports / "timing_fast.rpt").unlink()
        self.assertFails()

    def test_garbled_slack(self):
        self.tree.write_timing("slow", timing_text("-0.2x", 0.1))
        self.assertFails()

    def test_nan_slack(self):
        self.tree.write_timing("slow", timing_text("nan", 0.1))
        self.assertFails()

    def test_no_constrained_path(self):
        self.tree.write_timing("fast", timing_text(0.3, "1000000000000000019884624838656.0000"))
        self.assertFails()

    def test_unknown_line(self):
        self.tree.write_timing("fast", timing_text(0.1, 0.1) + "worst something\n")
        self.assertFails()

    def test_missing_line(self):
        text = timing_text(0.1, 0.1).replace("hold_slack_ns 0.1\n", "")
        self.tree.write_timing("fast", text)
        self.assertFails()

    def test_nothing_timed(self):
        self.tree.write_timing("slow", timing_text(0.1, 0.1, endpoints=0))
        self.assertFails()

    def test_unfinished_routing(self):
        text = ROUTE_LOG.format(drc=0, nets=0, pins=0).replace("[INFO DRT-0198] Complete detail routing.\n", "")
        (self.tree.logs / "5_2_route.log").write_text(text)
        self.assertFails()

    def test_missing_antenna_count(self):
        text = "\n".join(line for line in ROUTE_LOG.format(drc=0, nets=0, pins=0).splitlines() if "ANT-0001" not in line)
        (self.tree.logs / "5_2_route.log").write_text(text)
        self.assertFails()

    def test_empty_layout_drc(self):
        (self.tree.reports / "6_drc_count.rpt").write_text("")
        self.assertFails()

    def test_missing_layout_drc(self):
        (self.tree.reports / "6_drc_count.rpt").unlink()
        self.assertFails()

    def test_no_cell_count(self):
        (self.tree.reports / "synth_stat.txt").write_text("=== mnc_engine ===\n")
        self.assertFails()

    def test_missing_work_folder(self):
        code, figures, _ = run(Path(self.folder.name) / "nothing")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})


if __name__ == "__main__":
    unittest.main()
