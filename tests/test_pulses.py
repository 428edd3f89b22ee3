from pathlib import Path

import numpy as np
import pytest

from dabra.__main__ import main
from dabra.pulses import code, pulse_times, pulses_between, read_waveform, read_waveforms, shortest_spacing

CASES = Path(__file__).parent / "cases"
PERIOD = 156.25e-9


def trapezoid_train(period, delay, rise, width, fall, stop, high=1.2):
    corners = [(0.0, 0.0)]
    start = delay
    while start + rise + width + fall < stop:
        corners += [
            (start, 0.0),
            (start + rise, high),
            (start + rise + width, high),
            (start + rise + width + fall, 0.0),
        ]
        start += period
    time = np.linspace(0.0, stop, 200001)
    corner_time, corner_value = zip(*corners)
    return time, np.interp(time, corner_time, corner_value)


def write_wrdata(path, columns):
    rows = np.column_stack(columns)
    path.write_text("".join(" " + "  ".join(f"{value:.9e}" for value in row) + " \n" for row in rows))


# edge detection

def test_rising_edges_at_midpoint():
    time, voltage = trapezoid_train(PERIOD, 20e-9, 1e-9, 30e-9, 4e-9, 2e-6)
    times = pulse_times(time, voltage, 0.6)
    expected = 20.5e-9 + PERIOD * np.arange(times.size)
    assert times.size == 13
    assert times == pytest.approx(expected, abs=1e-13)


def test_falling_edges_are_not_taken():
    time, voltage = trapezoid_train(PERIOD, 20e-9, 1e-9, 30e-9, 4e-9, 1e-6)
    times = pulse_times(time, voltage, 0.6)
    falling = 20e-9 + 1e-9 + 30e-9 + 2e-9
    assert times[0] == pytest.approx(20.5e-9, abs=1e-13)
    assert np.all(np.abs(times - falling) > 1e-9)


def test_threshold_moves_crossing_along_the_ramp():
    time, voltage = trapezoid_train(PERIOD, 20e-9, 1e-9, 30e-9, 4e-9, 1e-6)
    low = pulse_times(time, voltage, 0.3)
    high = pulse_times(time, voltage, 0.9)
    assert high - low == pytest.approx(np.full(low.size, 0.5e-9), abs=1e-13)


def test_no_crossing_gives_empty_array():
    time = np.linspace(0.0, 1e-6, 101)
    assert pulse_times(time, np.full(101, 0.2), 0.6).size == 0


def test_edge_test_rejects_bad_axis():
    with pytest.raises(ValueError):
        pulse_times([0.0, 2e-9, 1e-9], [0.0, 1.2, 0.0], 0.6)
    with pytest.raises(ValueError):
        pulse_times([0.0, 1e-9], [0.0, 1.2, 0.0], 0.6)


# window code

def test_periodic_train_gives_window_over_period_at_any_phase():
    times = PERIOD * np.arange(200)
    for phase in (0.0, 0.1e-9, 37e-9, 100e-9, PERIOD - 1e-12):
        assert code(times, 1e-6 + phase, 21e-6 + phase) == pytest.approx(128.0, abs=1e-9)


def test_fraction_of_the_last_interval():
    times = np.array([0.0, 10e-9, 20e-9, 40e-9, 60e-9])
    assert code(times, 0.0, 30e-9) == pytest.approx(2.5)
    assert code(times, 5e-9, 50e-9) == pytest.approx(3.0)


def test_code_is_positive_and_rejects_a_reversed_window():
    times = PERIOD * np.arange(200)
    assert code(times, 2e-6, 12e-6) == pytest.approx(64.0)
    with pytest.raises(ValueError):
        code(times, 12e-6, 2e-6)


def test_window_must_be_bracketed_by_pulses():
    times = PERIOD * np.arange(1, 100)
    with pytest.raises(ValueError, match="before"):
        code(times, 0.1e-6, 5e-6)
    with pytest.raises(ValueError, match="after"):
        code(times, 1e-6, 20e-6)
    with pytest.raises(ValueError):
        code(np.array([]), 0.0, 1e-6)


def test_pulses_between_counts_edges_in_the_window():
    times = PERIOD * np.arange(200)
    assert pulses_between(times, 1e-6, 21e-6) == 128
    assert pulses_between(times, 0.0, PERIOD) == 2


def test_shortest_spacing_in_both_orders():
    assert shortest_spacing([0.0, 10e-9, 13e-9, 30e-9]) == pytest.approx(3e-9)
    assert shortest_spacing([0.0, 3e-9, 20e-9, 30e-9]) == pytest.approx(3e-9)
    assert shortest_spacing([0.0, 17e-9, 27e-9, 30e-9]) == pytest.approx(3e-9)
    with pytest.raises(ValueError):
        shortest_spacing([1e-9])


# wrdata files

def test_ngspice_file_known_answer():
    time, voltage = read_waveform(CASES / "spike_train.txt")
    times = pulse_times(time, voltage, 0.6)
    assert times.size == 7
    assert times == pytest.approx(20.5e-9 + PERIOD * np.arange(7), abs=1e-15)
    assert code(times, 100e-9, 100e-9 + 4 * PERIOD) == pytest.approx(4.0, abs=1e-9)


def test_second_vector_is_selected(tmp_path):
    time = np.linspace(0.0, 1e-6, 11)
    path = tmp_path / "two.txt"
    write_wrdata(path, [time, np.zeros(11), time, np.arange(11.0)])
    _, voltage = read_waveform(path, vector=1)
    assert voltage == pytest.approx(np.arange(11.0))
    with pytest.raises(ValueError):
        read_waveform(path, vector=2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_waveform(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "",
    "\n  \n",
    " 0.0 0.0\n 1e-9 0.5\n 2e-9 garbled\n",
    " 0.0 0.0\n 1e-9 0.5 3e-9\n",
    " 0.0 0.0 1.0\n 1e-9 0.5 1.0\n",
    " 0.0 0.0\n 2e-9 0.5\n 1e-9 1.2\n",
    " 0.0 0.0\n 1e-9 nan\n",
    " 0.0 0.0 0.0 0.0\n 1e-9 0.5 2e-9 0.5\n",
], ids=["empty", "blank", "garbled", "short row", "odd columns", "time reversal", "nan", "two time axes"])
def test_bad_file_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_waveform(path)


# command line

def test_command_prints_code_pulses_and_spacing(capsys):
    status = main(["code", str(CASES / "spike_train.txt"), "--start", "100e-9", "--stop", f"{100e-9 + 4 * PERIOD}"])
    lines = capsys.readouterr().out.splitlines()
    assert status == 0
    assert lines[0] == "code = 4.0000"
    assert lines[1] == "pulses = 4"
    assert lines[2] == "shortest_spacing_ns = 156.2500"


@pytest.mark.parametrize("window", [("0", "500e-9"), ("100e-9", "1.05e-6"), ("500e-9", "100e-9")])
def test_command_fails_without_bracketing_pulses(capsys, window):
    status = main(["code", str(CASES / "spike_train.txt"), "--start", window[0], "--stop", window[1]])
    assert status != 0
    assert "error" in capsys.readouterr().err


def test_command_fails_on_missing_file(tmp_path, capsys):
    assert main(["code", str(tmp_path / "absent.txt"), "--start", "0", "--stop", "1e-6"]) != 0
    assert "error" in capsys.readouterr().err


def test_a_repeated_time_keeps_its_last_sample(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0 0 0\n1e-9 0.5 1e-9 1\n1e-9 0.7 1e-9 2\n2e-9 1.2 2e-9 3\n")
    time, (first, second) = read_waveforms(path)
    assert list(time) == [0, 1e-9, 2e-9]
    assert list(first) == [0, 0.7, 1.2]
    assert list(second) == [0, 2, 3]


def test_a_time_that_goes_back_still_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0\n2e-9 0.5\n1e-9 0.7\n")
    with pytest.raises(ValueError, match="does not increase"):
        read_waveforms(path)
