import importlib.util
import math
import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from model import adc, converter, energy, linearity

ROOT = Path(__file__).resolve().parents[1]
UNIT = 10e-15
LSB = 2.0 / 1024


def bench(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# VCM through the conversion

def test_vcm_relaxes_from_each_second_step_towards_the_tap():
    tap, resistance, capacitance, charge, clock_hz = 0.375, 8e3, 25e-12, 3e-12, 28e6
    tau, clock = resistance * capacitance, 1 / clock_hz
    lift = 0.12 / (1 - math.exp(-14 * clock / tau))
    levels = adc.vcm_at_decisions(tap, resistance, capacitance, charge, clock_hz)
    # D9 comes 13.5 clocks after the last conversion's step, D8 half a clock after this one's
    assert levels[0] == pytest.approx(tap + lift * math.exp(-13.5 * clock / tau), abs=1e-12)
    assert levels[1] == pytest.approx(tap + lift * math.exp(-0.5 * clock / tau), abs=1e-12)
    assert levels[9] == pytest.approx(tap + lift * math.exp(-8.5 * clock / tau), abs=1e-12)
    assert levels[1] == pytest.approx(0.49456, abs=1e-5)


def test_the_second_step_returns_256_units_at_vref_over_2():
    array = converter.ideal_array(unit=UNIT)
    assert energy.second_step_return(array) == pytest.approx(256 * UNIT, rel=1e-12)
    # each plate on VCM ends higher, so less comes back: 384 C VREF less 256 C VCM
    higher = replace(array, vcm_level=0.55)
    assert energy.second_step_return(higher) == pytest.approx(243.2 * UNIT, rel=1e-12)


def test_the_second_step_return_refuses_what_is_no_array():
    with pytest.raises(TypeError):
        energy.second_step_return({"p": {}, "n": {}})


def test_steady_vcm_finds_the_charge_and_the_level_together():
    array = converter.ideal_array(unit=UNIT)
    tap, resistance, capacitance, clock_hz = 0.375, 9e3, 22e-12, 7e6
    share = 1 - math.exp(-14 / clock_hz / (resistance * capacitance))
    # the level just after the step, V = tap + Q / (C share) with Q = (384 - 256 V) C_unit
    after = (tap + 384 * UNIT / (capacitance * share)) / (1 + 256 * UNIT / (capacitance * share))
    levels, charge = adc.steady_vcm(array, tap, resistance, capacitance, clock_hz, rounds=12)
    assert charge == pytest.approx((384 - 256 * after) * UNIT, rel=1e-9)
    assert levels == pytest.approx(adc.vcm_at_decisions(tap, resistance, capacitance, charge,
                                                        clock_hz), abs=1e-15)


def test_the_top_plates_carry_half_a_quarter_and_an_eighth_of_vcm_from_vref_over_2():
    array = converter.ideal_array(unit=UNIT)
    vcm = (0.5, 0.56, 0.54, 0.53, 0.5, 0.5, 0.5, 0.5, 0.5, 0.46)
    common = adc.common_modes(array, adc.Terms(vcm_decisions=vcm, ktc=False), vin=0.3)
    assert common[0] == pytest.approx(0.5, abs=1e-12)
    assert common[1] == pytest.approx(0.5 + 0.06 / 2, abs=1e-12)
    assert common[2] == pytest.approx(0.5 + 0.04 / 4, abs=1e-12)
    assert common[3] == pytest.approx(0.5 + 0.03 / 8, abs=1e-12)
    # only the termination unit is left on VCM at D0
    assert common[9] == pytest.approx(0.5 - 0.04 / 512, abs=1e-12)


def test_a_moving_vcm_leaves_a_symmetric_array_exact():
    array = converter.ideal_array(unit=UNIT)
    moving = adc.Terms(vcm_decisions=(0.5, 0.56, 0.54, 0.53, 0.52, 0.51, 0.5, 0.5, 0.5, 0.5),
                       ktc=False)
    assert adc.transition_levels(array, moving) == pytest.approx(
        [(code - 512) * LSB for code in range(1, 1024)], abs=1e-12)


def test_a_vcm_level_for_every_decision_or_none():
    array = converter.ideal_array(unit=UNIT)
    with pytest.raises(ValueError):
        replace(array, vcm_decisions=(0.5, 0.52))


# the offset at each decision's common mode

def test_the_bench_threshold_becomes_the_offset_with_its_sign_turned():
    terms = adc.offset_terms(3e-3, 1.2e-3, 0.06, 0.5)
    assert terms == {"offset": -3e-3, "offset_slope": pytest.approx(-0.02),
                     "offset_common_mode": 0.5}
    applied = adc.Terms(**terms)
    assert adc.offset_at(applied, 0.5) == pytest.approx(-3e-3, abs=1e-15)
    assert adc.offset_at(applied, 0.53) == pytest.approx(-3.6e-3, abs=1e-15)


def known_case():
    """An ideal array whose comparator's threshold rises 1.2 mV over the bench's 60 mV step, with
    VCM 40 mV high at D8 and at VREF/2 otherwise: the top plates stand 20 mV high at D8, so the
    threshold of every D8 decision rises by 0.4 mV."""
    array = converter.ideal_array(unit=UNIT)
    vcm = (0.5, 0.54) + (0.5,) * 8
    terms = adc.Terms(vcm_decisions=vcm, ktc=False,
                      **adc.offset_terms(1e-3, 1.2e-3, 0.06, 0.5))
    return array, terms


def test_the_term_moves_the_d8_transitions_by_a_known_amount():
    array, terms = known_case()
    levels, flat = adc.transition_levels_pair(array, terms)
    shift = 0.4e-3
    # codes 256 and 768 are set by D8, their neighbours by D0
    for code in (256, 768):
        assert levels[code - 1] - flat[code - 1] == pytest.approx(shift, abs=1e-12)
        assert levels[code - 1] == pytest.approx((code - 512) * LSB + 1e-3 + shift, abs=1e-12)
        for neighbour in (code - 1, code + 1):
            assert levels[neighbour - 1] == pytest.approx(flat[neighbour - 1], abs=1e-12)
    assert levels == pytest.approx(adc.transition_levels(array, terms), abs=1e-15)


def test_the_term_gives_a_known_dnl_at_codes_256_and_768():
    array, terms = known_case()
    levels, flat = adc.transition_levels_pair(array, terms)
    with_term = linearity.dnl(levels)
    step = 0.4e-3 / LSB
    assert step == pytest.approx(0.2048)
    for code in (256, 768):
        assert with_term.dnl[code - 1] == pytest.approx(-step, abs=1e-9)
        assert with_term.dnl[code - 2] == pytest.approx(step, abs=1e-9)
    assert with_term.dnl_max == pytest.approx(step, abs=1e-9)
    assert linearity.dnl(flat).dnl_max == pytest.approx(0, abs=1e-9)


def test_the_linearity_bench_takes_its_terms_from_the_bench_figures():
    array = converter.ideal_array(unit=UNIT)
    offset = {"offset_fast_mv": 1.0, "offset_change_fast_uv": 1200.0, "cm_step_mv": 60.0}
    divider = {"vcm_v": 0.375, "vcm_rth_kohm": 9.0, "vcm_cap_pf": 22.0}
    terms = bench("linearity").mode_terms(array, offset, divider, "fast", 1.0)
    levels, _ = adc.steady_vcm(array, 0.375, 9e3, 22e-12, 28e6)
    assert terms.vcm_decisions == pytest.approx(levels, abs=1e-15)
    assert terms.offset == pytest.approx(-1e-3)
    assert terms.offset_slope == pytest.approx(-0.02)
    assert terms.offset_common_mode == 0.5


# the linearity bench's pieces

HEADER = """* tt sample 7
.lib /kit/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/cornerDIO.lib dio_tt
.option seed=7 method=gear reltol=1e-4
"""


def test_the_mismatch_seed_comes_from_a_sample_header():
    assert bench("linearity").mismatch_seed(HEADER) == 7


def test_a_nominal_header_has_no_mismatch_seed():
    nominal = HEADER.replace("mos_tt_mismatch", "mos_tt")
    assert bench("linearity").mismatch_seed(nominal) is None


def test_a_sample_header_without_a_seed_has_none():
    assert bench("linearity").mismatch_seed(HEADER.replace("seed=7 ", "")) is None


@pytest.mark.parametrize("fast, slow, worse", [(0.3, 0.2, "fast"), (0.2, 0.3, "slow")])
def test_the_worse_mode_is_picked_in_either_order(fast, slow, worse):
    results = {"fast": (linearity.Dnl([fast], LSB, 1, 0),),
               "slow": (linearity.Dnl([slow], LSB, 1, 0),)}
    assert bench("linearity").worse_mode(results) == worse


# the agreement bench's input

def test_the_agreement_fails_on_a_run_without_its_common_modes(tmp_path):
    lines = ["code = 768", "vin_diff_v = 0.5", "vref_pin_v = 0.998", "vcm_v = 0.45",
             "vref_charge_pc = 8", "vcm_charge_pc = -3"]
    lines += [f"vcm_at_d{bit} = 0.45" for bit in range(10)]
    lines += [f"cm_at_d{bit} = 0.5" for bit in range(10) if bit != 8]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "model_agreement.py")],
                         cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "cm_at_d8" in run.stderr
