import math
from typing import NamedTuple

import numpy as np

GAIN_CODES = range(16)
PUMP_CODES = range(8)
GAIN_NOMINAL = 8
PUMP_NOMINAL = 4
FULL_SCALE = 1e-6
WINDOW = 20e-6
FLOOR = 220
CEILING = 236

# membrane in fF: what stays at gain code 0 (drawn fixed part, device and wire loads) and one gain unit
MEMBRANE_BASE_FF = 135.0
MEMBRANE_UNIT_FF = 9.5

# pump copies, units per pump code and common-gate fingers
PUMP_BASE = 5
PUMP_UNIT = 2
COMMON_GATE = 50


class TrimFit(NamedTuple):
    charge: float
    residual: float
    offset: float


class Codes(NamedTuple):
    gain: int
    pump: int


def fit_trim(currents, periods):
    """Fit I T = Q + I t_res + I_os T to the pulse periods T at input currents I.

    Returns the threshold charge Q (C), the residual lost time t_res (s) and the
    offset current I_os (A). Three points give an exact solution, more a least-squares one.
    """
    currents = np.asarray(currents, dtype=float)
    periods = np.asarray(periods, dtype=float)
    if currents.ndim != 1 or currents.shape != periods.shape:
        raise ValueError("currents and periods must be one-dimensional and of equal length")
    if currents.size < 3:
        raise ValueError(f"{currents.size} points given, the fit needs three or more")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(periods))):
        raise ValueError("currents and periods must be finite")
    if np.any(currents <= 0) or np.any(periods <= 0):
        raise ValueError("currents and periods must be positive")

    # columns are scaled to order one because they differ by about 1e7
    current_scale = float(np.max(currents))
    period_scale = float(np.max(periods))
    matrix = np.column_stack([
        np.ones_like(currents),
        currents / current_scale,
        periods / period_scale,
    ])
    target = currents * periods / (current_scale * period_scale)
    solution, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < 3:
        raise ValueError("the points do not determine charge, residual and offset")

    return TrimFit(
        charge=float(solution[0] * current_scale * period_scale),
        residual=float(solution[1] * period_scale),
        offset=float(solution[2] * current_scale),
    )


def full_scale_code(charge, offset=0.0, residual=0.0, current=FULL_SCALE, window=WINDOW):
    """Raw code of a steady input from the period law T = (Q + I t_res) / (I - I_os)."""
    if current <= offset:
        raise ValueError(f"input {current:.3g} A is not above the offset {offset:.3g} A")
    period = (charge + current * residual) / (current - offset)
    if period <= 0:
        raise ValueError(f"the period law gives {period:.3g} s at {current:.3g} A")
    return window / period


def membrane(code, base=MEMBRANE_BASE_FF, unit=MEMBRANE_UNIT_FF):
    """Total membrane capacitance (fF) at a gain code, from the drawn units."""
    if code not in GAIN_CODES:
        raise ValueError(f"gain code {code} is outside 0 to 15")
    return base + code * unit


def choose_gain(charge, offset, measured_at=GAIN_NOMINAL, per_code=None, floor=FLOOR, ceiling=CEILING,
                base=MEMBRANE_BASE_FF, unit=MEMBRANE_UNIT_FF, strict=True):
    """Gain code whose 1 uA code comes nearest the middle of the full-scale window.

    charge was fitted at gain code measured_at. per_code is the charge that one gain unit adds;
    without it the drawn membrane ratios scale the charge. A gain step moves the 1 uA code by
    about 5%, so aiming at the middle leaves about 2 codes to either edge for the estimate's error.
    """
    middle = (floor + ceiling) / 2
    predicted = {}
    for code in GAIN_CODES:
        if per_code is None:
            scaled = charge * membrane(code, base, unit) / membrane(measured_at, base, unit)
        else:
            scaled = charge + (code - measured_at) * per_code
        if scaled > 0 and FULL_SCALE > offset:
            predicted[code] = full_scale_code(scaled, offset)
    if not predicted:
        raise ValueError("no gain code gives a positive charge")
    code = min(predicted, key=lambda candidate: abs(predicted[candidate] - middle))
    if strict and not floor <= predicted[code] <= ceiling:
        raise ValueError(f"no gain code keeps the 1 uA code within {floor} to {ceiling} "
                         f"(nearest {predicted[code]:.1f} at code {code})")
    return code


def pump_step(interval):
    """tau_p added by one pump code: its units' share of T_p against the common-gate fingers."""
    if not interval > 0:
        raise ValueError(f"pump interval {interval} is not positive")
    return PUMP_UNIT * interval / COMMON_GATE


def residual_at(residual, step, code, measured_at=PUMP_NOMINAL):
    """Residual lost time at another pump code, from one fitted at measured_at."""
    return residual - (code - measured_at) * step


def choose_pump(residual, step, measured_at=PUMP_NOMINAL):
    """Pump code nearest a zero residual; fails outside the trim span."""
    if not math.isfinite(residual) or not step > 0:
        raise ValueError(f"residual {residual} or step {step} is not usable")
    code = measured_at + round(residual / step)
    if code not in PUMP_CODES:
        raise ValueError(f"a zero residual needs pump code {code}, outside 0 to 7 "
                         f"(residual {residual * 1e9:.3g} ns at code {measured_at})")
    return code
