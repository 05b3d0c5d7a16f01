"""Known-answer tests of the segmented tone record: plan, deck, joining and checks."""

import io
import json
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import segments  # noqa: E402
import whole  # noqa: E402
from spectrum import waveform_figures  # noqa: E402
from wavefile import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
FS = 40e6
T = 1 / FS
START = 750e-9


def signal(time, spur_dbc=-60.0):
    """A bin-17 tone with one bin-40 spur, on the single run's time axis."""
    phase = 2 * np.pi * FS * (time - START) / 128
    return 0.45 * np.sin(17 * phase + 0.3) + 0.45 * 10 ** (spur_dbc / 20) * np.cos(40 * phase) + 1.0


def segment_run(segment, offset, points=37, delay=0.0):
    """What a segment's own run would write: from near zero to past its record, on its own grid.

    The record's first sample sits at segment.first and is the single run's sample offset, and
    delay moves the segment's content later by that much.
    """
    time = np.linspace(0.0, segment.end(FS) + 0.5e-9, int((segment.end(FS) + 0.5e-9) * FS * points))
    return time, signal(time - segment.first + START + offset * T - delay)


class Plan(unittest.TestCase):
    def test_four_segments_with_warmup(self):
        parts = segments.plan("run", START, 128, 4, 4)
        self.assertEqual([part.shift for part in parts], [0, 28, 60, 92])
        self.assertEqual([part.periods for part in parts], [32] * 4)
        self.assertAlmostEqual(parts[0].first, START, delta=1e-15)
        for part in parts[1:]:
            self.assertAlmostEqual(part.first, START + 4 * T, delta=1e-15)
        self.assertAlmostEqual(parts[3].end(), START + 36 * T, delta=1e-15)
        self.assertEqual(parts[2].folder, str(Path("run/segment2")))

    def test_one_segment_is_the_single_run(self):
        (part,) = segments.plan("run", START, 128, 1, 0)
        self.assertEqual((part.shift, part.periods), (0, 128))
        self.assertAlmostEqual(part.end(), 3.95e-6, delta=1e-15)

    def test_uneven_split(self):
        parts = segments.plan("run", START, 128, 3, 4)
        self.assertEqual([part.periods for part in parts], [43, 43, 42])
        self.assertEqual([part.shift for part in parts], [0, 39, 82])
        self.assertAlmostEqual(parts[2].end(), START + 46 * T, delta=1e-15)

    def test_bad_splits_fail(self):
        with self.assertRaises(MeasureError):
            segments.plan("run", START, 128, 3, 43)
        with self.assertRaises(MeasureError):
            segments.plan("run", START, 4, 5, 0)
        with self.assertRaises(MeasureError):
            segments.plan("run", START, 128, 4, 33)
        with self.assertRaises(MeasureError):
            segments.plan("run", START, 128, 0, 0)


class Deck(unittest.TestCase):
    def test_stop_time_replaced(self):
        text = "title\nr1 a 0 1k\n.TRAN 0.5n 3.95u\n.end\n"
        result = segments.with_stop(text, 951e-9)
        self.assertIn(".TRAN 0.5n 951.000000n", result)
        self.assertNotIn("3.95u", result)

    def test_no_or_two_tran_lines_fail(self):
        with self.assertRaises(MeasureError):
            segments.with_stop("title\nr1 a 0 1k\n.end\n", 1e-6)
        with self.assertRaises(MeasureError):
            segments.with_stop("title\n.tran 1n 1u\n.tran 1n 2u\n.end\n", 1e-6)

    def test_prepare_writes_the_shift_and_clears_old_output(self):
        with tempfile.TemporaryDirectory() as folder:
            (part,) = segments.plan(folder, START, 8, 1, 0)
            Path(part.folder).mkdir()
            (Path(part.folder) / "vout.txt").write_text("old\n")
            part.shift = 13
            text = segments.prepare(part, "title\n.tran 0.5n 3.95u\n.end\n")
            self.assertEqual((Path(part.folder) / "tone_start.txt").read_text(), "13\n")
            self.assertFalse((Path(part.folder) / "vout.txt").exists())
            self.assertIn(f"{(START + 8 * T + segments.TAIL) * 1e9:.6f}n", text)


class Join(unittest.TestCase):
    def single(self):
        time = np.linspace(0.0, 3.95e-6 + 0.5e-9, 200000)
        return time, signal(time)

    def joined(self, order=(0, 1, 2, 3), delays=(0.0, 0.0, 0.0, 0.0)):
        parts = segments.plan("run", START, 128, 4, 4)
        pieces = [segment_run(parts[index], 32 * index, delay=delay) for index, delay in zip(order, delays)]
        return segments.join_waveforms(pieces, parts, START)

    def figures(self, time, value):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "vout.txt"
            segments.write_waveform(path, time, value)
            return waveform_figures(path, START)

    def test_joined_record_gives_the_single_record_figures(self):
        single = self.figures(*self.single())
        joined = self.figures(*self.joined())
        self.assertAlmostEqual(single[0], 60.0, delta=0.05)
        self.assertAlmostEqual(joined[0], single[0], delta=0.02)
        self.assertAlmostEqual(joined[1], single[1], delta=0.02)

    def test_joined_time_axis_is_the_single_run_one(self):
        time, _ = self.joined()
        self.assertAlmostEqual(time[0], START, delta=1e-18)
        self.assertAlmostEqual(time[-1], START + 128 * T, delta=1e-15)
        self.assertEqual(np.sum(np.diff(time) == 0), 3)

    def test_segment_one_sample_late_spoils_the_record(self):
        sndr, _ = self.figures(*self.joined(delays=(0.0, 0.0, T, 0.0)))
        self.assertLess(sndr, 30.0)

    def test_swapped_segments_spoil_the_record(self):
        sndr, _ = self.figures(*self.joined(order=(0, 2, 1, 3)))
        self.assertLess(sndr, 30.0)

    def test_run_short_of_its_record_fails(self):
        parts = segments.plan("run", START, 128, 4, 4)
        pieces = [segment_run(part, 32 * part.index) for part in parts]
        time, value = pieces[1]
        keep = time < parts[1].end() - 2e-9
        pieces[1] = (time[keep], value[keep])
        with self.assertRaises(MeasureError):
            segments.join_waveforms(pieces, parts, START)

    def test_period_means_are_exact(self):
        # A ramp's mean over each period is its value at mid-period.
        parts = segments.plan("run", START, 8, 2, 2)
        pieces = []
        for part in parts:
            time = np.linspace(0.0, part.end() + 1e-9, 999)
            pieces.append((time, (time - part.first) / T + 4 * part.index))
        time, value = segments.join_waveforms(pieces, parts, START)
        means = segments.window_means(time, value, START + np.arange(9) * T)
        np.testing.assert_allclose(means, np.arange(8) + 0.5, atol=1e-9)


class Codes(unittest.TestCase):
    def test_last_codes_of_each_segment_in_order(self):
        parts = segments.plan("run", START, 8, 2, 2)
        joined = segments.join_codes([np.arange(100, 120), np.arange(200, 230)], parts)
        np.testing.assert_array_equal(joined, [116, 117, 118, 119, 226, 227, 228, 229])

    def test_too_few_codes_fail(self):
        parts = segments.plan("run", START, 8, 2, 2)
        with self.assertRaises(MeasureError):
            segments.join_codes([np.arange(10), np.arange(3)], parts)


class Outputs(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.parts = segments.plan(self.folder.name, START, 8, 2, 2)
        for part in self.parts:
            Path(part.folder).mkdir()

    def tearDown(self):
        self.folder.cleanup()

    def test_missing_waveform_fails(self):
        with self.assertRaises(MeasureError):
            segments.joined_waveform(self.parts, START)

    def test_garbled_waveform_fails(self):
        for part in self.parts:
            (Path(part.folder) / "vout.txt").write_text((CASES / "garbled_waveform.txt").read_text())
        with self.assertRaises(MeasureError):
            segments.joined_waveform(self.parts, START)

    def test_shift_report_checked(self):
        part = self.parts[1]
        with self.assertRaises(MeasureError):
            segments.check_shift(part)
        (Path(part.folder) / "tone_shift.txt").write_text("5 2b5c91e7\n")
        with self.assertRaises(MeasureError):
            segments.check_shift(part)
        (Path(part.folder) / "tone_shift.txt").write_text(f"{part.shift} 4c04cb6d\n")
        segments.check_shift(part)

    def test_cpu_seconds_read_and_summed(self):
        for part, seconds in zip(self.parts, ["12.5", "30"]):
            (Path(part.folder) / "run.log").write_text(f"Total iterations = 9\nTransient analysis time = {seconds}\n")
        out = io.StringIO()
        with redirect_stdout(out):
            segments.print_cpu(self.parts)
        self.assertEqual(out.getvalue().splitlines(),
                         ["tran_cpu_s_0 = 12.5", "tran_cpu_s_1 = 30.0", "tran_cpu_s = 42.5"])

    def test_log_without_cpu_fails(self):
        (Path(self.parts[0].folder) / "run.log").write_text("Total iterations = 9\n")
        with self.assertRaises(MeasureError):
            segments.cpu_seconds(self.parts[0])

    def test_power_over_the_record(self):
        # 1 mA and 2 mA drawn in the first segment, 2 mA and 3 mA in the second, at 1.8 V,
        # with a spike outside the record that must not count
        for part, (analog, driver) in zip(self.parts, [(1e-3, 2e-3), (2e-3, 3e-3)]):
            time = np.linspace(0.0, part.end() + 1e-9, 500)
            spike = np.where(time < part.first - 10e-9, 1.0, 0.0)
            rows = np.column_stack([time, -analog - spike + 0 * time, -driver + 0 * time])
            np.savetxt(Path(part.folder) / "supply.txt", rows, header="time i(vdda) i(vdrv)", comments="")
        self.assertAlmostEqual(whole.supply_power(self.parts, 1.8), 7.2, delta=1e-9)

    def test_period_means_from_plan(self):
        for part in self.parts:
            time = np.linspace(0.0, part.end() + 1e-9, 999)
            segments.write_waveform(Path(part.folder) / "vout.txt", time, (time - part.first) / T + 4 * part.index)
        (Path(self.folder.name) / "plan.json").write_text(
            json.dumps([segments.asdict(part) for part in self.parts]))
        np.testing.assert_allclose(segments.period_means(self.folder.name), np.arange(8) + 0.5, atol=1e-9)


class Compare(unittest.TestCase):
    def write_run(self, name, count, warmup, periods=8):
        folder = Path(self.folder.name) / name
        parts = segments.plan(folder, START, periods, count, warmup)
        for part in parts:
            Path(part.folder).mkdir(parents=True)
            time = np.linspace(0.0, part.end() + 1e-9, 777)
            level = 1e-3 * np.sin(time / T)
            segments.write_waveform(Path(part.folder) / "vout.txt", time, level)
        (folder / "plan.json").write_text(json.dumps([segments.asdict(part) for part in parts]))
        return folder

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def compare(self, single, joined):
        out = io.StringIO()
        with redirect_stdout(out):
            code = segments.main(["compare", "--single", str(single), "--joined", str(joined), "--lsb", "1e-3"])
        return code, dict(line.split(" = ") for line in out.getvalue().splitlines())

    def test_step_in_the_second_segment(self):
        # the same waveform on each run's own time axis, 2 LSB higher in the second segment
        single = Path(self.folder.name) / "single"
        parts = segments.plan(single, START, 8, 1, 0)
        Path(parts[0].folder).mkdir(parents=True)
        time = np.linspace(0.0, parts[0].end() + 1e-9, 20001)
        segments.write_waveform(Path(parts[0].folder) / "vout.txt", time, np.zeros_like(time))
        (single / "plan.json").write_text(json.dumps([segments.asdict(part) for part in parts]))
        joined = Path(self.folder.name) / "joined"
        parts = segments.plan(joined, START, 8, 2, 2)
        for part, level in zip(parts, (0.0, -2e-3)):
            Path(part.folder).mkdir(parents=True)
            time = np.linspace(0.0, part.end() + 1e-9, 999)
            segments.write_waveform(Path(part.folder) / "vout.txt", time, np.full_like(time, level))
        (joined / "plan.json").write_text(json.dumps([segments.asdict(part) for part in parts]))
        code, figures = self.compare(single, joined)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(float(figures["rms_lsb"]), 2 ** 0.5, delta=1e-4)
        self.assertAlmostEqual(float(figures["max_lsb"]), 2.0, delta=1e-4)
        self.assertAlmostEqual(float(figures["rms_lsb_0"]), 0.0, delta=1e-4)
        self.assertAlmostEqual(float(figures["rms_lsb_1"]), 2.0, delta=1e-4)

    def test_records_of_different_length_fail(self):
        single = self.write_run("single", 1, 0, periods=16)
        joined = self.write_run("joined", 2, 2, periods=8)
        code, _ = self.compare(single, joined)
        self.assertEqual(code, 1)

    def test_missing_plan_fails(self):
        single = self.write_run("single", 1, 0)
        code, _ = self.compare(single, Path(self.folder.name) / "nothing")
        self.assertEqual(code, 1)


class Whole(unittest.TestCase):
    def test_missing_environment_fails(self):
        saved = {name: value for name, value in os.environ.items() if name.startswith("SIGNOFF_")}
        try:
            for name in saved:
                del os.environ[name]
            self.assertEqual(whole.main(["--start", "750e-9"]), 1)
        finally:
            os.environ.update(saved)


if __name__ == "__main__":
    unittest.main()
