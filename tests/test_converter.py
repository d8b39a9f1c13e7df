import random

import pytest

from model import converter

LSB = 2 / 1024
UNIT = 10.6e-15


def mismatched_array(seed, sigma=0.004, parasitic=20e-15, coupling=1e-15):
    draw = random.Random(seed)
    halves = [[UNIT * draw.gauss(1, sigma) for _ in range(512)] for _ in range(2)]
    return converter.from_units(*halves, parasitic_p=parasitic, parasitic_n=parasitic * 1.1,
                                coupling=coupling)


def bisect_transition(array, code, iterations=34):
    """Smallest input that converts to code or above, from convert alone."""
    low, high = -array.vref, array.vref
    for _ in range(iterations):
        middle = (low + high) / 2
        if converter.convert(array, middle).code >= code:
            high = middle
        else:
            low = middle
    return high


def test_ideal_levels_are_k_minus_512_lsb():
    levels = converter.transition_levels(converter.ideal_array(unit=UNIT))
    assert len(levels) == 1023
    for code, level in enumerate(levels, start=1):
        assert level == pytest.approx((code - 512) * LSB, abs=1e-12)


def test_every_ideal_code_and_threshold_from_convert():
    array = converter.ideal_array(unit=UNIT)
    step = LSB * 1e-3
    for code in range(1024):
        assert converter.convert(array, (code - 511.5) * LSB).code == code
    for code in range(1, 1024):
        threshold = (code - 512) * LSB
        assert converter.convert(array, threshold - step).code == code - 1
        assert converter.convert(array, threshold + step).code == code


def test_levels_match_bisection_of_convert_on_a_mismatched_array():
    array = mismatched_array(seed=3)
    levels = converter.transition_levels(array)
    for code in range(1, 1024):
        assert levels[code - 1] == pytest.approx(bisect_transition(array, code), abs=1e-9)


# Hand-worked 3-bit array, VREF = 1 V, capacitances in units, no coupling.
#   P: msb 2, b0 1, term 1, Cp 0    total A_p = 4
#   N: msb 2.5, b0 1, term 0.5, Cp 1   total A_n = 5
# After sampling topp - topn = vin, so D2 flips at T4 = 0.
# D2 = 1, SSC step: P b0 and term go 1 V to 0.5 V, topp moves -0.5 * 2 / 4 = -0.25;
#   N msb goes 0 to 1 V and b0, term go to 0.5 V, topn moves (2.5 - 0.5 * 1.5) / 5 = +0.35.
#   T6 = 0.25 + 0.35 = 0.60.
# D2 = 0, SSC step: topn moves -0.5 * 1.5 / 5 = -0.15, topp moves (2 - 0.5 * 2) / 4 = +0.25.
#   T2 = -(0.25 + 0.15) = -0.40.
# MCS on b0 moves the difference by 0.5 * (1 / 4 + 1 / 5) = 0.225 against the higher side:
#   T7 = 0.825, T5 = 0.375, T3 = -0.175, T1 = -0.625.
# vin = 0.5 V at 0.5 V common mode: topp 0.75, topn 0.25, D2 = 1; after SSC topp 0.5, topn 0.6,
#   D1 = 0; b0 goes P to 1 V (+0.125) and N to 0 V (-0.1), topp 0.625, topn 0.5, D0 = 1, code 5.
HAND_ARRAY = converter.Array({"msb": 2.0, "b0": 1.0, "term": 1.0},
                             {"msb": 2.5, "b0": 1.0, "term": 0.5},
                             parasitic_p=0.0, parasitic_n=1.0)
HAND_LEVELS = [-0.625, -0.40, -0.175, 0.0, 0.375, 0.60, 0.825]


def test_hand_worked_three_bit_levels():
    assert HAND_ARRAY.bits == 3
    assert converter.transition_levels(HAND_ARRAY) == pytest.approx(HAND_LEVELS, abs=1e-12)


def test_hand_worked_three_bit_conversion():
    conversion = converter.convert(HAND_ARRAY, 0.5)
    assert conversion.code == 5
    assert conversion.decisions == [1, 0, 1]
    assert [step.clock for step in conversion.steps] == [3, 4, 5]
    assert [step.topp for step in conversion.steps] == pytest.approx([0.75, 0.5, 0.625], abs=1e-12)
    assert [step.topn for step in conversion.steps] == pytest.approx([0.25, 0.6, 0.5], abs=1e-12)


def test_hand_worked_three_bit_codes_between_levels():
    edges = [-1.0] + HAND_LEVELS + [1.0]
    for code in range(8):
        middle = (edges[code] + edges[code + 1]) / 2
        assert converter.convert(HAND_ARRAY, middle).code == code


def test_top_plate_load_scales_every_step_but_not_the_input():
    parasitic, coupling = 27e-15, 3e-15
    array = converter.ideal_array(unit=UNIT, parasitic=parasitic, coupling=coupling)
    gain = 512 * UNIT / (512 * UNIT + parasitic + 2 * coupling)
    levels = converter.transition_levels(array)
    for code in (1, 256, 511, 512, 513, 768, 1023):
        assert levels[code - 1] == pytest.approx((code - 512) * LSB * gain, abs=1e-12)
    first = converter.convert(array, 0.3, common_mode=0.45).steps[0]
    assert (first.topp, first.topn) == pytest.approx((0.6, 0.3), abs=1e-12)


def test_common_mode_does_not_move_the_levels():
    array = mismatched_array(seed=5)
    centred = converter.transition_levels(array)
    shifted = converter.transition_levels(array, common_mode=0.42)
    assert shifted == pytest.approx(centred, abs=1e-12)


def test_swapping_the_halves_mirrors_the_levels():
    array = mismatched_array(seed=7)
    mirror = converter.Array(array.n, array.p, array.parasitic_n, array.parasitic_p,
                             array.coupling, array.vref)
    levels = converter.transition_levels(array)
    mirrored = converter.transition_levels(mirror)
    for code in range(1, 1024):
        assert mirrored[code - 1] == pytest.approx(-levels[1024 - code - 1], abs=1e-12)


def test_ends_of_the_range():
    array = converter.ideal_array(unit=UNIT)
    assert converter.convert(array, 1.0).code == 1023
    assert converter.convert(array, -1.0).code == 0
    assert converter.convert(array, 0.0).code == 511


def test_reference_scales_the_levels():
    levels = converter.transition_levels(converter.ideal_array(unit=UNIT, vref=0.9))
    assert levels[767 - 1] == pytest.approx(255 * LSB * 0.9, abs=1e-12)


def test_malformed_arrays_are_refused():
    groups = converter.ideal_array().p
    with pytest.raises(ValueError):
        converter.Array({k: v for k, v in groups.items() if k != "b3"}, dict(groups))
    with pytest.raises(ValueError):
        converter.from_units([UNIT] * 511, [UNIT] * 512)


def test_cross_coupling_to_a_plate_that_moves_alike_is_an_own_capacitance():
    # Both termination plates go VREF to VCM at the second step and stay, so topp sees the
    # N termination exactly as it would see more of its own.
    extra = 2e-15
    array = mismatched_array(seed=11)
    grown = dict(array.p)
    grown["term"] += extra
    own = converter.Array(grown, array.n, array.parasitic_p, array.parasitic_n, array.coupling)
    cross = converter.Array(array.p, array.n, array.parasitic_p, array.parasitic_n,
                            array.coupling, cross_p={"term": extra})
    assert converter.transition_levels(cross) == pytest.approx(
        converter.transition_levels(own), abs=1e-12)


def test_cross_coupling_to_an_opposite_plate_moves_the_levels():
    array = converter.ideal_array(unit=UNIT)
    cross = converter.Array(array.p, array.n, cross_p={"b7": 2e-15})
    moved = converter.transition_levels(cross)
    assert abs(moved[640 - 1] - (640 - 512) * LSB) > 1e-4 * LSB
