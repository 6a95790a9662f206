"""Pass/fail, decided in one place: window reductions, row gates, the misses list.

A window gate reduces a curve to its worst point inside the window (edges
included) and then holds it like a min or max row. A zero gate is a count.
The misses list (heron/misses.py) is built on the same judge().
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from .spec import Row, gate_op

# Frequencies are compared to window edges with this relative slack, so that a
# sample written as 4.9e9 by ngspice counts as inside a 4.9 GHz window.
_EDGE_RTOL = 1e-9


def window_worst(f_hz: np.ndarray, y: np.ndarray, f_low_hz: float, f_high_hz: float,
                 sense: str) -> float:
    """Worst value of y over f_low..f_high: the minimum ("min") or the maximum ("max")."""
    f = np.asarray(f_hz, float)
    sel = (f >= f_low_hz * (1 - _EDGE_RTOL)) & (f <= f_high_hz * (1 + _EDGE_RTOL))
    if not np.any(sel):
        raise ValueError(f"no sample between {f_low_hz:g} and {f_high_hz:g} Hz")
    vals = np.asarray(y, float)[sel]
    if np.any(~np.isfinite(vals)):
        return float("nan")
    return float(vals.min() if sense == "min" else vals.max())


@dataclass(frozen=True)
class Verdict:
    row: str
    kind: str
    strict: bool
    value: float | None
    limit: float
    target: bool        # limit is our target: the specification names the row without a figure
    unit: str
    binding: bool
    passed: bool

    def line(self) -> str:
        v = "not measured" if self.value is None else f"{self.value:.4g}"
        if self.binding:
            mark = "met" if self.passed else "MISS"
        elif self.passed:
            mark = "stretch: met"
        else:
            mark = "stretch: not measured" if self.value is None else "stretch: not met"
        gate = (f"target {limit_text(self)} (the specification names no figure)" if self.target
                else f"limit {limit_text(self)} (the specification's figure)")
        return f"{self.row:<10} {v:>12} {self.unit:<4} {gate}  {mark}"


def limit_text(gate) -> str:
    """A gate as printed, from a Row or a Verdict (kind, strict, limit): ">= 15", "< 1"."""
    return f"{gate_op(gate.kind, gate.strict)} {gate.limit:g}"


def holds(kind: str, value: float | None, limit: float, strict: bool) -> bool:
    """The one comparison every gate uses. None and NaN never pass."""
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return False
    if kind in ("min", "window_min"):
        return value > limit if strict else value >= limit
    if kind in ("max", "window_max"):
        return value < limit if strict else value <= limit
    if kind == "zero":
        return value == 0
    raise ValueError(f"unknown gate kind {kind!r}")


# The two-tone bench's self-check (heron.measure.iip3_from_points): between every two
# powers the tones must rise 1 dB/dB and the IM3 products 3 dB/dB, within these
# windows (edges included), or the powers are not in the weakly nonlinear region and
# the extrapolated IIP3 is refused.
FUND_SLOPE_DB_PER_DB = (0.8, 1.2)
IM3_SLOPE_DB_PER_DB = (2.5, 3.5)


def in_window(value: float | None, low: float, high: float) -> bool:
    """low <= value <= high, by the same comparison as every row."""
    return holds("min", value, low, False) and holds("max", value, high, False)


def judge(row: Row, value: float | None) -> Verdict:
    ok = holds(row.kind, value, row.limit, row.strict)
    return Verdict(row.name, row.kind, row.strict, value, row.limit, row.target, row.unit, row.binding, ok)


