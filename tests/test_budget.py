import math

import pytest

from model import budget

MV2 = 1e-6


def test_quantisation_noise_is_lsb_squared_over_twelve():
    assert budget.lsb_volts() == pytest.approx(1.953125e-3)
    assert budget.quantisation_power() / MV2 == pytest.approx(0.318, abs=5e-4)


def test_allowed_noise_for_the_fast_row():
    assert budget.allowed_noise_power(54) / MV2 == pytest.approx(1.77, abs=0.01)


def test_fast_budget_sums_to_its_sndr():
    terms = budget.fast_mode_budget()
    assert sum(terms.values()) / MV2 == pytest.approx(1.020, abs=0.002)
    assert budget.sndr_db(terms.values()) == pytest.approx(56.4, abs=0.05)


def test_a_unit_slip_of_a_thousand_moves_sndr_by_thirty_db():
    terms = list(budget.fast_mode_budget().values())
    slipped = [terms[0], terms[1] * 1e3, terms[2], terms[3]]
    assert budget.sndr_db(terms) - budget.sndr_db(slipped) > 25


def test_quantisation_alone_is_the_ideal_converter():
    ideal = 6.02 * budget.BITS + 1.76 - 0.5
    assert budget.sndr_db([budget.quantisation_power()]) == pytest.approx(ideal, abs=0.05)


def test_empty_budget_fails():
    with pytest.raises(ValueError):
        budget.sndr_db([])
    with pytest.raises(ValueError):
        budget.sndr_db([0.0])


def test_level_in_dbfs_sets_the_sine_power():
    assert budget.sine_power(0) == pytest.approx(0.5)
    assert 10 * math.log10(budget.sine_power(0) / budget.sine_power(-6)) == pytest.approx(6, abs=1e-9)
