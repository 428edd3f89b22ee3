import numpy as np
import pytest

from dabra.linearity import gain_error, linearity, read_ramp

STEP = 3.9e-9


def ramp_from(transitions, top=1e-6, per_step=64):
    """Inputs of a fine ramp and the code of each: the number of transitions at or below it."""
    inputs = np.arange(1, int(top / (STEP / per_step)) + 1) * (STEP / per_step)
    codes = np.minimum(np.searchsorted(np.sort(transitions), inputs, side="right"), 255)
    return inputs, codes


def ideal(count=230, errors=None):
    transitions = (np.arange(1, count + 1) - 0.5) * STEP
    if errors:
        for code, error in errors.items():
            transitions[code - 1] += error * STEP
    return transitions


def test_ideal_ramp_places_each_transition_half_a_step_in():
    result = linearity(*ramp_from(ideal()))
    assert result.transitions[0] == pytest.approx(0.5 * STEP, abs=STEP / 64)
    assert result.transitions[9] == pytest.approx(9.5 * STEP, abs=STEP / 64)
    assert result.inl_max < 0.02
    assert result.dnl_max < 0.03


def test_known_errors_keep_their_size_and_sign():
    result = linearity(*ramp_from(ideal(errors={60: 0.4, 150: -0.25})))
    assert result.inl[59] == pytest.approx(0.4, abs=0.02)
    assert result.inl[149] == pytest.approx(-0.25, abs=0.02)
    assert result.inl_max == pytest.approx(0.4, abs=0.02)
    # code 59 is wider and code 60 narrower by the shift of the transition into 60
    assert result.dnl[58] == pytest.approx(0.4, abs=0.03)
    assert result.dnl[59] == pytest.approx(-0.4, abs=0.03)


def test_endpoint_line_takes_a_gain_error_out():
    transitions = ideal() * 2
    result = linearity(*ramp_from(transitions, top=2e-6))
    assert result.inl_max < 0.02
    assert gain_error(result) == pytest.approx(100 * ((1e-6 / 255) / (2 * STEP) - 1), abs=0.1)


def test_missing_code():
    transitions = ideal()
    # code 100 is never read, and code 99 takes its width
    transitions[99] = transitions[100]
    result = linearity(*ramp_from(transitions))
    assert result.dnl[99] == pytest.approx(-1, abs=0.03)
    assert result.dnl[98] == pytest.approx(1, abs=0.03)
    assert result.dnl_max == pytest.approx(1, abs=0.03)


@pytest.mark.parametrize("first, second", [(0.45, -0.2), (-0.2, 0.45), (-0.45, 0.2), (0.2, -0.45)])
def test_worst_inl_in_either_order(first, second):
    result = linearity(*ramp_from(ideal(errors={50: first, 180: second})))
    assert result.inl_max == pytest.approx(0.45, abs=0.02)


@pytest.mark.parametrize("wide, narrow", [(40, 41), (171, 170)])
def test_worst_dnl_in_either_order(wide, narrow):
    transitions = ideal()
    # a wide code and a narrower one elsewhere
    transitions[wide:] += 0.6 * STEP
    transitions[narrow:] -= 0.3 * STEP
    transitions[narrow + 5:] -= 0.3 * STEP
    result = linearity(*ramp_from(transitions))
    assert result.dnl_max == pytest.approx(0.6, abs=0.03)


def test_top_code_below_full_scale_counts_as_an_error():
    step = 0.9e-6 / 255.5
    transitions = (np.arange(1, 256) - 0.5) * step
    inputs = np.linspace(step / 64, 1e-6, 20000)
    codes = np.searchsorted(transitions, inputs, side="right")
    result = linearity(inputs, codes)
    assert result.inl_max == pytest.approx(1e-6 / step + 0.5 - 256, abs=0.05)


def test_dithering_windows_put_the_transition_at_half():
    # a counted window reads the upper code with the probability of its fraction
    rng = np.random.default_rng(3)
    inputs = np.linspace(0, 0.95e-6, 40000)[1:]
    exact = inputs / STEP
    codes = np.floor(exact + rng.random(exact.size)).astype(int)
    result = linearity(inputs, codes)
    assert result.transitions[99] == pytest.approx(99.5 * STEP, abs=0.05 * STEP)
    assert result.inl_max < 0.15


@pytest.mark.parametrize("inputs, codes", [
    ([0, 1e-9, 2e-9], [0, 1]),
    ([0, 2e-9, 1e-9, 3e-9], [0, 1, 2, 3]),
    ([0, 1e-9, np.nan, 3e-9], [0, 1, 2, 3]),
    ([0, 1e-9, 2e-9, 3e-9], [0, 1, 2, 256]),
    ([0, 1e-9, 2e-9, 3e-9], [0, 1, 2.5, 3]),
    ([0, 1e-9, 2e-9, 3e-9], [1, 2, 3, 4]),
    ([0, 1e-9, 2e-9, 3e-9], [0, 0, 1, 1]),
    (["a", "b", "c"], [0, 1, 2]),
    ([], []),
])
def test_garbled_ramp_fails(inputs, codes):
    with pytest.raises(ValueError):
        linearity(inputs, codes)


def test_ramp_file(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text("1e-6 1e-10 0\n2.1e-5 3e-10 0\n")
    starts, inputs, codes = read_ramp(path)
    assert list(codes) == [0, 0]
    assert inputs[1] == pytest.approx(3e-10)
    for text in ("1e-6 1e-10\n", "1e-6 x 0\n", ""):
        path.write_text(text)
        with pytest.raises(ValueError):
            read_ramp(path)
    with pytest.raises(OSError):
        read_ramp(tmp_path / "missing.txt")
