"""Fit of the model's tank from transistor frequencies of the whole macro."""

import math

import numpy as np
from scipy.optimize import lsq_linear

from .model import VTUNE_HIGH, VTUNE_LOW, VTUNE_MID, Params, frequency

FIT_POINTS = [
    (0, VTUNE_MID), (1, VTUNE_MID), (2, VTUNE_MID), (4, VTUNE_MID), (8, VTUNE_MID),
    (0, VTUNE_LOW), (0, VTUNE_HIGH), (15, VTUNE_LOW), (15, VTUNE_HIGH),
]
COMPARE_POINTS = [(0, VTUNE_MID), (7, VTUNE_MID), (15, VTUNE_MID)]

# The wake row's bound, since fdiv is only used after a wake has settled
T_START = 30e-9

UNKNOWNS = ["c_fixed", "c_bit0", "c_bit1", "c_bit2", "c_bit3", "var_low0", "var_high0", "var_low15", "var_high15"]


class FitError(Exception):
    pass


def tank_capacitance(f_hz, l_tank):
    return 1.0 / (l_tank * (2 * math.pi * f_hz) ** 2)


def _row(code, vtune):
    # c_fixed, the four bits, then the varactor's four ends
    row = [1.0] + [float((code >> k) & 1) for k in range(4)] + [0.0] * 4
    if vtune == VTUNE_LOW:
        row[5 if code == 0 else 7] = -1.0
    elif vtune == VTUNE_HIGH:
        row[6 if code == 0 else 8] = 1.0
    return row


def fit(measured, l_tank=1e-9):
    """Params from {(code, vtune): tank frequency in Hz} at every point of FIT_POINTS."""
    missing = [point for point in FIT_POINTS if point not in measured]
    if missing:
        raise FitError("no frequency for " + ", ".join(f"code {c} at {v} V" for c, v in missing))
    for point in FIT_POINTS:
        f_hz = measured[point]
        if not isinstance(f_hz, (int, float)) or not math.isfinite(f_hz) or f_hz <= 0:
            raise FitError(f"frequency at code {point[0]} and {point[1]} V is not a positive number: {f_hz!r}")

    # Linear in capacitance, solved in pF. The varactor's changes are bounded at zero so that
    # the model stays monotone where the transistors are flat.
    matrix = np.array([_row(code, vtune) for code, vtune in FIT_POINTS])
    target = np.array([tank_capacitance(measured[point], l_tank) * 1e12 for point in FIT_POINTS])
    result = lsq_linear(matrix, target, bounds=(0.0, np.inf), method="bvls")
    if not result.success:
        raise FitError(f"the fit did not converge: {result.message}")

    values = dict(zip(UNKNOWNS, (float(x) * 1e-12 for x in result.x)))
    return Params(
        l_tank=l_tank,
        c_fixed=values["c_fixed"],
        c_bit=[values[f"c_bit{k}"] for k in range(4)],
        var_low0=values["var_low0"],
        var_low15=values["var_low15"],
        var_high0=values["var_high0"],
        var_high15=values["var_high15"],
        t_start=T_START,
    )


def residuals_ppm(params, measured):
    """Model against the fit points, in parts per million of frequency."""
    return {point: (frequency(params, *point) / measured[point] - 1) * 1e6 for point in FIT_POINTS}
