"""Frequency of the dibtank model, the same equations as model/dibtank.va."""

import math
from dataclasses import asdict, dataclass, field

VTUNE_LOW = 0.5
VTUNE_MID = 0.9
VTUNE_HIGH = 1.3
DIVIDE = 16
REF_HZ = 25e6
WINDOW_CYCLES = 40
WINDOW_S = WINDOW_CYCLES / REF_HZ
CAL_TARGETS_HZ = [3.7e9 + 40e6 * step for step in range(11)]


class ModelError(Exception):
    pass


@dataclass
class Params:
    """Per-side tank of the model. Capacitances in F, inductance in H, time in s."""

    l_tank: float = 1e-9
    c_fixed: float = 1.30e-12
    c_bit: list = field(default_factory=lambda: [47e-15, 94e-15, 188e-15, 376e-15])
    var_low0: float = 5e-15         # C(0.9 V) - C(0.5 V) at code 0
    var_low15: float = 15e-15       # the same at code 15
    var_high0: float = 150e-15      # C(1.3 V) - C(0.9 V) at code 0
    var_high15: float = 200e-15     # the same at code 15
    t_start: float = 15e-9

    def as_dict(self):
        return asdict(self)

    @classmethod
    def from_dict(cls, values):
        known = set(cls.__dataclass_fields__)
        unknown = set(values) - known
        if unknown:
            raise ModelError(f"unknown model parameters: {', '.join(sorted(unknown))}")
        missing = known - set(values)
        if missing:
            raise ModelError(f"missing model parameters: {', '.join(sorted(missing))}")
        params = cls(**values)
        if len(params.c_bit) != 4:
            raise ModelError(f"c_bit needs 4 values, not {len(params.c_bit)}")
        return params


def bits(code):
    if not 0 <= code <= 15 or int(code) != code:
        raise ModelError(f"code must be an integer from 0 to 15, not {code}")
    return [(int(code) >> k) & 1 for k in range(4)]


def bank(params, code):
    return sum(b * c for b, c in zip(bits(code), params.c_bit))


def capacitance(params, code, vtune):
    # The swing at the high-frequency codes compresses the varactor, so its change grows with
    # the bank's share of the capacitance.
    share = bank(params, code) / sum(params.c_bit)
    var_low = params.var_low0 + (params.var_low15 - params.var_low0) * share
    var_high = params.var_high0 + (params.var_high15 - params.var_high0) * share

    # Two straight segments joined at 0.9 V, flat outside 0.5 to 1.3 V
    above = min(max((vtune - VTUNE_MID) / (VTUNE_HIGH - VTUNE_MID), 0.0), 1.0)
    below = min(max((VTUNE_MID - vtune) / (VTUNE_MID - VTUNE_LOW), 0.0), 1.0)
    return params.c_fixed + bank(params, code) + var_high * above - var_low * below


def frequency(params, code, vtune):
    c = capacitance(params, code, vtune)
    if c <= 0 or params.l_tank <= 0:
        raise ModelError(f"tank of L {params.l_tank:.4g} H and C {c:.4g} F has no frequency")
    return 1.0 / (2 * math.pi * math.sqrt(params.l_tank * c))


def window_count(f_tank):
    return f_tank * WINDOW_S / DIVIDE


def tuning_voltage(params, code, f_target):
    """vtune in 0.5 to 1.3 V that puts code on f_target, or None when the code can't reach it."""
    f_high = frequency(params, code, VTUNE_LOW)
    f_low = frequency(params, code, VTUNE_HIGH)
    if not f_low <= f_target <= f_high:
        return None
    low, high = VTUNE_LOW, VTUNE_HIGH
    for _ in range(60):
        middle = 0.5 * (low + high)
        if frequency(params, code, middle) > f_target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)
