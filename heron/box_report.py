"""The whole corner box, once: the report CI's search of the vertices rests on.

`make box` searches all 405 cells of every block (and of the attempts of its
out-of-reach record) and sweeps the enable step itself over every cell of the
block, on the schematic (build/<key>/box_full.json). The report,
docs/corner_box.md, shows per block and row the worst value over the whole box
and over its vertices, so that it is seen that each row's worst is reached at a
vertex (CI searches only the vertices: spec [box] search); and for the enable
step, the cell with the slowest wake-up beside the cell the proxy names
(heron/box.py), with the ranks of the two over the box. tests/test_box.py holds
the committed report to the build: CI's box.json must find the same worst value
at the same vertex, and the proxy the cell the sweep found slowest.
"""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import box as bx
from .ngspice import SimError
from .spec import Spec

REPORT = "docs/corner_box.md"
#: a row's worst over the vertices counts as the box's worst when it is within this
#: much of it (relative): the same value, to the print precision of box.json
SAME_RTOL = 1e-9


def full_path(key: str) -> Path:
    from . import flow
    return flow.ROOT / "build" / key / "box_full.json"


def wakeup_sweep(b, spec: Spec, root: Path) -> dict[str, float | None]:
    """The enable step at every cell of the box (schematic): cell -> wake-up in ns (None:
    it never settled within the bench's window)."""
    from . import benches
    from .measure import read_wakeup
    from .simulate import BenchConditions, run_decks
    netfile = f"{b.name}.spice"
    net = b.spice()
    tasks = []
    for c in spec.box.cells():
        setup = benches.BenchSetup(b.name, bx.VIEW, netfile, c, spec.z0_ohm)
        d = benches.wakeup_deck(setup, spec)
        tasks.append((root / c.name / d.name, d, {netfile: net}, BenchConditions(b.name, bx.VIEW, d.name, c, spec.z0_ohm)))
    run_decks(tasks)
    out = {}
    for c in spec.box.cells():
        w = read_wakeup(root / c.name / "wakeup", spec, c.vdd_v)
        if w.refused:
            raise SimError(f"the enable-step sweep at {c.name}: output refused ({w.refused}); re-run make box")
        out[c.name] = None if w.wakeup_s is None else w.wakeup_s * 1e9
    return out


def full(key: str, spec: Spec) -> dict:
    """Search every cell of the block's box, sweep its enable step over them, and search
    every cell for each attempt of its out-of-reach record; build/<key>/box_full.json."""
    from . import flow
    b, p = flow.block(key), flow.paths(key)
    out = full_path(key)
    doc = flow.box_search(b, spec, p, everything=True, out=out)
    doc["wakeup_sweep"] = wakeup_sweep(b, spec, out.with_suffix("") / "wakeup")
    doc["attempts"] = {}
    rec = flow.reach_record(key, spec)
    for a in (rec.attempts if rec else ()):
        ab = flow.BLOCKS[key][0].from_file(a.sizing)
        res = bx.search(ab.name, ab.spice(), spec, spec.box.cells(), flow.caps_of(ab), ab.ports,
                        out.with_suffix("") / "attempts" / a.name)
        doc["attempts"][a.name] = bx.to_json(ab.name, spec, "all", spec.box.cells(), res)
    out.write_text(json.dumps(doc, indent=2) + "\n")
    return doc


# ---- the comparison ------------------------------------------------------------------

@dataclass(frozen=True)
class RowReach:
    """A row over the whole box and over its vertices."""
    row: str
    worst_all: float | None
    cell_all: str
    worst_vertex: float | None
    cell_vertex: str

    @property
    def at_vertex(self) -> bool:
        a, v = self.worst_all, self.worst_vertex
        return a is not None and v is not None and abs(a - v) <= SAME_RTOL * max(1.0, abs(a))


def row_reach(spec: Spec, doc: dict) -> tuple[RowReach, ...]:
    res = bx.results_from_json(doc)
    verts = {c.name for c in spec.box.vertices()}
    w_all = {w.row: w for w in bx.worst_of(spec, res)}
    w_v = {w.row: w for w in bx.worst_of(spec, {c: r for c, r in res.items() if c in verts})}
    return tuple(RowReach(r, w_all[r].value, w_all[r].cell, w_v[r].value, w_v[r].cell) for r in bx.BOX_ROWS)


@dataclass(frozen=True)
class WakeReach:
    """The enable step over the box: the slowest cell the sweep found, the proxy's cell."""
    true_cell: str
    true_ns: float | None
    proxy_cell: str
    proxy_cell_ns: float | None    # the sweep's wake-up at the proxy's cell
    rank_corr: float               # Spearman's rank correlation of proxy and sweep over the box
    true_is_vertex: bool

    @property
    def named(self) -> bool:
        return self.proxy_cell == self.true_cell


def _ranks(x: np.ndarray) -> np.ndarray:
    order = np.argsort(x, kind="stable")
    r = np.empty(len(x))
    r[order] = np.arange(len(x))
    return r


def wake_reach(spec: Spec, doc: dict) -> WakeReach:
    sweep = doc["wakeup_sweep"]
    names = list(sweep)
    # a cell that never settled is the slowest of all
    t = np.array([np.inf if sweep[c] is None else sweep[c] for c in names])
    i = int(np.argmax(t))
    prox = np.array([doc["figures"][c]["proxy_ns"] for c in names])
    proxy_cell = next(w.cell for w in bx.worst_of(spec, bx.results_from_json(doc)) if w.by_proxy)
    finite = np.isfinite(t)
    rho = float(np.corrcoef(_ranks(t[finite]), _ranks(prox[finite]))[0, 1])
    return WakeReach(names[i], sweep[names[i]], proxy_cell, sweep[proxy_cell], rho, spec.box.is_vertex(names[i]))


# ---- the report ----------------------------------------------------------------------

def _v(x: float | None) -> str:
    return "none" if x is None else f"{x:.6g}"


def _row_table(spec: Spec, doc: dict) -> list[str]:
    out = ["| row | worst, whole box | its cell | worst, vertices | its cell | at a vertex |",
           "|---|---|---|---|---|---|"]
    for r in row_reach(spec, doc):
        out.append(f"| {r.row} | {_v(r.worst_all)} | {r.cell_all} | {_v(r.worst_vertex)} | {r.cell_vertex} | "
                   f"{'yes' if r.at_vertex else 'NO'} |")
    return out


def block_lines(spec: Spec, doc: dict) -> list[str]:
    """A block's part of the report (also printed by `python -m heron box KEY --all`)."""
    n = len(doc["figures"])
    out = [f"{n} cells, sp and op on the schematic; the worst of each row over the whole box and over its "
           f"{len(spec.box.vertices())} vertices:", ""]
    out += _row_table(spec, doc)
    w = wake_reach(spec, doc)
    sweep = doc["wakeup_sweep"]
    order = sorted(sweep, key=lambda c: -np.inf if sweep[c] is None else -sweep[c])
    prox_rank = {c: i + 1 for i, c in enumerate(sorted(doc["figures"], key=lambda c: -doc["figures"][c]["proxy_ns"]))}
    out += ["", f"The enable step swept over all {len(sweep)} cells: the slowest wake-up is {_v(w.true_ns)} ns at "
            f"{w.true_cell}{' (a vertex)' if w.true_is_vertex else ' (NOT a vertex)'}; the proxy (the slowest bias "
            f"charge) names {w.proxy_cell}, whose wake-up is {_v(w.proxy_cell_ns)} ns: the proxy "
            f"{'names the true worst cell' if w.named else 'MISSES the true worst cell'}. Rank correlation of "
            f"proxy and wake-up over the box: {w.rank_corr:.3f}. The five slowest cells:", "",
            "| cell | wake-up (ns) | proxy (ns) | proxy's rank |", "|---|---|---|---|"]
    for c in order[:5]:
        out.append(f"| {c} | {_v(sweep[c])} | {doc['figures'][c]['proxy_ns']:.4g} | {prox_rank[c]} |")
    for name, ad in doc.get("attempts", {}).items():
        out += ["", f"Attempt {name} of the out-of-reach record, the same search:", ""]
        out += _row_table(spec, ad)
    return out


def write_report(path: Path | None = None) -> Path:
    from . import flow
    spec = flow.spec()
    path = path or flow.ROOT / REPORT
    out = ["# The corner box, searched whole", "",
           "Written by `make box` (python -m heron boxreport) from every block's build/<key>/box_full.json. CI",
           f"searches the box's {len(spec.box.vertices())} vertices (spec [box] search = {spec.box.search!r}: the typical "
           f"cell and every cell with each coordinate at an extreme); this report searches all "
           f"{len(spec.box.cells())} cells once and shows where each block's worst cells lie, and sweeps the "
           "enable step over every cell to show that the wake-up proxy names the slowest cell. A row "
           "is at a vertex when its worst over the vertices equals its worst over the whole box (where cells "
           "tie, the first vertex is named). tests/test_box.py holds CI's search to the figures and cells "
           "below.", ""]
    for key in flow.BLOCKS:
        f = full_path(key)
        if not f.is_file():
            raise FileNotFoundError(f"{f} missing: run `make box` (python -m heron box {key} --all)")
        doc = json.loads(f.read_text())
        out += [f"## {doc['block']}", ""] + block_lines(spec, doc) + [""]
    path.write_text("\n".join(out))
    return path


def read_report(path: Path) -> dict[str, dict[str, dict[str, list[str]]]]:
    """The committed report's tables: block -> table ("rows", "wakeup", "attempt NAME") ->
    row or cell -> its cells as written, for the tests that hold CI's search to it."""
    out: dict[str, dict[str, dict[str, list[str]]]] = {}
    block, table = None, None
    for line in path.read_text().splitlines():
        if line.startswith("## "):
            block, table = line[3:].strip(), "rows"
            out[block] = {"rows": {}}
        elif line.startswith("The enable step swept"):
            table = "wakeup"
            out[block][table] = {"text": [line]}
        elif line.startswith("Attempt ") and block:
            table = "attempt " + line.split()[1]
            out[block][table] = {}
        elif line.startswith("| ") and block and not line.startswith("| row |") and not line.startswith("| cell |"):
            cells = [c.strip() for c in line.strip().strip("|").split("|")]
            out[block][table][cells[0]] = cells
    return out
