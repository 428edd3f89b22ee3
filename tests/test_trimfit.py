import math

import pytest

from dabra.trimfit import best_code, fit_trim

CURRENTS = [125e-9, 500e-9, 875e-9]


def periods(charge, residual, offset, currents=CURRENTS):
    return [(charge + current * residual) / (current - offset) for current in currents]


# fit

@pytest.mark.parametrize("charge, residual, offset", [
    (72e-15, 0.5e-9, 0.0),
    (72e-15, -0.3e-9, 0.0),
    (72e-15, 0.2e-9, 2e-9),
    (60e-15, 1.7e-9, -1e-9),
])
def test_exact_solve_recovers_every_term(charge, residual, offset):
    fit = fit_trim(CURRENTS, periods(charge, residual, offset))
    assert fit.charge == pytest.approx(charge, rel=1e-9)
    assert fit.residual == pytest.approx(residual, rel=1e-7, abs=1e-18)
    assert fit.offset == pytest.approx(offset, abs=1e-15)


def test_offset_is_not_read_as_lost_time():
    with_offset = fit_trim(CURRENTS, periods(72e-15, 0.4e-9, 3e-9))
    without = fit_trim(CURRENTS, periods(72e-15, 0.4e-9, 0.0))
    assert with_offset.residual == pytest.approx(without.residual, rel=1e-7)
    assert with_offset.offset == pytest.approx(3e-9, rel=1e-6)


def test_least_squares_with_more_points():
    currents = [100e-9, 250e-9, 500e-9, 750e-9, 1e-6]
    fit = fit_trim(currents, periods(72e-15, 0.6e-9, 1e-9, currents))
    assert fit.charge == pytest.approx(72e-15, rel=1e-9)
    assert fit.residual == pytest.approx(0.6e-9, rel=1e-7)
    assert fit.offset == pytest.approx(1e-9, rel=1e-6)


def test_point_order_does_not_matter():
    forward = fit_trim(CURRENTS, periods(72e-15, 0.5e-9, 1e-9))
    backward = fit_trim(CURRENTS[::-1], periods(72e-15, 0.5e-9, 1e-9)[::-1])
    assert backward.residual == pytest.approx(forward.residual, rel=1e-9)


@pytest.mark.parametrize("currents, values", [
    ([125e-9, 500e-9], [1e-6, 2e-7]),
    ([125e-9, 125e-9, 500e-9], [5.8e-7, 5.8e-7, 1.45e-7]),
    ([125e-9, 500e-9, 875e-9], [1e-6, 2e-6, 3e-6]),
    ([125e-9, 500e-9, 875e-9], [5.8e-7, math.nan, 8.3e-8]),
    ([125e-9, 500e-9, 875e-9], [5.8e-7, 1.45e-7]),
    ([-125e-9, 500e-9, 875e-9], [5.8e-7, 1.45e-7, 8.3e-8]),
], ids=["two points", "repeated current", "collinear", "nan", "lengths", "negative current"])
def test_fit_rejects_bad_points(currents, values):
    with pytest.raises(ValueError):
        fit_trim(currents, values)


# code choice

@pytest.mark.parametrize("values, expected", [
    ([0.3e-9, -0.1e-9, 0.2e-9], 1),
    ([0.2e-9, -0.1e-9, 0.3e-9], 1),
    ([-0.5e-9, 0.4e-9], 1),
    ([0.4e-9, -0.5e-9], 0),
    ([1.2, 0.7, 0.2, -0.3, -0.8], 2),
    ([-0.8, -0.3, 0.2, 0.7, 1.2], 2),
])
def test_best_code_from_a_sequence(values, expected):
    assert best_code(values) == expected


def test_best_code_from_an_unordered_mapping():
    assert best_code({4: 0.05, 0: -0.5, 7: -0.02, 2: 0.3}) == 7
    assert best_code({7: -0.02, 2: 0.3, 4: 0.05, 0: -0.5}) == 7


def test_tie_goes_to_the_lower_code():
    assert best_code({2: 0.1, 5: -0.1}) == 2
    assert best_code({5: -0.1, 2: 0.1}) == 2
    assert best_code([0.3, -0.1, 0.1]) == 1


def test_best_code_rejects_empty_and_unknown_values():
    with pytest.raises(ValueError):
        best_code([])
    with pytest.raises(ValueError):
        best_code({0: 0.1, 1: math.nan})
