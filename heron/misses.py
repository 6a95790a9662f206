"""The misses list (MISSES.md): written from the build, read back, and held to it.

One list: every binding figure measured and not met ("miss", with its value;
"out of reach" where the block's record shows the row cannot be met, with the
best figure its attempts reached) and every deliverable of
spec/deliverables.toml not built yet ("not built", with the output that will
show it). Items of the next release stand under a
heading of their own. The check fails when the committed list differs from
the build either way (a new miss or unbuilt item not listed, a listed one now
built or met, a state that changed) and when a listed figure is worse than
its recorded value by more than the ratchet's tolerance; figures that
improved are printed so `make misses` can record them.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from .deliverables import Entry, Inventory
from .spec import Spec

HEADER = """# Misses: what the specification asks for that is not built or not met

Written by `make misses` (python -m heron misses) from the last full run: every
binding figure measured and not met, with its value, against the specification's
figure; every deliverable of spec/deliverables.toml not built yet, with the output
that will show it. A row is "out of reach" only where the block's record
(spec/attempts/<block key>/record.toml) holds the analysis and three design
attempts, re-simulated by CI, and names their best figure. CI measures again and
fails when this list is out of date either way, or when a listed figure is worse
than the value recorded here by more than {tol}.
No release is cut while a row stands under "First release" in any state but
"out of reach".
"""
SECTION_TITLES = {"release": "First release",
                  "next": "Next release (printed; the first release does not wait for it)"}
COLUMNS = ("block", "view", "corner", "item", "state", "value", "limit", "specification")
_STATE_ORDER = {"miss": 0, "out of reach": 1, "not built": 2}
FIGURE_STATES = ("miss", "out of reach")


def _value(e: Entry) -> str:
    if e.state in FIGURE_STATES:
        return "no figure" if e.value is None else f"{e.value:.6g}"
    return f"`{e.shown_by}`"


def markdown(entries: list[Entry], inv: Inventory, reach_notes: tuple[str, ...] = ()) -> str:
    """reach_notes: one line per row out of reach (its best figure and record), printed
    under the first release's table."""
    tol = f"{inv.ratchet.db:g} dB for dB rows, {inv.ratchet.relative * 100:g} % of the value for the others"
    out = [HEADER.format(tol=tol)]
    for sec, title in SECTION_TITLES.items():
        rows = sorted((e for e in entries if e.section == sec),
                      key=lambda e: (_STATE_ORDER[e.state], e.block, e.view, e.corner, e.item))
        out.append(f"## {title}\n")
        if not rows:
            out.append("Nothing: every item is built and every binding figure met.\n")
            continue
        out.append(count_line(rows) + "\n")
        out.append("| " + " | ".join(COLUMNS) + " |")
        out.append("|" + "---|" * len(COLUMNS))
        for e in rows:
            cells = (e.block, e.view, e.corner, e.item, e.state, _value(e), e.limit or "-", e.specification or "-")
            out.append("| " + " | ".join(cells) + " |")
        out.append("")
        if sec == "release" and reach_notes:
            out.append("Out of reach, by record (the best figure of the attempts, each at its worst cell of the box):\n")
            out += [f"- {n}" for n in reach_notes]
            out.append("")
    return "\n".join(out)


def count_line(rows: list[Entry]) -> str:
    n = {s: sum(e.state == s for e in rows) for s in _STATE_ORDER}
    return (f"{n['miss']} binding figure(s) not met, {n['out of reach']} out of reach (recorded), "
            f"{n['not built']} item(s) not built.")


@dataclass(frozen=True)
class Listed:
    """One row of a committed MISSES.md."""
    section: str
    key: tuple[str, str, str, str]
    state: str
    value: float | None     # "miss": the recorded figure


def read(path: Path) -> list[Listed]:
    """Rows of a MISSES.md, with their section; an unreadable row is an error naming its line."""
    titles = {v: k for k, v in SECTION_TITLES.items()}
    section, out = None, []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("## "):
            section = titles.get(line[3:].strip())
            if section is None:
                raise ValueError(f"{path}:{n}: unknown heading {line!r}; regenerate with `make misses`")
            continue
        if not line.startswith("|"):
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if cells[0] == "block" or all(len(c) >= 3 and set(c) <= {"-"} for c in cells):
            continue  # the header and the rule under it
        if len(cells) != len(COLUMNS) or section is None or cells[4] not in _STATE_ORDER:
            raise ValueError(f"{path}:{n}: not a misses row ({line.strip()}); regenerate with `make misses`")
        value = None
        if cells[4] in FIGURE_STATES and cells[5] != "no figure":
            try:
                value = float(cells[5])
            except ValueError:
                raise ValueError(f"{path}:{n}: value {cells[5]!r} is not a number; "
                                 f"regenerate with `make misses`") from None
        out.append(Listed(section, (cells[0], cells[1], cells[2], cells[3]), cells[4], value))
    return out


@dataclass(frozen=True)
class Comparison:
    failures: list[str]
    improved: list[str]


def compare(entries: list[Entry], listed: list[Listed], inv: Inventory, spec: Spec) -> Comparison:
    """Hold the committed list to the build: out of date either way, or a figure worse."""
    now = {e.key: e for e in entries}
    was = {x.key: x for x in listed}
    failures, improved = [], []
    for k in sorted(set(now) - set(was)):
        e = now[k]
        what = {"miss": "a binding figure not met", "out of reach": "a binding figure out of reach"}.get(
            e.state, "not built")
        failures.append(f"{' / '.join(k)}: {what}, not in MISSES.md; record it with `make misses`")
    for k in sorted(set(was) - set(now)):
        failures.append(f"MISSES.md lists {' / '.join(k)} ({was[k].state}), which is now built and met: "
                        f"remove it with `make misses`")
    for k in sorted(set(now) & set(was)):
        e, x = now[k], was[k]
        if e.state != x.state or e.section != x.section:
            failures.append(f"{' / '.join(k)}: listed as {x.state} ({x.section}), now {e.state} "
                            f"({e.section}); update it with `make misses`")
            continue
        if e.state not in FIGURE_STATES:
            continue
        row = spec.row(e.item)
        if x.value is None:
            if e.value is not None:
                improved.append(f"{' / '.join(k)}: now {e.value:.6g} (recorded: no figure)")
            continue
        if e.value is None or (isinstance(e.value, float) and math.isnan(e.value)):
            failures.append(f"{' / '.join(k)}: no figure now, {x.value:.6g} recorded; the bench lost it")
            continue
        tol = inv.ratchet.tolerance(row.unit, x.value)
        worse = inv.ratchet.worse_by(row.kind, x.value, e.value)
        if worse > tol:
            failures.append(f"{' / '.join(k)}: {e.value:.6g} {row.unit} is worse than the recorded "
                            f"{x.value:.6g} by {worse:.3g} (tolerance {tol:.3g}); a listed figure may "
                            f"not get worse")
        elif -worse > tol:
            improved.append(f"{' / '.join(k)}: {e.value:.6g} {row.unit}, better than the recorded "
                            f"{x.value:.6g}")
    failures += _worst_moved(entries, listed, inv, spec)
    return Comparison(failures, improved)


def _worst_moved(entries: list[Entry], listed: list[Listed], inv: Inventory, spec: Spec) -> list[str]:
    """A row's worst figure over its cells, now and as listed, per block and view: when a
    worst cell moves its key changes, and the ratchet still holds across the move."""
    def worst_by_row(items) -> dict[tuple[str, str, str], float]:
        out: dict[tuple[str, str, str], float] = {}
        for block, view, item, value in items:
            if value is None or (isinstance(value, float) and math.isnan(value)):
                continue
            k = (block, view, item)
            pick = min if spec.row(item).sense == "min" else max
            out[k] = value if k not in out else pick(out[k], value)
        return out
    now = worst_by_row((e.block, e.view, e.item, e.value) for e in entries if e.state in FIGURE_STATES)
    was = worst_by_row((x.key[0], x.key[1], x.key[3], x.value) for x in listed if x.state in FIGURE_STATES)
    bad = []
    for k in sorted(set(now) & set(was)):
        row = spec.row(k[2])
        tol = inv.ratchet.tolerance(row.unit, was[k])
        worse = inv.ratchet.worse_by(row.kind, was[k], now[k])
        if worse > tol:
            bad.append(f"{' / '.join(k)}: the worst over its cells is {now[k]:.6g} {row.unit}, worse than the "
                       f"recorded {was[k]:.6g} by {worse:.3g} (tolerance {tol:.3g}); a listed figure may not get "
                       f"worse, also when its worst cell moves")
    return bad
