import numpy as np
import pytest

from dabra.converter import (Levels, Part, Setting, SimulationError, code_shift, high_and_low_times, midpoint_error,
                             pump_intervals, set_params, settle_time, settled_periods)
from dabra.loop import insert_probe


def ramp(stop=10e-6, level=1.2, points=1001):
    time = np.linspace(0, 30e-6, 3 * points)
    return time, np.clip(time / stop, 0, 1) * level


def train(intervals, start=1e-6):
    return start + np.concatenate([[0], np.cumsum(intervals)])


def test_settle_from_ninety_percent():
    early = [200e-9] * 60
    late = [150e-9] * 80
    times = train(early + late)
    supply_time, supply = ramp()
    settle, final = settle_time(times, supply_time, supply)
    assert final == pytest.approx(150e-9)
    assert settle == pytest.approx(times[60] - 9e-6, abs=1e-9)


def test_settle_sees_a_slower_and_a_faster_start():
    supply_time, supply = ramp()
    for first in (100e-9, 300e-9):
        times = train([first] * 90 + [150e-9] * 80)
        settle, _ = settle_time(times, supply_time, supply)
        assert settle == pytest.approx(times[90] - 9e-6, abs=1e-9)


def test_settle_within_one_percent_counts_as_settled():
    supply_time, supply = ramp()
    times = train([151e-9] * 60 + [150e-9] * 80)
    settle, _ = settle_time(times, supply_time, supply)
    assert settle == 0.0


def test_settle_fails_without_a_supply_crossing():
    supply_time, supply = ramp()
    with pytest.raises(ValueError):
        settle_time(train([150e-9] * 100), supply_time, supply * 0.5 * (supply_time < 5e-6))


def test_settle_fails_when_still_moving():
    supply_time, supply = ramp()
    times = train(list(np.linspace(200e-9, 150e-9, 120)))
    with pytest.raises(ValueError):
        settle_time(times, supply_time, supply)


def test_settle_fails_on_too_few_pulses():
    supply_time, supply = ramp()
    with pytest.raises(ValueError):
        settle_time(train([150e-9] * 5), supply_time, supply)


NETLIST = """* cells
.subckt nc_other a b
xbo b pd a a sg13_lv_nmos w=1u l=1u
.ends
.subckt nc_conveyor pd mem vg vbp vcp vdda vssa
xcg mem vg pd vssa sg13_lv_nmos w=7.5u l=0.13u ng=50
xbo vg pd vssa vssa sg13_lv_nmos w=8u l=2u
.ends nc_conveyor
"""


def test_probe_goes_on_the_booster_gate_only():
    probed = insert_probe(NETLIST).splitlines()
    assert "xbo vg pd_probe vssa vssa sg13_lv_nmos w=8u l=2u" in probed
    assert "vloopprobe pd_probe pd 0" in probed
    assert "xbo b pd a a sg13_lv_nmos w=1u l=1u" in probed
    assert "xcg mem vg pd vssa sg13_lv_nmos w=7.5u l=0.13u ng=50" in probed


def test_probe_needs_exactly_one_booster():
    with pytest.raises(SimulationError):
        insert_probe(NETLIST.replace("xbo vg", "xbx vg"))
    doubled = NETLIST.replace(".ends nc_conveyor", "xbo vg pd vssa vssa sg13_lv_nmos w=8u l=2u\n.ends")
    with pytest.raises(SimulationError):
        insert_probe(doubled)


def test_probe_refuses_a_gate_elsewhere():
    with pytest.raises(SimulationError):
        insert_probe(NETLIST.replace("xbo vg pd vssa", "xbo vg vg vssa"))


# deck parameters

DECK = """title
.param iin1=500n iin2=500n end1=20u tstop=21u
.param trim=4 gain=8
r1 a b {iin1}
"""


def test_set_params_replaces_only_the_named_values():
    text = set_params(DECK, {"iin1": 125e-9, "gain": 11})
    assert ".param iin1=1.25e-07 iin2=500n end1=20u tstop=21u" in text
    assert ".param trim=4 gain=11" in text
    assert "r1 a b {iin1}" in text


def test_set_params_refuses_a_name_that_no_param_line_holds():
    with pytest.raises(SimulationError):
        set_params(DECK, {"ripple": 0.05})
    with pytest.raises(SimulationError):
        set_params(DECK.replace(".param trim=4 gain=8", "* trim=4 gain=8"), {"gain": 8})


def test_levels_follow_each_other_with_their_edges_inside():
    levels = Levels.plan([125e-9, 500e-9, 875e-9], [5e-6, 2e-6, 1e-6])
    assert levels.starts == pytest.approx([0.0, 5.0e-6, 7.0e-6])
    assert levels.ends == pytest.approx([5.0e-6, 7.0e-6, 8.0e-6])
    values = levels.params()
    assert values["iin1"] == 125e-9 and values["iin3"] == 875e-9 and values["iin4"] == 875e-9
    assert values["end1"] == pytest.approx(4.9e-6)
    assert values["end2"] == pytest.approx(6.9e-6)
    assert values["end3"] > values["tstop"] == pytest.approx(8.0e-6)


def test_levels_refuse_more_than_the_deck_holds():
    with pytest.raises(SimulationError):
        Levels.plan([1e-7] * 5, [1e-6] * 5).params()


# settled periods and widths

def test_settled_periods_take_the_last_intervals_of_each_level():
    levels = Levels.plan([125e-9, 500e-9], [6e-6, 3e-6])
    first = 0.1e-6 + np.arange(0, 5.9e-6, 0.6e-6)
    second = 6.15e-6 + np.arange(0, 2.9e-6, 0.2e-6)
    periods = settled_periods(np.concatenate([first, second]), levels)
    assert periods == pytest.approx([0.6e-6, 0.2e-6])


def test_settled_periods_fail_on_too_few_pulses():
    levels = Levels.plan([125e-9], [3e-6])
    with pytest.raises(SimulationError):
        settled_periods(0.1e-6 + np.arange(0, 2.9e-6, 0.6e-6), levels)


def square(high, low, count=6, step=0.01e-9):
    time = np.arange(0, count * (high + low), step)
    phase = np.mod(time, high + low)
    return time, np.where((phase > 1e-9) & (phase < 1e-9 + high), 1.2, 0.0)


def test_high_and_low_times_are_not_swapped():
    time, voltage = square(2.5e-9, 60e-9)
    high, low = high_and_low_times(time, voltage, 0.6)
    assert high == pytest.approx(2.5e-9, abs=0.02e-9)
    assert low == pytest.approx(60e-9, abs=0.02e-9)
    time, voltage = square(60e-9, 2.5e-9)
    high, low = high_and_low_times(time, voltage, 0.6)
    assert high == pytest.approx(60e-9, abs=0.02e-9)
    assert low == pytest.approx(2.5e-9, abs=0.02e-9)


def test_high_and_low_times_need_whole_pulses():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        high_and_low_times(time, np.where(time > 5e-9, 1.2, 0.0), 0.6)


def test_pump_intervals_measure_each_high_time():
    time, voltage = square(32e-9, 50e-9)
    assert pump_intervals(time, voltage, 0.6) == pytest.approx([32e-9] * 6, abs=0.02e-9)
    with pytest.raises(SimulationError):
        pump_intervals(time, np.zeros_like(time), 0.6)


# midpoint error

@pytest.mark.parametrize("low, middle, high, expected", [
    (30.0, 116.0, 200.0, 1.0), (30.0, 114.0, 200.0, -1.0), (200.0, 116.0, 30.0, 1.0), (30.0, 115.0, 200.0, 0.0),
])
def test_midpoint_error_keeps_its_sign(low, middle, high, expected):
    assert midpoint_error(low, middle, high) == pytest.approx(expected)


@pytest.mark.parametrize("reference, moved", [(115.2, 115.9), (115.9, 115.2)])
def test_code_shift_has_no_sign(reference, moved):
    assert code_shift(reference, moved) == pytest.approx(0.7)


def test_settled_periods_leave_out_the_next_levels_edge():
    # the next level's edge begins 100 ns before this level ends and shortens the last interval
    levels = Levels.plan([500e-9, 875e-9], [3e-6, 2e-6])
    spikes = np.concatenate([0.1e-6 + np.arange(0, 3.0e-6, 0.2e-6)[:-1], [3.02e-6], 3.1e-6 + np.arange(0.1e-6, 2e-6, 0.1e-6)])
    assert settled_periods(spikes, levels)[0] == pytest.approx(0.2e-6)


def test_high_and_low_times_leave_out_what_comes_before_the_release():
    time = np.linspace(0, 100e-9, 100001)
    runt = (time > 0.1e-9) & (time < 0.6e-9)
    pulses = ((time % 20e-9) > 5e-9) & ((time % 20e-9) < 8e-9)
    voltage = np.where(runt | pulses, 1.2, 0.0)
    high, _ = high_and_low_times(time, voltage, 0.6)
    assert high == pytest.approx(0.5e-9, abs=1e-11)
    high, low = high_and_low_times(time, voltage, 0.6, after=1e-9)
    assert high == pytest.approx(3e-9, abs=1e-11)
    assert low == pytest.approx(17e-9, abs=1e-11)


def parameters(text):
    found = {}
    for line in text.splitlines():
        if line.startswith(".param"):
            found.update(word.split("=", 1) for word in line.split()[1:])
    return found


def test_reference_current_reaches_the_decks(tmp_path):
    part = Part(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.2)
    window = part.deck("window", Setting(iref=90e-9), Levels.plan([500e-9], [3e-6]).params())
    waveform = part.deck("waveform", Setting(iref=110e-9), {"iin": 500e-9, "tstart": 2e-6, "tstop": 3e-6})
    assert float(parameters(window)["iref"]) == pytest.approx(90e-9)
    assert float(parameters(waveform)["iref"]) == pytest.approx(110e-9)
    assert float(parameters(waveform)["tstart"]) == pytest.approx(2e-6)


def test_default_reference_current_is_the_decks_own(tmp_path):
    part = Part(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.2)
    for name in ("window", "power", "convert"):
        assert float(parameters(part.deck(name, Setting(), {}))["iref"]) == pytest.approx(100e-9)
