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
# A sample sits on a point of the window's linear grid when it is this close to it, as a
# fraction of the grid's step: wrdata prints 9 significant digits (20 GHz to 10 Hz, a
# thousandth of a 0.1 ppm step), so one point can never pass for its neighbour.
_GRID_TOL = 1e-4


SENSES = ("min", "max")


def _sense(sense: str) -> str:
    if sense not in SENSES:
        raise ValueError(f"sense {sense!r}: a row's worst end is 'min' (a minimum row) or 'max' (a maximum row)")
    return sense


def worst(sense: str, values) -> float:
    """The worst of some values of one row: the least for a minimum row ("min"), the
    greatest for a maximum row ("max"). Refused when there is none or one is not finite:
    the worst of what is left would not be the row's."""
    v = np.asarray(list(values), float)
    if not v.size:
        raise ValueError("no value to take the worst of")
    if not np.all(np.isfinite(v)):
        raise ValueError(f"not finite: {v[~np.isfinite(v)][:3].tolist()}: the worst of the rest is not the row's")
    return float(v.min() if _sense(sense) == "min" else v.max())


def worst_item(sense: str, items):
    """(value, label) of the worst of (value, label) pairs by `worst`; the first on a tie."""
    items = list(items)
    w = worst(sense, (v for v, _ in items))
    return next((v, lab) for v, lab in items if v == w)


class WindowError(ValueError):
    """A curve that does not cover its window: the reduction would not be the row's figure."""


def _ghz(f: np.ndarray) -> str:
    shown = ", ".join(f"{x / 1e9:.6g}" for x in f[:6])
    return shown + (f", ... ({len(f)} in all)" if len(f) > 6 else "") + " GHz"


def window_coverage(f_hz: np.ndarray, f_low_hz: float, f_high_hz: float, points: int | None = None) -> str:
    """What keeps a curve from covering its window ("" when it covers it).

    The samples must rise strictly (no row repeated, none out of order) and hold both
    edges; with `points` (the spec's count of a linear window, both edges included)
    the samples inside the window must be exactly that grid: a frequency of the grid
    absent from the output, or one the grid does not have, is named."""
    f = np.asarray(f_hz, float)
    if f.ndim != 1 or len(f) == 0:
        return "no sample at all"
    step = np.diff(f)
    if np.any(step <= 0):
        i = int(np.nonzero(step <= 0)[0][0]) + 1
        what = "repeated" if step[i - 1] == 0 else "out of order"
        return (f"frequencies do not rise: row {i + 1} ({f[i] / 1e9:.6g} GHz) follows {f[i - 1] / 1e9:.6g} GHz "
                f"({what}; the output holds rows twice or was joined from two runs)")
    inside = f[(f >= f_low_hz * (1 - _EDGE_RTOL)) & (f <= f_high_hz * (1 + _EDGE_RTOL))]
    if points is None:
        lacks = [e for e in (f_low_hz, f_high_hz) if not np.any(np.abs(inside - e) <= e * 1e-7)]
        return f"lacks the window's edge(s) {_ghz(np.array(lacks))}" if lacks else ""
    grid = np.linspace(f_low_hz, f_high_hz, points)
    tol = _GRID_TOL * (f_high_hz - f_low_hz) / max(points - 1, 1)
    on = np.abs(inside[:, None] - grid[None, :]) <= tol
    missing, extra = grid[~on.any(axis=0)], inside[~on.any(axis=1)]
    out = []
    if len(missing):
        out.append(f"lacks {len(missing)} of the window's {points} frequencies ({_ghz(missing)})")
    if len(extra):
        out.append(f"has {len(extra)} frequencies the window's grid does not ({_ghz(extra)})")
    return "; ".join(out)


def window_worst(f_hz: np.ndarray, y: np.ndarray, f_low_hz: float, f_high_hz: float,
                 sense: str, points: int | None = None) -> float:
    """Worst value of y over f_low..f_high: the minimum ("min") or the maximum ("max").

    Refused (WindowError, saying what is wrong) unless the curve covers the window
    (window_coverage: rising, both edges, and every point of the spec's grid when
    `points` is given) with a finite value at every sample in it: the worst point of
    part of a window is not the row's figure."""
    f = np.asarray(f_hz, float)
    sel = (f >= f_low_hz * (1 - _EDGE_RTOL)) & (f <= f_high_hz * (1 + _EDGE_RTOL))
    if not np.any(sel):
        raise WindowError(f"no sample between {f_low_hz:g} and {f_high_hz:g} Hz")
    why = window_coverage(f, f_low_hz, f_high_hz, points)
    if why:
        raise WindowError(f"does not cover {f_low_hz / 1e9:g}-{f_high_hz / 1e9:g} GHz"
                          + (f" ({points} points)" if points else "") + f": {why}")
    vals = np.asarray(y, float)[sel]
    if np.any(~np.isfinite(vals)):
        raise WindowError(f"no finite value at {_ghz(f[sel][~np.isfinite(vals)])}")
    return worst(sense, vals)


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


