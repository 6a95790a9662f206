"""One typed record of every row's figure for one view at one corner."""
from __future__ import annotations

from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

from .check import WindowError, window_worst
from .measure import TwoTone, k_delta, nf_from_noise, read_op, read_sp, read_twotone, read_wakeup
from .spec import Corner, FreqWindow, Spec

#: every bench a corner runs; a Monte Carlo sample runs the small-signal ones
BENCHES = ("sp", "noise", "op", "wakeup", "twotone")
SMALL_SIGNAL = ("sp", "noise", "op")


@dataclass(frozen=True)
class Figures:
    """Field names are the spec's row names; None means no figure."""
    s21_db: float | None
    nf_db: float | None
    s11_db: float | None
    pdc_mw: float | None
    wakeup_ns: float | None
    k_min: float | None
    delta_max: float | None
    iip3_dbm: float | None
    s22_db: float | None
    s12_db: float | None
    ioff_ua: float | None
    area_mm2: float | None

    def value(self, row: str) -> float | None:
        return getattr(self, row)

    def as_dict(self) -> dict[str, float | None]:
        return asdict(self)

    @classmethod
    def from_dict(cls, d: dict) -> "Figures":
        return cls(**{f.name: d.get(f.name) for f in fields(cls)})


ROW_FIELDS = tuple(f.name for f in fields(Figures))


def window_figure(c, w: FreqWindow, sense: str) -> tuple[float | None, str]:
    """(figure, "") of a curve over its row's window: the worst of its points there, the
    minimum of a minimum row and the maximum of a maximum row; (None, why) when the
    curve does not cover the window's grid (heron.check.window_worst), naming the file."""
    try:
        return window_worst(c.f_hz, c.y, w.f_low_hz, w.f_high_hz, sense, w.points), ""
    except WindowError as e:
        return None, f"{c.source or 'curve'}: {e}"


def window_figures(spec: Spec, curves: dict) -> tuple[dict[str, float | None], dict[str, str]]:
    """Every row's curve reduced over the window its row names, at the end its kind makes
    the worst: (row -> figure, row -> why it has none) for the curves refused."""
    got = {n: window_figure(c, spec.window(spec.row(n).over), spec.row(n).sense) for n, c in curves.items()}
    return {n: v for n, (v, _) in got.items()}, {n: why for n, (_, why) in got.items() if why}


def refused_lines(refused: dict[str, dict[str, str]], label: str = "") -> list[str]:
    """'<label><key> <row>: why' for every key (a cell, a seed) and row whose output was refused."""
    return [f"{label}{key} {row}: {why}" for key, per in refused.items() for row, why in per.items()]


@dataclass(frozen=True)
class Measured:
    """One view at one corner: its rows, the two-tone record behind IIP3 (None: not run),
    and per row whose output was refused, why (that row has no figure, so it fails)."""
    figures: Figures
    twotone: TwoTone | None
    refused: dict[str, str] = field(default_factory=dict)


def measure_corner(folder: Path, spec: Spec, corner: Corner, area_mm2: float | None,
                   benches: tuple[str, ...] = BENCHES) -> Measured:
    """Read the benches run in folder/<bench> (a row whose bench did not run has no
    figure): sp, noise and op always, wakeup and twotone when named."""
    band, stab, _nf_sp = read_sp(folder / "sp")
    k, delta = k_delta(stab)
    _nf_t, nf_290 = nf_from_noise(folder / "noise", corner.temp_c, spec.z0_ohm)
    op = read_op(folder / "op", corner.vdd_v)
    wk = read_wakeup(folder / "wakeup", spec, corner.vdd_v) if "wakeup" in benches else None
    two = read_twotone(folder, spec) if "twotone" in benches else None
    curves = {"s21_db": band.db(2, 1), "nf_db": nf_290, "s11_db": band.db(1, 1), "s22_db": band.db(2, 2),
              "s12_db": band.db(1, 2), "k_min": k, "delta_max": delta}
    w, refused = window_figures(spec, curves)
    if wk is not None and wk.refused:
        refused["wakeup_ns"] = wk.refused
    return Measured(Figures(
        s21_db=w["s21_db"],
        nf_db=w["nf_db"],
        s11_db=w["s11_db"],
        pdc_mw=op.pdc_w * 1e3,
        wakeup_ns=None if wk is None or wk.wakeup_s is None else wk.wakeup_s * 1e9,
        k_min=w["k_min"],
        delta_max=w["delta_max"],
        iip3_dbm=None if two is None else two.iip3_dbm,
        s22_db=w["s22_db"],
        s12_db=w["s12_db"],
        ioff_ua=op.idd_off_a * 1e6,
        area_mm2=area_mm2,
    ), two, refused)
