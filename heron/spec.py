"""The spec file (spec/spec.toml) read into one frozen, typed Spec.

Every row of the specification's table must be present, and each as the
specification writes it: its figure, its kind (a minimum stays a minimum), its
window and its strictness (SPECIFICATION below). A limit never changes: a spec
file that differs from the table in any of these is refused, naming the row and
the specification's figure. Stretch rows the specification names without a
figure carry our target instead, printed and gating nothing. Units are checked
against the unit the row's name carries (s21_db is in dB, pdc_mw in mW, ...).
Errors name the file, the row and the fix.
"""
from __future__ import annotations

import itertools
import math
from dataclasses import dataclass
from pathlib import Path

from .kit import LIMITS
from .units import InputError, parse_quantity, read_toml

@dataclass(frozen=True)
class TableRow:
    """One row of the specification's table, as it writes it."""
    name: str
    unit: str
    kind: str                # min | max | window_min | window_max
    over: str                # the window the figure is taken over
    strict: bool             # > / < (K > 1, |Delta| < 1) instead of >= / <=
    figure: float | None     # the specification's figure; None: named without one
    binding: bool


# The specification's table ("Binding rows at 2.515 to 4.9 GHz, 1.2 V, 50 ohm: S21 at
# least 15 dB; NF at most 4 dB; S11 at most -10 dB; DC power at most 6 mW; S21 within
# 1 dB of final at most 100 ns after enable; K > 1 and |Delta| < 1 from 0.1 to 20 GHz.
# Stretch: IIP3 of -10 dBm or better, S22, S12, off-state current, area."), for good:
# every limit in force is its figure and no row is ever eased.
SPECIFICATION: tuple[TableRow, ...] = (
    TableRow("s21_db", "dB", "window_min", "band", False, 15.0, True),
    TableRow("nf_db", "dB", "window_max", "band", False, 4.0, True),
    TableRow("s11_db", "dB", "window_max", "band", False, -10.0, True),
    TableRow("pdc_mw", "mW", "max", "dc", False, 6.0, True),
    TableRow("wakeup_ns", "ns", "max", "step", False, 100.0, True),
    TableRow("k_min", "", "window_min", "stability", True, 1.0, True),
    TableRow("delta_max", "", "window_max", "stability", True, 1.0, True),
    TableRow("iip3_dbm", "dBm", "min", "band", False, -10.0, False),
    TableRow("s22_db", "dB", "window_max", "band", False, None, False),
    TableRow("s12_db", "dB", "window_max", "band", False, None, False),
    TableRow("ioff_ua", "uA", "max", "dc", False, None, False),
    TableRow("area_mm2", "mm2", "max", "layout", False, None, False),
)
TABLE = {r.name: r for r in SPECIFICATION}
# the specification's conditions: "2.515 to 4.9 GHz, 1.2 V, 50 ohm", stability "from 0.1 to 20 GHz"
SPEC_BAND_HZ = (2.515e9, 4.9e9)
SPEC_STABILITY_HZ = (0.1e9, 20e9)
SPEC_VDD_V = 1.2
SPEC_Z0_OHM = 50.0
# the wake-up row's definition ("S21 within 1 dB of final at most 100 ns after enable"):
# the settle band is part of the row, as its limit is
SPEC_SETTLE_DB = 1.0
# "20 to 60 fixed-seed Monte Carlo runs, more via make mc": the count CI runs
SPEC_MC_RUNS = (20, 60)

BINDING_ROWS: dict[str, str] = {r.name: r.unit for r in SPECIFICATION if r.binding}
STRETCH_ROWS: dict[str, str] = {r.name: r.unit for r in SPECIFICATION if not r.binding}
ROW_UNITS = {**BINDING_ROWS, **STRETCH_ROWS}

KINDS = ("min", "max", "window_min", "window_max", "zero")
OVERS = ("band", "stability", "dc", "step", "layout")
MOS_SECTIONS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")
RES_SECTIONS = ("res_typ", "res_bcs", "res_wcs")
CAP_SECTIONS = ("cap_typ", "cap_bcs", "cap_wcs")
# Monte Carlo sections of the kit's corner libraries. A kind takes all three of one
# sort: NOTES.md, loading a _stat and a _mismatch section together redefines the
# device subcircuits and silently gives the nominal result.
# Monte Carlo runs at the typical corner, so only the typical sections of each sort.
MC_SECTIONS = {
    "mismatch": {"mos": ("mos_tt_mismatch",), "res": ("res_typ_mismatch",), "cap": ("cap_typ_mismatch",)},
    "stat": {"mos": ("mos_tt_stat",), "res": ("res_typ_stat",), "cap": ("cap_typ_stat",)},
}
# klayout-pex ships one typical SG13G2 stack: the only extraction corner there is.
EXTRACTION_CORNERS = ("typ",)


@dataclass(frozen=True)
class FreqWindow:
    """A frequency window sampled linearly, both edges included."""
    f_low_hz: float
    f_high_hz: float
    points: int


@dataclass(frozen=True)
class Corner:
    """One process/temperature/supply condition; each is its own ngspice run.

    A cell of the corner box is a Corner named from its five coordinates
    (cell_name); a named corner of the spec file (tt, ss_hot, ff_cold) is one of
    those cells under a name kept for reports, and `cell` gives its cell name."""
    name: str
    mos: str            # cornerMOSlv.lib section
    res: str            # cornerRES.lib section
    cap: str            # cornerCAP.lib section
    temp_c: float
    vdd_v: float
    extraction: str     # interconnect corner paired with this device corner
    why: str

    @property
    def cell(self) -> str:
        """The name of the box cell at this corner's five coordinates."""
        return cell_name(self.mos, self.res, self.cap, self.temp_c, self.vdd_v)


def _num_tag(x: float) -> str:
    """27 -> "27", -40 -> "m40", 1.14 -> "1.14": a coordinate in a cell (and folder) name."""
    return f"{'m' if x < 0 else ''}{abs(x):g}"


def cell_name(mos: str, res: str, cap: str, temp_c: float, vdd_v: float) -> str:
    """A box cell's name from its five coordinates: "ss-rbcs-cwcs-85C-1.14V" is mos_ss,
    res_bcs, cap_wcs, 85 C, 1.14 V."""
    return (f"{mos.removeprefix('mos_')}-r{res.removeprefix('res_')}-c{cap.removeprefix('cap_')}-"
            f"{_num_tag(temp_c)}C-{_num_tag(vdd_v)}V")


#: which of the box's cells CI's search runs (spec [box] search); `make box` runs "all"
BOX_SEARCHES = ("vertices", "all")


@dataclass(frozen=True)
class Box:
    """The corner box: every combination of its five axes, typical at the centre.

    Each axis lists its centre (the typical value) first in mos, res and cap and in
    the middle of temps_c and vdds_v (both ascending). The kit's MOS, rppd and MIM
    corners are independent process variations: a block is held at every cell.
    """
    mos: tuple[str, ...]
    res: tuple[str, ...]
    cap: tuple[str, ...]
    temps_c: tuple[float, ...]
    vdds_v: tuple[float, ...]
    extraction: str
    search: str          # one of BOX_SEARCHES: the cells CI's search runs

    def _cell(self, mos: str, res: str, cap: str, t: float, v: float) -> Corner:
        return Corner(cell_name(mos, res, cap, t, v), mos, res, cap, t, v, self.extraction, "a cell of the box")

    @property
    def centre(self) -> Corner:
        return self._cell(self.mos[0], self.res[0], self.cap[0], self.temps_c[1], self.vdds_v[1])

    def cells(self) -> tuple[Corner, ...]:
        """Every cell: the vertices first (the centre leading), then the rest, so that where
        cells tie on a row the first of them is a vertex."""
        v = self.vertices()
        seen = {c.name for c in v}
        rest = (self._cell(*k) for k in itertools.product(self.mos, self.res, self.cap, self.temps_c, self.vdds_v))
        return v + tuple(x for x in rest if x.name not in seen)

    def vertices(self) -> tuple[Corner, ...]:
        """The centre and every cell with each coordinate at an extreme: every MOS section
        (the MOS corners have no order) times the non-typical rppd and MIM sections and
        the end temperatures and supplies (81 of 405)."""
        ends = lambda xs: (xs[0], xs[-1])
        return (self.centre,) + tuple(self._cell(*k) for k in itertools.product(
            self.mos, self.res[1:], self.cap[1:], ends(self.temps_c), ends(self.vdds_v)))

    def searched(self) -> tuple[Corner, ...]:
        """The cells CI's search runs (`search`)."""
        return self.cells() if self.search == "all" else self.vertices()

    def is_vertex(self, name: str) -> bool:
        return any(c.name == name for c in self.vertices())

    def cell(self, name: str) -> Corner:
        for c in self.cells():
            if c.name == name:
                return c
        raise KeyError(f"no cell {name!r} in the corner box; a cell is named like "
                       f"{self.centre.name!r} (MOS-rRES-cCAP-TEMP-SUPPLY)")

    def holds(self, c: Corner) -> bool:
        """c sits on the box's grid (each coordinate one of its axis's values)."""
        return (c.mos in self.mos and c.res in self.res and c.cap in self.cap
                and any(abs(c.temp_c - t) < 1e-9 for t in self.temps_c)
                and any(abs(c.vdd_v - v) < 1e-9 for v in self.vdds_v))


@dataclass(frozen=True)
class Row:
    """One figure of the table and its gate."""
    name: str
    what: str
    unit: str
    kind: str            # one of KINDS
    over: str            # one of OVERS
    strict: bool         # > / < instead of >= / <=
    limit: float         # the specification's figure, or our target (target = True)
    binding: bool
    target: bool = False  # the specification names the row without a figure: limit is our target

    @property
    def figure(self) -> float | None:
        """The specification's figure of this row (None: it names the row without one)."""
        return None if self.target else self.limit

    @property
    def sense(self) -> str:
        """Which end of a curve is its worst: "min" for a minimum row, "max" for a maximum."""
        return "min" if self.kind in ("min", "window_min") else "max"


@dataclass(frozen=True)
class WakeupBench:
    tone_hz: float
    tone_dbm: float
    t_enable_s: float
    t_rise_s: float
    t_stop_s: float
    t_step_s: float
    settle_db: float
    final_window_s: float

    @property
    def t_half_s(self) -> float:
        """Where the enable's linear edge crosses half the supply: the wake-up's zero."""
        return self.t_enable_s + self.t_rise_s / 2

    def t_needed_s(self, limit_s: float) -> float:
        """The shortest bench that judges a wake-up limit: the enable's half-supply crossing,
        the limit after it, then the final window (the final value is the envelope's mean
        over the bench's last final_window; a settling judged at the limit needs it after)."""
        return self.t_half_s + limit_s + self.final_window_s


@dataclass(frozen=True)
class TwoToneBench:
    """Two tones in band on a common grid (their spacing), IIP3 by extrapolation.

    The transient runs t_settle, then one period of the spacing, which is the
    window the spectrum is taken over: every tone and every product on the grid
    falls on a bin of it.
    """
    f1_hz: float
    f2_hz: float
    powers_dbm: tuple[float, ...]    # available power of each tone, ascending
    t_settle_s: float
    t_step_s: float

    @property
    def spacing_hz(self) -> float:
        return self.f2_hz - self.f1_hz

    @property
    def window_s(self) -> float:
        return 1.0 / self.spacing_hz

    @property
    def t_stop_s(self) -> float:
        return self.t_settle_s + self.window_s

    @property
    def im3_low_hz(self) -> float:
        return 2 * self.f1_hz - self.f2_hz

    @property
    def im3_high_hz(self) -> float:
        return 2 * self.f2_hz - self.f1_hz

    def tone_window_s(self, f_hz: float) -> float:
        """The shortest window on the t_step grid that holds whole cycles of f_hz (a
        single-tone run: 10 ns for 3.7 GHz on a 20 ps grid)."""
        return 1.0 / math.gcd(round(f_hz), round(1.0 / self.t_step_s))


@dataclass(frozen=True)
class McKind:
    """One kind of Monte Carlo: the kit sections that replace the typical corner's."""
    name: str
    sort: str           # "mismatch" or "stat" (see MC_SECTIONS)
    mos: str
    res: str
    cap: str
    why: str


@dataclass(frozen=True)
class MonteCarlo:
    """Fixed-seed Monte Carlo at the typical corner: sample i runs with seed seed_base + i."""
    seed_base: int
    samples: int                 # the short run CI makes (make mc: MC_N)
    kinds: tuple[McKind, ...]
    ci_kinds: tuple[str, ...]    # the kinds CI runs, held in the misses list

    def kind(self, name: str) -> McKind:
        for k in self.kinds:
            if k.name == name:
                return k
        raise KeyError(f"no Monte Carlo kind {name!r}; kinds are {', '.join(k.name for k in self.kinds)}")


@dataclass(frozen=True)
class Spec:
    path: str
    band: FreqWindow
    stability: FreqWindow
    z0_ohm: float
    vdd_v: float
    wakeup: WakeupBench
    twotone: TwoToneBench
    montecarlo: MonteCarlo
    corners: tuple[Corner, ...]    # named corners (reports); each a cell of the box
    rows: tuple[Row, ...]
    box: Box

    def alias(self, cell: str) -> str:
        """The named corner at a box cell ("" when it has none)."""
        return next((c.name for c in self.corners if c.cell == cell), "")

    def cell_label(self, cell: str) -> str:
        """A cell as printed: its name, and its named corner where it has one."""
        a = self.alias(cell)
        return f"{cell} ({a})" if a else cell

    def row(self, name: str) -> Row:
        for r in self.rows:
            if r.name == name:
                return r
        raise KeyError(f"{self.path}: no row {name!r}")

    def corner(self, name: str) -> Corner:
        for c in self.corners:
            if c.name == name:
                return c
        raise KeyError(f"{self.path}: no corner {name!r}; corners are "
                       f"{', '.join(c.name for c in self.corners)}")

    @property
    def binding_rows(self) -> tuple[Row, ...]:
        return tuple(r for r in self.rows if r.binding)

    def window(self, over: str) -> FreqWindow:
        """The frequency window a row's `over` names (band or stability)."""
        if over == "band":
            return self.band
        if over == "stability":
            return self.stability
        raise KeyError(f"{self.path}: {over!r} is not a frequency window; band or stability")


def _table(doc: dict, key: str, path: str) -> dict:
    if key not in doc or not isinstance(doc[key], dict):
        raise InputError(f"{path}: missing table [{key}]; add it (see spec/spec.toml in the repository)")
    return doc[key]


def _field(tbl: dict, key: str, where: str):
    if key not in tbl:
        raise InputError(f"{where}: missing field {key!r}; add it")
    return tbl[key]


def _only(tbl: dict, allowed: set[str], where: str) -> None:
    extra = set(tbl) - allowed
    if extra:
        raise InputError(f"{where}: unknown field(s) {', '.join(sorted(extra))}; "
                         f"allowed: {', '.join(sorted(allowed))}")


def _within(v: float, lo: float, hi: float, unit: str, where: str, what: str, fix: str) -> None:
    """A physical value inside its range (heron/kit.py LIMITS, which says where each comes from)."""
    if not lo <= v <= hi:
        raise InputError(f"{where}: {v:g} {unit} is outside {lo:g} .. {hi:g} {unit} ({what}); {fix}")


def _window(tbl: dict, where: str) -> FreqWindow:
    _only(tbl, {"f_low", "f_high", "points"}, where)
    lo = parse_quantity(_field(tbl, "f_low", where), expect="Hz", where=f"{where} f_low")
    hi = parse_quantity(_field(tbl, "f_high", where), expect="Hz", where=f"{where} f_high")
    n = _field(tbl, "points", where)
    if not isinstance(n, int) or n < 2:
        raise InputError(f"{where} points: {n!r} is not a count >= 2; give an integer")
    if not 0 < lo < hi:
        raise InputError(f"{where}: f_low must be below f_high and positive; swap or fix them")
    for key, f in (("f_low", lo), ("f_high", hi)):
        _within(f / 1e9, LIMITS.f_min_hz / 1e9, LIMITS.f_max_hz / 1e9, "GHz", f"{where} {key}",
                "a plausible frequency for the kit's 1.2 V MOS", 'check the unit, e.g. "2.5 GHz"')
    return FreqWindow(lo, hi, n)


def load_spec(path: str | Path) -> Spec:
    p = Path(path)
    name = str(path)
    doc = read_toml(p, "pass the path of spec/spec.toml")

    _only(doc, {"band", "stability", "ports", "supply", "wakeup", "twotone", "montecarlo", "box", "corner",
                "row"}, name)
    band = _window(_table(doc, "band", name), f"{name} [band]")
    stab = _window(_table(doc, "stability", name), f"{name} [stability]")
    ports = _table(doc, "ports", name)
    _only(ports, {"z0"}, f"{name} [ports]")
    z0 = parse_quantity(_field(ports, "z0", f"{name} [ports]"), expect="ohm", where=f"{name} [ports] z0")
    _within(z0, LIMITS.z0_min_ohm, LIMITS.z0_max_ohm, "ohm", f"{name} [ports] z0",
            "the port impedance of an RF system", 'give a positive impedance, e.g. "50 ohm"')
    supply = _table(doc, "supply", name)
    _only(supply, {"vdd"}, f"{name} [supply]")
    vdd = parse_quantity(_field(supply, "vdd", f"{name} [supply]"), expect="V", where=f"{name} [supply] vdd")
    _vdd_in_rating(vdd, f"{name} [supply] vdd")

    wk = _table(doc, "wakeup", name)
    w = f"{name} [wakeup]"
    wake_units = {"tone": "Hz", "tone_power": "dBm", "t_enable": "s", "t_rise": "s", "t_stop": "s",
                  "t_step": "s", "settle": "dB", "final_window": "s"}
    _only(wk, set(wake_units), w)
    q = {k: parse_quantity(_field(wk, k, w), expect=u, where=f"{w} {k}") for k, u in wake_units.items()}
    wakeup = WakeupBench(q["tone"], q["tone_power"], q["t_enable"], q["t_rise"], q["t_stop"],
                         q["t_step"], q["settle"], q["final_window"])
    for k, eg in (("t_enable", "10 ns"), ("t_rise", "0.1 ns"), ("t_stop", "160 ns"), ("t_step", "5 ps"),
                  ("final_window", "40 ns"), ("settle", "1 dB")):
        if not q[k] > 0:
            raise InputError(f"{w} {k}: {wk[k]!r} must be positive; give it with its unit, "
                             f"e.g. {k} = \"{eg}\"")
    if not band.f_low_hz <= wakeup.tone_hz <= band.f_high_hz:
        raise InputError(f"{w} tone: {wakeup.tone_hz / 1e9:g} GHz lies outside the band "
                         f"{band.f_low_hz / 1e9:g}-{band.f_high_hz / 1e9:g} GHz; the wake-up is measured on "
                         f"an in-band tone: move the tone into the band (e.g. its centre)")
    _tone_power(wakeup.tone_dbm, f"{w} tone_power")
    if abs(wakeup.settle_db - SPEC_SETTLE_DB) > 1e-9:
        raise InputError(f"{w} settle: {wakeup.settle_db:g} dB differs from the specification's "
                         f"{SPEC_SETTLE_DB:g} dB (\"S21 within {SPEC_SETTLE_DB:g} dB of final at most "
                         f"{TABLE['wakeup_ns'].figure:g} ns after enable\"): the band is part of the wake-up "
                         f"row, as its limit is; restore settle = \"{SPEC_SETTLE_DB:g} dB\"")
    wake_limit_s = TABLE["wakeup_ns"].figure * 1e-9
    need = wakeup.t_needed_s(wake_limit_s)
    if wakeup.t_stop_s < need * (1 - 1e-9):
        raise InputError(f"{w} t_stop: {wakeup.t_stop_s * 1e9:g} ns ends before the bench can judge the "
                         f"specification's wakeup_ns <= {TABLE['wakeup_ns'].figure:g} ns: the enable crosses "
                         f"half the supply at {wakeup.t_half_s * 1e9:g} ns (t_enable + t_rise / 2), the row "
                         f"judges {TABLE['wakeup_ns'].figure:g} ns after that and the final value is the mean "
                         f"of the last final_window ({wakeup.final_window_s * 1e9:g} ns) after it; lengthen "
                         f"t_stop to {need * 1e9:g} ns or more")

    corners = []
    for i, c in enumerate(doc.get("corner", [])):
        where = f"{name} [[corner]] #{i + 1} ({c.get('name', '?')})"
        _only(c, {"name", "mos", "res", "cap", "temp", "vdd", "extraction", "why"}, where)
        for key, allowed in (("mos", MOS_SECTIONS), ("res", RES_SECTIONS), ("cap", CAP_SECTIONS),
                             ("extraction", EXTRACTION_CORNERS)):
            v = _field(c, key, where)
            if v not in allowed:
                raise InputError(f"{where} {key}: unknown corner {v!r}; use one of {', '.join(allowed)}")
        why = _field(c, "why", where)
        if not str(why).strip():
            raise InputError(f"{where} why: empty; say why this corner is an extreme")
        temp = parse_quantity(_field(c, "temp", where), expect="degC", where=f"{where} temp")
        _within(temp, LIMITS.temp_min_c, LIMITS.temp_max_c, "degC", f"{where} temp",
                "the temperature range of the kit's models", 'give it in degC, e.g. "85 degC"')
        cvdd = parse_quantity(_field(c, "vdd", where), expect="V", where=f"{where} vdd")
        _vdd_in_rating(cvdd, f"{where} vdd")
        corners.append(Corner(
            name=str(_field(c, "name", where)), mos=c["mos"], res=c["res"], cap=c["cap"],
            temp_c=temp, vdd_v=cvdd, extraction=c["extraction"], why=" ".join(str(why).split())))
    names = [c.name for c in corners]
    if "tt" not in names:
        raise InputError(f"{name}: no [[corner]] named 'tt'; the typical corner must be named tt")
    if len(set(names)) != len(names):
        raise InputError(f"{name}: corner names repeat ({names}); give each a unique name")
    if len(corners) < 3:
        raise InputError(f"{name}: {len(corners)} corner(s); typical and at least two extremes are required")

    rows = [_row(r, name) for r in doc.get("row", [])]
    have = [r.name for r in rows]
    missing = [n for n in ROW_UNITS if n not in have]
    if missing:
        raise InputError(f"{name}: missing row(s) {', '.join(missing)}; every row of the specification's "
                         f"table stays in the spec file")
    if len(set(have)) != len(have):
        raise InputError(f"{name}: a row appears twice ({have}); keep one of each")
    _hold_conditions(name, band, stab, vdd, z0)
    twotone = _twotone(_table(doc, "twotone", name), f"{name} [twotone]", band)
    mc = _montecarlo(_table(doc, "montecarlo", name), f"{name} [montecarlo]")
    box = _box(_table(doc, "box", name), f"{name} [box]", vdd)
    for c in corners:
        if not box.holds(c):
            raise InputError(f"{name} [[corner]] {c.name}: {c.mos} {c.res} {c.cap} {c.temp_c:g} C {c.vdd_v:g} V is "
                             f"not a cell of [box]; a named corner names a cell of the box: use the box's "
                             f"sections, temperatures and supplies")
    tt = next(c for c in corners if c.name == "tt")
    if tt.cell != box.centre.name:
        raise InputError(f"{name} [[corner]] tt: {tt.cell} is not the box's centre {box.centre.name}; the typical "
                         f"corner is the centre of the box")
    # "at typical and at least two extreme corners": an extreme has every coordinate at an
    # end of its axis (a vertex of the box; every MOS section but the typical counts)
    extremes = [c.name for c in corners if c.cell != box.centre.name and box.is_vertex(c.cell)]
    if len(extremes) < 2:
        others = ", ".join(f"{c.name} ({c.cell})" for c in corners if c.name not in extremes and c.name != "tt")
        raise InputError(f"{name} [[corner]]: {len(extremes)} extreme corner(s) ({', '.join(extremes) or 'none'}); "
                         f"the specification holds every figure \"at typical and at least two extreme "
                         f"corners\": give two named corners with each coordinate at an end of the box's axes "
                         f"(not extreme: {others or 'none'})")
    return Spec(path=name, band=band, stability=stab, z0_ohm=z0, vdd_v=vdd, wakeup=wakeup,
                twotone=twotone, montecarlo=mc, corners=tuple(corners), rows=tuple(rows), box=box)


def _box(tbl: dict, where: str, vdd: float) -> Box:
    """[box]: each library's every corner section (typical first), three temperatures and
    three supplies ascending around the typical 27 C and the spec's supply."""
    _only(tbl, {"mos", "res", "cap", "temp", "vdd", "extraction", "search"}, where)
    axes = {}
    for key, allowed, typ in (("mos", MOS_SECTIONS, "mos_tt"), ("res", RES_SECTIONS, "res_typ"),
                              ("cap", CAP_SECTIONS, "cap_typ")):
        v = _field(tbl, key, where)
        if (not isinstance(v, list) or not all(isinstance(x, str) for x in v) or sorted(v) != sorted(allowed)
                or v[0] != typ):
            raise InputError(f"{where} {key}: {v!r}; the box holds every {key.upper()} corner section of the kit, "
                             f"the typical first: {list((typ,) + tuple(x for x in allowed if x != typ))}")
        axes[key] = tuple(v)
    for key, unit, centre, eg, check in (
            ("temp", "degC", 27.0, '["-40 degC", "27 degC", "85 degC"]',
             lambda x, w: _within(x, LIMITS.temp_min_c, LIMITS.temp_max_c, "degC", w,
                                  "the temperature range of the kit's models", 'e.g. "85 degC"')),
            ("vdd", "V", vdd, '["1.14 V", "1.2 V", "1.26 V"]',
             lambda x, w: _within(x, LIMITS.vdd_min_v, LIMITS.vdd_max_v, "V", w,
                                  "the 1.2 V devices' supply, 1.2 V +-10 %",
                                  'give three supplies within it, e.g. ["1.14 V", "1.2 V", "1.26 V"]'))):
        v = _field(tbl, key, where)
        if not isinstance(v, list) or len(v) != 3:
            raise InputError(f"{where} {key}: give three values, low, typical and high, e.g. {eg}")
        q = tuple(parse_quantity(x, expect=unit, where=f"{where} {key}") for x in v)
        for x in q:
            check(x, f"{where} {key}")
        if not q[0] < q[1] < q[2] or abs(q[1] - centre) > 1e-9:
            raise InputError(f"{where} {key}: {v!r}; give low, typical ({centre:g} {unit}) and high, ascending")
        axes[key] = q
    ext = _field(tbl, "extraction", where)
    if ext not in EXTRACTION_CORNERS:
        raise InputError(f"{where} extraction: {ext!r}; use one of {', '.join(EXTRACTION_CORNERS)}")
    search = _field(tbl, "search", where)
    if search not in BOX_SEARCHES:
        raise InputError(f"{where} search: {search!r}; use one of {', '.join(BOX_SEARCHES)}")
    return Box(axes["mos"], axes["res"], axes["cap"], axes["temp"], axes["vdd"], ext, search)


def _vdd_in_rating(v: float, where: str) -> None:
    _within(v, LIMITS.vdd_min_v, LIMITS.vdd_max_v, "V", where, "the 1.2 V devices' supply, 1.2 V +-10 %",
            'give the supply in V, e.g. "1.2 V"')


def _tone_power(p: float, where: str) -> None:
    _within(p, LIMITS.tone_dbm_min, LIMITS.tone_dbm_max, "dBm", where,
            "a small-signal tone, well under the specification's IIP3", 'give e.g. "-40 dBm"')


def _on_grid(x: float, step: float) -> bool:
    """x is a whole multiple of step (to 1 ppm of a step)."""
    n = round(x / step)
    return n >= 1 and abs(x - n * step) <= 1e-6 * step


def _twotone(tbl: dict, where: str, band: FreqWindow) -> TwoToneBench:
    _only(tbl, {"f1", "f2", "powers", "t_settle", "t_step"}, where)
    f1 = parse_quantity(_field(tbl, "f1", where), expect="Hz", where=f"{where} f1")
    f2 = parse_quantity(_field(tbl, "f2", where), expect="Hz", where=f"{where} f2")
    powers = _field(tbl, "powers", where)
    if not isinstance(powers, list) or len(powers) < 2:
        raise InputError(f"{where} powers: give two or more tone powers, e.g. [\"-35 dBm\", \"-30 dBm\"]; "
                         f"the slopes between them check the bench")
    p = tuple(parse_quantity(x, expect="dBm", where=f"{where} powers") for x in powers)
    for x in p:
        _tone_power(x, f"{where} powers")
    if any(b <= a for a, b in zip(p, p[1:])):
        raise InputError(f"{where} powers: {list(powers)} must rise strictly; sort them, drop repeats")
    settle = parse_quantity(_field(tbl, "t_settle", where), expect="s", where=f"{where} t_settle")
    step = parse_quantity(_field(tbl, "t_step", where), expect="s", where=f"{where} t_step")
    if not 0 < f1 < f2:
        raise InputError(f"{where}: f1 must be below f2 and positive; swap or fix them")
    tt = TwoToneBench(f1, f2, p, settle, step)
    lo, hi = band.f_low_hz, band.f_high_hz
    for label, f in (("2 f1 - f2", tt.im3_low_hz), ("f1", f1), ("f2", f2), ("2 f2 - f1", tt.im3_high_hz)):
        if not lo <= f <= hi:
            raise InputError(f"{where}: {label} = {f / 1e9:g} GHz lies outside the band "
                             f"{lo / 1e9:g}-{hi / 1e9:g} GHz; both tones and both IM3 products must be "
                             f"in band: move the tones or narrow their spacing")
    if not (_on_grid(f1, tt.spacing_hz) and _on_grid(f2, tt.spacing_hz)):
        raise InputError(f"{where}: f1 and f2 must be whole multiples of their spacing "
                         f"({tt.spacing_hz / 1e6:g} MHz) so that one period of it holds whole periods of "
                         f"both; move a tone onto that grid")
    if settle < 0 or step <= 0 or not _on_grid(tt.window_s, step) or (settle and not _on_grid(settle, step)):
        raise InputError(f"{where}: t_step must divide the window ({tt.window_s * 1e9:g} ns, one period of "
                         f"the spacing) and t_settle; pick t_step so that both are whole multiples of it")
    return tt


def _montecarlo(tbl: dict, where: str) -> MonteCarlo:
    _only(tbl, {"seed_base", "samples", "ci_kinds", "kind"}, where)
    seed, n = _field(tbl, "seed_base", where), _field(tbl, "samples", where)
    for key, v, least in (("seed_base", seed, 1), ("samples", n, 2)):
        if not isinstance(v, int) or isinstance(v, bool) or v < least:
            raise InputError(f"{where} {key}: {v!r} is not an integer >= {least}; give a count")
    lo, hi = SPEC_MC_RUNS
    if not lo <= n <= hi:
        raise InputError(f"{where} samples: {n} runs; the specification asks {lo} to {hi} fixed-seed Monte Carlo "
                         f"runs in CI (more via make mc, MC_N, into mc_full.json): give samples = {lo} to {hi}")
    kinds, names = [], []
    for i, k in enumerate(_field(tbl, "kind", where)):
        w = f"{where} [[montecarlo.kind]] #{i + 1} ({k.get('name', '?')})"
        _only(k, {"name", "sort", "mos", "res", "cap", "why"}, w)
        sort = _field(k, "sort", w)
        if sort not in MC_SECTIONS:
            raise InputError(f"{w} sort: {sort!r}; use one of {', '.join(MC_SECTIONS)}")
        for lib in ("mos", "res", "cap"):
            v = _field(k, lib, w)
            if v not in MC_SECTIONS[sort][lib]:
                raise InputError(f"{w} {lib}: {v!r} is not a {sort} section; use one of "
                                 f"{', '.join(MC_SECTIONS[sort][lib])} (a kind never mixes _stat and "
                                 f"_mismatch sections: the kit then silently gives the nominal result)")
        why = str(_field(k, "why", w))
        if not why.strip():
            raise InputError(f"{w} why: empty; say what this kind of variation stands for")
        kinds.append(McKind(str(_field(k, "name", w)), sort, k["mos"], k["res"], k["cap"], " ".join(why.split())))
        names.append(kinds[-1].name)
    if not kinds or len(set(names)) != len(names):
        raise InputError(f"{where}: give one or more [[montecarlo.kind]] with unique names (got {names})")
    ci = _field(tbl, "ci_kinds", where)
    if not isinstance(ci, list) or not ci or any(c not in names for c in ci):
        raise InputError(f"{where} ci_kinds: {ci!r}; name one or more of the kinds {', '.join(names)}")
    # "a short fixed-seed Monte Carlo where matching matters": CI's run holds a mismatch kind
    if not any(k.sort == "mismatch" for k in kinds if k.name in ci):
        mm = [k.name for k in kinds if k.sort == "mismatch"]
        raise InputError(f"{where} ci_kinds: {ci!r} holds no kind of sort \"mismatch\"; the specification asks "
                         f"CI for a Monte Carlo where matching matters: add "
                         f"{', '.join(mm) if mm else 'a [[montecarlo.kind]] of sort mismatch'} to ci_kinds")
    return MonteCarlo(seed, n, tuple(kinds), tuple(ci))


def gate_op(kind: str, strict: bool) -> str:
    """The comparison a gate of this kind makes, as printed: ">=", ">", "<=", "<", "=="."""
    op = {"min": ">=", "max": "<=", "window_min": ">=", "window_max": "<=", "zero": "=="}[kind]
    return op[0] if strict and op != "==" else op


def _as_specified(r: TableRow) -> str:
    """A row as the specification writes it: "s21_db >= 15 dB", "k_min > 1"."""
    if r.figure is None:
        return f"{r.name}, named without a figure"
    return f"the specification's {r.name} {gate_op(r.kind, r.strict)} {r.figure:g}{' ' + r.unit if r.unit else ''}"


_KIND_WORDS = {"min": "a minimum", "max": "a maximum", "window_min": "a minimum over a window",
               "window_max": "a maximum over a window"}


def _row(r: dict, name: str) -> Row:
    """One [[row]], held to the specification's table: its figure, kind, window and strictness."""
    rname = r.get("name", "?")
    where = f"{name} [[row]] {rname}"
    _only(r, {"name", "what", "kind", "over", "strict", "limit", "target", "binding"}, where)
    if rname not in TABLE:
        raise InputError(f"{where}: unknown row; the specification's rows are {', '.join(ROW_UNITS)}")
    spec_row = TABLE[rname]
    unit = spec_row.unit
    where = f"{where} ({_as_specified(spec_row)})"
    kind, over = _field(r, "kind", where), _field(r, "over", where)
    if kind not in KINDS:
        raise InputError(f"{where} kind: {kind!r} unknown; use one of {', '.join(KINDS)}")
    if over not in OVERS:
        raise InputError(f"{where} over: {over!r} unknown; use one of {', '.join(OVERS)}")
    if kind != spec_row.kind:
        raise InputError(f"{where} kind: {kind!r}, but the specification makes this row "
                         f"{_KIND_WORDS[spec_row.kind]}; write kind = \"{spec_row.kind}\"")
    if over != spec_row.over:
        raise InputError(f"{where} over: {over!r}, but the specification holds this row over "
                         f"{spec_row.over!r} (the window its figure is taken over); write over = "
                         f"\"{spec_row.over}\"")
    strict = r.get("strict", False)
    if not isinstance(strict, bool):
        raise InputError(f"{where} strict: {strict!r} is not a boolean; write strict = true or strict = false "
                         f"(no quotes)")
    if strict != spec_row.strict:
        op = {"min": ">", "max": "<"}["min" if kind.endswith("min") else "max"]
        raise InputError(f"{where} strict: {str(strict).lower()}, but the specification writes this row "
                         + (f"with {op!r} (strict)" if spec_row.strict else "with a bound that holds at the figure")
                         + f"; write strict = {str(spec_row.strict).lower()}")
    binding = _field(r, "binding", where)
    if not isinstance(binding, bool):
        raise InputError(f"{where} binding: {binding!r} is not a boolean; write true or false (no quotes)")
    if binding != spec_row.binding:
        raise InputError(f"{where} binding: the specification makes this row "
                         f"{'binding' if spec_row.binding else 'stretch'}; set binding = "
                         f"{str(spec_row.binding).lower()}")
    if spec_row.figure is None:
        # named by the specification without a figure: our target, printed, gating nothing
        if "limit" in r or "target" not in r:
            raise InputError(f"{where}: the specification names this row without a figure; give our "
                             f"target as target = \"...\" (not limit)")
        limit = parse_quantity(r["target"], expect=unit, where=f"{where} target")
        is_target = True
    else:
        if "target" in r:
            raise InputError(f"{where} target: the specification gives this row a figure "
                             f"({spec_row.figure:g} {unit}); write limit = \"{spec_row.figure:g} {unit}\" "
                             f"instead of a target")
        limit = parse_quantity(_field(r, "limit", where), expect=unit, where=f"{where} limit")
        if limit != spec_row.figure:
            raise InputError(f"{where} limit: {limit:g} {unit} differs from the specification's figure "
                             f"{spec_row.figure:g} {unit}; a limit never changes: restore "
                             f"limit = \"{spec_row.figure:g}{' ' + unit if unit else ''}\"")
        is_target = False
    return Row(name=rname, what=str(_field(r, "what", where)), unit=unit, kind=kind, over=over,
               strict=strict, limit=limit, binding=binding, target=is_target)


def _hold_conditions(name: str, band: FreqWindow, stab: FreqWindow, vdd: float, z0: float) -> None:
    """The table's conditions are the specification's too: its band, stability window, supply, ports."""
    for where, got, want, unit, scale in (
            (f"{name} [band]", (band.f_low_hz, band.f_high_hz), SPEC_BAND_HZ, "GHz", 1e9),
            (f"{name} [stability]", (stab.f_low_hz, stab.f_high_hz), SPEC_STABILITY_HZ, "GHz", 1e9),
            (f"{name} [supply] vdd", (vdd,), (SPEC_VDD_V,), "V", 1.0),
            (f"{name} [ports] z0", (z0,), (SPEC_Z0_OHM,), "ohm", 1.0)):
        if any(abs(g - w) > 1e-9 * abs(w) for g, w in zip(got, want)):
            txt = "-".join(f"{x / scale:g}" for x in want)
            raise InputError(f"{where}: {'-'.join(f'{x / scale:g}' for x in got)} {unit} differs from the "
                             f"specification's {txt} {unit}; restore it")
