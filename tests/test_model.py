import numpy as np
import pytest

from dabra.converter import Levels, Setting, SimulationError
from dabra.model import (Blocks, ModelPart, compile_model, from_figures, lost_time, records, spike_times,
                         split_period, windows)

SHARE = 0.73
SWING = 0.4
CAPACITANCE = 190e-15
TAU = [(5 + 2 * code) * 47e-9 / 50 for code in range(8)]
CURRENTS = (125e-9, 500e-9, 875e-9)


def blocks(lost=(6e-9, 6e-9, 6e-9), constant=0.0):
    threshold = [SWING * (CAPACITANCE + (code - 8) * 9.5e-15) for code in range(16)]
    slope = [SHARE * current / CAPACITANCE for current in CURRENTS]
    return Blocks(threshold=threshold, swing=SWING, share=SHARE, slope=slope, lost=list(lost), tau=TAU,
                  charge_constant=constant, pump_interval=47e-9, capacitance=CAPACITANCE)


def expected_period(parameters, current, gain, trim):
    membrane = SHARE * current
    charge = parameters.threshold[gain] - parameters.tau[trim] * membrane - parameters.charge_constant
    rate = membrane * SWING / parameters.threshold[gain]
    # linear between the slopes and along the end segments beyond them
    k = 0 if rate < parameters.slope[1] else 1
    lost = parameters.lost[k] + (parameters.lost[k + 1] - parameters.lost[k]) * (rate - parameters.slope[k]) / (
        parameters.slope[k + 1] - parameters.slope[k])
    return charge / membrane + lost


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return compile_model(tmp_path_factory.mktemp("image"))


def model_part(folder, image, parameters):
    path = folder / "parameters.txt"
    parameters.write(path)
    return ModelPart(folder, folder / "header", folder / "cells", 1.2, parameters=path, image=image,
                     pump_interval=parameters.pump_interval)


@pytest.mark.parametrize("gain, trim", [(8, 4), (5, 3), (11, 0)])
def test_settled_period_follows_the_period_law(tmp_path, image, gain, trim):
    parameters = blocks(lost=(6e-9, 7e-9, 9e-9), constant=0.2e-15)
    part = model_part(tmp_path, image, parameters)
    periods, interval = part.steady(Setting(trim=trim, gain=gain), list(CURRENTS))
    assert interval == 47e-9
    for current, period in zip(CURRENTS, periods):
        assert period == pytest.approx(expected_period(parameters, current, gain, trim), abs=2e-12)


def test_pump_code_shortens_and_gain_code_lengthens_the_period(tmp_path, image):
    part = model_part(tmp_path, image, blocks())
    (base,), _ = part.steady(Setting(trim=4, gain=8), [500e-9])
    (pumped,), _ = part.steady(Setting(trim=5, gain=8), [500e-9])
    (larger,), _ = part.steady(Setting(trim=4, gain=9), [500e-9])
    assert base - pumped == pytest.approx(TAU[5] - TAU[4], abs=2e-12)
    assert larger - base == pytest.approx(SWING * 9.5e-15 / (SHARE * 500e-9), abs=2e-12)


def test_charge_is_integrated_across_a_step(tmp_path, image):
    # a step half way up a ramp: the rest of the charge comes at the new current
    parameters = blocks()
    part = model_part(tmp_path, image, parameters)
    folder = tmp_path / "step"
    folder.mkdir()
    (folder / "levels.txt").write_text("2e-07 3.5e-6\n8e-07 4e-6\n")
    from dabra.model import run_model
    lines = run_model(image, folder, part.arguments(Setting()) + [f"+levels={folder / 'levels.txt'}", "+spikes"],
                      "step")
    times = spike_times(lines)
    before = times[times < 3.5e-6]
    period = expected_period(parameters, 200e-9, 8, 4)
    assert np.diff(before)[-1] == pytest.approx(period, abs=2e-12)
    release = before[-1] + 6e-9
    left = parameters.threshold[8] - TAU[4] * SHARE * 200e-9 - SHARE * 200e-9 * (3.5e-6 - release)
    assert times[times > 3.5e-6][0] == pytest.approx(3.5e-6 + left / (SHARE * 800e-9), abs=2e-12)


def test_latched_code_is_the_window_count(tmp_path, image):
    parameters = blocks()
    part = model_part(tmp_path, image, parameters)
    codes = part.latched(Setting(), 500e-9, count=3)
    exact = 20e-6 / expected_period(parameters, 500e-9, 8, 4)
    assert all(abs(code - exact) < 1 for code in codes)


def test_ramp_rises_through_the_codes(tmp_path, image):
    part = model_part(tmp_path, image, blocks())
    starts, inputs, codes = part.ramp(Setting(), count=64)
    assert np.all(np.diff(inputs) > 0)
    assert starts[0] == pytest.approx(20.5e-6)
    assert inputs[0] == pytest.approx(1e-6 * 29.5e-6 / (64 * 20e-6))
    assert codes[0] == pytest.approx(20e-6 / expected_period(blocks(), inputs[0], 8, 4), abs=1)
    assert inputs[-1] == pytest.approx(1e-6 * (63.5 / 64), rel=1e-3)
    assert codes[-1] == pytest.approx(20e-6 / expected_period(blocks(), inputs[-1], 8, 4), abs=1)


def test_bad_parameter_file_fails(tmp_path, image):
    part = model_part(tmp_path, image, blocks())
    for text in ("threshold_16 1e-13\n", "share\n", "share x\n"):
        part.parameters.write_text(text)
        with pytest.raises(SimulationError):
            part.steady(Setting(), [500e-9])
    part.parameters = tmp_path / "missing.txt"
    with pytest.raises(SimulationError):
        part.steady(Setting(), [500e-9])


def test_records_refuse_garbled_lines():
    assert records(["spike 10", "other 3", "spike 20"], "spike", 1)[:, 0].tolist() == [10, 20]
    for lines in (["spike 10 20"], ["spike x"], ["spike 20", "spike 10"]):
        with pytest.raises(SimulationError):
            spike_times(lines)


def test_window_times_lead_the_latch():
    start, stop, code = windows(["window 43500000 114"])
    assert start[0] == pytest.approx(21e-6)
    assert stop[0] == pytest.approx(41e-6)
    assert code[0] == 114


def test_split_period_recovers_charge_and_lost_time():
    currents = np.array(CURRENTS) * SHARE
    charge, lost = split_period(currents, 70e-15 / currents + 7e-9)
    assert charge == pytest.approx(70e-15, rel=1e-9)
    assert lost == pytest.approx(7e-9, rel=1e-6)
    with pytest.raises(ValueError):
        split_period(currents, [1e-7, -1e-7, 1e-7])


@pytest.mark.parametrize("lost", [(7e-9, 7e-9, 7e-9), (7e-9, 6e-9, 8e-9)])
def test_block_figures_from_the_core_and_pump_decks(lost):
    units = [100e-15 + code * 10e-15 for code in range(16)]
    currents = np.array(CURRENTS) * SHARE
    swing, charge, tau, constant = 0.4, 80e-15, 11e-9, -0.1e-15
    pumped = tau * currents + constant
    periods = list((charge - pumped) / currents + np.array(lost))
    # the fourth level at gain code 4, with the lost time of its steeper slope
    other = charge - swing * 40e-15
    membrane = SHARE * 500e-9
    slopes = [current * swing / charge for current in currents]
    periods.append((other - tau * membrane - constant) / membrane
                   + lost_time(membrane * swing / other, slopes, list(lost)))
    core = {"periods": periods, "shares": [SHARE] * 4, "pump_charges": list(pumped) + [tau * membrane + constant]}
    pump = {"tp_ns": 47.0, "charge_const_fc": -0.3, **{f"tau_ns_code{code}": 5.0 + code for code in range(8)}}
    result = from_figures(units, core, pump)
    assert result.threshold[8] == pytest.approx(charge, rel=1e-3)
    assert result.swing == pytest.approx(swing, rel=1e-3)
    assert result.threshold[4] == pytest.approx(other, rel=1e-3)
    assert result.threshold[11] == pytest.approx(charge + swing * 30e-15, rel=1e-3)
    assert result.capacitance == pytest.approx(charge / swing, rel=1e-3)
    # a curved lost time leaves its least-squares part in the charge, and the periods stay exact
    assert np.array(result.lost) + result.threshold[8] / currents == pytest.approx(charge / currents + np.array(lost),
                                                                                 abs=2e-12)
    assert np.mean(result.lost) == pytest.approx(np.mean(lost), abs=0.3e-9)
    assert result.tau[4] == pytest.approx(tau)
    assert result.tau[3] == pytest.approx(tau - 1e-9)
    assert result.tau[7] == pytest.approx(tau + 3e-9)
    assert result.charge_constant == pytest.approx(constant, abs=1e-20)
