import numpy as np
import pytest

from dabra.converter import SimulationError, settle_time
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
