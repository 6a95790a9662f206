"""The corner box: every block held at every cell, its worst cells found, not chosen.

The search runs the small-signal benches, sp and op, at each cell of the box the
spec file names (spec [box]: CI runs `search`, `make box` all 405) on the
schematic, one thread a run, the cores shared. Each cell gives every row those
benches measure: S21, S11, S22, S12, K and |Delta| from sp, NF from sp's own noise
figure referred to 290 K (sp gives it at the circuit temperature; heron.measure
.nf_to_290k), DC power and the off current from op. Per row: the worst cell, its
value and the count of cells that fail it.

The enable step is a transient, too dear for every cell: its cell is chosen by a
proxy, the slowest bias charge. At enable the block's bias nodes move from their
off to their on voltages, and every capacitor across them takes a charge
C |dV| (C at the cell's MIM corner, dV the change of the voltage across it
between op's two states); the supply current the block draws once on is what
delivers it. The proxy is the time that charge takes at that current:
t = sum(C |dV|) / I_dd,on. `make box` sweeps the enable step itself over the
whole box and reports whether the proxy names the true worst cell.

The cells every bench of both views then runs at (heron/simulate.py) are the
union of the binding rows' worst cells (the enable step's by its proxy) and the
typical cell: verify_cells().
"""
from __future__ import annotations

import json
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

import numpy as np

from . import benches
from .check import holds, limit_text, worst_item
from .devices import Cap
from .figures import Figures, refused_lines
from .hand import cmim_f
from .measure import k_delta, nf_to_290k, read_op, read_sp
from .ngspice import read_op_raw
from .spec import Corner, Spec

#: the benches the search runs at every cell
BOX_BENCHES = ("sp", "op")
VIEW = "schematic"
#: the rows the search measures (every other row needs a transient or the layout)
BOX_ROWS = ("s21_db", "nf_db", "s11_db", "pdc_mw", "k_min", "delta_max", "s22_db", "s12_db", "ioff_ua")
#: the row whose worst cell the proxy names
PROXY_ROW = "wakeup_ns"
#: the bench nodes the block's ports are tied to (heron/benches.py: Xdut rfin rfout en vdd 0)
BENCH_NODES = ("rfin", "rfout", "en", "vdd", "0")


@dataclass(frozen=True)
class CellResult:
    """What the search measured at one cell."""
    cell: str
    figures: Figures      # the BOX_ROWS; wake-up, IIP3 and area are None here
    proxy_ns: float       # the wake-up proxy: sum(C |dV|) / I_dd,on
    refused: dict = field(default_factory=dict)   # row -> why its output gave no figure


@dataclass(frozen=True)
class RowWorst:
    """A row over the box: its worst cell and value, and how many cells fail it."""
    row: str
    cell: str
    value: float | None
    failing: int | None    # None: not counted (the enable step, chosen by its proxy)
    cells: int
    by_proxy: bool = False


def node_of(net: str, ports: tuple[str, ...]) -> str:
    """A block net's vector name in the bench's operating point: a port is the bench node
    it is tied to, any other net lives inside Xdut."""
    if net in ports:
        node = BENCH_NODES[ports.index(net)]
        return "" if node == "0" else f"v({node})"
    return f"v(xdut.{net.lower()})"


def wake_proxy_s(caps: tuple[Cap, ...], ports: tuple[str, ...], on: dict[str, float], off: dict[str, float],
                 cap_section: str, idd_on_a: float) -> float:
    """The slowest bias charge: the charge the enable puts on the block's capacitors over
    the supply current that delivers it (module docstring)."""
    def v(state: dict[str, float], net: str) -> float:
        name = node_of(net, ports)
        if not name:
            return 0.0
        if name not in state:
            raise KeyError(f"{name} not in the operating point; the op bench writes every node (write all)")
        return state[name]

    q = sum(cmim_f(c.size.w_um, c.size.l_um, cap_section)
            * abs((v(on, c.a) - v(on, c.b)) - (v(off, c.a) - v(off, c.b))) for c in caps)
    return q / idd_on_a if idd_on_a > 0 else float("inf")


def measure_cell(folder: Path, spec: Spec, cell: Corner, caps: tuple[Cap, ...],
                 ports: tuple[str, ...]) -> CellResult:
    """One cell's rows from its sp and op runs (folder/sp, folder/op)."""
    from .figures import window_figures
    band, stab, nf_sp = read_sp(folder / "sp")
    k, delta = k_delta(stab)
    # sp's NF is referred to the circuit temperature: refer it to 290 K as the noise bench's is
    nf_290 = replace(nf_sp, y=10 * np.log10(nf_to_290k(10 ** (nf_sp.y / 10), cell.temp_c)))
    op = read_op(folder / "op", cell.vdd_v)
    curves = {"s21_db": band.db(2, 1), "nf_db": nf_290, "s11_db": band.db(1, 1), "s22_db": band.db(2, 2),
              "s12_db": band.db(1, 2), "k_min": k, "delta_max": delta}
    w, refused = window_figures(spec, curves)
    figs = Figures(s21_db=w["s21_db"], nf_db=w["nf_db"], s11_db=w["s11_db"], pdc_mw=op.pdc_w * 1e3,
                   wakeup_ns=None, k_min=w["k_min"], delta_max=w["delta_max"], iip3_dbm=None,
                   s22_db=w["s22_db"], s12_db=w["s12_db"], ioff_ua=op.idd_off_a * 1e6, area_mm2=None)
    proxy = wake_proxy_s(caps, ports, read_op_raw(folder / "op" / "op_on.raw"),
                         read_op_raw(folder / "op" / "op_off.raw"), cell.cap, op.idd_on_a)
    return CellResult(cell.name, figs, proxy * 1e9, refused)


def cell_decks(block: str, spec: Spec, cell: Corner) -> tuple[benches.Deck, ...]:
    """The search's decks at one cell: sp and op of the schematic."""
    setup = benches.BenchSetup(block, VIEW, f"{block}.spice", cell, spec.z0_ohm)
    return (benches.sp_deck(setup, spec.band, spec.stability), benches.op_deck(setup))


def search(block: str, netlist: str, spec: Spec, cells: tuple[Corner, ...], caps: tuple[Cap, ...],
           ports: tuple[str, ...], root: Path) -> dict[str, CellResult]:
    """sp and op at every cell (schematic), each run in root/<cell>/<bench>; cell -> result."""
    from .simulate import BenchConditions, drop_stale, run_decks
    netfile = f"{block}.spice"
    drop_stale(root, {c.name for c in cells})
    tasks = []
    for c in cells:
        decks = cell_decks(block, spec, c)
        drop_stale(root / c.name, {d.name for d in decks})
        tasks += [(root / c.name / d.name, d, {netfile: netlist}, BenchConditions(block, VIEW, d.name, c, spec.z0_ohm))
                  for d in decks]
    run_decks(tasks)
    return {c.name: measure_cell(root / c.name, spec, c, caps, ports) for c in cells}


def worst_of(spec: Spec, results: dict[str, CellResult]) -> tuple[RowWorst, ...]:
    """Per row the box measures: the worst cell (the first in box order among equals), its
    value and the count of failing cells; then the enable step's cell by its proxy. A cell
    without a figure of a row is its worst (None never passes)."""
    out = []
    # box order (the vertices first): where cells tie, the first vertex is named
    names = [c.name for c in spec.box.cells() if c.name in results]
    names += [c for c in results if c not in set(names)]
    for name in BOX_ROWS:
        r = spec.row(name)
        vals = [results[c].figures.value(name) for c in names]
        missing = [c for c, v in zip(names, vals) if v is None or not np.isfinite(v)]
        if missing:
            cell, value = missing[0], None
        else:
            value, cell = worst_item(r.sense, zip(vals, names))
        failing = sum(not holds(r.kind, v, r.limit, r.strict) for v in vals)
        out.append(RowWorst(name, cell, value, failing, len(names)))
    prox = [results[c].proxy_ns for c in names]
    i = int(np.argmax(prox))
    out.append(RowWorst(PROXY_ROW, names[i], prox[i], None, len(names), by_proxy=True))
    return tuple(out)


def verify_cells(spec: Spec, worst: tuple[RowWorst, ...]) -> tuple[str, ...]:
    """The typical cell, then every binding row's worst cell (each once): where every bench
    of both views runs."""
    out = [spec.box.centre.name]
    binding = {r.name for r in spec.binding_rows}
    for w in worst:
        if w.row in binding and w.cell not in out:
            out.append(w.cell)
    return tuple(out)


# ---- box.json ------------------------------------------------------------------------

def to_json(block: str, spec: Spec, search: str, cells: tuple[Corner, ...], results: dict[str, CellResult]) -> dict:
    """search: "vertices" or "all", the cells run (spec [box] search)."""
    worst = worst_of(spec, results)
    return {"block": block, "view": VIEW, "benches": list(BOX_BENCHES), "search": search,
            "cells": [c.name for c in cells],
            "rows": {w.row: asdict(w) for w in worst},
            "verify": list(verify_cells(spec, worst)),
            "figures": {c: dict(r.figures.as_dict(), proxy_ns=r.proxy_ns) for c, r in results.items()},
            "refused": {c: r.refused for c, r in results.items() if r.refused}}


def results_from_json(doc: dict) -> dict[str, CellResult]:
    refused = doc.get("refused", {})
    return {c: CellResult(c, Figures.from_dict(f), f["proxy_ns"], refused.get(c, {}))
            for c, f in doc["figures"].items()}



def worst_from_json(doc: dict) -> tuple[RowWorst, ...]:
    return tuple(RowWorst(**w) for w in doc["rows"].values())


def load(path: Path) -> dict | None:
    return json.loads(path.read_text()) if path.is_file() else None


def problems(spec: Spec, doc: dict, where: str) -> list[str]:
    """What makes a box.json unfit to be held to: a cell of the search missing (or one the
    box does not hold), or rows, worst cells and verification cells that are not what its
    figures give."""
    out = []
    if doc.get("search") not in (spec.box.search, "all"):
        return [f"{where}: searched {doc.get('search')!r}, but spec [box] search is {spec.box.search!r}; re-run "
                f"the search (python -m heron box KEY)"]
    want = [c.name for c in (spec.box.cells() if doc.get("search") == "all" else spec.box.vertices())]
    got = list(doc.get("figures", {}))
    have = set(got)
    miss = [c for c in want if c not in have]
    known = {x.name for x in spec.box.cells()}
    extra = [c for c in got if c not in known]
    if miss:
        out.append(f"{where}: {len(miss)} cell(s) of the box's search not run ({', '.join(miss[:4])}"
                   f"{', ...' if len(miss) > 4 else ''}); run `python -m heron box KEY`")
    if extra:
        out.append(f"{where}: cell(s) {', '.join(extra[:4])} are not cells of the box in spec [box]; re-run the search")
    out += [f"{where}: output refused, no figure ({x}); re-run the search (python -m heron box KEY)"
            for x in refused_lines(doc.get("refused", {}))]
    if miss or extra:
        return out
    if doc.get("cells") != want:
        out.append(f"{where}: its list of cells is not the search's {len(want)} cells in box order; re-run the search")
    res = results_from_json(doc)
    worst = worst_of(spec, res)
    if [asdict(w) for w in worst] != list(doc.get("rows", {}).values()):
        out.append(f"{where}: its per-row worst cells are not those of its figures; re-run the search")
    if list(verify_cells(spec, worst)) != doc.get("verify"):
        out.append(f"{where}: its verification cells are not the rows' worst cells and the typical; re-run "
                   f"the search")
    return out


def lines(spec: Spec, doc: dict) -> list[str]:
    """The box as printed: per row the worst cell, its value, the count of failing cells."""
    n = len(doc["figures"])
    out = [f"   {'row':<10} {'worst':>10} {'unit':<4} {'limit':<10} {'failing':>12}  worst cell"]
    for w in worst_from_json(doc):
        r = spec.row(w.row)
        gate = f"{'target ' if r.target else ''}{limit_text(r)}"
        if w.by_proxy:
            out.append(f"   {w.row:<10} {'':>10} {r.unit:<4} {gate:<10} {'(proxy)':>12}  "
                       f"{spec.cell_label(w.cell)}: the slowest bias charge, {w.value:.3g} ns by the proxy")
            continue
        v = "none" if w.value is None else f"{w.value:.4g}"
        kind = "" if r.binding else " stretch"
        out.append(f"   {w.row:<10} {v:>10} {r.unit:<4} {gate:<10} {w.failing:>5} of {n:<4}  "
                   f"{spec.cell_label(w.cell)}{kind}")
    out.append(f"   verified in full (every bench, both views): {', '.join(spec.cell_label(c) for c in doc['verify'])}")
    return out
