import importlib.util
import math
import random
from dataclasses import replace
from pathlib import Path

import pytest

from model import adc, converter

ROOT = Path(__file__).resolve().parents[1]
LSB = 2.0 / 1024


def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def centre(code, vref=1.0):
    return (code - 511.5) * 2 * vref / 1024


# settling

def test_settling_leaves_its_share_of_each_move_behind():
    comparator = adc.Comparator(adc.Terms(settling=0.01))
    assert comparator.difference(9, 0.6, 0.4) == pytest.approx(0.2, abs=1e-12)
    # P fell 0.25 and N rose 0.25: each still lags by 1 % of its move
    seen_p = 0.35 + 0.01 * 0.25
    seen_n = 0.65 - 0.01 * 0.25
    assert comparator.difference(8, 0.35, 0.65) == pytest.approx(seen_p - seen_n, abs=1e-12)


def test_settling_share_of_the_driver_bench():
    driver = {"t_settle_ns": 5.0, "tau_vcm_ns": 0.4, "tau_vss_ns": 1.0, "tau_vref_ns": 0.6,
              "tau_msb_ns": 0.8}
    # 1 mV of a VREF/4 step, decaying with the slowest tau over the rest of the high phase
    expected = 4e-3 * math.exp(-(0.5e9 / 28e6 - 5.0) / 1.0)
    assert expected == pytest.approx(1.0430e-8, rel=1e-3)
    assert model_bench().settling_share(driver, 1.0, 28e6) == pytest.approx(expected, rel=1e-9)


# droop

DROOP = adc.Terms(droop=((0.0, 1e-4), (0.5, 2e-4), (1.0, 4e-4)))


@pytest.mark.parametrize("level, drift", [(-0.1, 1e-4), (0.0, 1e-4), (0.25, 1.5e-4),
                                          (0.75, 3e-4), (1.0, 4e-4), (1.2, 4e-4)])
def test_droop_per_clock_between_the_measured_levels(level, drift):
    assert adc.droop_per_clock(DROOP, level) == pytest.approx(drift, abs=1e-15)


def test_droop_without_measured_levels_is_none():
    assert adc.droop_per_clock(adc.Terms(), 0.3) == 0.0


def test_droop_adds_up_clock_by_clock_from_the_opening_edge():
    comparator = adc.Comparator(DROOP)
    # D9 half a clock after the switch opens
    expected = (0.5 + 0.5 * 2e-4) - (1.0 + 0.5 * 4e-4)
    assert comparator.difference(9, 0.5, 1.0) == pytest.approx(expected, abs=1e-12)
    # D8 one clock later, each plate drifting at the rate of where it has drifted to
    drift_p = 0.5 * 2e-4 + adc.droop_per_clock(DROOP, 0.25 + 0.5 * 2e-4)
    drift_n = 0.5 * 4e-4 + adc.droop_per_clock(DROOP, 0.75 + 0.5 * 4e-4)
    expected = (0.25 + drift_p) - (0.75 + drift_n)
    assert comparator.difference(8, 0.25, 0.75) == pytest.approx(expected, abs=1e-12)


def test_decisions_fall_in_the_low_half_of_each_clock_from_the_opening():
    assert adc.DECISION_CLOCKS == [0.5 + step for step in range(10)]


# offset, noise and kT/C

def test_offset_moves_every_code_by_itself():
    array = converter.ideal_array(unit=10e-15)
    terms = adc.Terms(offset=3 * LSB, ktc=False)
    assert adc.convert(array, terms, centre(512)) == 515
    assert adc.convert(array, replace(terms, offset=-3 * LSB), centre(512)) == 509


def test_comparator_noise_has_the_given_rms():
    comparator = adc.Comparator(adc.Terms(noise=1e-3), random.Random(5))
    draws = [comparator.fresh().difference(9, 0.5, 0.5) for _ in range(20000)]
    mean = sum(draws) / len(draws)
    rms = math.sqrt(sum((draw - mean) ** 2 for draw in draws) / len(draws))
    assert abs(mean) < 5e-5
    assert rms == pytest.approx(1e-3, rel=0.03)


def test_quiet_terms_draw_no_noise():
    terms = adc.Terms(noise=1e-3).quiet()
    assert terms.noise == 0.0 and not terms.ktc


def test_ktc_of_a_whole_side():
    array = converter.ideal_array(unit=10.6e-15)
    sigma = adc.ktc_sigma(array, adc.Terms(temperature=300.0), "p")
    assert sigma == pytest.approx(27.63e-6, rel=1e-3)


# reference and load

def test_reference_at_the_pin_scales_the_codes():
    array = converter.ideal_array(unit=10e-15)
    assert adc.convert(array, adc.Terms(vref=1.0, ktc=False), 0.48) == 757
    assert adc.convert(array, adc.Terms(vref=0.98, ktc=False), 0.48) == 762


def test_block_load_sums_strap_switch_and_comparator_less_the_coupling():
    to_ground, coupling = adc.block_load({"c_out_ff": 6.0},
                                         {"load_p_ff": 8.0, "load_n_ff": 9.0, "cx_ff": 0.5},
                                         {"c_strap_ff": 1.5})
    assert coupling == pytest.approx(0.5e-15, abs=1e-21)
    assert to_ground["p"] == pytest.approx(14.5e-15, abs=1e-21)
    assert to_ground["n"] == pytest.approx(15.5e-15, abs=1e-21)


def test_array_load_counts_its_coupling_twice():
    array = converter.ideal_array(unit=10e-15, parasitic=2e-15, coupling=0.25e-15)
    array = replace(array, cross_p={"b0": 0.1e-15})
    assert adc.array_load(array, "p") == pytest.approx(2.6e-15, abs=1e-21)
    assert adc.array_load(array, "n") == pytest.approx(2.5e-15, abs=1e-21)


def test_loaded_array_carries_the_terms():
    array = converter.ideal_array(unit=10e-15, parasitic=2e-15, coupling=0.25e-15)
    terms = adc.Terms(vref=0.99, vcm=0.51, load_p=13e-15, load_n=14e-15, coupling=0.5e-15)
    loaded = adc.loaded(array, terms)
    assert loaded.parasitic_p == pytest.approx(15e-15, abs=1e-21)
    assert loaded.parasitic_n == pytest.approx(16e-15, abs=1e-21)
    assert loaded.coupling == pytest.approx(0.75e-15, abs=1e-21)
    assert (loaded.vref, loaded.vcm) == (0.99, 0.51)


def closure_case(whole_p, whole_n):
    array = converter.ideal_array(unit=10e-15, parasitic=2e-15, coupling=0.25e-15)
    rest, coupling = adc.block_load({"c_out_ff": 6.0},
                                    {"load_p_ff": 8.0, "load_n_ff": 9.0, "cx_ff": 0.5},
                                    {"c_strap_ff": 1.0})
    return adc.load_closure(array, rest, coupling, {"load_p_ff": whole_p, "load_n_ff": whole_n})


def test_load_closure_of_parts_that_add_up():
    # array 2.5, strap 1, switch 6 and comparator 8 or 9 fF, each Cp + 2 Cx a side
    assert closure_case(17.5, 18.5) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("whole_p, whole_n, gap", [(17.0, 18.3, 0.5), (17.3, 18.0, 0.5),
                                                   (18.5, 18.3, -1.0), (17.4, 19.5, -1.0)])
def test_load_closure_takes_the_larger_gap_with_its_sign(whole_p, whole_n, gap):
    assert closure_case(whole_p, whole_n) == pytest.approx(gap, abs=1e-9)
