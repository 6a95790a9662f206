"""The specification's deliverables (spec/deliverables.toml) and what the build shows of each.

Every item names the flow output that shows it built (`shown_by`, a path with
{key}, {name} and {view} filled in) and the file of the check that holds it
once built (`held_by`). `status()` reads the build and returns one entry per
thing not built or not met; heron/misses.py turns them into MISSES.md and holds
the committed list to them.

A binding figure not met is a "miss", or "out of reach" where the block's
record (spec/attempts/<key>/record.toml, heron/attempts.py) marks the row so
and holds against its attempts' figures. DRC and LVS count as built only when
they pass: a report with violations or a mismatch reads as not built.
"""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

from .check import judge, limit_text
from .figures import Figures
from .spec import SPEC_MC_RUNS, Spec
from .units import InputError, read_toml

KINDS = ("rows", "view", "iip3", "mc", "fault", "file", "drc", "lvs", "box")
SECTIONS = ("release", "next")
VIEWS = ("schematic", "extracted")
#: the specification: "20 to 60 fixed-seed Monte Carlo runs, more via make mc" (heron/spec.py)
MC_RUNS_MIN, MC_RUNS_MAX = SPEC_MC_RUNS


@dataclass(frozen=True)
class Item:
    """One deliverable of the specification, expanded over its blocks and views by status()."""
    kind: str                  # one of KINDS
    label: str                 # its name in MISSES.md ("rows": the row names are used)
    what: str                  # the specification's words, short
    section: str               # "release": the first release waits for it; "next": it does not
    blocks: tuple[str, ...]    # block keys; () for a project-wide item
    views: tuple[str, ...]     # () where views do not apply
    shown_by: str              # flow output that shows it built
    held_by: str               # repository file of the check that holds it
    fault: str = ""            # kind "fault": the fault's name


@dataclass(frozen=True)
class Ratchet:
    """How much a listed figure may move the wrong way before the check fails."""
    db: float          # absolute, for rows in dB
    relative: float    # fraction of the recorded value, every other unit

    def tolerance(self, unit: str, recorded: float) -> float:
        return self.db if unit == "dB" else abs(recorded) * self.relative

    def worse_by(self, kind: str, recorded: float, now: float) -> float:
        """How far `now` is on the failing side of `recorded` (negative: better)."""
        return recorded - now if kind in ("min", "window_min") else now - recorded


@dataclass(frozen=True)
class Reach:
    """Where a block's out-of-reach record and its attempts' figures are ({key} filled in)."""
    record: str      # repository file (heron/attempts.py)
    shown_by: str    # flow output: the attempts simulated


@dataclass(frozen=True)
class Inventory:
    path: str
    blocks: tuple[tuple[str, str], ...]    # key -> block name
    items: tuple[Item, ...]
    ratchet: Ratchet
    reach: Reach

    def name(self, key: str) -> str:
        return dict(self.blocks)[key]


@dataclass(frozen=True)
class Entry:
    """One line of the misses list: a binding figure not met, or something not built."""
    section: str
    block: str                 # block name, "-" for a project-wide item
    view: str                  # "-" where views do not apply
    corner: str                # the box cell; "-" where cells do not apply
    item: str                  # row name or item label
    state: str                 # "miss" | "out of reach" | "not built"
    value: float | None = None  # "miss", "out of reach": the measured figure (None: no figure)
    shown_by: str = ""         # "not built": the output that will show it
    limit: str = ""            # figure rows: the gate, e.g. ">= 15"
    specification: str = ""    # the specification's figure

    @property
    def key(self) -> tuple[str, str, str, str]:
        return (self.block, self.view, self.corner, self.item)


def _strs(v, where: str, field: str) -> tuple[str, ...]:
    if not isinstance(v, list) or not all(isinstance(x, str) for x in v):
        raise InputError(f"{where} {field}: give a list of strings, e.g. [\"a\", \"b\"]")
    return tuple(v)


def load_inventory(path: str | Path) -> Inventory:
    name = str(path)
    doc = read_toml(Path(path), "pass spec/deliverables.toml")
    extra = set(doc) - {"ratchet", "blocks", "item", "reach"}
    if extra:
        raise InputError(f"{name}: unknown table(s) {', '.join(sorted(extra))}; allowed: ratchet, blocks, "
                         f"reach, item")
    rc = doc.get("reach")
    if not isinstance(rc, dict) or set(rc) != {"record", "shown_by"} or not all(
            isinstance(v, str) and "{key}" in v for v in rc.values()):
        raise InputError(f"{name} [reach]: give record and shown_by, each a path with {{key}}")
    rt = doc.get("ratchet")
    if not isinstance(rt, dict) or set(rt) != {"db", "relative"}:
        raise InputError(f"{name} [ratchet]: give exactly db (dB) and relative (a fraction)")
    for k in ("db", "relative"):
        if not isinstance(rt[k], (int, float)) or isinstance(rt[k], bool) or not 0 < rt[k] < 1:
            raise InputError(f"{name} [ratchet] {k}: {rt[k]!r} is not a number between 0 and 1")
    blocks = doc.get("blocks")
    if not isinstance(blocks, dict) or not blocks or not all(isinstance(v, str) for v in blocks.values()):
        raise InputError(f"{name} [blocks]: give each block key its name, e.g. c = \"lna_c\"")
    items, seen = [], set()
    allowed = {"kind", "label", "what", "section", "blocks", "views", "shown_by", "held_by", "fault"}
    for i, t in enumerate(doc.get("item", [])):
        where = f"{name} [[item]] #{i + 1} ({t.get('label', t.get('kind', '?'))})"
        unknown = set(t) - allowed
        if unknown:
            raise InputError(f"{where}: unknown field(s) {', '.join(sorted(unknown))}; "
                             f"allowed: {', '.join(sorted(allowed))}")
        for f in ("kind", "what", "section", "shown_by", "held_by"):
            if not isinstance(t.get(f), str) or not t[f].strip():
                raise InputError(f"{where}: missing field {f!r}; add it")
        if t["kind"] not in KINDS:
            raise InputError(f"{where} kind: {t['kind']!r} unknown; use one of {', '.join(KINDS)}")
        if t["section"] not in SECTIONS:
            raise InputError(f"{where} section: {t['section']!r}; use release or next")
        bl = _strs(t.get("blocks", []), where, "blocks")
        for k in bl:
            if k not in blocks:
                raise InputError(f"{where} blocks: {k!r} is not in [blocks]; add it there or fix the key")
        vw = _strs(t.get("views", []), where, "views")
        for v in vw:
            if v not in VIEWS:
                raise InputError(f"{where} views: {v!r}; use {' or '.join(VIEWS)}")
        kind = t["kind"]
        if kind in ("rows", "view", "iip3", "mc") and (not bl or not vw):
            raise InputError(f"{where}: kind {kind} is per block and view; give blocks and views")
        if kind == "fault" and (not bl or not t.get("fault")):
            raise InputError(f"{where}: kind fault needs blocks and the fault's name (fault = \"...\")")
        label = t.get("label", "")
        if kind != "rows" and not label:
            raise InputError(f"{where}: missing field 'label' (its name in MISSES.md); add it")
        if "{view}" in t["shown_by"] and not vw:
            raise InputError(f"{where} shown_by: names {{view}} but the item has no views")
        it = Item(kind, label or "rows", t["what"].strip(), t["section"], bl, vw, t["shown_by"],
                  t["held_by"], t.get("fault", ""))
        ident = (kind, it.label, bl, vw)
        if ident in seen:
            raise InputError(f"{where}: the same item appears twice; keep one")
        seen.add(ident)
        items.append(it)
    if not items:
        raise InputError(f"{name}: no [[item]]; the inventory lists every deliverable of the specification")
    return Inventory(name, tuple(blocks.items()), tuple(items), Ratchet(float(rt["db"]), float(rt["relative"])),
                     Reach(rc["record"], rc["shown_by"]))


# ---- what the build shows ------------------------------------------------------

def _figure_text(row) -> str:
    """The specification's figure of a row as listed ("none" where it names none)."""
    return "none" if row.figure is None else f"{row.figure:g}"


def _load(path: Path) -> dict | list | None:
    return json.loads(path.read_text()) if path.is_file() else None


def out_of_reach(inv: Inventory, spec: Spec, root: Path, repo: Path, problems: list[str],
                 only: str | None = None) -> dict[str, frozenset[str]]:
    """block name -> the rows its record marks out of reach, for every block (or the block
    named `only`) whose record holds against its attempts' figures; a record that does not
    hold is a problem."""
    from . import attempts as at
    out: dict[str, frozenset[str]] = {}
    for key, bname in inv.blocks:
        if only is not None and bname != only:
            continue
        rec_path = repo / inv.reach.record.format(key=key)
        if not rec_path.is_file():
            continue
        try:
            rec = at.load_record(rec_path, spec)
        except InputError as e:
            problems.append(str(e))
            continue
        if rec.block != bname:
            problems.append(f"{rec_path}: block = {rec.block!r}, but {key} is {bname}; fix the record")
            continue
        got = at.load_results(root / inv.reach.shown_by.format(key=key))
        if got is None:
            problems.append(f"{bname}: out-of-reach record {inv.reach.record.format(key=key)} but its attempts "
                            f"are not simulated ({inv.reach.shown_by.format(key=key)}); run "
                            f"`python -m heron attempts {key}`")
            continue
        bad = at.check(rec, got, spec, inv.ratchet.tolerance)
        if bad:
            problems += bad
            continue
        out[bname] = frozenset(r.row for r in rec.rows)
    return out


def status(inv: Inventory, spec: Spec, root: Path, repo: Path | None = None) -> tuple[list[Entry], list[str]]:
    """(entries: every binding figure not met and every item not built; problems:
    things built but broken, e.g. a fault not caught, a check file missing, an
    out-of-reach record that does not hold).

    root: where the flow outputs (shown_by) are; repo: where the checks (held_by) and
    the out-of-reach records are."""
    repo = root if repo is None else repo
    entries: list[Entry] = []
    problems: list[str] = []
    reach_cache: dict[str, frozenset[str]] = {}

    def reach(bname: str) -> frozenset[str]:
        """The block's rows out of reach, its record read and held once, when a miss asks."""
        if bname not in reach_cache:
            reach_cache[bname] = out_of_reach(inv, spec, root, repo, problems, only=bname).get(bname, frozenset())
        return reach_cache[bname]

    for it in inv.items:
        for key in it.blocks or ("",):
            bname = inv.name(key) if key else "-"
            for view in it.views or ("",):
                out = it.shown_by.format(key=key, name=bname, view=view)
                vname = view or "-"
                built = _item(it, spec, root, out, bname, vname, entries, problems, reach)
                if built and not (repo / it.held_by).is_file():
                    problems.append(f"{bname} {vname} {it.label}: built ({out}) but its check "
                                    f"{it.held_by} is missing; write the check or fix held_by "
                                    f"in {inv.path}")
    return entries, problems


def _count(x: object) -> bool:
    """A count as JSON holds one: a whole number >= 0 (not a string, a bool or a float)."""
    return isinstance(x, int) and not isinstance(x, bool) and x >= 0


def signoff_failure(kind: str, rec: object, where: str = "") -> str | None:
    """Why a DRC or LVS record does not pass sign-off (None: it passes).

    A record passes only when each field is of its kind and the fields agree: for DRC,
    the items counted in by_rule are the violations and are zero, every rule named is
    the kit's, the three decks ran and the rules checked are the kit's full deck (its
    count, every antenna rule among them); for LVS, match is the boolean true, no reason
    is listed, the kit's own LVS matched and every coil check holds. where: the record's
    file, named in the answer."""
    src = where or f"the {kind.upper()} record"
    fix = f"re-run the {kind} step (`python -m heron {kind} KEY`) and read its log"
    if not isinstance(rec, dict):
        return f"{src}: not a JSON object but {type(rec).__name__}; {fix}"
    if kind == "drc":
        return _drc_failure(rec, src, fix)
    if kind == "lvs":
        return _lvs_failure(rec, src, fix)
    raise ValueError(f"signoff_failure: kind {kind!r}; expected 'drc' or 'lvs'")


def signoff_record(kind: str, path: Path, where: str) -> tuple[object, str | None]:
    """(the DRC or LVS record read from path, None when it is missing or not JSON; why it
    fails sign-off, None when it passes). where: the file as the answer names it."""
    try:
        rec = json.loads(path.read_text())
    except FileNotFoundError:
        return None, f"{where} missing; run the {kind} step (`make`)"
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        return None, f"{where} is not JSON ({e}); re-run the {kind} step"
    return rec, signoff_failure(kind, rec, where)


def _drc_failure(rec: dict, src: str, fix: str) -> str | None:
    from .signoff import DRC_DECKS, FULL_DECK_FILE, full_deck_rules
    lacks = [k for k in ("violations", "by_rule", "decks", "rules_checked", "antenna_rules") if k not in rec]
    if lacks:
        return f"{src}: field(s) {', '.join(lacks)} missing; {fix}"
    v, by, decks, n, ant = (rec[k] for k in ("violations", "by_rule", "decks", "rules_checked", "antenna_rules"))
    if not _count(v):
        return f"{src}: field violations is {v!r}, not a count of items; {fix}"
    if not isinstance(by, dict) or not all(_count(c) for c in by.values()):
        return f"{src}: field by_rule is {by!r}, not rule -> count of items; {fix}"
    if not isinstance(decks, list) or not all(isinstance(d, str) for d in decks):
        return f"{src}: field decks is {decks!r}, not a list of deck names; {fix}"
    if not _count(n):
        return f"{src}: field rules_checked is {n!r}, not a count of rules; {fix}"
    if not isinstance(ant, list) or not all(isinstance(a, str) for a in ant):
        return f"{src}: field antenna_rules is {ant!r}, not a list of rule names; {fix}"
    full = full_deck_rules()
    full_ant = sorted(r for r in full if r.startswith("Ant."))
    bad = []
    items = sum(by.values())
    if items != v:
        bad.append(f"field violations is {v} but by_rule counts {items} item(s): the record contradicts "
                   "itself")
    foreign = sorted(set(by) - set(full))
    if foreign:
        bad.append(f"field by_rule names {', '.join(foreign[:5])}, not rule(s) of the kit's full deck "
                   f"({FULL_DECK_FILE.name})")
    if v or items:
        top = sorted(by.items(), key=lambda x: -x[1])
        bad.append(f"{max(v, items)} violations: " + ", ".join(f"{k}={c}" for k, c in top))
    if sorted(decks) != sorted(DRC_DECKS):
        bad.append(f"field decks is {decks}; sign-off needs {list(DRC_DECKS)} (each once) with the "
                   "antenna rules")
    if n != len(full):
        bad.append(f"field rules_checked is {n}; the kit's full deck has {len(full)} rules, the "
                   f"{len(full_ant)} antenna rules among them ({FULL_DECK_FILE.name}): a rule group "
                   "was left out or the kit's deck changed")
    if sorted(ant) != full_ant:
        lost = sorted(set(full_ant) - set(ant))
        extra = sorted(set(ant) - set(full_ant))
        bad.append(f"field antenna_rules holds {len(ant)} of the kit's {len(full_ant)} antenna rules"
                   + (f", without {', '.join(lost[:5])}" if lost else "")
                   + (f", with {', '.join(extra[:5])} that are not" if extra else "")
                   + (" (one repeated)" if not lost and not extra else ""))
    return f"{src}: " + "; ".join(bad) + f"; {fix}" if bad else None


def _lvs_failure(rec: dict, src: str, fix: str) -> str | None:
    lacks = [k for k in ("match", "kit_match", "reasons", "coils") if k not in rec]
    if lacks:
        return f"{src}: field(s) {', '.join(lacks)} missing; {fix}"
    match, kit, reasons, coils = (rec[k] for k in ("match", "kit_match", "reasons", "coils"))
    for name, x in (("match", match), ("kit_match", kit)):
        if not isinstance(x, bool):
            return f"{src}: field {name} is {x!r}, not a boolean; {fix}"
    if not isinstance(reasons, list) or not all(isinstance(r, str) for r in reasons):
        return f"{src}: field reasons is {reasons!r}, not a list of texts; {fix}"
    if not isinstance(coils, list) or not all(isinstance(c, dict) and isinstance(c.get("ok"), bool)
                                              for c in coils):
        return f"{src}: field coils is {coils!r}, not a list of coil checks each with a boolean ok; {fix}"
    bad = []
    if not match:
        bad.append("LVS mismatch" + (": " + "; ".join(reasons[:5]) if reasons else " with no reason listed"))
    elif reasons:
        bad.append(f"field match is true but field reasons lists {len(reasons)} mismatch(es): the record "
                   "contradicts itself: " + "; ".join(reasons[:5]))
    if not kit:
        bad.append("field kit_match is false: the kit's own LVS did not match")
    broken = [str(c.get("name", "?")) for c in coils if not c["ok"]]
    if broken:
        bad.append(f"field coils: the coil check fails on {', '.join(broken)}")
    return f"{src}: " + "; ".join(bad) + f"; {fix}" if bad else None


#: the cell column of a block's rows before its box has named the cells to verify
UNSEARCHED = "worst cells"


def _item(it: Item, spec: Spec, root: Path, out: str, bname: str, view: str,
          entries: list[Entry], problems: list[str],
          reach=lambda bname: frozenset()) -> bool:
    """Append this item's entries; True when something of it is built."""
    def unbuilt(corner: str = "-", item: str | None = None, limit: str = "", figure: str = "") -> None:
        entries.append(Entry(it.section, bname, view, corner, item or it.label, "not built",
                             shown_by=out, limit=limit, specification=figure))

    if it.kind in ("drc", "lvs"):
        rec, why = signoff_record(it.kind, root / out, out)
        if why is not None:
            if rec is None and (root / out).is_file():
                problems.append(f"{bname} {it.label}: {why}")     # a garbled record is broken, not unbuilt
            unbuilt()      # built only when it passes; heron check prints why
            return False
        return True

    if it.kind == "box":
        from . import box as bx
        doc = _load(root / out)
        if not isinstance(doc, dict):
            unbuilt()
            return False
        problems.extend(f"{bname}: {x}" for x in bx.problems(spec, doc, out))
        return True
    if it.kind == "file":
        if (root / out).is_file():
            if out.endswith(".json"):
                rec = _load(root / out)
                if isinstance(rec, dict) and rec.get("failures"):
                    problems.append(f"{bname} {it.label}: built ({out}) but it records failures: "
                                    + "; ".join(rec["failures"][:3]))
            return True
        unbuilt()
        return False
    if it.kind == "fault":
        res = _load(root / out) or []
        rec = [r for r in res if r.get("fault") == it.fault]
        if not rec:
            unbuilt()
            return False
        if not rec[0].get("caught"):
            problems.append(f"{bname} {it.label}: planted but NOT caught ({rec[0].get('evidence')})")
        return True
    if it.kind == "mc":
        # every kind CI runs (spec [montecarlo] ci_kinds), on this view; each of its
        # samples held like a corner (heron/montecarlo.py: RowStats.miss)
        from .montecarlo import stats_from_record
        mc = _load(root / out) or {}
        recs = {k: mc.get("kinds", {}).get(k, {}).get("views", {}).get(view) for k in spec.montecarlo.ci_kinds}
        if any(r is None for r in recs.values()):
            unbuilt()
            return False
        from .montecarlo import sample_refusals
        for k, rec in recs.items():
            problems += [f"{bname} {view} Monte Carlo {k} {x}: bench output refused, no figure ({out}); re-run "
                         f"the Monte Carlo" for x in sample_refusals(rec)]
            if not MC_RUNS_MIN <= rec["runs"] <= MC_RUNS_MAX:
                problems.append(f"{bname} {view} Monte Carlo {k}: {rec['runs']} runs in {out}, the "
                                f"specification asks {MC_RUNS_MIN}-{MC_RUNS_MAX} (more via make mc, "
                                f"which writes mc_full.json)")
            for st in stats_from_record(rec):
                if st.miss:
                    r = spec.row(st.row)
                    entries.append(Entry(it.section, bname, view, f"mc_{k}", st.row, "miss", value=st.worst,
                                         limit=limit_text(r), specification=_figure_text(r)))
        return True
    figs = _load(root / out)
    # the cells the benches ran at: the box's verification cells (heron/box.py), as figures.json names them
    corners = (figs or {}).get("cells") or []
    per_corner = (figs or {}).get("views", {}).get(view, {})
    if it.kind == "view":
        if corners and all(c in per_corner for c in corners):
            return True
        unbuilt()
        return False
    if it.kind == "iip3":
        if corners and all(per_corner.get(c, {}).get("iip3_dbm") is not None for c in corners):
            return True
        unbuilt()
        return False
    # rows: every binding row at every verification cell, measured -> met or a miss; an
    # output refused (it did not cover its bench) left its row without a figure: broken
    problems += [f"{bname} {view} {c} {row}: bench output refused, no figure ({why}); re-run the sim step"
                 for c, per in (figs or {}).get("refused", {}).get(view, {}).items() for row, why in per.items()]
    if not corners:
        for r in spec.binding_rows:
            unbuilt(UNSEARCHED, r.name, limit_text(r), _figure_text(r))
        return False
    built = False
    for c in corners:
        for r in spec.binding_rows:
            figure = _figure_text(r)
            limit = limit_text(r)
            if c not in per_corner:
                unbuilt(c, r.name, limit, figure)
                continue
            built = True
            v = Figures.from_dict(per_corner[c]).value(r.name)
            if not judge(r, v).passed:
                entries.append(Entry(it.section, bname, view, c, r.name,
                                     "out of reach" if r.name in reach(bname) else "miss", value=v,
                                     limit=limit, specification=figure))
    return built
