from pathlib import Path

import numpy as np
import pytest

from dabra import converter
from dabra.converter import Part, SimulationError, average_between, planned_period, post_power, revise, trim_search
from dabra.trimfit import Codes, TrimFit


def make_part(folder, seed=1):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f".option seed={seed}\n.temp 27\n")
    netlist = folder / "cells.spice"
    netlist.write_text(".subckt nc_bias a b\n.ends\n")
    return Part(folder, header, netlist, 1.2)


@pytest.fixture
def searches(tmp_path, monkeypatch):
    monkeypatch.setattr(converter, "TRIMS", tmp_path / "trim")
    calls = []

    def search(part):
        calls.append(part.folder)
        return Codes(6, 2), {125e-9: 29.8, 500e-9: 117.9, 875e-9: 206.1, 1e-6: 235.9}, [("gain_code", 6), ("code_1u", 235.9)]
    monkeypatch.setattr(converter, "search", search)
    return calls


def test_one_search_serves_every_bench_of_a_part(tmp_path, searches, capsys):
    first = trim_search(make_part(tmp_path / "midpoint"))
    second = trim_search(make_part(tmp_path / "ripple"))
    assert searches == [tmp_path / "midpoint"]
    assert first == second
    assert second[0] == Codes(6, 2)
    assert second[1][500e-9] == pytest.approx(117.9)
    assert capsys.readouterr().out.count("gain_code = 6") == 2


def test_the_bench_named_in_a_comment_does_not_part_the_record(tmp_path, searches):
    for name in ("convert", "ripple"):
        part = make_part(tmp_path / name)
        part.netlist.write_text(f"* The cells of bench {name}\n" + part.netlist.read_text())
        trim_search(part)
    assert len(searches) == 1


def test_another_sample_is_searched_again(tmp_path, searches):
    trim_search(make_part(tmp_path / "one", seed=1))
    trim_search(make_part(tmp_path / "two", seed=2))
    assert len(searches) == 2


def test_a_failed_search_fails_every_bench_without_a_second_search(tmp_path, monkeypatch):
    monkeypatch.setattr(converter, "TRIMS", tmp_path / "trim")
    calls = []

    def search(part):
        calls.append(part.folder)
        raise SimulationError("timestep too small")
    monkeypatch.setattr(converter, "search", search)
    for name in ("midpoint", "convert"):
        with pytest.raises(SimulationError, match="timestep too small"):
            trim_search(make_part(tmp_path / name))
    assert len(calls) == 1


def test_planned_period_scales_with_the_membrane_and_keeps_a_margin():
    fit = TrimFit(charge=94e-15, residual=-1e-9, offset=-2e-9)
    nominal = planned_period(fit, 8, margin=1.0)(500e-9)
    assert nominal == pytest.approx(94e-15 / 502e-9)
    assert planned_period(fit, 6, margin=1.0)(500e-9) < nominal
    assert planned_period(fit, 8)(500e-9) == pytest.approx(1.2 * nominal)


def test_average_between_takes_the_mean_over_the_span():
    time = np.linspace(0, 1, 11)
    assert average_between(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)


def test_power_is_averaged_over_whole_periods(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    # 100 ns pulses every 1 us, 5 uW while high and 1 uW while low, mean 1.4 uW
    time = np.arange(0, 20e-6, 1e-9)
    high = (time % 1e-6) < 100e-9
    spike = np.where(high & (time > 0.5e-6), 1.2, 0.0)
    power = np.where(high, -5e-6, -1e-6)
    rows = np.column_stack([time, spike, time, power])
    np.savetxt(tmp_path / "spike.txt", rows)
    post_power(tmp_path, settle=2.2e-6)
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.strip().splitlines())
    assert float(figures["analog_uw"]) == pytest.approx(1.4, rel=1e-3)
    assert float(figures["code_1u"]) == pytest.approx(20.0, rel=1e-6)
    assert int(float(figures["periods"])) == 16


def fit_at(charge, residual, code_1u=228.0, offset=0.0):
    return {"fit": TrimFit(charge, residual, offset), "codes": {1e-6: code_1u}}


def test_a_residual_within_half_a_step_or_1_ns_keeps_the_pump_code():
    first = fit_at(94e-15, 0.0)
    for residual in (-0.9e-9, 0.9e-9):
        assert revise(first, fit_at(94e-15, residual), 8, 4, 1e-9)[1] == 4
    assert revise(first, fit_at(94e-15, 1.6e-9), 8, 4, 3.4e-9)[1] == 4


def test_a_residual_nearer_another_code_moves_the_pump_code_its_way():
    first = fit_at(94e-15, 0.0)
    # the tt part of the drawn core: -1.55 ns at code 3 with 1.85 ns steps
    assert revise(first, fit_at(94e-15, -1.55e-9), 8, 3, 1.85e-9)[1] == 2
    first = fit_at(94e-15, 0.0)
    # a positive residual is lost time not yet returned, so more copies are steered
    assert revise(first, fit_at(94e-15, 2.7e-9), 8, 4, 1e-9)[1] == 7
    assert revise(first, fit_at(94e-15, -2.5e-9), 8, 5, 1.2e-9)[1] == 3


def test_gain_is_revised_from_the_charge_of_the_two_fits():
    # 115.6 fC at code 8 and 87.0 fC at code 3 give 5.7 fC per code; code 3 stays nearest 228
    first = fit_at(115.56e-15, 1.2e-9)
    assert revise(first, fit_at(86.99e-15, -2.49e-9, 238.0), 3, 5, 1.21e-9) == (3, 3)
