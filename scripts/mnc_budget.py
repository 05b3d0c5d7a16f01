"""Terms of the MNC-on residual budget in D_avg^2, in band, from block parameters and loop figures."""

import math

import numpy as np

from wavefile import MeasureError

LSB_ELEMENTS = 12
LSB_UNITS = 126
CODE_OFFSET = 63
CORRECTION_STEP = 0.25
ACCUMULATOR_LSB = 2.0 ** -22
TAPS = 9
DATA_TIME = 20e-9


def sine_codes(amplitude, signal_bin, periods):
    """The model's sine source: D = floor(511.5 + A sin(2 pi bin n / N) + 0.5) over one record."""
    n = np.arange(periods)
    return np.floor(511.5 + amplitude * np.sin(2 * np.pi * signal_bin * n / periods) + 0.5).astype(int)


def lsb_segment_mean(n):
    """Mean units that the segmented tree gives the LSB segment for code n = D + 63.

    The top block may put n mod 64 or n mod 64 + 64 there, one or the other at random, when
    both fit the segment's 126 units and a 64 is free to take the rest.
    """
    remainder = n % 64
    free = (n >= 64) & (remainder <= LSB_UNITS - 64)
    return remainder + np.where(free, 32.0, 0.0)


def inband(sequence, signal_bin, band_bin):
    """Power of a sequence over bins 1 to band_bin without the signal bin, as a mean square."""
    if not 0 < signal_bin <= band_bin < len(sequence) // 2:
        raise MeasureError(f"bins 1 to {band_bin} with the tone in {signal_bin} do not fit {len(sequence)} samples")
    spectrum = np.fft.rfft(sequence - np.mean(sequence))
    power = np.abs(spectrum[1: band_bin + 1]) ** 2
    power[signal_bin - 1] = 0.0
    return float(2 * np.sum(power) / len(sequence) ** 2)


def pulse_charges(sources, data_delay, reset_delay, data_time=DATA_TIME):
    """Each source's current times its sub-DAC's data pulse, from its data edge to its reset edge."""
    sources = np.asarray(sources, dtype=float)
    width = data_time + np.asarray(reset_delay, dtype=float) - np.asarray(data_delay, dtype=float)
    if width.shape != (len(sources), 2) or not np.all(width > 0):
        raise MeasureError("edge delays must be two a element and leave a positive pulse")
    return sources * np.repeat(width, 2, axis=1) / data_time


def segment_gains(sources, weights):
    """Mean unit of the LSB segment and of the 64s, each against the mean unit of the array."""
    sources = np.asarray(sources, dtype=float)
    weights = np.asarray(weights)
    if sources.shape != (len(weights), 4) or not np.all(sources > 0):
        raise MeasureError("sources must be positive, four for each element")
    unit = np.sum(sources) / (4 * np.sum(weights))
    lsb = np.sum(sources[:LSB_ELEMENTS]) / (4 * np.sum(weights[:LSB_ELEMENTS]) * unit)
    msb = np.sum(sources[LSB_ELEMENTS:]) / (4 * np.sum(weights[LSB_ELEMENTS:]) * unit)
    return lsb, msb


def sawtooth_d2(sources, weights, codes, signal_bin, band_bin):
    """The LSB segment's sawtooth: its gain against the 64s times its mean units, which no s_k carries."""
    lsb, msb = segment_gains(sources, weights)
    error = (lsb - msb) * lsb_segment_mean(np.asarray(codes) + CODE_OFFSET)
    return inband(error, signal_bin, band_bin)


def band_fraction(band_bin, periods):
    return band_bin / (periods / 2)


def quantisation_d2(fraction):
    """The correction DAC's quarter step, white over the Nyquist band."""
    return CORRECTION_STEP ** 2 / 12 * fraction


def coefficient_sum_d2(variance, s_fraction, fraction):
    """x_c noise in band from a variance of every a_km (in correction steps squared)."""
    if variance < 0 or not all(0 <= value <= 1 for value in s_fraction):
        raise MeasureError("a negative variance or an s_k fraction outside 0 to 1")
    return TAPS * float(np.sum(s_fraction)) * variance * CORRECTION_STEP ** 2 * fraction


def coefficient_noise_d2(shift, r_variance, h_q, s_fraction, fraction):
    """Steady coefficient noise of the correlator at gain 2^-shift.

    Each a_km takes 2^-shift s r a sample against a restoring pull of 2^-shift h_c[Q] s^2, so it
    settles with a variance of 2^-shift E[r^2] / (2 h_c[Q]), whatever the share of nonzero s.
    A DC in r counts in full, because s is zero-mean only on average.
    """
    if not h_q > 0:
        raise MeasureError(f"h_c[Q] = {h_q} is not positive, so the loop has no steady state")
    return coefficient_sum_d2(2.0 ** -shift * r_variance / (2 * h_q), s_fraction, fraction)


def rounding_noise_d2(r_absolute, s_fraction, fraction, lsb=ACCUMULATOR_LSB):
    """Stochastic rounding's steady variance of about d E|r| / 2 for every a_km (second review, S1)."""
    return coefficient_sum_d2(lsb * r_absolute / 2, s_fraction, fraction)


def least_shift(limit_d2, r_variance, h_q, s_fraction, fraction):
    """The smallest correlator shift whose steady coefficient noise is under limit_d2."""
    noise = coefficient_noise_d2(0, r_variance, h_q, s_fraction, fraction)
    if not noise > 0:
        return 0
    return max(0, math.ceil(math.log2(noise / limit_d2)))
