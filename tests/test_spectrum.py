import math

import numpy
import pytest

from model import spectrum

LENGTH = 4096
BIN = 1531
SAMPLES = numpy.arange(LENGTH)


def sine(amplitude, signal_bin=BIN, offset=511.5):
    return offset + amplitude * numpy.sin(2 * numpy.pi * signal_bin * SAMPLES / LENGTH + 0.3)


def ideal_codes(level_dbfs=-0.5, bits=10):
    amplitude = (1 << (bits - 1)) * 10 ** (level_dbfs / 20)
    return numpy.clip(numpy.floor(sine(amplitude, offset=0.0) + (1 << (bits - 1))),
                      0, (1 << bits) - 1)


def test_sine_with_known_noise():
    amplitude, sigma = 400.0, 2.0
    noise = numpy.random.default_rng(20).normal(0.0, sigma, LENGTH)
    result = spectrum.analyse(sine(amplitude) + noise, BIN, LENGTH)
    expected = 10 * math.log10(amplitude ** 2 / 2 / sigma ** 2)
    drawn = 10 * math.log10(amplitude ** 2 / 2 / numpy.mean(noise ** 2))
    print(f"SNDR {result.sndr:.3f} dB, noise of {sigma} LSB rms {expected:.3f} dB, "
          f"as drawn {drawn:.3f} dB")
    assert result.sndr == pytest.approx(expected, abs=0.2)
    assert result.sndr == pytest.approx(drawn, abs=0.02)
    assert result.signal_power == pytest.approx(amplitude ** 2 / 2, rel=1e-3)
    assert result.noise_power == pytest.approx(sigma ** 2, rel=0.05)


def test_doubling_the_noise_power_costs_three_db():
    noise = numpy.random.default_rng(21).normal(0.0, 1.0, LENGTH)
    single = spectrum.analyse(sine(300.0) + noise, BIN, LENGTH)
    double = spectrum.analyse(sine(300.0) + math.sqrt(2) * noise, BIN, LENGTH)
    assert single.sndr - double.sndr == pytest.approx(10 * math.log10(2), abs=0.01)


def test_ideal_ten_bit_quantiser():
    result = spectrum.analyse(ideal_codes(), BIN, LENGTH)
    ideal = 6.02 * 10 + 1.76 - 0.5
    print(f"ideal quantiser at -0.5 dBFS: SNDR {result.sndr:.3f} dB, ENOB {result.enob:.3f}, "
          f"SFDR {result.sfdr:.2f} dB")
    assert result.sndr == pytest.approx(ideal, abs=0.1)
    assert result.enob == pytest.approx(9.92, abs=0.02)
    assert result.dbfs[BIN] == pytest.approx(-0.5, abs=0.01)


def test_one_bit_less_costs_six_db():
    ten = spectrum.analyse(ideal_codes(bits=10), BIN, LENGTH)
    nine = spectrum.analyse(ideal_codes(bits=9), BIN, LENGTH, full_scale=256)
    assert ten.sndr - nine.sndr == pytest.approx(6.02, abs=0.2)


def test_harmonic_sets_sfdr_and_sndr():
    # the third harmonic of bin 1531 folds to 3 * 1531 - 4096 = 497
    record = sine(500.0) + 0.5 * numpy.sin(2 * numpy.pi * 3 * BIN * SAMPLES / LENGTH)
    result = spectrum.analyse(record, BIN, LENGTH)
    assert result.largest_spur_bin == 497
    assert result.sfdr == pytest.approx(60.0, abs=1e-6)
    assert result.sndr == pytest.approx(60.0, abs=1e-6)


@pytest.mark.parametrize("first, second, worst_bin, sfdr", [
    (1.0, 0.25, 101, 50.0),
    (0.25, 1.0, 907, 50.0),
])
def test_the_larger_spur_sets_sfdr_in_either_order(first, second, worst_bin, sfdr):
    record = (sine(316.22776601683796)
              + first * numpy.sin(2 * numpy.pi * 101 * SAMPLES / LENGTH)
              + second * numpy.sin(2 * numpy.pi * 907 * SAMPLES / LENGTH))
    result = spectrum.analyse(record, BIN, LENGTH)
    assert result.largest_spur_bin == worst_bin
    assert result.sfdr == pytest.approx(sfdr, abs=1e-6)
    both = 10 * math.log10(316.22776601683796 ** 2 / (first ** 2 + second ** 2))
    assert result.sndr == pytest.approx(both, abs=1e-6)


def test_dc_is_not_noise():
    noise = numpy.random.default_rng(22).normal(0.0, 1.0, LENGTH)
    centred = spectrum.analyse(sine(300.0, offset=0.0) + noise, BIN, LENGTH)
    shifted = spectrum.analyse(sine(300.0, offset=700.0) + noise, BIN, LENGTH)
    assert shifted.sndr == pytest.approx(centred.sndr, abs=1e-9)


def test_full_scale_sine_is_zero_dbfs():
    result = spectrum.analyse(sine(512.0), BIN, LENGTH)
    assert len(result.dbfs) == LENGTH // 2 + 1
    assert result.dbfs[BIN] == pytest.approx(0.0, abs=1e-9)
    assert result.dbfs[BIN + 1] < -200


def test_integer_codes_and_lists_are_accepted():
    codes = ideal_codes().astype(int)
    assert spectrum.analyse(list(codes), BIN, LENGTH).sndr == pytest.approx(
        spectrum.analyse(codes, BIN, LENGTH).sndr)


@pytest.mark.parametrize("points", [LENGTH - 1, LENGTH + 1, 0])
def test_record_of_the_wrong_length_raises(points):
    with pytest.raises(ValueError):
        spectrum.analyse(ideal_codes()[:points] if points <= LENGTH
                         else numpy.append(ideal_codes(), 0), BIN, LENGTH)


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_non_finite_point_raises(bad):
    codes = ideal_codes()
    codes[1000] = bad
    with pytest.raises(ValueError):
        spectrum.analyse(codes, BIN, LENGTH)


@pytest.mark.parametrize("bad", ["512", None, True])
def test_point_that_is_not_a_number_raises(bad):
    codes = list(ideal_codes())
    codes[17] = bad
    with pytest.raises(TypeError):
        spectrum.analyse(codes, BIN, LENGTH)


@pytest.mark.parametrize("record", ["0" * LENGTH, None, 512.0])
def test_record_that_is_not_a_sequence_raises(record):
    with pytest.raises(TypeError):
        spectrum.analyse(record, BIN, LENGTH)


def test_two_dimensional_record_raises():
    with pytest.raises(ValueError):
        spectrum.analyse(numpy.zeros((LENGTH, 2)), BIN, LENGTH)


@pytest.mark.parametrize("signal_bin", [0, 2048, 2049, 4096, -1531, 1024, 1530])
def test_bin_that_does_not_fit_raises(signal_bin):
    with pytest.raises(ValueError):
        spectrum.analyse(ideal_codes(), signal_bin, LENGTH)


@pytest.mark.parametrize("signal_bin", [1531.0, "1531", None])
def test_bin_that_is_not_whole_raises(signal_bin):
    with pytest.raises(TypeError):
        spectrum.analyse(ideal_codes(), signal_bin, LENGTH)


def test_record_without_the_signal_raises():
    with pytest.raises(ValueError):
        spectrum.analyse(numpy.full(LENGTH, 511.0), BIN, LENGTH)


def test_sine_in_another_bin_raises():
    with pytest.raises(ValueError):
        spectrum.analyse(sine(400.0, signal_bin=1533), BIN, LENGTH)


@pytest.mark.parametrize("length", [None, 4096.0, 4])
def test_length_that_is_not_a_whole_record_raises(length):
    with pytest.raises(ValueError):
        spectrum.analyse(numpy.zeros(4), 1, length)
