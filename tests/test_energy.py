import math
import random
from dataclasses import replace

import pytest

from model import converter, energy

LSB = 2 / 1024
UNIT = 10.6e-15


# Textbook schemes. Table 1 of "Energy-efficient Spread Second Capacitor Capacitive DAC for SAR
# ADC" gives 1363.3 for conventional switching. Its MCS row reads 82.1, which the textbook
# sequence does not give, so MCS is held to the specification's 170.2.

@pytest.mark.parametrize("energies, expected, closed_form", [
    (energy.conventional_energies, 1363.3,
     sum(2 ** (11 - 2 * i) * (2 ** i - 1) for i in range(1, 11))),
    (energy.merged_energies, 170.2,
     sum(2 ** (8 - 2 * i) * (2 ** i - 1) for i in range(1, 10))),
], ids=["conventional", "merged-capacitor"])
def test_textbook_average(energies, expected, closed_form):
    average = energies().average
    print(f"{energies.__name__} {average:.3f} C·VREF²")
    assert average == pytest.approx(expected, rel=0.01)
    assert average == pytest.approx(closed_form, rel=1e-12)


def test_textbook_schemes_spend_nothing_on_the_track_levels_of_the_first_decision():
    for code in (0, 1023):
        merged = energy.switching(energy.merged_array(), energy.merged_levels(
            energy.merged_array(), code))
        assert merged.charges[0] == 0
        conventional = energy.switching(energy.conventional_array(), energy.conventional_levels(
            energy.conventional_array(), code))
        # MSB of 512 units to VREF on P while topp rises VREF/2 gives 256, the N side as much
        assert conventional.charges[0] == pytest.approx(512)


# Hand-worked 3-bit SSC case, VREF = 1 V, capacitances in units.
#   P: msb 2, b0 1, term 1, Cp 0    total 4
#   N: msb 2.5, b0 1, term 0.5, Cp 1   total 5
# Track and D2: msb 0, b0 1, term 1 on both halves, no move, no charge.
# vin = +0.5 V, code 5:
#   D2 = 1 (topp 0.75, topn 0.25). P b0, term to 0.5; N msb to 1, b0, term to 0.5.
#     topp -0.25 to 0.5, topn +0.35 to 0.6. At VREF: N msb 2.5 * (1 - 0.35) = 1.625.
#   D1 = 0. N b0 to 0, P b0 to 1. topp +0.125 to 0.625, topn -0.1 to 0.5.
#     At VREF: P b0 1 * (0.5 - 0.125) = 0.375, N msb 2.5 * (0 + 0.1) = 0.25, so 0.625.
#   Charge 2.25, energy 2.25.
# vin = -0.3 V, code 2:
#   D2 = 0 (topp 0.35, topn 0.65). N b0, term to 0.5; P msb to 1, b0, term to 0.5.
#     topp +0.25 to 0.6, topn -0.15 to 0.5. At VREF: P msb 2 * (1 - 0.25) = 1.5.
#   D1 = 1. P b0 to 0, N b0 to 1. topp -0.125 to 0.475, topn +0.1 to 0.6.
#     At VREF: P msb 2 * (0 + 0.125) = 0.25, N b0 1 * (0.5 - 0.1) = 0.4, so 0.65.
#   Charge 2.15, energy 2.15.
# vin = +0.5 V with 0.5 from N msb to topp, so the P total is 4.5, code 6:
#   D2 = 1 (topp 0.75, topn 0.25). Moves as for code 5.
#     topp (-0.5 - 0.5 + 0.5) / 4.5 = -1/9 to 0.6389, topn +0.35 to 0.6.
#     At VREF: N msb 2.5 * (1 - 0.35) + 0.5 * (1 + 1/9) = 1.625 + 5/9.
#   D1 = 1. P b0 to 0, N b0 to 1. topp -1/9 to 0.5278, topn +0.1 to 0.7.
#     At VREF: N msb 2.5 * (0 - 0.1) + 0.5 * (0 + 1/9) = -0.25 + 1/18, N b0 1 * (0.5 - 0.1) = 0.4.
#   Charge 1.775 + 11/18, energy the same.
HAND_P = {"msb": 2.0, "b0": 1.0, "term": 1.0}
HAND_N = {"msb": 2.5, "b0": 1.0, "term": 0.5}
HAND_ARRAY = converter.Array(HAND_P, HAND_N, parasitic_p=0.0, parasitic_n=1.0)
HAND_CROSS = converter.Array(HAND_P, HAND_N, parasitic_p=0.0, parasitic_n=1.0,
                             cross_p={"msb": 0.5})


@pytest.mark.parametrize("array, vin, code, topp, topn, charges", [
    (HAND_ARRAY, 0.5, 5, [0.75, 0.5, 0.625], [0.25, 0.6, 0.5], [0.0, 1.625, 0.625]),
    (HAND_ARRAY, -0.3, 2, [0.35, 0.6, 0.475], [0.65, 0.5, 0.6], [0.0, 1.5, 0.65]),
    (HAND_CROSS, 0.5, 6, [0.75, 0.75 - 1 / 9, 0.75 - 2 / 9], [0.25, 0.6, 0.7],
     [0.0, 1.625 + 5 / 9, 0.15 + 1 / 18]),
])
def test_hand_worked_three_bit_case(array, vin, code, topp, topn, charges):
    conversion = converter.convert(array, vin)
    assert conversion.code == code
    assert [step.topp for step in conversion.steps] == pytest.approx(topp, abs=1e-12)
    assert [step.topn for step in conversion.steps] == pytest.approx(topn, abs=1e-12)
    result = energy.conversion_switching(array, conversion)
    assert list(result.charges) == pytest.approx(charges, abs=1e-12)
    assert result.charge == pytest.approx(sum(charges), abs=1e-12)
    assert result.energy == pytest.approx(sum(charges), abs=1e-12)


# independent enumeration of the ten-bit SSC sequence on the ideal array

UNITS = converter.group_units(10)


def closed_form_plates(decided):
    """Plate levels at the decision after the given ones (D9 first), VREF = 1."""
    plates = {side: {name: 1.0 for name in UNITS} for side in "pn"}
    plates["p"]["msb"] = plates["n"]["msb"] = 0.0
    if decided:
        higher, lower = ("p", "n") if decided[0] else ("n", "p")
        for name in UNITS:
            if name != "msb":
                plates["p"][name] = plates["n"][name] = 0.5
        plates[lower]["msb"] = 1.0
    # b(m) moves before D(m) on the result of D(m + 1), which is decided[8 - m]
    for m in range(7, 8 - len(decided), -1):
        p_higher = decided[8 - m]
        plates["p"][f"b{m}"] = 0.0 if p_higher else 1.0
        plates["n"][f"b{m}"] = 1.0 if p_higher else 0.0
    return plates


def top_shift(plates, track):
    return sum(UNITS[name] * (plates[name] - track[name]) for name in UNITS) / 512


def enumerated_code(vin):
    track = closed_form_plates([])
    decided = []
    for _ in range(10):
        plates = closed_form_plates(decided)
        topp = 0.5 + vin / 2 + top_shift(plates["p"], track["p"])
        topn = 0.5 - vin / 2 + top_shift(plates["n"], track["n"])
        decided.append(int(topp > topn))
    return int("".join(map(str, decided)), 2)


def enumerated_energy(code):
    decisions = [(code >> bit) & 1 for bit in range(9, -1, -1)]
    levels = [closed_form_plates([])] + [closed_form_plates(decisions[:index])
                                         for index in range(10)]
    total = 0.0
    for before, after in zip(levels, levels[1:]):
        for side in "pn":
            shift = top_shift(after[side], before[side])
            total += sum(UNITS[name] * (after[side][name] - before[side][name] - shift)
                         for name in UNITS if after[side][name] == 1.0)
    return total


def test_enumeration_matches_every_code():
    array = converter.ideal_array(unit=UNIT)
    routine = energy.ssc_energies(array)
    for code in range(1024):
        vin = (code - 511.5) * LSB
        assert enumerated_code(vin) == code
        conversion = converter.convert(array, vin)
        assert conversion.code == code
        converted = energy.conversion_switching(array, conversion).energy / UNIT
        expected = enumerated_energy(code)
        assert routine.per_code[code] == pytest.approx(expected, rel=1e-9)
        assert converted == pytest.approx(expected, rel=1e-9)
    print(f"SSC {routine.average:.3f} C·VREF², codes from {min(routine.per_code):.3f} "
          f"to {max(routine.per_code):.3f}")


def test_enumeration_confirms_every_threshold():
    levels = converter.transition_levels(converter.ideal_array(unit=UNIT))
    assert len(levels) == 1023
    step = LSB / 1024
    for code, level in enumerate(levels, start=1):
        assert level == pytest.approx((code - 512) * LSB, abs=1e-12)
        assert enumerated_code((code - 512) * LSB - step) == code - 1
        assert enumerated_code((code - 512) * LSB + step) == code


def test_ssc_step_is_the_only_large_move():
    # The lower MSB of 256 units goes to VREF while its top plate rises VREF/4, which draws
    # 256 * 0.75 = 192 every conversion. That puts the SSC average (298.2) above MCS.
    result = energy.switching(converter.ideal_array(), energy.ssc_levels(
        converter.ideal_array(), 700))
    assert result.charges[0] == 0
    assert result.charges[1] == pytest.approx(192)


def test_lower_msb_a_step_early_costs_what_mcs_does():
    # With the lower MSB moved while every other plate of its side is still on VREF, VREF
    # delivers no net charge for it, and the MSB then draws 256 * 0.25 = 64 as the non-MSB
    # plates take its top plate down a quarter: 298.2 - 192 + 64
    array = converter.ideal_array()
    total = 0.0
    for code in range(1024):
        levels = energy.ssc_levels(array, code)
        early = {side: dict(plates) for side, plates in levels[1].items()}
        early["n" if code >> 9 else "p"]["msb"] = array.vref
        result = energy.switching(array, levels[:2] + [early] + levels[2:])
        assert result.charges[1] == pytest.approx(0, abs=1e-9)
        total += result.energy
    assert total / 1024 == pytest.approx(170.167, abs=1e-3)


def test_vcm_off_half_vref_moves_the_ssc_step():
    # non-MSB plates to 0.6 V: the lower top plate rises (256 - 0.4 * 256) / 512 = 0.3,
    # and the MSB draws 256 * 0.7 = 179.2
    array = replace(converter.ideal_array(), vcm_level=0.6)
    result = energy.switching(array, energy.ssc_levels(array, 300))
    assert result.charges[1] == pytest.approx(179.2)


# loads, reference and unit

def mismatched_array(seed, vref=1.0):
    draw = random.Random(seed)
    halves = [[UNIT * draw.gauss(1, 0.004) for _ in range(512)] for _ in range(2)]
    return converter.from_units(*halves, parasitic_p=12e-15, parasitic_n=14e-15, coupling=1e-15,
                                vref=vref, cross_p={"b5": 0.4e-15}, cross_n={"msb": 0.7e-15})


def test_charge_into_every_node_ends_on_the_top_plate_parasitics():
    array = mismatched_array(seed=4)
    levels = energy.ssc_levels(array, 357)
    for before, after in zip(levels, levels[1:]):
        charges = energy.node_charges(array, before, after)
        start = converter.top_plates(array, energy.FLOATING, before)
        end = converter.top_plates(array, energy.FLOATING, after)
        grounded = (array.parasitic_p * (end[0] - start[0])
                    + array.parasitic_n * (end[1] - start[1]))
        assert sum(charges.values()) == pytest.approx(grounded, abs=1e-25)


def test_reference_sets_charge_and_energy():
    code = 619
    one = energy.switching(converter.ideal_array(unit=UNIT), energy.ssc_levels(
        converter.ideal_array(unit=UNIT), code))
    lower = converter.ideal_array(unit=UNIT, vref=0.9)
    scaled = energy.switching(lower, energy.ssc_levels(lower, code))
    assert scaled.charge == pytest.approx(0.9 * one.charge, rel=1e-12)
    assert scaled.energy == pytest.approx(0.81 * one.energy, rel=1e-12)
    assert energy.code_energies(lower, energy.ssc_levels, 4).per_code == pytest.approx(
        energy.code_energies(converter.ideal_array(), energy.ssc_levels, 4).per_code, rel=1e-12)


def test_mismatched_array_and_its_reference_charge():
    array = mismatched_array(seed=9)
    per_code = energy.ssc_energies(array)
    ideal = energy.ssc_energies(converter.ideal_array()).average
    assert per_code.average == pytest.approx(ideal, rel=0.02)
    conversion = converter.convert(array, 0.123)
    result = energy.conversion_switching(array, conversion)
    unit = energy.unit_capacitance(array)
    assert result.energy / unit == pytest.approx(per_code.per_code[conversion.code], rel=1e-12)
    current = per_code.average * unit * array.vref * 2e6
    print(f"mismatched array: SSC {per_code.average:.3f} C·VREF², VREF current at 2 MS/s "
          f"{current * 1e6:.3f} uA")


def test_a_final_move_is_counted():
    array = converter.ideal_array()
    conversion = converter.convert(array, 511.5 * LSB)
    assert conversion.code == 1023
    final = {side: dict(conversion.steps[-1].plates[side]) for side in "pn"}
    final["p"]["term"] = 1.0
    plain = energy.conversion_switching(array, conversion)
    moved = energy.conversion_switching(array, conversion, final)
    # Code 1023 leaves no other P plate at VREF, so the charge is the termination's own,
    # one unit to VREF while topp rises 0.5 / 512.
    assert moved.charges[:-1] == plain.charges
    assert moved.charges[-1] == pytest.approx(0.5 - 0.5 / 512)


# missing or garbled input

def renamed_array():
    array = converter.ideal_array()
    array.p["b9"] = array.p.pop("b7")
    return array


def typed_array(value):
    groups = converter.ideal_array(unit=UNIT).p
    return converter.Array(dict(groups, b3=value), dict(groups))


@pytest.mark.parametrize("array, error", [
    (renamed_array(), ValueError),
    (typed_array("85f"), TypeError),
    (typed_array(None), TypeError),
    (typed_array(True), TypeError),
    (typed_array(math.nan), ValueError),
    (typed_array(-UNIT), ValueError),
    (replace(converter.ideal_array(), parasitic_p="12f"), TypeError),
    (replace(converter.ideal_array(), vref=0.0), ValueError),
    (replace(converter.ideal_array(), vcm_level=1.0), ValueError),
    (replace(converter.ideal_array(), vcm_level="0.5"), TypeError),
    ({"p": {}, "n": {}}, TypeError),
    (None, TypeError),
])
def test_garbled_array_raises(array, error):
    conversion = converter.convert(converter.ideal_array(), 0.1)
    with pytest.raises(error):
        energy.conversion_switching(array, conversion)
    with pytest.raises(error):
        energy.ssc_energies(array)


def test_wrong_group_names_in_the_array_are_refused_when_made():
    groups = converter.ideal_array().p
    with pytest.raises(ValueError):
        converter.Array({("b9" if name == "b7" else name): value
                         for name, value in groups.items()}, dict(groups))


def with_plates(conversion, index, change):
    steps = list(conversion.steps)
    plates = {side: dict(steps[index].plates[side]) for side in "pn"}
    change(plates)
    steps[index] = replace(steps[index], plates=plates)
    return steps


def renamed(plates):
    plates["n"]["b8"] = plates["n"].pop("b7")


def between_levels(plates):
    plates["p"]["b2"] = 0.7


def not_a_number(plates):
    plates["p"]["b2"] = "0.5"


def one_side(plates):
    del plates["n"]


@pytest.mark.parametrize("change, error", [
    (renamed, ValueError),
    (between_levels, ValueError),
    (not_a_number, TypeError),
    (one_side, ValueError),
])
def test_garbled_plate_levels_raise(change, error):
    array = converter.ideal_array()
    steps = with_plates(converter.convert(array, -0.4), 4, change)
    with pytest.raises(error):
        energy.conversion_switching(array, steps)


def test_missing_step_raises():
    array = converter.ideal_array()
    with pytest.raises(ValueError):
        energy.conversion_switching(array, converter.convert(array, 0.3).steps[:-1])


def test_step_without_plates_raises():
    array = converter.ideal_array()
    steps = list(converter.convert(array, 0.3).steps)
    steps[2] = converter.Step(steps[2].clock, steps[2].bit, steps[2].topp, steps[2].topn,
                              steps[2].decision)
    with pytest.raises(ValueError):
        energy.conversion_switching(array, steps)


def test_levels_without_a_move_raise():
    array = converter.ideal_array()
    with pytest.raises(ValueError):
        energy.switching(array, [converter.track_plates(array)])


# charge of whole conversions, the track reset and the bottom-plate wiring in

@pytest.mark.parametrize("code", [0, 7, 511, 512, 768, 1023])
def test_supplies_of_an_ideal_array(code):
    array = converter.ideal_array()
    supplies = energy.conversion_supplies(array, code)
    # VREF recharges the 256 units that sit at VCM or ground after the last move, less what the
    # sampled input returns, which is the 256 of finding 33 on top of the switching energy.
    # VCM takes 256 C·VREF back at the second step for every code (192 lower, 64 higher).
    assert supplies.vref == pytest.approx(energy.ssc_energies(array).per_code[code] + 256, rel=1e-12)
    assert supplies.vcm == pytest.approx(-256, rel=1e-12)


@pytest.mark.parametrize("code, lower", [(700, "n"), (300, "p")])
def test_ground_wiring_of_the_lower_msb_draws_on_vref(code, lower):
    array = converter.ideal_array()
    plain = energy.conversion_supplies(array, code)
    for side, extra in ((lower, 3.0), (converter.other(lower), 0.0)):
        wired = replace(array, bottom={((side, "msb"), converter.GROUND): 3.0})
        supplies = energy.conversion_supplies(wired, code)
        # the lower MSB rises by VREF at the second step and falls to ground at the reset
        assert supplies.vref - plain.vref == pytest.approx(extra, rel=1e-12)
        assert supplies.vcm == pytest.approx(plain.vcm, rel=1e-12)


def test_msb_to_termination_wiring_carries_vref_into_vcm():
    array = converter.ideal_array()
    plain = energy.conversion_supplies(array, 900)
    wired = replace(array, bottom={(("n", "term"), ("n", "msb")): 2.0})
    supplies = energy.conversion_supplies(wired, 900)
    # Second step: the lower MSB rises 1 and the termination falls 0.5, so VREF gives 1.5 Cc and
    # VCM takes 1.5 Cc back. Reset: the termination rises 0.5 from VCM while the MSB falls 1 to
    # ground, so VREF gives 1.5 Cc more.
    assert supplies.vref - plain.vref == pytest.approx(3 * 2.0, rel=1e-12)
    assert supplies.vcm - plain.vcm == pytest.approx(-1.5 * 2.0, rel=1e-12)


def test_supplies_scale_with_the_levels():
    array = mismatched_array(seed=2)
    low = replace(array, vref=0.9)
    assert energy.conversion_supplies(low, 401).vref == pytest.approx(
        0.9 * energy.conversion_supplies(array, 401).vref, rel=1e-12, abs=0)
    # VCM 50 mV above VREF/2 leaves the second step a 0.45 V drop, and the ideal array then
    # returns 256 * 0.55 - 384 = -243.2 to VCM at that step, a little less over the conversion
    ideal = converter.ideal_array()
    ratio = (energy.conversion_supplies(replace(ideal, vcm_level=0.55), 401).vcm
             / energy.conversion_supplies(ideal, 401).vcm)
    assert 0.90 < ratio < 243.2 / 256


@pytest.mark.parametrize("change, error", [
    ({"bottom": {(("p", "msb"), ("p", "b9")): 1.0}}, ValueError),
    ({"bottom": {(("p", "msb"), ("p", "msb")): 1.0}}, ValueError),
    ({"bottom": {(("p", "msb"),): 1.0}}, ValueError),
], ids=["unknown group", "one node twice", "one node"])
def test_garbled_bottom_wiring_is_refused(change, error):
    with pytest.raises(error):
        replace(converter.ideal_array(), **change)


def test_negative_bottom_wiring_and_a_code_out_of_range_raise():
    with pytest.raises(ValueError):
        energy.conversion_supplies(replace(converter.ideal_array(),
                                           bottom={(("p", "b3"), converter.GROUND): -1.0}), 5)
    for code in (-1, 1024):
        with pytest.raises(ValueError):
            energy.conversion_supplies(converter.ideal_array(), code)
