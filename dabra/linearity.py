from typing import NamedTuple

import numpy as np

TOP_CODE = 255
FULL_SCALE = 1e-6


class Linearity(NamedTuple):
    transitions: np.ndarray
    inl: np.ndarray
    dnl: np.ndarray
    inl_max: float
    dnl_max: float


def check_ramp(inputs, codes):
    """Inputs and codes of a ramp as arrays; anything that is not one rising ramp raises ValueError."""
    try:
        inputs = np.asarray(inputs, dtype=float)
        raw = np.asarray(codes, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("inputs and codes must be numbers") from None
    if inputs.ndim != 1 or inputs.shape != raw.shape:
        raise ValueError("inputs and codes must be one-dimensional and of equal length")
    if inputs.size < 3:
        raise ValueError(f"{inputs.size} windows, a ramp needs three or more")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(raw))):
        raise ValueError("inputs and codes must be finite")
    if np.any(np.diff(inputs) <= 0):
        raise ValueError("inputs must rise from each window to the next")
    if np.any(raw != np.round(raw)) or np.any(raw < 0) or np.any(raw > TOP_CODE):
        raise ValueError(f"codes must be whole numbers from 0 to {TOP_CODE}")
    return inputs, raw.astype(int)


def transitions_of(inputs, codes):
    """Input of the transition into each code from 1 to the last whole one, by the code density.

    The windows below code k are counted, and the transition lies between the last of them and the
    next window. Codes that dither between two values near a transition are counted where they fall,
    so the transition is where half the windows read the upper code. The highest code read is left
    out, because the ramp may end inside its transition.
    """
    if codes[0] != 0:
        raise ValueError(f"the ramp starts at code {codes[0]}, not 0")
    last = int(codes.max()) - 1
    if last < 2:
        raise ValueError(f"the ramp reaches code {codes.max()}, two whole transitions are needed")
    below = np.array([np.count_nonzero(codes < k) for k in range(1, last + 1)])
    if np.any(below >= inputs.size):
        raise ValueError("a transition lies beyond the end of the ramp")
    return (inputs[below - 1] + inputs[below]) / 2


def linearity(inputs, codes, full_scale=FULL_SCALE):
    """Transitions, INL and DNL of a ramp of 20 us windows, against the endpoint line.

    The line runs through the first and the last whole transition. A window below full_scale that
    reads the top code beyond that code's width on the line counts as an INL error of its distance
    from the line.
    """
    inputs, codes = check_ramp(inputs, codes)
    transitions = transitions_of(inputs, codes)
    count = transitions.size
    width = (transitions[-1] - transitions[0]) / (count - 1)
    if not width > 0:
        raise ValueError("the first and the last transition do not rise")
    ideal = transitions[0] + width * np.arange(count)
    inl = (transitions - ideal) / width
    dnl = np.diff(transitions) / width - 1
    worst = float(np.max(np.abs(inl)))

    # saturation below full scale
    saturated = (codes == TOP_CODE) & (inputs < full_scale)
    if np.any(saturated):
        beyond = (inputs[saturated] - transitions[0]) / width + 1 - (TOP_CODE + 1)
        worst = max(worst, float(np.max(beyond)))
    return Linearity(transitions, inl, dnl, worst, float(np.max(np.abs(dnl))) if dnl.size else 0.0)


def gain_error(result, full_scale=FULL_SCALE, top=TOP_CODE):
    """Slope of the endpoint line against full scale at the top code, in percent."""
    width = (result.transitions[-1] - result.transitions[0]) / (result.transitions.size - 1)
    return 100 * ((full_scale / top) / width - 1)


def read_ramp(path):
    """Window starts (s), mean inputs (A) and latched codes of a ramp file."""
    rows = []
    with open(path) as stream:
        for number, line in enumerate(stream, start=1):
            words = line.split()
            if not words:
                continue
            if len(words) != 3:
                raise ValueError(f"{path}:{number}: {len(words)} fields, expected start, input and code")
            try:
                start, current, code = (float(word) for word in words)
            except ValueError:
                raise ValueError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
            if not all(np.isfinite([start, current, code])):
                raise ValueError(f"{path}:{number}: holds a value that is not finite")
            if code != int(code) or not 0 <= code <= TOP_CODE:
                raise ValueError(f"{path}:{number}: code {code:g} is not a whole number from 0 to {TOP_CODE}")
            rows.append((start, current, code))
    if not rows:
        raise ValueError(f"{path}: no windows")
    starts, currents, codes = (np.array(column) for column in zip(*rows))
    if np.any(np.diff(starts) <= 0):
        raise ValueError(f"{path}: window starts do not rise")
    return starts, currents, codes.astype(int)
