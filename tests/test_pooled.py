"""A plain deck run as a pooled command bench, with ngspice replaced by a script of known output."""

import os
import signal
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import slots  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"

# It fails a run made while the pool's only slot is free, and otherwise acts as FAKE_MODE says.
FAKE_NGSPICE = """#!/bin/sh
if [ -n "$ZINMNC_SLOTS" ] && [ "$($FAKE_SLOTS status "$ZINMNC_SLOTS")" != "held 1 waiting 0 count 1" ]; then
    echo "Error: ran without holding a slot"
    exit 0
fi
grep -q '^vdrv vdddrv 0 {vdd}' "$2" || { echo "Error: not the deck"; exit 1; }
case "$FAKE_MODE" in
    writes) cp "$FAKE_SUPPLY" supply.txt; echo "Transient analysis time = 12.5" ;;
    silent) echo "Transient analysis time = 12.5" ;;
    aborted) cp "$FAKE_SUPPLY" supply.txt; echo "doAnalyses: TRAN:  Timestep too small"; echo "Transient analysis time = 3" ;;
esac
"""


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


class Pooled(unittest.TestCase):
    def setUp(self):
        self.temporary = tempfile.TemporaryDirectory()
        self.addCleanup(self.temporary.cleanup)
        base = Path(self.temporary.name)
        self.folder = base / "run"
        self.folder.mkdir()
        tools = base / "tools"
        tools.mkdir()
        (tools / "ngspice").write_text(FAKE_NGSPICE)
        (tools / "ngspice").chmod(0o755)
        (base / "header.spice").write_text("* header\n")
        (base / "cells.spice").write_text("* no cells\n")
        self.environment = {name: value for name, value in os.environ.items() if name != slots.VARIABLE}
        self.environment.update({
            "PATH": f"{tools}:{os.environ['PATH']}", "SIGNOFF_DIR": str(self.folder),
            "SIGNOFF_HEADER": str(base / "header.spice"), "SIGNOFF_NETLIST": str(base / "cells.spice"),
            "FAKE_MODE": "writes", "FAKE_SUPPLY": str(CASES / "pooled_supply.txt"),
            "FAKE_SLOTS": f"{sys.executable} {ROOT / 'scripts/slots.py'}"})

    def run_bench(self, stop="600e-9", own=("--writes", "supply.txt")):
        command = [sys.executable, str(ROOT / "scripts/pooled.py"), str(CASES / "pooled_deck.sp"), *own, "--",
                   sys.executable, "scripts/supply_current.py", "--waveform", str(self.folder / "supply.txt"),
                   "--from", "400e-9", "--to", stop]
        done = subprocess.run(command, env=self.environment, capture_output=True, text=True)
        return done.returncode, printed(done.stdout), done.stderr

    def test_figures_and_transient_time(self):
        code, figures, error = self.run_bench()
        self.assertEqual(code, 0, error)
        self.assertAlmostEqual(figures["idd_ua"], 1.5, delta=1e-6)
        self.assertEqual(figures["tran_cpu_s"], 12.5)
        self.assertTrue((self.folder / "run.sp").read_text().startswith("pooled bench test deck\n"))

    def test_run_holds_a_slot_of_the_pool(self):
        pool = Path(self.temporary.name) / "slots"
        done = subprocess.run([sys.executable, str(ROOT / "scripts/slots.py"), "serve", str(pool), "1"],
                              capture_output=True, text=True, timeout=10)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.addCleanup(os.kill, int(done.stdout), signal.SIGTERM)
        self.environment[slots.VARIABLE] = str(pool)
        code, figures, error = self.run_bench(own=("--writes", "supply.txt", "--priority", "3"))
        self.assertEqual(code, 0, error)
        self.assertIn("idd_ua", figures)
        self.assertIn("granted at priority 3,", (pool / slots.LOG).read_text())

    def test_pool_without_a_server_fails_before_the_run(self):
        self.environment[slots.VARIABLE] = self.temporary.name
        code, figures, error = self.run_bench()
        self.assertEqual(code, 1)
        self.assertIn("no slot server answers", error)
        self.assertFalse((self.folder / "run.log").exists())

    def test_stale_output_does_not_pass(self):
        (self.folder / "supply.txt").write_text((CASES / "pooled_supply.txt").read_text())
        self.environment["FAKE_MODE"] = "silent"
        code, figures, _ = self.run_bench()
        self.assertEqual(code, 1)
        self.assertNotIn("idd_ua", figures)

    def test_aborted_run_fails(self):
        self.environment["FAKE_MODE"] = "aborted"
        code, figures, _ = self.run_bench()
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})

    def test_failed_measurement_fails(self):
        code, figures, _ = self.run_bench(stop="700e-9")
        self.assertEqual(code, 1)
        self.assertNotIn("tran_cpu_s", figures)

    def test_missing_environment_fails(self):
        del self.environment["SIGNOFF_HEADER"]
        code, _, error = self.run_bench()
        self.assertEqual(code, 1)
        self.assertIn("SIGNOFF_HEADER", error)

    def test_no_measurement_fails(self):
        command = [sys.executable, str(ROOT / "scripts/pooled.py"), str(CASES / "pooled_deck.sp")]
        done = subprocess.run(command, env=self.environment, capture_output=True, text=True)
        self.assertEqual(done.returncode, 1)


if __name__ == "__main__":
    unittest.main()
