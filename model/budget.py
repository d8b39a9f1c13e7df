"""Noise and distortion budget of the converter, in volts squared at the differential input."""
import math

FULL_SCALE_V = 2.0      # peak-to-peak differential, ±1.0 V against a 1.0 V reference
BITS = 10


def lsb_volts(full_scale=FULL_SCALE_V, bits=BITS):
    return full_scale / 2 ** bits


def quantisation_power(full_scale=FULL_SCALE_V, bits=BITS):
    return lsb_volts(full_scale, bits) ** 2 / 12


def sine_power(level_dbfs, full_scale=FULL_SCALE_V):
    amplitude = full_scale / 2 * 10 ** (level_dbfs / 20)
    return amplitude ** 2 / 2


def sndr_db(noise_powers, level_dbfs=-0.5, full_scale=FULL_SCALE_V):
    """SNDR of a sine at level_dbfs against the sum of noise and distortion powers (V^2)."""
    total = sum(noise_powers)
    if total <= 0:
        raise ValueError("the budget needs a positive noise power")
    return 10 * math.log10(sine_power(level_dbfs, full_scale) / total)


def allowed_noise_power(sndr_target_db, level_dbfs=-0.5, full_scale=FULL_SCALE_V):
    return sine_power(level_dbfs, full_scale) / 10 ** (sndr_target_db / 10)


def fast_mode_budget():
    """Terms of the fast-mode budget (V^2): quantisation, comparator, DAC nonlinearity, kT/C."""
    return {
        "quantisation": quantisation_power(),
        "comparator": (0.6e-3) ** 2,
        "dac_nonlinearity": 0.34e-6,
        "ktc": 0.002e-6,
    }
