import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import block_params  # noqa: E402
from wavefile import MeasureError  # noqa: E402


def square(time, hertz, delay=0.0):
    return np.where(np.sin(2 * np.pi * hertz * (time - delay)) >= 0, 0.6, -0.6)


class Circuit(unittest.TestCase):
    def test_keeps_only_circuit_lines(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder) / "deck.sp"
            deck.write_text("title\n.include ../spice/bias.sp\n.param vdd=1.8 vddd=1.8\nr1 a 0 1k\n"
                            ".control\nop\n.endc\n.end\n")
            self.assertEqual(block_params.circuit(deck), ["r1 a 0 1k"])

    def test_missing_subcircuit_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = Path(folder) / "cells.sp"
            netlist.write_text(".subckt one a b\nr1 a b 1k\n.ends\n.subckt two a\n.ends two\n")
            self.assertEqual(len(block_params.subcircuits(netlist, ["one"])), 3)
            with self.assertRaises(MeasureError):
                block_params.subcircuits(netlist, ["one", "three"])


class Printed(unittest.TestCase):
    def test_reads_values_in_the_asked_order(self):
        text = "Circuit: x\ni(vm0a1) = 2.5e-07\nrn = 5.000000e+02\nrp = 4.9e+02\n"
        self.assertEqual(block_params.printed(text, ["rp", "rn", "i(vm0a1)"]), [490.0, 500.0, 2.5e-07])

    def test_missing_or_garbled_value_fails(self):
        with self.assertRaises(MeasureError):
            block_params.printed("rp = 1\n", ["rp", "rn"])
        with self.assertRaises(MeasureError):
            block_params.printed("rp = nothing\n", ["rp"])


class Rings(unittest.TestCase):
    def record(self, frequencies_a, frequencies_b, vdiffs):
        time = np.arange(0, len(vdiffs) * block_params.RING_HOLD, 20e-12)
        step = np.minimum((time // block_params.RING_HOLD).astype(int), len(vdiffs) - 1)
        phase_a = np.cumsum(np.array(frequencies_a)[step]) * 20e-12
        phase_b = np.cumsum(np.array(frequencies_b)[step]) * 20e-12
        ring_a = np.where(np.sin(2 * np.pi * phase_a) >= 0, 0.6, -0.6)
        ring_b = np.where(np.sin(2 * np.pi * phase_b) >= 0, 0.6, -0.6)
        outp = 1.5 + np.array(vdiffs)[step] / 2
        outn = 1.5 - np.array(vdiffs)[step] / 2
        return time, ring_a, ring_b, outp, outn

    def test_known_frequencies_in_both_orders(self):
        for vdiffs in ([0.5, 0.0, -0.5], [-0.5, 0.0, 0.5]):
            by_vdiff = {0.5: (70e6, 130e6), 0.0: (100e6, 101e6), -0.5: (130e6, 70e6)}
            record = self.record([by_vdiff[v][0] for v in vdiffs], [by_vdiff[v][1] for v in vdiffs], vdiffs)
            points = block_params.ring_points(*record)
            self.assertEqual([round(p[0], 6) for p in points], [-0.5, 0.0, 0.5])
            for vdiff, ring_a, ring_b in points:
                self.assertAlmostEqual(ring_a / by_vdiff[round(vdiff, 6)][0], 1, delta=0.005)
                self.assertAlmostEqual(ring_b / by_vdiff[round(vdiff, 6)][1], 1, delta=0.005)

    def test_stalled_ring_fails(self):
        time, ring_a, ring_b, outp, outn = self.record([100e6] * 3, [100e6] * 3, [0.5, 0, -0.5])
        ring_a[time > block_params.RING_HOLD] = -0.6
        with self.assertRaises(MeasureError):
            block_params.ring_points(time, ring_a, ring_b, outp, outn)

    def test_short_record_fails(self):
        time, ring_a, ring_b, outp, outn = self.record([100e6] * 3, [100e6] * 3, [0.5, 0, -0.5])
        keep = time < 2.5 * block_params.RING_HOLD
        with self.assertRaises(MeasureError):
            block_params.ring_points(time[keep], ring_a[keep], ring_b[keep], outp[keep], outn[keep])


class Delays(unittest.TestCase):
    def record(self, data, reset):
        """PH0, PH1 and PH2 as 5 ns pulses every period, and each element's two latch sides, one
        of which falls at the data delay after its data phase rises and rises again at the reset
        delay after its reset phase rises."""
        time = np.arange(0, 185e-9, 10e-12)
        position = (time - 47.6e-9) % 25e-9
        phases = [np.where((position >= 5e-9 * i) & (position < 5e-9 * (i + 1)), 1.8, 0.0) for i in range(3)]
        period = np.floor((time - 47.6e-9) / 25e-9).astype(int)
        columns = [time] + phases
        for k in range(28):
            for half in range(2):
                # sub-DAC A: data from PH1 (5 ns), reset from PH0 (0 ns); B one phase later
                fall = 5e-9 * (half + 1) + data[k][half]
                rise = 5e-9 * half + reset[k][half]
                low = (position >= fall) | (position < rise)
                chosen = np.where(position >= fall, period, period - 1) % 2
                columns += [np.where(low & (chosen == 0), 0.0, 1.2), np.where(low & (chosen == 1), 0.0, 1.2)]
        return columns

    def test_known_skews_and_sign(self):
        data = [[0.3e-9, 0.5e-9] for _ in range(28)]
        reset = [[0.2e-9, 0.4e-9] for _ in range(28)]
        data[12] = [0.8e-9, 0.5e-9]
        reset[12] = [0.2e-9, 0.9e-9]
        data[0] = [0.3e-9, 0.2e-9]
        data_delay, reset_delay = block_params.switch_delays(self.record(data, reset))
        self.assertAlmostEqual(data_delay[12][0] - data_delay[1][0], 0.5e-9, delta=0.03e-9)
        self.assertAlmostEqual(data_delay[0][1] - data_delay[1][1], -0.3e-9, delta=0.03e-9)
        self.assertAlmostEqual(float(np.mean(data_delay[:, 0])), 0.0, delta=1e-15)
        # pulse width: reset minus data, kept by the common offset
        self.assertAlmostEqual(reset_delay[12][1] - data_delay[12][1], 0.4e-9, delta=0.03e-9)
        self.assertAlmostEqual(reset_delay[1][0] - data_delay[1][0], -0.1e-9, delta=0.03e-9)

    def test_missing_edge_fails(self):
        columns = self.record([[0.3e-9, 0.5e-9]] * 28, [[0.2e-9, 0.4e-9]] * 28)
        columns[4 + 4 * 5] = np.full_like(columns[0], 1.2)
        columns[5 + 4 * 5] = np.full_like(columns[0], 1.2)
        with self.assertRaises(MeasureError):
            block_params.switch_delays(columns)


class Main(unittest.TestCase):
    def test_missing_environment_fails(self):
        saved = {name: value for name, value in block_params.os.environ.items() if name.startswith("SIGNOFF_")}
        for name in saved:
            del block_params.os.environ[name]
        try:
            with tempfile.TemporaryDirectory() as folder:
                self.assertEqual(block_params.main(["--out", str(Path(folder) / "p.json")]), 1)
        finally:
            block_params.os.environ.update(saved)


if __name__ == "__main__":
    unittest.main()
