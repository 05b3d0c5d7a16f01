"""Known-answer tests of the MNC-on residual budget terms."""

import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import mnc_budget  # noqa: E402
from model_params import WEIGHTS  # noqa: E402
from wavefile import MeasureError  # noqa: E402

PERIODS = 4096
UNIT = 0.2444e-6


def sources(lsb_gain=1.0):
    """Exact sources, the LSB segment's scaled by lsb_gain."""
    rows = [[weight * UNIT] * 4 for weight in WEIGHTS]
    for k in range(mnc_budget.LSB_ELEMENTS):
        rows[k] = [value * lsb_gain for value in rows[k]]
    return rows


def swept_codes():
    """Codes whose LSB-segment mean is 32 + 31 + round(30 sin) at bin 100, all in the free range."""
    n = np.arange(PERIODS)
    remainder = 31 + np.round(30 * np.sin(2 * np.pi * 100 * n / PERIODS))
    return (5 * 64 + remainder - mnc_budget.CODE_OFFSET).astype(int)


class Sawtooth(unittest.TestCase):
    def test_segment_mean(self):
        n = np.array([63, 64, 126, 127, 128, 190, 191, 1086])
        expected = [63, 32, 94, 63, 32, 94, 63, 94]
        self.assertEqual(list(mnc_budget.lsb_segment_mean(n)), expected)

    def test_known_sawtooth(self):
        # 1% more current in the LSB segment: its gain against the 64s is 1% too
        lsb, msb = mnc_budget.segment_gains(sources(1.01), WEIGHTS)
        self.assertAlmostEqual(lsb / msb, 1.01, places=9)
        power = mnc_budget.sawtooth_d2(sources(1.01), WEIGHTS, swept_codes(), 17, 1696)
        self.assertAlmostEqual(power, (lsb - msb) ** 2 * 30 ** 2 / 2, delta=0.02 * power)

    def test_twice_the_gain_error(self):
        once = mnc_budget.sawtooth_d2(sources(1.01), WEIGHTS, swept_codes(), 17, 1696)
        twice = mnc_budget.sawtooth_d2(sources(1.02), WEIGHTS, swept_codes(), 17, 1696)
        below = mnc_budget.sawtooth_d2(sources(0.99), WEIGHTS, swept_codes(), 17, 1696)
        self.assertAlmostEqual(twice / once, 4.0, delta=0.05)
        self.assertAlmostEqual(below / once, 1.0, delta=0.03)
        self.assertEqual(mnc_budget.sawtooth_d2(sources(), WEIGHTS, swept_codes(), 17, 1696), 0.0)

    def test_longer_pulses_of_the_64s(self):
        # 64s' pulses 1% longer give the LSB segment the gain of 1% less current
        data = np.zeros((28, 2))
        reset = np.zeros((28, 2))
        reset[mnc_budget.LSB_ELEMENTS:] = 0.01 * mnc_budget.DATA_TIME
        charges = mnc_budget.pulse_charges(sources(), data, reset)
        lsb, msb = mnc_budget.segment_gains(charges, WEIGHTS)
        self.assertAlmostEqual(lsb / msb, 1 / 1.01, places=9)
        self.assertAlmostEqual(mnc_budget.sawtooth_d2(charges, WEIGHTS, swept_codes(), 17, 1696),
                               mnc_budget.sawtooth_d2(sources(1 / 1.01), WEIGHTS, swept_codes(), 17, 1696), places=9)
        with self.assertRaises(MeasureError):
            mnc_budget.pulse_charges(sources(), data[:27], reset[:27])

    def test_out_of_band_sawtooth_left_out(self):
        power = mnc_budget.sawtooth_d2(sources(1.01), WEIGHTS, swept_codes(), 17, 99)
        self.assertLess(power, 1e-4 * mnc_budget.sawtooth_d2(sources(1.01), WEIGHTS, swept_codes(), 17, 1696))

    def test_sine_codes(self):
        codes = mnc_budget.sine_codes(455.9, 543, PERIODS)
        self.assertEqual((codes.min(), codes.max()), (56, 967))

    def test_garbled_sources(self):
        with self.assertRaises(MeasureError):
            mnc_budget.sawtooth_d2(sources()[:27], WEIGHTS, swept_codes(), 17, 1696)
        with self.assertRaises(MeasureError):
            mnc_budget.sawtooth_d2(sources(-1.0), WEIGHTS, swept_codes(), 17, 1696)


class Noise(unittest.TestCase):
    ALL_ON = [1.0] * 27

    def test_quantisation(self):
        self.assertAlmostEqual(mnc_budget.quantisation_d2(mnc_budget.band_fraction(1696, PERIODS)),
                               0.0625 / 12 * 1696 / 2048, places=9)

    def test_coefficient_noise(self):
        # gain 1, var(r) 2 and h_c[Q] 1 give a variance of 1 step^2 on each of 243 coefficients
        noise = mnc_budget.coefficient_noise_d2(0, 2.0, 1.0, self.ALL_ON, 1.0)
        self.assertAlmostEqual(noise, 243 / 16, places=9)
        self.assertAlmostEqual(mnc_budget.coefficient_noise_d2(1, 2.0, 1.0, self.ALL_ON, 1.0), 243 / 32, places=9)
        self.assertAlmostEqual(mnc_budget.coefficient_noise_d2(0, 2.0, 2.0, self.ALL_ON, 1.0), 243 / 32, places=9)

    def test_least_shift(self):
        # 243 / 16 = 15.19 needs 2^-14 to come under 0.001
        self.assertEqual(mnc_budget.least_shift(0.001, 2.0, 1.0, self.ALL_ON, 1.0), 14)
        self.assertEqual(mnc_budget.least_shift(0.001, 8.0, 1.0, self.ALL_ON, 1.0), 16)

    def test_rounding_noise(self):
        noise = mnc_budget.rounding_noise_d2(1000.0, self.ALL_ON, 1.0, lsb=2.0 ** -20)
        self.assertAlmostEqual(noise, 243 * 2.0 ** -20 * 500 / 16, places=12)

    def test_reversed_loop_has_no_steady_state(self):
        with self.assertRaises(MeasureError):
            mnc_budget.coefficient_noise_d2(18, 200.0, -0.6, self.ALL_ON, 0.8)

    def test_bad_fractions(self):
        with self.assertRaises(MeasureError):
            mnc_budget.coefficient_noise_d2(18, 200.0, 0.6, [1.5] * 27, 0.8)


if __name__ == "__main__":
    unittest.main()
