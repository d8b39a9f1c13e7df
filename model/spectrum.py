"""SNDR, SFDR and ENOB of a coherently sampled sine record, without a window."""
import math
from dataclasses import dataclass
from numbers import Integral, Real

import numpy


@dataclass(frozen=True)
class Spectrum:
    """Figures of one record. dbfs holds bins 0 .. length/2 against a full-scale sine."""
    sndr: float
    sfdr: float
    signal_power: float
    noise_power: float
    largest_spur_bin: int
    signal_bin: int
    dbfs: numpy.ndarray

    @property
    def enob(self):
        return (self.sndr - 1.76) / 6.02


def checked_record(record, length):
    if isinstance(length, bool) or not isinstance(length, Integral) or length < 8:
        raise ValueError(f"the record length must be a whole number of at least 8, got {length!r}")
    if isinstance(record, (str, bytes)) or not hasattr(record, "__len__"):
        raise TypeError(f"the record must be a sequence of numbers, got {type(record).__name__}")
    if len(record) != length:
        raise ValueError(f"the record holds {len(record)} points, expected {length}")

    # numpy would quietly turn a stray bool in a list into 1.0, so lists are checked point by point
    values = numpy.asarray(record)
    if values.ndim != 1:
        raise ValueError(f"the record must be one-dimensional, got shape {values.shape}")
    if not isinstance(record, numpy.ndarray) or values.dtype.kind not in "iuf":
        for index, value in enumerate(record):
            if isinstance(value, bool) or not isinstance(value, Real):
                raise TypeError(f"point {index} of the record is not a number: {value!r}")
    values = values.astype(float)
    bad = numpy.flatnonzero(~numpy.isfinite(values))
    if bad.size:
        raise ValueError(f"point {bad[0]} of the record is {values[bad[0]]}")
    return values


def checked_bin(signal_bin, length):
    if isinstance(signal_bin, bool) or not isinstance(signal_bin, Integral):
        raise TypeError(f"the signal bin must be a whole number, got {signal_bin!r}")
    if not 0 < signal_bin < length / 2:
        raise ValueError(f"the signal bin {signal_bin} lies outside 1 .. {(length - 1) // 2}")
    if math.gcd(int(signal_bin), int(length)) != 1:
        raise ValueError(f"bin {signal_bin} and length {length} share a factor, so the record "
                         f"repeats the same phases")
    return int(signal_bin)


def analyse(record, signal_bin, length, full_scale=512.0):
    """Spectrum of a record in which a sine falls exactly in signal_bin.

    full_scale is the peak amplitude of a full-scale sine in the record's units (512 for codes
    of a 10-bit converter). The power of every bin comes from the one-sided spectrum, so a sine
    of amplitude A gives A²/2 in its own bin. Noise and distortion are every bin from 1 up to
    the Nyquist bin except the signal's own.
    """
    values = checked_record(record, length)
    signal_bin = checked_bin(signal_bin, length)
    full_scale = float(full_scale)
    if not full_scale > 0 or not math.isfinite(full_scale):
        raise ValueError(f"full scale must be a positive amplitude, got {full_scale}")

    # one-sided power per bin, DC and Nyquist counted once
    power = numpy.abs(numpy.fft.rfft(values)) ** 2 / length ** 2
    last = length // 2 if length % 2 == 0 else None
    power[1:] *= 2
    if last is not None:
        power[last] /= 2

    signal = power[signal_bin]
    rest = power.copy()
    rest[0] = 0.0
    rest[signal_bin] = 0.0
    noise = float(rest.sum())
    spur = int(numpy.argmax(rest))

    # a sine in another bin than the caller states would pass for noise
    if not signal > rest[spur]:
        raise ValueError(f"bin {signal_bin} is not the largest tone of the record "
                         f"(bin {spur} is)")

    sndr = 10 * math.log10(signal / noise) if noise > 0 else math.inf
    sfdr = 10 * math.log10(signal / rest[spur]) if rest[spur] > 0 else math.inf
    with numpy.errstate(divide="ignore"):
        dbfs = 10 * numpy.log10(power / (full_scale ** 2 / 2))
    return Spectrum(sndr, sfdr, float(signal), noise, spur, signal_bin, dbfs)
