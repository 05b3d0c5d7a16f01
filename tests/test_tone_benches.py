"""whole and tone_off from start to end, with the segment runs replaced by their known output."""

import io
import json
import math
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path
from unittest import mock

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import segments  # noqa: E402
import spectrum  # noqa: E402
import tone_off  # noqa: E402
import whole  # noqa: E402

FS = 40e6
T = 1 / FS
START = 750e-9


def output(time):
    """Differential output on the single run's time axis: a bin-17 tone and a -60 dBc bin-40 spur."""
    phase = 2 * np.pi * FS * (time - START) / 128
    return 0.4 * np.sin(17 * phase) + 0.4e-3 * np.cos(40 * phase)


def code(sample):
    """The ADC code of the single run's record sample, rounded to whole counts."""
    return np.round(1368 * np.sin(2 * np.pi * 17 * sample / 128 + 0.2) + 7 * np.cos(2 * np.pi * 5 * sample / 128))


def fake_run(deck, header, netlist, parts, jobs, fs=FS, priority=0):
    """What the segment runs write, each on its own time axis from time zero."""
    for part in parts:
        folder = Path(part.folder)
        folder.mkdir(parents=True, exist_ok=True)
        time = np.linspace(0.0, part.end() + 1e-9, int(part.end() * 40 * FS))
        np.savetxt(folder / "vout.txt", np.column_stack([time, output(time + part.shift * T)]))
        supply = np.column_stack([time, np.full_like(time, -2e-3), np.full_like(time, -0.5e-3)])
        np.savetxt(folder / "supply.txt", supply, header="time i(vdda) i(vdrv)", comments="")
        # one code per clk40 edge from time zero, the last ones being the record's own
        edges = int(part.end() * FS)
        own_first = part.shift + round((part.first - START) * FS)
        np.savetxt(folder / "r.txt", code(own_first + part.periods - edges + np.arange(edges)), fmt="%d")
        (folder / "run.log").write_text(f"Transient analysis time = {100 + part.index}\n")
        (folder / "tone_shift.txt").write_text(f"{part.shift} 0\n")
    Path(parts[0].folder).parent.joinpath("plan.json").write_text(
        json.dumps([segments.asdict(part) for part in parts]))


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


class Benches(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        environment = {"SIGNOFF_DIR": self.folder.name, "SIGNOFF_HEADER": "header.spice",
                       "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt"}
        self.environment = mock.patch.dict(os.environ, environment)
        self.environment.start()
        os.environ.pop("ZINMNC_SLOTS", None)

    def tearDown(self):
        self.environment.stop()
        self.folder.cleanup()

    def test_whole_prints_the_single_record_figures(self):
        out = io.StringIO()
        with mock.patch.object(segments, "run", fake_run), redirect_stdout(out):
            status = whole.main(["--start", "750e-9"])
        self.assertEqual(status, 0, out.getvalue())
        figures = printed(out.getvalue())
        self.assertAlmostEqual(figures["sndr_db"], 60.0, delta=0.05)
        self.assertAlmostEqual(figures["sfdr_db"], 60.0, delta=0.05)
        self.assertAlmostEqual(figures["power_mw"], 4.5, delta=1e-6)
        expected, _ = spectrum.tone_figures(code(np.arange(128)), 128, 17, 53)
        self.assertAlmostEqual(figures["adc_sndr_db"], expected, delta=0.001)
        # the bin-5 spur sets it, and rounding to whole counts adds a little
        self.assertAlmostEqual(expected, 20 * math.log10(1368 / 7), delta=0.3)
        self.assertEqual([figures[f"tran_cpu_s_{index}"] for index in range(4)], [100, 101, 102, 103])
        self.assertEqual(figures["tran_cpu_s"], 406)

    def test_whole_without_the_shift_report_fails(self):
        def no_report(*args, **options):
            fake_run(*args, **options)
            (Path(args[3][2].folder) / "tone_shift.txt").unlink()
            segments.check_shift(args[3][2])

        with mock.patch.object(segments, "run", no_report), redirect_stdout(io.StringIO()):
            self.assertEqual(whole.main(["--start", "750e-9"]), 1)

    def test_whole_other_lengths_need_record_only(self):
        self.assertEqual(whole.main(["--start", "750e-9", "--periods", "16"]), 1)

    def test_tone_off_runs_blocks_and_model_on_the_record(self):
        out = io.StringIO()
        with mock.patch.object(segments, "run", fake_run), \
                mock.patch.object(tone_off.block_params, "collect", return_value={"corner": "tt"}), \
                mock.patch.object(tone_off.model_agree, "figures", return_value=(58.5, 66.0)) as model, \
                redirect_stdout(out):
            status = tone_off.main(["--start", "750e-9"])
        self.assertEqual(status, 0, out.getvalue())
        figures = printed(out.getvalue())
        self.assertAlmostEqual(figures["sndr_db"], 60.0, delta=0.05)
        self.assertAlmostEqual(figures["agree_db"], 1.5, delta=0.06)
        self.assertEqual(model.call_args.args[3], 750e-9)


if __name__ == "__main__":
    unittest.main()
