import math
from typing import NamedTuple

import numpy as np


class TrimFit(NamedTuple):
    charge: float
    residual: float
    offset: float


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


def best_code(values):
    """Trim code whose value (lost time or midpoint error) is smallest in magnitude.

    values is a mapping from code to value, or a sequence indexed by code. A tie goes to the lower code.
    """
    items = sorted(values.items()) if hasattr(values, "items") else list(enumerate(values))
    if not items:
        raise ValueError("no trim codes given")
    for trim, value in items:
        if not math.isfinite(value):
            raise ValueError(f"trim code {trim} has no finite value ({value})")
    return min(items, key=lambda item: (abs(item[1]), item[0]))[0]
