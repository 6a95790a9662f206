"""Fixed-seed Monte Carlo at the typical corner: samples, their figures, per-row statistics.

A kind (spec [montecarlo]) replaces the typical corner's model sections with
the kit's Monte Carlo sections: `mismatch` (every device instance draws its
own deviation) or `process` (one global draw, the `_stat` sections). Sample
i runs sp, noise and op with `.option seed = seed_base + i`, each bench in a
folder of its own (runs/<kind>/<view>/s<seed>/<bench>/, its seed in
conditions.json), one thread a run; a sample's three benches share its seed,
so they see the same draw.

Every sample is held against the binding rows like a corner (heron.check.judge).
A binding row that the nominal (the typical corner's figure of the same view,
from figures.json) meets and a sample misses is a miss of the Monte Carlo; it
goes to the misses list (heron/deliverables.py) with the worst sample's figure.
The enable step, the two-tone bench and the area are not run per sample.

A record is tied to what it claims to be two ways, both held by the check step
(heron/flow.py): each kind and view names the netlist its samples ran (file and
SHA-256 of the text simulated), which must be the build's netlist of that view;
and each row's sample mean must lie within CENTRE_SIGMAS of the samples' own
sigma from the view's nominal, which a variation around the typical process
does and samples of another netlist, corner or sections do not.
"""
from __future__ import annotations

import hashlib
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from . import benches
from .check import judge, limit_text
from .figures import SMALL_SIGNAL, Figures, measure_corner, refused_lines
from .simulate import BenchConditions, corner_decks, drop_stale, netlist_file, run_decks
from .spec import Corner, McKind, Spec

#: rows the small-signal benches measure (the rest: wake-up, IIP3 and area are not
#: run per sample)
MC_ROWS = ("s21_db", "nf_db", "s11_db", "pdc_mw", "k_min", "delta_max", "s22_db", "s12_db", "ioff_ua")


def mc_corner(spec: Spec, kind: McKind) -> Corner:
    """The typical corner with the kind's Monte Carlo sections in place of its own."""
    tt = spec.corner("tt")
    return Corner(name=f"mc_{kind.name}", mos=kind.mos, res=kind.res, cap=kind.cap, temp_c=tt.temp_c,
                  vdd_v=tt.vdd_v, extraction=tt.extraction, why=kind.why)


def seeds(spec: Spec, n: int) -> tuple[int, ...]:
    if n < 1:
        raise ValueError(f"Monte Carlo needs one sample or more, got {n}")
    return tuple(range(spec.montecarlo.seed_base, spec.montecarlo.seed_base + n))


def sample_folder(root: Path, kind: str, view: str, seed: int) -> Path:
    return root / kind / view / f"s{seed:04d}"


@dataclass(frozen=True)
class McSample:
    seed: int
    figures: Figures
    refused: dict = field(default_factory=dict)    # row -> why its output gave no figure


def run_samples(block: str, view: str, netlist: str, spec: Spec, corner: Corner, kind: str,
                seed_list: tuple[int, ...], root: Path) -> tuple[McSample, ...]:
    """sp, noise and op of every seed at `corner` (its sections draw from the seed)."""
    netfile = netlist_file(block, view)
    drop_stale(root / kind / view, {sample_folder(root, kind, view, s).name for s in seed_list})
    tasks = []
    for seed in seed_list:
        setup = benches.BenchSetup(block, view, netfile, corner, spec.z0_ohm, seed=seed)
        for d in corner_decks(spec, setup, SMALL_SIGNAL):
            cond = BenchConditions(block, view, d.name, corner, spec.z0_ohm, seed=seed, mc_kind=kind)
            tasks.append((sample_folder(root, kind, view, seed) / d.name, d, {netfile: netlist}, cond))
    run_decks(tasks)
    out = []
    for seed in seed_list:
        m = measure_corner(sample_folder(root, kind, view, seed), spec, corner, None, SMALL_SIGNAL)
        out.append(McSample(seed, m.figures, m.refused))
    return tuple(out)


@dataclass(frozen=True)
class RowStats:
    """One row over the samples of one kind and view."""
    row: str
    unit: str
    binding: bool
    n: int                       # samples
    mean: float | None           # over the samples with a figure
    sigma: float | None          # sample standard deviation (n - 1)
    worst: float | None          # the minimum of a minimum row, the maximum of a maximum row
    worst_seed: int | None
    fails: int                   # samples that fail the row's limit (no figure fails)
    nominal: float | None        # the typical corner's figure of the same view
    nominal_passes: bool

    @property
    def miss(self) -> bool:
        """A binding row the nominal meets and a sample misses."""
        return self.binding and self.nominal_passes and self.fails > 0

    @property
    def off_nominal(self) -> float | None:
        """|mean - nominal| in sigmas (heron.montecarlo.CENTRE_SIGMAS holds it); None when
        it cannot be said (no finite nominal, fewer than two figures); infinite for an
        offset over a zero spread."""
        if self.nominal is None or not math.isfinite(self.nominal) or self.mean is None or self.sigma is None:
            return None
        off = abs(self.mean - self.nominal)
        return off / self.sigma if self.sigma > 0 else (0.0 if off == 0 else math.inf)

    def undecided(self) -> str:
        """Why off_nominal cannot be said."""
        if self.nominal is None or not math.isfinite(self.nominal):
            return f"the nominal has no finite figure ({self.nominal})"
        return f"fewer than two of its {self.n} samples have a finite figure, two give a sigma"

    def line(self, limit: str) -> str:
        def f(x):
            return "-" if x is None else f"{x:.4g}"
        if not self.binding:
            state = "stretch"
        elif not self.nominal_passes:
            state = "nominal misses"
        else:
            state = "MISS" if self.miss else "ok"
        return (f"{self.row:<10} mean {f(self.mean):>9} sigma {f(self.sigma):>9} worst {f(self.worst):>9} "
                f"(seed {self.worst_seed}) nominal {f(self.nominal):>9} {self.unit:<4} limit {limit:<8} "
                f"fails {self.fails}/{self.n}  {state}")


def row_stats(spec: Spec, samples: tuple[McSample, ...], nominal: Figures) -> tuple[RowStats, ...]:
    out = []
    for name in MC_ROWS:
        r = spec.row(name)
        vals = [(s.seed, s.figures.value(name)) for s in samples]
        have = [(seed, v) for seed, v in vals if v is not None and math.isfinite(v)]
        x = np.array([v for _, v in have], float)
        if len(have):
            pick = (np.argmin if r.kind in ("min", "window_min") else np.argmax)(x)
            worst, worst_seed = float(x[pick]), int(have[pick][0])
        else:
            worst, worst_seed = None, None
        out.append(RowStats(
            row=name, unit=r.unit, binding=r.binding, n=len(samples),
            mean=float(x.mean()) if len(x) else None,
            sigma=float(x.std(ddof=1)) if len(x) > 1 else None,
            worst=worst, worst_seed=worst_seed,
            fails=sum(not judge(r, v).passed for _, v in vals),
            nominal=nominal.value(name), nominal_passes=judge(r, nominal.value(name)).passed))
    return tuple(out)


#: How far a row's sample mean may sit from its view's nominal, in the samples' own
#: sigma. A kind is a variation around the typical process, so its samples centre on
#: the typical cell of the same view; the offset left is the response's curvature over
#: the spread and the kit's own off-centre mismatch sections (the README, "Fixed-seed
#: Monte Carlo"). Measured on block C, 20 samples of each kind and view (CI's mc.json,
#: commit 814216e): at most 0.96 sigma over all nine rows. Extracted-view samples run on
#: the schematic netlist sat 25 sigma (mismatch) and 6.9 sigma (process) from the
#: extracted nominal on S11.
CENTRE_SIGMAS = 3.0


def netlist_record(name: str, text: str) -> dict:
    """What a kind and view's samples simulated: the netlist's file name and the SHA-256
    of the very text handed to the benches."""
    return {"file": name, "sha256": hashlib.sha256(text.encode()).hexdigest()}


def samples_of(rec: dict) -> tuple[McSample, ...]:
    """The samples of one kind and view's record, as the Monte Carlo step measured them."""
    return tuple(McSample(s.get("seed"), Figures.from_dict(s.get("figures", {}))) for s in rec.get("samples", []))


def centring_problems(spec: Spec, doc: dict, figs: dict) -> list[str]:
    """An mc.json against the figures.json of the same build: for every kind and view,
    the record's nominal is the typical cell of that view, and each row's sample mean
    lies within CENTRE_SIGMAS sigma of it (samples of another netlist, corner or
    sections sit further off). A row that cannot be judged is a problem too."""
    out = []
    centre = spec.box.centre.name
    for kname, k in doc.get("kinds", {}).items():
        for view, rec in k.get("views", {}).items():
            where = f"Monte Carlo {kname} {view}"
            typ = figs.get("views", {}).get(view, {}).get(centre)
            if typ is None:
                out.append(f"{where}: figures.json has no typical cell ({centre}) of the {view} view to "
                           f"hold the samples to; run the sim step, then the Monte Carlo")
                continue
            nominal = Figures.from_dict(typ)
            if rec.get("nominal") != nominal.as_dict():
                out.append(f"{where}: the record's nominal is not figures.json's typical cell of the {view} "
                           f"view (the Monte Carlo was run before the last sim step); re-run the Monte Carlo")
            # recomputed from the samples, not read from the statistics stored beside them
            for st in row_stats(spec, samples_of(rec), nominal):
                d = st.off_nominal
                if d is None:
                    out.append(f"{where} {st.row}: cannot say whether the samples centre on the {view} "
                               f"view's nominal: {st.undecided()}")
                elif d > CENTRE_SIGMAS:
                    out.append(f"{where} {st.row}: the samples' mean {st.mean:.4g} sits {d:.3g} sigma "
                               f"(sigma {st.sigma:.3g}) from the {view} view's nominal {st.nominal:.4g}, more "
                               f"than {CENTRE_SIGMAS:g}: these are not samples of the {view} netlist around "
                               f"the typical process (another netlist, corner or sections); re-run the "
                               f"Monte Carlo from this build")
    return out


def netlist_problems(doc: dict, netlists: dict[str, Path]) -> list[str]:
    """An mc.json against the build's netlist of each view (`netlists`: view -> file):
    every kind and view's samples ran that file's text, by its SHA-256."""
    out = []
    want = {v: netlist_record(f.name, f.read_text())["sha256"] for v, f in netlists.items() if f.is_file()}
    for kname, k in doc.get("kinds", {}).items():
        for view, rec in k.get("views", {}).items():
            where = f"Monte Carlo {kname} {view}"
            path = netlists.get(view)
            got = rec.get("netlist") or {}
            if view not in want:
                out.append(f"{where}: this build has no {view} netlist ({path}) to hold the samples to")
            elif not got.get("sha256"):
                out.append(f"{where}: the record names no netlist its samples ran (written by an older "
                           f"Monte Carlo step); re-run the Monte Carlo")
            elif got["sha256"] != want[view]:
                out.append(f"{where}: its samples ran {got.get('file')} (sha256 {got['sha256'][:12]}), not "
                           f"this build's {view} netlist {path.name} (sha256 {want[view][:12]}); re-run the "
                           f"Monte Carlo from this build")
    return out


def corner_span(corners: dict[str, Figures], row: str) -> list[float] | None:
    """[lowest, highest] of a row over the verification cells (None: a cell has no figure)."""
    v = [f.value(row) for f in corners.values()]
    return None if not v or any(x is None for x in v) else [min(v), max(v)]


def view_record(spec: Spec, corner: Corner, samples: tuple[McSample, ...], nominal: Figures,
                corners: dict[str, Figures] | None = None, netlist: dict | None = None) -> dict:
    """The mc.json record of one kind and view; `corners` (the box's verification cells
    of the same view, figures.json) gives each row's span over them, printed beside the
    samples' spread; `netlist` (netlist_record) names what the samples ran."""
    return {"runs": len(samples), "seeds": [s.seed for s in samples], "netlist": netlist,
            "sections": {"mos": corner.mos, "res": corner.res, "cap": corner.cap},
            "temp_c": corner.temp_c, "vdd_v": corner.vdd_v,
            "nominal": nominal.as_dict(),
            "rows": {st.row: asdict(st) for st in row_stats(spec, samples, nominal)},
            "corner_span": {r: corner_span(corners or {}, r) for r in MC_ROWS},
            "samples": [{"seed": s.seed, "figures": s.figures.as_dict()} for s in samples],
            "refused": {str(s.seed): s.refused for s in samples if s.refused}}


def sample_refusals(rec: dict) -> list[str]:
    """'seed N row: why' for every sample and row of one kind and view whose output was refused."""
    return refused_lines(rec.get("refused", {}), "seed ")


def stats_from_record(rec: dict) -> tuple[RowStats, ...]:
    return tuple(RowStats(**v) for v in rec["rows"].values())


def summary_lines(spec: Spec, mc: dict) -> list[str]:
    """The printed summary of an mc.json: per kind and view, every row's statistics."""
    lines = []
    for kind, k in mc["kinds"].items():
        for view, rec in k["views"].items():
            sec = rec["sections"]
            lines.append(f"-- Monte Carlo {kind}, {view}: {rec['runs']} samples (seeds {rec['seeds'][0]}-"
                         f"{rec['seeds'][-1]}), {sec['mos']} {sec['res']} {sec['cap']}, "
                         f"{rec['temp_c']:g} C, {rec['vdd_v']:g} V")
            span = rec.get("corner_span", {})
            stats = stats_from_record(rec)
            for st in stats:
                sp = span.get(st.row)
                lines.append("   " + st.line(limit_text(spec.row(st.row)))
                             + ("" if sp is None else f"  cells {sp[0]:.4g}..{sp[1]:.4g}"))
            lines += [f"   output refused, no figure: {x}" for x in sample_refusals(rec)]
            far = [(st.off_nominal, st.row) for st in stats if st.off_nominal is not None]
            net = rec.get("netlist") or {}
            lines.append(f"   samples' mean from the nominal: " + (
                f"at most {max(far)[0]:.2f} sigma ({max(far)[1]})" if far else "cannot be said")
                + f", {CENTRE_SIGMAS:g} allowed; netlist run: {net.get('file', 'not recorded')}"
                + (f" (sha256 {net['sha256'][:12]})" if net.get("sha256") else ""))
            misses = [st.row for st in stats if st.miss]
            lines.append(f"   binding rows the nominal meets and a sample misses: {', '.join(misses) or 'none'}")
    return lines
