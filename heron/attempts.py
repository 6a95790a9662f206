"""Out of reach: a row a block cannot meet, recorded, never assumed.

A block may mark a binding row "out of reach" only with a committed record,
spec/attempts/<key>/record.toml, that holds:

* the analysis of each such row: the mechanism, with numbers;
* design attempts, each a sizing file of the block in the same folder, each
  holding the record's `held` rows (the constraint every claim is made under,
  e.g. the power row) at every corner;
* per row, the rows an attempt must also hold at every corner for its figure of
  this row to count (`holding`: NF out of reach while the match and stability
  hold; an attempt that buys NF by giving up the match does not disprove it),
  and three or more attempts that count;
* each row's best figure: the best, over the attempts that count, of the
  attempt's worst corner, and the attempt that gives it.

CI re-simulates every attempt at schematic level at every corner (sp, noise, op
and the enable step: every binding row; `python -m heron attempts KEY` writes
build/<key>/attempts.json) and `check()` holds the record to those figures: it
fails when a row lacks its analysis, has fewer than three attempts that count,
names a best figure that is not the best of them, or when an attempt that counts
meets the row at every corner (then the row is not out of reach: size the block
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
from .figures import Figures
from .spec import Spec
from .units import InputError, parse_quantity, read_toml

RECORD = "record.toml"
MIN_ATTEMPTS = 3
MIN_NUMBERS = 3          # an analysis "with numbers": at least this many figures in its text
#: the benches an attempt runs: every binding row (no two-tone: IIP3 is a stretch row)
ATTEMPT_BENCHES = ("sp", "noise", "op", "wakeup")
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
    best: float          # the best figure over the attempts that count (worst corner of each)
    best_attempt: str
    holding: tuple[str, ...] = ()   # rows an attempt must hold at every corner to count for this one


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

def worst(spec: Spec, row: str, per_corner: dict[str, Figures]) -> float | None:
    """An attempt's figure for a row: its worst corner (None when a corner has no figure)."""
    r = spec.row(row)
    vals = [per_corner[c.name].value(row) for c in spec.corners]
    if any(v is None for v in vals):
        return None
    return min(vals) if r.sense == "min" else max(vals)


def best_of(spec: Spec, row: str, results: dict[str, dict[str, Figures]]) -> tuple[str, float] | None:
    """(attempt, figure): the best over the attempts of each one's worst corner."""
    got = [(a, worst(spec, row, per)) for a, per in results.items()]
    got = [(a, v) for a, v in got if v is not None]
    if not got:
        return None
    pick = max if spec.row(row).sense == "min" else min
    return pick(got, key=lambda x: x[1])


def simulate(cls, record: Record, spec: Spec, root: Path) -> dict[str, dict[str, Figures]]:
    """Every attempt at schematic level at every corner: attempt -> corner -> Figures."""
    from .simulate import simulate_view
    out = {}
    for a in record.attempts:
        if not Path(a.sizing).is_file():
            raise InputError(f"{record.path} attempt {a.name}: sizing file {a.sizing} not found beside the "
                             f"record; add it or drop the attempt")
        b = cls.from_file(a.sizing)
        got = simulate_view(b.name, VIEW, b.spice(), spec, root / a.name, which=ATTEMPT_BENCHES)
        out[a.name] = {c: m.figures for c, m in got.items()}
    return out


def results_to_json(record: Record, results: dict[str, dict[str, Figures]]) -> dict:
    """The attempts' figures; the record is held to them where they are read (check())."""
    return {"record": record.path, "view": VIEW, "benches": list(ATTEMPT_BENCHES),
            "attempts": {a: {c: f.as_dict() for c, f in per.items()} for a, per in results.items()}}


def results_from_json(doc: dict) -> dict[str, dict[str, Figures]]:
    return {a: {c: Figures.from_dict(f) for c, f in per.items()} for a, per in doc.get("attempts", {}).items()}


def check(record: Record, results: dict[str, dict[str, Figures]], spec: Spec, tolerance) -> list[str]:
    """Everything wrong with a record against its attempts' figures ([] when it holds).

    tolerance(unit, value) -> how far a recorded best may sit from the attempts' best
    (the misses list's ratchet: 0.05 dB, 1 % of other units)."""
    bad = []
    where = record.path
    if not record.rows:
        bad.append(f"{where}: no [[row]] marked out of reach; remove the record or name the row")
    corners = [c.name for c in spec.corners]
    for a in record.attempts:
        per = results.get(a.name)
        if per is None or any(c not in per for c in corners):
            bad.append(f"{where} attempt {a.name}: not simulated at every corner ({', '.join(corners)}); "
                       f"run `python -m heron attempts {Path(where).parent.name}`")
            continue
        for h in record.held:
            r = spec.row(h)
            for c in corners:
                if not holds(r.kind, per[c].value(h), r.limit, r.strict):
                    bad.append(f"{where} attempt {a.name}: {h} = {per[c].value(h)} at {c} breaks the row the "
                               f"record holds every attempt to (held); re-size the attempt within it")
    complete = {a: per for a, per in results.items()
                if a in {x.name for x in record.attempts} and all(c in per for c in corners)}

    def holds_everywhere(per: dict[str, Figures], row: str) -> bool:
        r = spec.row(row)
        return all(holds(r.kind, per[c].value(row), r.limit, r.strict) for c in corners)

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
                bad.append(f"{w}: attempt {a} meets {rr.row} at every corner, so the row is not out of "
                           f"reach: size the block so and drop the row from the record")
        best = best_of(spec, rr.row, counting)
        if best is None:
            bad.append(f"{w}: no attempt that counts has a figure at every corner; its best cannot be checked")
            continue
        name, value = best
        if abs(rr.best - value) > tolerance(r.unit, value) or rr.best_attempt != name:
            bad.append(f"{w}: best = {rr.best:g} {r.unit} ({rr.best_attempt}), but the best of the attempts "
                       f"that count is {value:.4g} {r.unit} ({name}, its worst corner); write best = "
                       f"\"{value:.3g} {r.unit}\", best_attempt = \"{name}\"")
    return bad


def lines(record: Record, results: dict[str, dict[str, Figures]], spec: Spec) -> list[str]:
    """The attempts' figures as printed: one line per attempt and corner, then each row's best."""
    rows = [r for r in spec.binding_rows]
    w = max([len("attempt")] + [len(a.name) for a in record.attempts])
    head = f"   {'attempt':<{w}} {'corner':<8} " + " ".join(f"{r.name:>10}" for r in rows)
    out = [head]
    for a in record.attempts:
        for c in spec.corners:
            f = results.get(a.name, {}).get(c.name)
            cells = " ".join(f"{'none' if f is None or f.value(r.name) is None else format(f.value(r.name), '.4g'):>10}"
                             for r in rows)
            out.append(f"   {a.name:<{w}} {c.name:<8} {cells}")
    out.append("   (none: no figure; a wake-up not settled within the bench's window misses its row)")
    for rr in record.rows:
        r = spec.row(rr.row)
        held = f", with {', '.join(rr.holding)} held" if rr.holding else ""
        out.append(f"   out of reach: {rr.row} best {rr.best:g} {r.unit} ({rr.best_attempt}, its worst corner{held}) "
                   f"against the specification's {r.limit:g} {r.unit}")
    return out


def load_results(path: Path) -> dict[str, dict[str, Figures]] | None:
    return results_from_json(json.loads(path.read_text())) if path.is_file() else None
