"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, characterised with ngspice at every spec corner.

One ngspice run per (corner, model, L, |VDS|) sweeps |VGS| inside .control
(`alter` the gate source, then `op`, `ac`, `noise`; rows appended with
`wrdata`). The deck holds two copies of the device at the same bias:

* xm: gate driven by an ideal source (ac 1), drain AC-shorted by its DC
  source through a 0 V ammeter vm; a 1 ohm CCVS turns the drain current
  into the noise output. Gives ID, gm, gds (op), h21 = i_d / i_g and Cgg
  (ac), and S_id (noise).
* xm2: drain driven (ac 1), gate AC-grounded by its source. Gives Cgd (from
  the gate current) and Cdd (the drain's total capacitance).

Sources hang from the source node, so a pmos is the same deck with the signs
of VGS and VDS flipped (source and bulk at the corner's supply); every column
is reported as a positive magnitude.

fT comes from the AC current gain, not from the operating point's cgg (which
leaves out the overlap capacitance: NOTES.md, about 3x too high). f_meas is
the highest frequency of a grid (1 kHz .. 1 GHz, 10 points a decade) where
|h21| >= 10 (well below fT), and the 1/f region is checked there: the log-log slope of |h21| must be -1 within
0.02 (which bounds the fT error near 1 %). A fixed 1 GHz would not do in weak
inversion: once fT nears f_meas the Cgd feed-forward current flattens |h21|
at Cgd / Cgg and fT reads high; at the lowest frequencies the gate's
tunnelling current flattens it the other way.

gamma = S_id / (4 k T gm) at 3.7 GHz (band centre, flicker noise negligible),
T the corner's temperature, as tests/test_crosscheck_nf_formula.py does.
The drain noise is flat from about 1 GHz up to near fT; a device whose fT is
near or below 3.7 GHz (pmos at L = 0.52 um) reads above its white plateau.
"""
from __future__ import annotations

import json
import math
import re
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from . import ngspice
from .benches import K_BOLTZMANN
from .devices import Mos, MosSize
from .simulate import run_parallel
from .spec import Corner, Spec

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
W_UM = 10.0                 # 4 fingers of 2.5 um: the finger width the designs use
NG = 4
VGS_MIN_V = 0.1
VGS_MAX_V = 1.2
VGS_STEP_V = 0.02
VGS_STEP_SHORT_V = 0.04     # CI (50 mV put ID/W off by 2.4 % at gm/ID = 12: linear interpolation)
F_CAP_HZ = 1e9              # capacitances read here (quasi-static model: flat in f)
FT_F_LOW_HZ = 1e3           # the AC grid for fT: 1 kHz .. 1 GHz, 10 points a decade
FT_F_HIGH_HZ = 1e9
FT_PER_DECADE = 10
H21_MIN = 10.0              # f_meas at most fT / 10
SLOPE_TOL = 0.02            # d ln|h21| / d ln f within -1 +- this at f_meas
F_NOISE_HZ = 3.7e9
TABLES_FILE = "tables.json"
HOW_TO_BUILD = "run `python -m heron gmid` (or `make gmid`)"
OUTPUTS = ("op.txt", "ac.txt", "noise.txt")


class GmIdError(RuntimeError):
    pass


@dataclass(frozen=True)
class GmIdPoint:
    vgs_v: float          # |VGS|
    gm_id_per_v: float
    id_w_a_per_um: float  # ID per um of width
    gm_gds: float
    ft_hz: float
    gamma: float
    cgg_f_per_um: float
    cgd_f_per_um: float
    cdd_f_per_um: float


COLUMNS = tuple(f.name for f in fields(GmIdPoint))
# columns stored in tables.json beside the GmIdPoint ones, for tracing only
EXTRA_COLUMNS = ("ft_f_meas_hz", "cgg_op_f_per_um")


def _interp(x: float, xs: np.ndarray, rows: np.ndarray) -> GmIdPoint:
    """Every column linearly interpolated at x on increasing xs."""
    return GmIdPoint(*(float(np.interp(x, xs, rows[:, k])) for k in range(rows.shape[1])))


@dataclass(frozen=True)
class GmIdTable:
    """One (corner, model, L, |VDS|): points in increasing |VGS|."""
    corner: str
    model: str
    l_um: float
    vds_v: float
    w_um: float
    ng: int
    points: tuple[GmIdPoint, ...]

    @property
    def name(self) -> str:
        return f"{self.corner} {self.model} L={self.l_um:g} um |VDS|={self.vds_v:g} V"

    def _rows(self) -> np.ndarray:
        return np.array([[getattr(p, c) for c in COLUMNS] for p in self.points])

    def strong_branch(self) -> tuple[GmIdPoint, ...]:
        """Points from the gm/ID peak towards strong inversion while gm/ID keeps falling."""
        g = [p.gm_id_per_v for p in self.points]
        k = int(np.argmax(g))
        end = k + 1
        while end < len(g) and g[end] < g[end - 1]:
            end += 1
        return self.points[k:end]

    @property
    def gm_id_range_per_v(self) -> tuple[float, float]:
        b = self.strong_branch()
        return b[-1].gm_id_per_v, b[0].gm_id_per_v

    def at_gm_id(self, gm_id_per_v: float) -> GmIdPoint:
        """Interpolated on the branch above the gm/ID peak (gm/ID falls with VGS there)."""
        b = self.strong_branch()
        lo, hi = b[-1].gm_id_per_v, b[0].gm_id_per_v
        if len(b) < 2 or not lo <= gm_id_per_v <= hi:
            raise ValueError(
                f"gm/ID = {gm_id_per_v:g} /V is outside {lo:.3f} .. {hi:.3f} /V of table {self.name} "
                f"(the peak at |VGS| = {b[0].vgs_v:.3f} V down to |VGS| = {b[-1].vgs_v:.3f} V); pick "
                f"gm/ID in that range, or widen VGS_MIN_V/VGS_MAX_V in heron/gmid.py and rerun "
                f"`python -m heron gmid`")
        rows = np.array([[getattr(p, c) for c in COLUMNS] for p in reversed(b)])
        xs = rows[:, COLUMNS.index("gm_id_per_v")]
        return _interp(gm_id_per_v, xs, rows)

    def at_vgs(self, vgs_v: float) -> GmIdPoint:
        rows = self._rows()
        xs = rows[:, 0]
        if not xs[0] <= vgs_v <= xs[-1]:
            raise ValueError(
                f"|VGS| = {vgs_v:g} V is outside {xs[0]:.3f} .. {xs[-1]:.3f} V of table {self.name}; "
                f"pick |VGS| in that range, or widen VGS_MIN_V/VGS_MAX_V in heron/gmid.py and rerun "
                f"`python -m heron gmid`")
        return _interp(vgs_v, xs, rows)


@dataclass(frozen=True)
class GmIdTables:
    tables: tuple[GmIdTable, ...]

    def get(self, corner: str, model: str, l_um: float, vds_v: float) -> GmIdTable:
        for t in self.tables:
            if (t.corner == corner and t.model == model and math.isclose(t.l_um, l_um, abs_tol=1e-6)
                    and math.isclose(t.vds_v, vds_v, abs_tol=1e-6)):
                return t
        have = "; ".join(f"{t.corner} {t.model} L={t.l_um:g} VDS={t.vds_v:g}" for t in self.tables)
        raise KeyError(f"no gm/ID table for {corner} {model} L={l_um:g} um |VDS|={vds_v:g} V; tables "
                       f"are: {have or 'none'}. Add the L or VDS to characterise() and "
                       f"{HOW_TO_BUILD}")


@dataclass(frozen=True)
class GmIdConditions:
    """Written beside each deck as conditions.json."""
    corner: Corner
    model: str
    w_um: float
    l_um: float
    ng: int
    vds_v: float
    vgs_v: tuple[float, ...]
    source_v: float
    f_cap_hz: float
    ft_f_low_hz: float
    ft_f_high_hz: float
    ft_per_decade: int
    f_noise_hz: float

    @property
    def ft_points(self) -> int:
        return int(round(math.log10(self.ft_f_high_hz / self.ft_f_low_hz) * self.ft_per_decade)) + 1


def vgs_grid(short: bool = False) -> tuple[float, ...]:
    step = VGS_STEP_SHORT_V if short else VGS_STEP_V
    n = int(math.floor((VGS_MAX_V - VGS_MIN_V) / step + 1e-9))
    v = [round(VGS_MIN_V + k * step, 6) for k in range(n + 1)]
    if VGS_MAX_V - v[-1] > 1e-9:
        v.append(VGS_MAX_V)          # the last step is shorter when the step does not divide the range
    return tuple(v)


def run_folder(out_dir: Path, corner: str, model: str, l_um: float, vds_v: float) -> Path:
    return out_dir / corner / f"{model}_l{l_um:g}_vds{vds_v:g}"


def deck(c: GmIdConditions) -> str:
    sign = 1.0 if c.model == "sg13_lv_nmos" else -1.0
    size = MosSize(c.model, c.w_um, c.l_um, c.ng)
    size.check(f"gm/ID table {c.model}")
    xm = Mos("m", d="d", g="g", s="s", b="s", size=size).spice()
    xm2 = Mos("m2", d="d2", g="g2", s="s", b="s", size=size).spice()
    vg0, vd = sign * c.vgs_v[0], sign * c.vds_v
    values = " ".join(f"{sign * v:.6g}" for v in c.vgs_v)
    dev = f"@n.xm.n{c.model}"
    return f"""* gm/ID characterisation: {c.model} W={c.w_um:g}u L={c.l_um:g}u ng={c.ng}, |VDS|={c.vds_v:g} V,
* corner {c.corner.name} ({c.corner.mos}, {c.corner.temp_c:g} C); |VGS| swept in .control
.lib cornerMOSlv.lib {c.corner.mos}
.temp {c.corner.temp_c:g}
* source and bulk at {c.source_v:g} V; every source hangs from node s (pmos: negative VGS, VDS)
Vs s 0 dc {c.source_v:g}
* xm: gate driven, drain AC-shorted through the 0 V ammeter vm; Hm: drain current -> v(o), 1 ohm
Vg g s dc {vg0:.6g} ac 1
Vd dd s dc {vd:.6g}
Vm dd d dc 0
Hm o 0 Vm 1
{xm}
* xm2: same bias, drain driven, gate AC-grounded
Vg2 g2 s dc {vg0:.6g}
Vd2 d2 s dc {vd:.6g} ac 1
{xm2}
.control
set wr_singlescale
set wr_vecnames
foreach vg_dc {values}
  alter vg dc = $vg_dc
  alter vg2 dc = $vg_dc
  op
  let vgs_v = abs(v(g) - v(s))
  let vds_v = abs(v(d) - v(s))
  let id_a = abs(i(vm))
  let gm_s = {dev}[gm]
  let gds_s = {dev}[gds]
  let cgg_op_f = {dev}[cgg]
  wrdata op.txt vgs_v vds_v id_a gm_s gds_s cgg_op_f
  ac dec {c.ft_per_decade} {c.ft_f_low_hz:g} {c.ft_f_high_hz:g}
* currents into the device terminals
  let ig = -i(vg)
  let idr = i(vm)
  let ig2 = -i(vg2)
  let id2 = -i(vd2)
  wrdata ac.txt ig idr ig2 id2
  noise v(o) vg lin 1 {c.f_noise_hz:g} {c.f_noise_hz:g}
  setplot noise1
  wrdata noise.txt onoise_spectrum
* the first row writes each file afresh with its header (a rerun by hand starts clean); later rows append
  unset wr_vecnames
  set appendwrite
  destroy all
end
.endc
.end
"""


def _check_log(run: ngspice.Run) -> None:
    """ngspice can print an error and go on with stale vectors: any error line fails the run."""
    bad = [ln for ln in run.log.read_text(errors="replace").splitlines()
           if re.search(r"\berror\b|could not|singular|timestep too small", ln, re.I)]
    if bad:
        raise GmIdError(f"ngspice reported errors in {run.log}; fix the deck in {run.folder}:\n"
                        + "\n".join(bad[:10]))


def _col(d: dict[str, np.ndarray], name: str, path: Path) -> np.ndarray:
    if name not in d:
        raise GmIdError(f"{path}: no column {name!r}; the deck and heron/gmid.py disagree")
    return d[name]


def table_from_run(folder: Path, c: GmIdConditions) -> tuple[GmIdTable, np.ndarray]:
    """Read one run folder into a table; also the extra columns (f_meas, op-point cgg)."""
    n, nf = len(c.vgs_v), c.ft_points
    op = ngspice.read_wrdata(folder / "op.txt")
    ac = ngspice.read_wrdata(folder / "ac.txt")
    nz = ngspice.read_wrdata(folder / "noise.txt")
    for name, d, rows in (("op.txt", op, n), ("ac.txt", ac, n * nf), ("noise.txt", nz, n)):
        got = len(next(iter(d.values())))
        if got != rows:
            raise GmIdError(f"{folder / name}: {got} rows, expected {rows} ({n} |VGS| points); "
                            f"a sweep step failed, see {folder / 'ngspice.out'}")
    vgs = np.real(_col(op, "vgs_v", folder / "op.txt"))
    if not np.allclose(vgs, c.vgs_v, atol=1e-6):
        raise GmIdError(f"{folder / 'op.txt'}: |VGS| column differs from the swept values")
    vds = np.real(_col(op, "vds_v", folder / "op.txt"))
    if not np.allclose(vds, c.vds_v, atol=1e-6):
        raise GmIdError(f"{folder / 'op.txt'}: |VDS| column differs from {c.vds_v} V")
    id_a = np.real(_col(op, "id_a", folder / "op.txt"))
    gm = np.real(_col(op, "gm_s", folder / "op.txt"))
    gds = np.real(_col(op, "gds_s", folder / "op.txt"))
    cgg_op = np.real(_col(op, "cgg_op_f", folder / "op.txt"))

    f = np.real(_col(ac, "frequency", folder / "ac.txt")).reshape(n, nf)
    if not (np.allclose(f[:, 0], c.ft_f_low_hz, rtol=1e-6)
            and np.allclose(f[:, -1], c.ft_f_high_hz, rtol=1e-6)):
        raise GmIdError(f"{folder / 'ac.txt'}: the AC grid is not {c.ft_f_low_hz:g} .. "
                        f"{c.ft_f_high_hz:g} Hz in {nf} points at every |VGS|; the deck and "
                        f"heron/gmid.py disagree")
    ig = _col(ac, "ig", folder / "ac.txt").reshape(n, nf)
    idr = _col(ac, "idr", folder / "ac.txt").reshape(n, nf)
    ig2 = _col(ac, "ig2", folder / "ac.txt").reshape(n, nf)
    id2 = _col(ac, "id2", folder / "ac.txt").reshape(n, nf)

    kc = int(np.argmin(np.abs(f[0] - c.f_cap_hz)))
    if abs(f[0, kc] / c.f_cap_hz - 1) > 1e-6:
        raise GmIdError(f"{folder / 'ac.txt'}: no AC point at f_cap = {c.f_cap_hz:g} Hz")
    w = 2 * np.pi * f[0, kc]
    cgg = np.imag(ig[:, kc]) / w
    cgd = -np.imag(ig2[:, kc]) / w     # y12 = -j w Cgd
    cdd = np.imag(id2[:, kc]) / w

    # fT = f_meas |h21| at the highest frequency with |h21| >= H21_MIN, in the 1/f region
    h21 = np.abs(idr / ig)
    ft = np.empty(n)
    f_meas = np.empty(n)
    for i in range(n):
        ok = np.nonzero(h21[i, 1:] >= H21_MIN)[0]
        if len(ok) == 0:
            raise GmIdError(f"{folder}: at |VGS| = {c.vgs_v[i]} V |h21| < {H21_MIN:g} down to "
                            f"{f[i, 1]:g} Hz (fT below {H21_MIN * f[i, 1]:g} Hz); raise VGS_MIN_V in "
                            f"heron/gmid.py or lower FT_F_LOW_HZ")
        k = int(ok[-1]) + 1                 # a point below it exists for the slope
        slope = math.log(h21[i, k] / h21[i, k - 1]) / math.log(f[i, k] / f[i, k - 1])
        if abs(slope + 1) > SLOPE_TOL:
            raise GmIdError(f"{folder}: at |VGS| = {c.vgs_v[i]} V the log-log slope of |h21| at "
                            f"f_meas = {f[i, k]:.4g} Hz is {slope:.3f}, not -1 +- {SLOPE_TOL}: not in "
                            f"the 1/f region; raise H21_MIN in heron/gmid.py")
        ft[i], f_meas[i] = f[i, k] * h21[i, k], f[i, k]

    fn = np.real(_col(nz, "frequency", folder / "noise.txt"))
    if not np.allclose(fn, c.f_noise_hz, rtol=1e-9):
        raise GmIdError(f"{folder / 'noise.txt'}: noise frequency {fn[0]:g} Hz, expected {c.f_noise_hz:g}")
    s_id = np.real(_col(nz, "onoise_spectrum", folder / "noise.txt")) ** 2   # A^2/Hz through 1 ohm
    gamma = s_id / (4 * K_BOLTZMANN * (c.corner.temp_c + 273.15) * gm)

    if np.any(id_a <= 0) or np.any(gm <= 0) or np.any(gds <= 0):
        raise GmIdError(f"{folder / 'op.txt'}: a non-positive ID, gm or gds; check the device polarity")
    wu = c.w_um
    rows = np.column_stack([vgs, gm / id_a, id_a / wu, gm / gds, ft, gamma, cgg / wu, cgd / wu, cdd / wu])
    pts = tuple(GmIdPoint(*map(float, r)) for r in rows)
    extra = np.column_stack([f_meas, cgg_op / wu])
    return GmIdTable(c.corner.name, c.model, c.l_um, c.vds_v, c.w_um, c.ng, pts), extra


def _one(folder: Path, c: GmIdConditions) -> tuple[GmIdTable, np.ndarray]:
    r = ngspice.run(ngspice.prepare(folder, deck(c), {}, c), OUTPUTS)
    _check_log(r)
    return table_from_run(folder, c)


def characterise(spec: Spec, out_dir: Path, *, lengths_um=(0.13, 0.26, 0.52), vds_v=(0.3, 0.6),
                 jobs: int | None = None, short: bool = False) -> GmIdTables:
    """Run every (corner, model, L, |VDS|) deck, `jobs` at once, and write out_dir/tables.json."""
    out_dir = Path(out_dir)
    (out_dir / TABLES_FILE).unlink(missing_ok=True)   # a failed run must not leave the old tables
    vgs = vgs_grid(short)
    conds = []
    for corner in spec.corners:
        for model in MODELS:
            for l_um in lengths_um:
                for vds in vds_v:
                    conds.append(GmIdConditions(
                        corner=corner, model=model, w_um=W_UM, l_um=float(l_um), ng=NG,
                        vds_v=float(vds), vgs_v=vgs,
                        source_v=0.0 if model == "sg13_lv_nmos" else corner.vdd_v,
                        f_cap_hz=F_CAP_HZ, ft_f_low_hz=FT_F_LOW_HZ, ft_f_high_hz=FT_F_HIGH_HZ,
                        ft_per_decade=FT_PER_DECADE, f_noise_hz=F_NOISE_HZ))
    folders = [run_folder(out_dir, c.corner.name, c.model, c.l_um, c.vds_v) for c in conds]
    results = run_parallel(lambda fc: _one(*fc), list(zip(folders, conds)), jobs)
    tables = GmIdTables(tuple(t for t, _ in results))

    doc = {
        "about": "gm/ID tables of the SG13G2 1.2 V MOS, one per (corner, model, L, |VDS|); "
                 "written by heron/gmid.py (python -m heron gmid). Magnitudes; per um of total width.",
        "spec": spec.path,
        "short": short,
        "vgs_step_v": VGS_STEP_SHORT_V if short else VGS_STEP_V,
        "f_cap_hz": F_CAP_HZ,
        "f_noise_hz": F_NOISE_HZ,
        "ft": f"f_meas |h21|, f_meas the highest of {FT_PER_DECADE} points a decade from "
              f"{FT_F_LOW_HZ:g} to {FT_F_HIGH_HZ:g} Hz with |h21| >= {H21_MIN:g}; slope of |h21| "
              f"there -1 +- {SLOPE_TOL:g} (1/f region)",
        "columns": list(COLUMNS) + list(EXTRA_COLUMNS),
        "tables": [],
    }
    for c, fo, (t, extra) in zip(conds, folders, results):
        doc["tables"].append({
            "corner": t.corner, "model": t.model, "l_um": t.l_um, "vds_v": t.vds_v,
            "w_um": t.w_um, "ng": t.ng, "mos_section": c.corner.mos, "temp_c": c.corner.temp_c,
            "run": str(fo.relative_to(out_dir)),
            "rows": [[getattr(p, k) for k in COLUMNS] + [float(x) for x in e]
                     for p, e in zip(t.points, extra)],
        })
    out_dir.mkdir(parents=True, exist_ok=True)
    tmp = out_dir / (TABLES_FILE + ".tmp")
    tmp.write_text(json.dumps(doc, indent=1) + "\n")
    tmp.replace(out_dir / TABLES_FILE)           # never a half-written tables.json
    return tables


def load_tables(path: Path) -> GmIdTables:
    path = Path(path)
    try:
        doc = json.loads(path.read_text())
    except FileNotFoundError:
        raise FileNotFoundError(f"{path}: no gm/ID tables; {HOW_TO_BUILD}") from None
    except json.JSONDecodeError as e:
        raise ValueError(f"{path}: not valid JSON ({e}); {HOW_TO_BUILD} to rewrite it") from None
    cols = doc.get("columns", [])
    missing = [k for k in COLUMNS if k not in cols]
    if missing:
        raise ValueError(f"{path}: column(s) {', '.join(missing)} missing (older format?); {HOW_TO_BUILD}")
    idx = [cols.index(k) for k in COLUMNS]
    tables = []
    for i, t in enumerate(doc.get("tables", [])):
        try:
            pts = tuple(GmIdPoint(*(float(r[k]) for k in idx)) for r in t["rows"])
            tables.append(GmIdTable(str(t["corner"]), str(t["model"]), float(t["l_um"]),
                                    float(t["vds_v"]), float(t["w_um"]), int(t["ng"]), pts))
        except (KeyError, IndexError, TypeError, ValueError) as e:
            raise ValueError(f"{path}: table #{i + 1} is malformed ({e!r}); {HOW_TO_BUILD}") from None
    if not tables:
        raise ValueError(f"{path}: holds no tables; {HOW_TO_BUILD}")
    return GmIdTables(tuple(tables))


def summary_line(t: GmIdTable) -> str:
    """One line per table: peak gm/ID, fT at gm/ID 10 and 15, gamma at 12."""
    def at(g: float, field: str, scale: float, fmt: str) -> str:
        try:
            return format(getattr(t.at_gm_id(g), field) * scale, fmt)
        except ValueError:
            return "-"
    peak = t.strong_branch()[0]
    return (f"{t.corner:8s} {t.model:13s} L={t.l_um:<5g} VDS={t.vds_v:<4g} "
            f"peak gm/ID {peak.gm_id_per_v:5.2f}/V at {peak.vgs_v:.2f} V; "
            f"fT {at(10, 'ft_hz', 1e-9, '5.1f')} GHz @10/V, {at(15, 'ft_hz', 1e-9, '5.1f')} GHz @15/V; "
            f"gamma {at(12, 'gamma', 1, '.3f')} @12/V")
