"""Out of reach: a row a block cannot meet, recorded, never assumed.

A block may mark a binding row "out of reach" only with a committed record,
spec/attempts/<key>/record.toml, that holds:

* the analysis of each such row: the mechanism, with numbers;
* design attempts, each a sizing file of the block in the same folder, each
  holding the record's `held` rows (the constraint every claim is made under,
  e.g. the power row) at every cell of the corner box;
* per row, the rows an attempt must also hold at every cell for its figure of
  this row to count (`holding`: NF out of reach while the match and stability
  hold; an attempt that buys NF by giving up the match does not disprove it),
  and three or more attempts that count;
* each row's best figure: the best, over the attempts that count, of the
  attempt's worst cell, and the attempt that gives it.

CI re-simulates every attempt over the corner box as it searches a block's
(heron/box.py: sp and op at every cell of spec [box] search, schematic; the
enable step at the cell its proxy names), `python -m heron attempts KEY` writing
build/<key>/attempts.json, and `check()` holds the record to those figures: it
fails when a row lacks its analysis, has fewer than three attempts that count,
names a best figure that is not the best of them, or when an attempt that counts
meets the row at every cell (then the row is not out of reach: size the block
so).
The misses list (heron/deliverables.py) shows such a row as "out of reach"
rather than "miss" only while the record holds.
"""
from __future__ import annotations

import json
import re
from dataclasses import dataclass
from pathlib import Path

from .check import holds
from .ngspice import SimError
from .figures import Figures, refused_lines
from .spec import Spec
from .units import InputError, parse_quantity, read_toml

RECORD = "record.toml"
MIN_ATTEMPTS = 3
MIN_NUMBERS = 3          # an analysis "with numbers": at least this many figures in its text
#: the benches an attempt runs: the box's sp and op at every cell, the enable step at the
#: cell its proxy names (every binding row; no two-tone: IIP3 is a stretch row)
ATTEMPT_BENCHES = ("sp", "op", "wakeup")
VIEW = "schematic"


@dataclass(frozen=True)
class Attempt:
    name: str
    sizing: str          # path of its sizing file, as the repository names it
    why: str


@dataclass(frozen=True)
class ReachRow:
    row: str
    analysis: str
    best: float          # the best figure over the attempts that count (worst cell of each)
    best_attempt: str
    holding: tuple[str, ...] = ()   # rows an attempt must hold at every cell to count for this one


@dataclass(frozen=True)
class Record:
    path: str
    block: str
    held: tuple[str, ...]
    attempts: tuple[Attempt, ...]
    rows: tuple[ReachRow, ...]

    def row(self, name: str) -> ReachRow | None:
        return next((r for r in self.rows if r.row == name), None)


def record_path(repo: Path, key: str) -> Path:
    return repo / "spec" / "attempts" / key / RECORD


def load_record(path: str | Path, spec: Spec) -> Record:
    """Read a record; malformed input stops with the file, the field and the fix."""
    name = str(path)
    doc = read_toml(Path(path), "write the out-of-reach record (heron/attempts.py says what it holds) "
                                "or mark no row out of reach")
    extra = set(doc) - {"block", "held", "attempt", "row"}
    if extra:
        raise InputError(f"{name}: unknown field(s) {', '.join(sorted(extra))}; allowed: block, held, "
                         f"[[attempt]], [[row]]")
    block = doc.get("block")
    if not isinstance(block, str) or not block:
        raise InputError(f"{name}: missing block = \"...\" (the block the record is about); add it")
    held = doc.get("held", [])
    if not isinstance(held, list) or not all(isinstance(h, str) for h in held):
        raise InputError(f"{name} held: give a list of row names, e.g. [\"pdc_mw\"]")
    binding = {r.name for r in spec.binding_rows}
    for h in held:
        if h not in binding:
            raise InputError(f"{name} held: {h!r} is not a binding row; use one of {', '.join(sorted(binding))}")
    attempts = []
    for i, a in enumerate(doc.get("attempt", [])):
        where = f"{name} [[attempt]] #{i + 1}"
        if set(a) - {"name", "sizing", "why"} or not all(isinstance(a.get(k), str) and a[k].strip()
                                                         for k in ("name", "sizing", "why")):
            raise InputError(f"{where}: give name, sizing (a file beside the record) and why, each a "
                             f"non-empty string, and nothing else")
        attempts.append(Attempt(a["name"], str(Path(name).parent / a["sizing"]), " ".join(a["why"].split())))
    names = [a.name for a in attempts]
    if len(set(names)) != len(names):
        raise InputError(f"{name}: attempt names repeat ({names}); give each a unique name")
    rows = []
    for i, r in enumerate(doc.get("row", [])):
        where = f"{name} [[row]] {r.get('name', '#' + str(i + 1))}"
        fields = {"name", "analysis", "best", "best_attempt", "holding"}
        if set(r) - fields:
            raise InputError(f"{where}: unknown field(s) {', '.join(sorted(set(r) - fields))}; "
                             f"a row takes {', '.join(sorted(fields))}")
        rname = r.get("name")
        if rname not in binding:
            raise InputError(f"{where}: {rname!r} is not a binding row; only a binding row can be out of reach")
        for k in ("analysis", "best", "best_attempt"):
            if not isinstance(r.get(k), str):
                raise InputError(f"{where}: missing {k}; add it (a string)")
        holding = r.get("holding", [])
        if not isinstance(holding, list) or any(h not in binding or h == rname for h in holding):
            raise InputError(f"{where} holding: {holding!r}; give a list of other binding rows, e.g. "
                             f"[\"s11_db\", \"k_min\"] (the rows an attempt must hold to count for this one)")
        unit = spec.row(rname).unit
        rows.append(ReachRow(rname, r["analysis"].strip(),
                             parse_quantity(r["best"], expect=unit, where=f"{where} best"), r["best_attempt"],
                             tuple(holding)))
    return Record(name, block, tuple(held), tuple(attempts), tuple(rows))


# ---- the attempts simulated ---------------------------------------------------------

@dataclass(frozen=True)
class AttemptFigures:
    """One attempt over the box: every cell's sp and op rows, and the enable step's figure
    at the cell the proxy names (wakeup_cell)."""
    cells: dict[str, Figures]
    wakeup_cell: str

    def values(self, row: str) -> list[tuple[str, float | None]]:
        """(cell, value) of a row at every cell it was measured at."""
        if row == "wakeup_ns":
            f = self.cells.get(self.wakeup_cell)    # missing: check() says the attempt is not simulated
            return [(self.wakeup_cell, None if f is None else f.wakeup_ns)]
        return [(c, f.value(row)) for c, f in self.cells.items()]


def worst(spec: Spec, row: str, per: AttemptFigures) -> tuple[str, float] | None:
    """An attempt's figure for a row: (its worst cell, the value there); None when a cell
    has no figure."""
    vals = per.values(row)
    if not vals or any(v is None or v != v for _, v in vals):
        return None
    pick = min if spec.row(row).sense == "min" else max
    return pick(vals, key=lambda x: x[1])


def best_of(spec: Spec, row: str, results: dict[str, AttemptFigures]) -> tuple[str, float] | None:
    """(attempt, figure): the best over the attempts of each one's worst cell."""
    got = [(a, worst(spec, row, per)) for a, per in results.items()]
    got = [(a, w[1]) for a, w in got if w is not None]
    if not got:
        return None
    pick = max if spec.row(row).sense == "min" else min
    return pick(got, key=lambda x: x[1])


def simulate(cls, record: Record, spec: Spec, root: Path) -> dict[str, AttemptFigures]:
    """Every attempt over the box at schematic level: the search's sp and op at every cell
    of spec [box] search, then the enable step at the cell the proxy names."""
    from dataclasses import replace
    from . import box as bx
    from .devices import Cap
    from .simulate import simulate_view
    out = {}
    for a in record.attempts:
        if not Path(a.sizing).is_file():
            raise InputError(f"{record.path} attempt {a.name}: sizing file {a.sizing} not found beside the "
                             f"record; add it or drop the attempt")
        b = cls.from_file(a.sizing)
        caps = tuple(d for d in b.devices() if isinstance(d, Cap))
        got = bx.search(b.name, b.spice(), spec, spec.box.searched(), caps, b.ports, root / a.name / "box")
        cells = {c: r.figures for c, r in got.items()}
        wake = next(w for w in bx.worst_of(spec, got) if w.by_proxy).cell
        m = simulate_view(b.name, VIEW, b.spice(), spec, root / a.name, (spec.box.cell(wake),),
                          which=("sp", "noise", "op", "wakeup"))[wake]
        refused = refused_lines({c: r.refused for c, r in got.items()}) + refused_lines({wake: m.refused})
        if refused:
            # a figure the attempt's record is held to must come from an output that covers its bench
            raise SimError(f"{record.path} attempt {a.name}: bench output refused, no figure: "
                           + "; ".join(refused[:4]))
        cells[wake] = replace(cells[wake], wakeup_ns=m.figures.wakeup_ns)
        out[a.name] = AttemptFigures(cells, wake)
    return out


def results_to_json(record: Record, results: dict[str, AttemptFigures]) -> dict:
    """The attempts' figures; the record is held to them where they are read (check())."""
    return {"record": record.path, "view": VIEW, "benches": list(ATTEMPT_BENCHES),
            "attempts": {a: {"wakeup_cell": per.wakeup_cell, "cells": {c: f.as_dict() for c, f in per.cells.items()}}
                         for a, per in results.items()}}


def results_from_json(doc: dict, where: str = "attempts.json") -> dict[str, AttemptFigures]:
    out = {}
    for a, per in doc.get("attempts", {}).items():
        if not isinstance(per, dict) or "cells" not in per or "wakeup_cell" not in per:
            raise InputError(f"{where}: attempt {a} has no figures per cell of the box (written before the "
                             f"corner box); re-run `python -m heron attempts KEY`")
        out[a] = AttemptFigures({c: Figures.from_dict(f) for c, f in per["cells"].items()}, per["wakeup_cell"])
    return out


def check(record: Record, results: dict[str, AttemptFigures], spec: Spec, tolerance) -> list[str]:
    """Everything wrong with a record against its attempts' figures ([] when it holds).

    tolerance(unit, value) -> how far a recorded best may sit from the attempts' best
    (the misses list's ratchet: 0.05 dB, 1 % of other units)."""
    bad = []
    where = record.path
    if not record.rows:
        bad.append(f"{where}: no [[row]] marked out of reach; remove the record or name the row")
    cells = [c.name for c in spec.box.searched()]

    def whole(per: AttemptFigures | None) -> bool:
        return per is not None and all(c in per.cells for c in cells) and per.wakeup_cell in per.cells

    for a in record.attempts:
        per = results.get(a.name)
        if not whole(per):
            bad.append(f"{where} attempt {a.name}: not simulated at every cell of the box's search "
                       f"({len(cells)} cells, spec [box] search = {spec.box.search!r}); run "
                       f"`python -m heron attempts {Path(where).parent.name}`")
            continue
        for h in record.held:
            r = spec.row(h)
            for c, v in per.values(h):
                if not holds(r.kind, v, r.limit, r.strict):
                    bad.append(f"{where} attempt {a.name}: {h} = {v} at {c} breaks the row the record holds "
                               f"every attempt to (held); re-size the attempt within it")
    complete = {a: per for a, per in results.items() if a in {x.name for x in record.attempts} and whole(per)}

    def holds_everywhere(per: AttemptFigures, row: str) -> bool:
        r = spec.row(row)
        return all(holds(r.kind, v, r.limit, r.strict) for _, v in per.values(row))

    for rr in record.rows:
        w = f"{where} [[row]] {rr.row}"
        r = spec.row(rr.row)
        if len(re.findall(r"\d+(?:\.\d+)?", rr.analysis)) < MIN_NUMBERS or len(rr.analysis.split()) < 20:
            bad.append(f"{w}: the analysis is missing or has no numbers; state the mechanism with its "
                       f"figures (what the row needs, what the block can give, and why)")
        counting = {a: per for a, per in complete.items() if all(holds_everywhere(per, h) for h in rr.holding)}
        if len(counting) < MIN_ATTEMPTS:
            held = f" while holding {', '.join(rr.holding)}" if rr.holding else ""
            bad.append(f"{w}: {len(counting)} attempt(s) count{held} ({', '.join(counting) or 'none'}); a row is "
                       f"out of reach only after {MIN_ATTEMPTS} recorded attempts that count: add attempts")
        for a, per in counting.items():
            if holds_everywhere(per, rr.row):
                bad.append(f"{w}: attempt {a} meets {rr.row} at every cell, so the row is not out of "
                           f"reach: size the block so and drop the row from the record")
        best = best_of(spec, rr.row, counting)
        if best is None:
            bad.append(f"{w}: no attempt that counts has a figure at every cell; its best cannot be checked")
            continue
        name, value = best
        if abs(rr.best - value) > tolerance(r.unit, value) or rr.best_attempt != name:
            bad.append(f"{w}: best = {rr.best:g} {r.unit} ({rr.best_attempt}), but the best of the attempts "
                       f"that count is {value:.4g} {r.unit} ({name}, its worst cell); write best = "
                       f"\"{value:.3g} {r.unit}\", best_attempt = \"{name}\"")
    return bad


def lines(record: Record, results: dict[str, AttemptFigures], spec: Spec) -> list[str]:
    """The attempts' figures as printed: per attempt each binding row's worst over the box
    and the cell it sits at, then each row's best."""
    rows = [r for r in spec.binding_rows]
    w = max([len("attempt")] + [len(a.name) for a in record.attempts])
    out = [f"   {'attempt':<{w}} " + " ".join(f"{r.name:>10}" for r in rows) + "   (worst over the box's search)"]
    for a in record.attempts:
        per = results.get(a.name)
        ws = [None if per is None else worst(spec, r.name, per) for r in rows]
        out.append(f"   {a.name:<{w}} " + " ".join(f"{'none' if x is None else format(x[1], '.4g'):>10}" for x in ws))
        out.append(f"   {'':<{w}} worst cells: " + ", ".join(f"{r.name} {'-' if x is None else x[0]}"
                                                          for r, x in zip(rows, ws)))
    out.append("   (none: no figure; a wake-up not settled within the bench's window misses its row)")
    for rr in record.rows:
        r = spec.row(rr.row)
        held = f", with {', '.join(rr.holding)} held" if rr.holding else ""
        out.append(f"   out of reach: {rr.row} best {rr.best:g} {r.unit} ({rr.best_attempt}, its worst cell{held}) "
                   f"against the specification's {r.limit:g} {r.unit}")
    return out


def load_results(path: Path) -> dict[str, AttemptFigures] | None:
    return results_from_json(json.loads(path.read_text()), str(path)) if path.is_file() else None
