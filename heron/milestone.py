"""The first milestone's report: the hand analysis of A, B and C against the specification's table.

`python -m heron hand` sizes the three topologies (heron.equations), estimates
each binding row at every corner and writes build/hand/: the report
hand_analysis.md and the sizing files sizing_a.toml and sizing_b.toml. `make
milestone` copies them to docs/ and spec/ for review and commit; a test holds
the committed report to what the code writes.

The report states every binding row as the specification writes it and, per
topology, the estimated distance to it at typical and at the worst corner. It
revises nothing: every limit is the specification's figure, for good, and
closing a distance is the design's work (the misses list shows it). A faster
wake-up than the limit may stand in it as a design target, never as a limit.
"""
from __future__ import annotations

import json
import math
from dataclasses import dataclass, replace
from pathlib import Path

from .check import holds, worst_item
from .devices import CapSize, DiodeSize, MosSize, ResSize, SpiralSize
from .equations import (A_GRID, REAR_NF_DB, ChoicesA, GridPoint, HandDesign, Unbuildable, choose_a, size_a,
                        size_b, size_c, stack_gm_id, system_nf_db)
from .gmid import GmIdTables
from .spec import Row, Spec, gate_op

# The slew-plus-settling wake-up model reads C's simulated wake-up short (the
# report prints both): the wake-up design target is this many times the worst
# estimate, rounded up to 10 ns. A target, never a limit.
WAKEUP_HAND_FACTOR = 2.0
SIM_VIEW = "schematic"


@dataclass(frozen=True)
class TopologyRow:
    block: str
    tt: float
    worst: float
    worst_corner: str
    margin_tt: float       # distance to the specification's figure, positive where it holds
    margin_worst: float
    holds: bool            # at the worst corner, within the power row


@dataclass(frozen=True)
class Distance:
    """One binding row: the specification's figure and each topology's distance to it."""
    row: str
    unit: str
    figure: float
    kind: str              # the row's gate kind (heron.spec.KINDS)
    strict: bool
    per_block: tuple[TopologyRow, ...]


def worst_corner(d: HandDesign, row: Row) -> tuple[float, float, str]:
    """(typical, worst, worst corner) of one topology's estimates of a row: the worst is
    the least over the corners for a minimum row, the greatest for a maximum row
    (heron.check.worst, by the row's sense); the first corner of the spec file on a tie."""
    v, c = worst_item(row.sense, ((e.figures.value(row.name), e.corner) for e in d.estimates))
    return d.at("tt").figures.value(row.name), v, c


def margin(row: Row, value: float) -> float:
    """How far a figure sits on the passing side of its row's limit (negative: short by)."""
    return value - row.limit if row.sense == "min" else row.limit - value


def distances(spec: Spec, designs: tuple[HandDesign, ...]) -> tuple[Distance, ...]:
    """Every binding row at the specification's figure, each topology's distance to it."""
    pdc = spec.row("pdc_mw")
    power_ok = {d.block: holds(pdc.kind, worst_corner(d, pdc)[1], pdc.limit, pdc.strict) for d in designs}
    out = []
    for row in spec.binding_rows:
        per = []
        for d in designs:
            tt, w, corner = worst_corner(d, row)
            per.append(TopologyRow(d.block, tt, w, corner, margin(row, tt), margin(row, w),
                                   holds(row.kind, w, row.limit, row.strict) and power_ok[d.block]))
        out.append(Distance(row.name, row.unit, row.limit, row.kind, row.strict, tuple(per)))
    return tuple(out)


def wakeup_target_ns(dist: tuple[Distance, ...]) -> tuple[float, float]:
    """(the worst wake-up estimate of any topology, the design target it supports)."""
    w = max(p.worst for d in dist if d.row == "wakeup_ns" for p in d.per_block)
    return w, math.ceil(WAKEUP_HAND_FACTOR * w / 10) * 10


# ---- sizing files ---------------------------------------------------------------------

def _q(x: float, unit: str) -> str:
    return f'"{x:.6g} {unit}"'


def sizing_toml(d: HandDesign, spec_path: str) -> str:
    lines = [f"# Sizing of block {d.block[-1].upper()} ({d.block}): {d.title}.",
             f"# Written by the first milestone's hand analysis (python -m heron hand; heron/equations.py)",
             f"# from {spec_path} and the gm/ID tables; the report is docs/hand_analysis.md. The design",
             f"# issue of this block starts from it. Values are strings with units (heron/sizing.py).", "",
             f'block = "{d.block}"', ""]
    for name, z, why in d.sizes:
        lines.append(f"[{name}]   # {why}")
        if isinstance(z, MosSize):
            lines += [f'model = "{z.model}"', f"w = {_q(z.w_um, 'um')}", f"l = {_q(z.l_um, 'um')}",
                      f"ng = {z.ng}"]
        elif isinstance(z, ResSize):
            lines += [f'model = "{z.model}"', f"w = {_q(z.w_um, 'um')}", f"l = {_q(z.l_um, 'um')}"]
        elif isinstance(z, (CapSize, DiodeSize)):
            lines += [f'model = "{z.model}"', f"w = {_q(z.w_um, 'um')}", f"l = {_q(z.l_um, 'um')}"]
        elif isinstance(z, SpiralSize):
            lines += [f'model = "{z.model}"', f"turns = {z.turns}", f"w = {_q(z.w_um, 'um')}",
                      f"s = {_q(z.s_um, 'um')}", f"d_out = {_q(z.d_out_um, 'um')}"]
        lines.append("")
    return "\n".join(lines)


# ---- report ---------------------------------------------------------------------------

ROW_FMT = {"s21_db": ".1f", "nf_db": ".2f", "s11_db": ".1f", "pdc_mw": ".2f", "wakeup_ns": ".0f",
           "k_min": ".2f", "delta_max": ".2f", "s22_db": ".1f", "s12_db": ".1f"}


def _f(row: str, v: float | None) -> str:
    return "n/a" if v is None else format(v, ROW_FMT.get(row, ".3g"))


def _gate(d: Distance) -> str:
    return f"{gate_op(d.kind, d.strict)} {d.figure:g} {d.unit}".rstrip()


def report(spec: Spec, designs: tuple[HandDesign, ...], dist: tuple[Distance, ...],
           c_sim: dict | None, levers: list[str]) -> str:
    L = []
    say = L.append
    say("# First milestone: hand analysis of A, B and C")
    say("")
    say(f"Written by `python -m heron hand` (heron/milestone.py, heron/equations.py) from {_spec_name(spec)}, the")
    say("gm/ID tables of `python -m heron gmid` and the spiral formulas of heron/spiral.py. Do not edit: run")
    say("`make milestone`. The table is the specification's (spec/spec.toml holds it, heron/spec.py refuses "
        "any other figure).")
    say("")
    say("## The specification's table, and each topology's distance to it")
    say("")
    say("Every binding row stands at the specification's figure, for good. Estimates are band worst (S21 "
        "minimum, NF and S11 maximum), typical / worst corner (which); in brackets the distance to the "
        "figure, positive where the estimate holds it (dB, mW, ns; K and abs(Delta) as numbers). Closing a "
        "negative distance is the design's work; the misses list shows what stands.")
    say("")
    say("| row | specification | A tt / worst | B tt / worst | C tt / worst | held at the worst corner by |")
    say("|---|---|---|---|---|---|")
    for d in dist:
        cells = [f"{_f(d.row, p.tt)} ({p.margin_tt:+.3g}) / {_f(d.row, p.worst)} ({p.margin_worst:+.3g}) "
                 f"{p.worst_corner}" for p in d.per_block]
        held = ", ".join(p.block for p in d.per_block if p.holds) or "none"
        say(f"| {d.row} | {_gate(d)} | {' | '.join(cells)} | {held} |")
    say("")
    say("Held: the worst-corner estimate holds the figure and the same design holds the power row there.")
    say("")
    w, target = wakeup_target_ns(dist)
    say(f"Wake-up design target (not a limit): {target:g} ns. The worst estimate of any topology is {w:.0f} ns; "
        f"{WAKEUP_HAND_FACTOR:g}x that (the hand model's error on C), rounded up to 10 ns, is a faster wake the "
        f"designs aim for, since each wake spends energy before the gain is there. The limit stays the "
        f"specification's {spec.row('wakeup_ns').limit:g} ns.")
    say("")
    say("## Stretch rows (estimated, gating nothing)")
    say("")
    say("| row | A tt / worst | B tt / worst | C tt / worst |")
    say("|---|---|---|---|")
    for row in ("s22_db", "s12_db"):
        r = spec.row(row)
        cells = [f"{_f(row, t)} / {_f(row, w)} ({c})" for t, w, c in (worst_corner(x, r) for x in designs)]
        say(f"| {row} | {' | '.join(cells)} |")
    say("")
    say(f"## The cascade: receiver NF behind each LNA (Friis, rear stage {REAR_NF_DB:g} dB as in Zhao et al. 2020, section 2.2)")
    say("")
    say("| block | corner | S21 (dB) | NF (dB) | receiver NF (dB) |")
    say("|---|---|---|---|---|")
    for x in designs:
        for e in x.estimates:
            say(f"| {x.block} | {e.corner} | {e.figures.s21_db:.1f} | {e.figures.nf_db:.2f} | "
                f"{system_nf_db(e.figures.nf_db, e.figures.s21_db):.2f} |")
    say("")
    say("With a 9 dB rear stage, 3 dB less LNA gain costs the receiver more than 3 dB more NF would not: "
        "a 15 dB LNA with 4 dB NF gives the receiver about 4.4 dB; a 12 dB LNA with the same NF about 4.8 dB.")
    say("")
    say("## Levers tried for gain per milliwatt")
    say("")
    for s in levers:
        say(s if s.startswith("|") or not s else f"- {s}")
    say("")
    for x in designs:
        say(f"## {x.title}")
        say("")
        for e in x.equations:
            say(f"- {e}")
        say("")
        say("| device | size | why |")
        say("|---|---|---|")
        for name, z, why in x.sizes:
            say(f"| {name} | {_size_text(z)} | {why} |")
        say("")
        if x.spiral_q:
            say("| coil | L (nH, mean of the three forms) | Q stated at 4 GHz | reason |")
            say("|---|---|---|---|")
            for name, lh, q, why in x.spiral_q:
                say(f"| {name} | {lh * 1e9:.2f} | {q:.1f} | {why} |")
            say("")
        say("| corner | device | W (um) | ID (mA) | gm/ID (1/V) | VGS (V) | VDS (V) | fT (GHz) | gamma |")
        say("|---|---|---|---|---|---|---|---|---|")
        for e in x.estimates:
            for b in e.devices:
                say(f"| {e.corner} | {b.name} | {b.w_um:g} | {b.id_a * 1e3:.3f} | {b.gm_id_per_v:.1f} | "
                    f"{b.vgs_v:.3f} | {b.vds_v:.3f} | {b.ft_hz / 1e9:.1f} | {b.gamma:.2f} |")
        say("")
        say("| corner | S21 | NF | S11 | Pdc (mW) | wake-up (ns) | K min | abs(Delta) max | S22 | S12 |")
        say("|---|---|---|---|---|---|---|---|---|---|")
        for e in x.estimates:
            f = e.figures
            say(f"| {e.corner} | {f.s21_db:.1f} | {f.nf_db:.2f} | {f.s11_db:.1f} | {f.pdc_mw:.2f} | "
                f"{f.wakeup_ns:.0f} | {f.k_min:.2f} | {f.delta_max:.2f} | {f.s22_db:.1f} | {f.s12_db:.1f} |")
        say("")
    say("## Hand against simulation: C at typical (schematic view)")
    say("")
    if c_sim is None:
        say("C's simulated figures were not available (build/c/figures.json): run `make c` first.")
    else:
        cx = [x for x in designs if x.block == "lna_c"][0].at("tt").figures
        say("| row | hand | simulated | difference |")
        say("|---|---|---|---|")
        for row in ("s21_db", "nf_db", "s11_db", "pdc_mw", "wakeup_ns", "k_min", "delta_max"):
            h, s = cx.value(row), c_sim.get(row)
            diff = "n/a" if s is None else (f"{h / s:.2f}x" if row in ("pdc_mw", "wakeup_ns")
                                            else f"{h - s:+.2f}")
            say(f"| {row} | {_f(row, h)} | {_f(row, s)} | {diff} |")
        say("")
        say("What the hand model leaves out, and where it shows: the MIM plates' and wiring capacitance, "
            "induced gate noise and the bias network's noise (NF reads low), the PSP model's "
            "non-quasi-static and gate-resistance effects at the upper band edge, and the large-signal "
            "path of the wake-up (the model charges each node with a fixed current and adds 3 time "
            "constants; the transient charges the DC blocks through devices that turn on gradually).")
    say("")
    return "\n".join(L) + "\n"


def _spec_name(spec: Spec) -> str:
    """The spec file as the repository names it, wherever it was read from."""
    return f"spec/{Path(spec.path).name}"


def _size_text(z) -> str:
    if isinstance(z, MosSize):
        return f"{z.model} W {z.w_um:g} um, L {z.l_um:g} um, {z.ng} fingers"
    if isinstance(z, ResSize):
        return f"rppd {z.w_um:g} x {z.l_um:g} um"
    if isinstance(z, CapSize):
        return f"cmim {z.w_um:g} x {z.l_um:g} um"
    if isinstance(z, DiodeSize):
        return f"{z.model} {z.w_um:g} x {z.l_um:g} um"
    return f"{z.turns} turns, w {z.w_um:g} um, s {z.s_um:g} um, d_out {z.d_out_um:g} um (octagon)"


def levers_text(spec: Spec, tables: GmIdTables, a: HandDesign, chosen: ChoicesA) -> list[str]:
    """The specification's levers for gain per milliwatt, each with what it buys here (numbers from the model)."""
    tt, ss = a.at("tt"), a.at("ss_hot").figures
    dv = {b.name: b for b in tt.devices}
    out = [f"Current reuse inside the first stage: mp1 adds {dv['mp'].gm_s * 1e3:.1f} mS to mn1's "
           f"{dv['mn'].gm_s * 1e3:.1f} mS on the same {dv['mn'].id_a * 1e3:.2f} mA (A's first stage, as C's)."]
    try:
        st = size_a(spec, tables, replace(chosen, stacked=True))
        f_tt, f_ss = st.at("tt").figures, st.at("ss_hot").figures
        out.append(f"Current reuse across the stages (Liu and Li 2025, section 3: the cascode's current reused by the first "
                   f"stage), the same choices with the first stage stacked on the cascode: S21 {f_tt.s21_db:.1f} / "
                   f"{f_ss.s21_db:.1f} dB, NF {f_tt.nf_db:.2f} / {f_ss.nf_db:.2f} dB, S11 {f_tt.s11_db:.1f} / "
                   f"{f_ss.s11_db:.1f} dB (tt / ss_hot); {'; '.join(st.at('ss_hot').notes)} at ss_hot. "
                   f"{'Rejected: ' if f_ss.s11_db > spec.row('s11_db').limit else 'Kept as the alternative: '}"
                   f"the whole current through the input pair multiplies its gate capacitance (with Miller) "
                   f"beyond what L1 can absorb over 2.5-4.9 GHz.")
    except Unbuildable as e:
        out.append(f"Current reuse across the stages (Liu and Li 2025, section 3: the cascode's current reused by the first "
                   f"stage): stacking the first stage on the cascode gives both stages the whole current, but "
                   f"four devices must then fit the lowest supply, which forces gm/ID "
                   f"{stack_gm_id(tables, min(c.vdd_v for c in spec.corners)):g} /V for all of them; the input "
                   f"pair at the whole {e.i1_a * 1e3:.2f} mA has gm1 = {e.gm1_s * 1e3:.0f} mS and, with Miller, "
                   f"C_in1 = {e.c_in1_f * 1e12:.2f} pF: L1 = z0^2 C_in1 = {e.l1_h * 1e9:.1f} nH, beyond a spiral "
                   f"under 400 um and beyond a match over 2.5-4.9 GHz. Rejected; with a smaller input pair it is "
                   f"the lever the A design can still try.")
    pw = [e.figures.pdc_mw for e in a.estimates]
    out.append(f"A bias that holds gm over the corners: every current of A comes from one enable-gated mirror "
               f"with an rppd reference (as C), not from a self-biased trip point (C's first sizing moved its "
               f"power 4x over corners): A's power stays within {min(pw):.2f}-{max(pw):.2f} mW.")
    lo = size_a(spec, tables, chosen, q=6.0).at("ss_hot").figures
    out.append(f"The spirals' Q: A's estimates use the stated Q at 4 GHz (table below); at Q = 6 (the "
               f"pessimistic value, a simulated 3.9 nH coil) A's ss_hot S21 falls from {ss.s21_db:.1f} to "
               f"{lo.s21_db:.1f} dB and its NF rises from {ss.nf_db:.2f} to {lo.nf_db:.2f} dB.")
    return out


def grid_table(grid: tuple[GridPoint, ...], chosen: ChoicesA) -> list[str]:
    keys = list(A_GRID)
    out = ["| " + " | ".join(keys) + " | S21 worst | NF worst | S11 worst | K min | Pdc max | receiver NF worst "
           "| holds S11, K, Delta, power |", "|" + "---|" * (len(keys) + 7)]
    for p in grid:
        mark = " (chosen)" if p.choices == chosen else ""
        out.append("| " + " | ".join(f"{getattr(p.choices, k):g}" for k in keys)
                   + f" | {p.worst_s21_db:.1f} | {p.worst_nf_db:.2f} | {p.worst_s11_db:.1f} | {p.min_k:.2f} | "
                     f"{p.max_pdc_mw:.2f} | {p.worst_rx_nf_db:.2f}{mark} | {'yes' if p.holds_rest else 'no'} |")
    return out


def c_sim_figures(path: Path, spec: Spec) -> dict | None:
    """C's simulated figures at the typical cell (build/c/figures.json), None before they are run."""
    if not path.is_file():
        return None
    return json.loads(path.read_text())["views"][SIM_VIEW][spec.box.centre.name]


@dataclass(frozen=True)
class HandRun:
    designs: tuple[HandDesign, ...]
    distances: tuple[Distance, ...]
    report: str
    sizing_files: tuple[tuple[str, str], ...]     # (file name, text)


def run(spec: Spec, tables: GmIdTables, c_sizing: dict, c_sim: dict | None) -> HandRun:
    a, chosen, grid = choose_a(spec, tables)
    b = size_b(spec, tables)
    c = size_c(spec, tables, c_sizing)
    designs = (a, b, c)
    dist = distances(spec, designs)
    text = report(spec, designs, dist, c_sim, levers_text(spec, tables, a, chosen) + [
        "A's choices were swept over the grid below; the design kept is the one whose worst-corner receiver "
        "NF is lowest among those that hold S11, K, |Delta| and the power row at every corner:", ""]
        + grid_table(grid, chosen))
    files = tuple((f"sizing_{x.block[-1]}.toml", sizing_toml(x, _spec_name(spec))) for x in (a, b))
    return HandRun(designs, dist, text, files)


def write_hand(root: Path) -> HandRun:
    """The flow step: read the spec, the tables, C's sizing and C's figures; write build/hand/."""
    from . import flow
    from .gmid import load_tables
    spec = flow.spec()
    tables = load_tables(root / "build" / "gmid" / "tables.json")
    c_sizing = dict(flow.block("c").sizing.sizes)
    c_sim = c_sim_figures(flow.paths("c").figures, spec)
    r = run(spec, tables, c_sizing, c_sim)
    out = root / "build" / "hand"
    out.mkdir(parents=True, exist_ok=True)
    (out / "hand_analysis.md").write_text(r.report)
    for name, text in r.sizing_files:
        (out / name).write_text(text)
    return r


def distance_lines(r: HandRun) -> list[str]:
    """Each binding row at the specification's figure, and each topology's worst-corner distance to it."""
    out = [f"{'row':<10} {'spec':>9} {'A worst':>16} {'B worst':>16} {'C worst':>16}   (distance: + holds)"]
    for d in r.distances:
        w = {p.block: f"{p.worst:.3g} ({p.margin_worst:+.3g})" for p in d.per_block}
        out.append(f"{d.row:<10} {_gate(d):>9} {w['lna_a']:>16} {w['lna_b']:>16} {w['lna_c']:>16}")
    return out
