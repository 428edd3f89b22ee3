import math

import pytest

from dabra.trimfit import (choose_gain, choose_pump, full_scale_code, membrane, pump_step,
                           residual_at, fit_trim)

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


# full scale

def test_full_scale_code_from_the_period_law():
    # 88 fC per pulse at 1 uA is a period of 88 ns, so 20 us holds 227.27 of them
    assert full_scale_code(88e-15) == pytest.approx(227.2727, rel=1e-6)
    assert full_scale_code(88e-15, residual=1e-9) == pytest.approx(20e-6 / 89e-9, rel=1e-9)
    assert full_scale_code(88e-15, offset=10e-9) == pytest.approx(20e-6 * 0.99e-6 / 88e-15, rel=1e-9)


def test_full_scale_code_rejects_an_input_below_the_offset():
    with pytest.raises(ValueError):
        full_scale_code(88e-15, offset=2e-6)


# gain code

def test_gain_code_comes_nearest_the_middle_of_the_window():
    # 70 fC at code 8 scales with the drawn membrane; no other code lands nearer 228
    charge = 70e-15
    chosen = choose_gain(charge, 0.0)
    predicted = [full_scale_code(charge * membrane(code) / membrane(8)) for code in range(16)]
    assert 220 <= predicted[chosen] <= 236
    assert all(abs(predicted[chosen] - 228) <= abs(value - 228) for value in predicted)


# the membrane is 150 + 12 g fF; at 95 fC code 6 gives 233.3 and code 7 gives 221.3, so 6 is nearer 228
@pytest.mark.parametrize("charge, expected", [(95e-15, 6), (110e-15, 4), (140e-15, 0), (80e-15, 10), (70e-15, 13)])
def test_gain_code_against_the_drawn_membrane(charge, expected):
    assert choose_gain(charge, 0.0, base=150.0, unit=12.0) == expected


def test_an_offset_current_lowers_the_full_scale_code():
    assert full_scale_code(84.6e-15) > 236
    assert full_scale_code(84.6e-15, offset=5e-9) < 236
    # 40 nA takes 4% off: code 9 moves from 238.4 to 228.9, code 10 from 227.8 to 218.7
    assert choose_gain(80e-15, 40e-9, base=150.0, unit=12.0) == 9
    assert choose_gain(80e-15, 0.0, base=150.0, unit=12.0) == 10


def test_gain_code_from_a_measured_charge_per_code():
    # 80 fC at code 8 and 4 fC per code: code 9 gives 238.1, code 10 gives 227.3
    assert choose_gain(80e-15, 0.0, per_code=4e-15) == 10
    # 70 fC with 5 fC per code: code 11 gives 235.3 and code 12 gives 222.2, 5.8 and 5.3 from the middle
    assert choose_gain(70e-15, 0.0, per_code=5e-15) == 12


def test_gain_code_outside_the_window_fails_or_is_returned_when_not_strict():
    # 140 fC at code 0 gives 234.3, and code 1 with 200 fC only 100, so none lies within 240 to 250
    with pytest.raises(ValueError):
        choose_gain(140e-15, 0.0, measured_at=0, per_code=60e-15, floor=240, ceiling=250)
    assert choose_gain(140e-15, 0.0, measured_at=0, per_code=60e-15, floor=240, ceiling=250, strict=False) == 0


def test_gain_code_fails_when_none_qualifies():
    with pytest.raises(ValueError):
        choose_gain(20e-15, 0.0)


def test_membrane_refuses_a_code_outside_the_span():
    with pytest.raises(ValueError):
        membrane(16)
    with pytest.raises(ValueError):
        membrane(-1)


# pump code

def test_pump_step_is_two_units_of_the_interval_over_fifty_fingers():
    assert pump_step(32e-9) == pytest.approx(1.28e-9)
    assert pump_step(42e-9) == pytest.approx(1.68e-9)
    with pytest.raises(ValueError):
        pump_step(0.0)


@pytest.mark.parametrize("residual, expected", [
    (0.0, 4), (0.3e-9, 4), (0.35e-9, 5), (-0.35e-9, 3), (1.9e-9, 7), (-2.5e-9, 0),
])
def test_pump_code_nearest_zero_residual(residual, expected):
    assert choose_pump(residual, 0.64e-9) == expected


def test_pump_code_fails_outside_the_span():
    with pytest.raises(ValueError):
        choose_pump(2.3e-9, 0.64e-9)
    with pytest.raises(ValueError):
        choose_pump(-2.9e-9, 0.64e-9)
    with pytest.raises(ValueError):
        choose_pump(math.nan, 0.64e-9)


def test_residual_moves_against_the_pump_code():
    assert residual_at(1e-9, 0.64e-9, 0) == pytest.approx(1e-9 + 4 * 0.64e-9)
    assert residual_at(1e-9, 0.64e-9, 7) == pytest.approx(1e-9 - 3 * 0.64e-9)
    assert residual_at(0.2e-9, 0.5e-9, 2, measured_at=3) == pytest.approx(0.7e-9)
