"""Sign-off wrappers: the kit's KLayout DRC and LVS scripts and klayout-pex.

Verdicts are read from the result files (lyrdb / lvsdb / log), never from
exit codes: run_drc.py exits 1 on violations, run_lvs.py exits 0 on a
mismatch. Each run writes only into its own folder so runs can go in
parallel. PDK=ihp-sg13g2 is forced in the child environment because the
shell may name another kit.
"""

from __future__ import annotations

import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as krdb

from heron.kit import kit_env
from heron.layout.tech import KIT_NAME, klayout_tech_dir


class SignoffError(RuntimeError):
    """A tool is missing or a run produced no usable result."""


#: the kit's rule decks every DRC run must include: the main table, the
#: maximal (extra) rules and the antenna rules; density waits for a finished tile
DRC_DECKS = ("main", "sg13g2_maximal", "antenna")

#: the kit's full deck, rule by rule (how it was measured: the file's head)
FULL_DECK_FILE = Path(__file__).with_name("kit_drc_rules.txt")


def full_deck_rules(path: Path = FULL_DECK_FILE) -> tuple[str, ...]:
    """Every rule category of the kit's full DRC deck without density, antenna rules
    included: what a sign-off run must have checked."""
    try:
        text = path.read_text()
    except OSError as e:
        raise SignoffError(f"{path}: cannot read the kit's full-deck rule list ({e}); restore it "
                           "from git (tests/test_kit_drc_deck.py measures it again)") from e
    rules = [ln.strip() for ln in text.splitlines() if ln.strip() and not ln.startswith("#")]
    if len(set(rules)) != len(rules) or not any(r.startswith("Ant.") for r in rules):
        raise SignoffError(f"{path}: {len(rules)} rules, {len(rules) - len(set(rules))} repeated, "
                           f"{sum(r.startswith('Ant.') for r in rules)} antenna rules: not a full "
                           "deck; restore it from git")
    return tuple(rules)


@dataclass(frozen=True)
class DrcResult:
    violations: int  # DRC items (markers), all categories
    by_rule: dict[str, int]  # category -> item count, empty categories left out
    lyrdb: Path
    run_seconds: float
    decks: tuple[str, ...] = ()  # the rule decks that ran
    rules: int = 0  # rule categories in the report, empty ones included
    antenna_rules: tuple[str, ...] = ()  # the Ant.* categories checked


@dataclass(frozen=True)
class LvsResult:
    match: bool        # the kit's compare matched, and the subcircuit line is the block's interface
    reasons: list[str] = field(default_factory=list)  # empty when match
    lvsdb: Path | None = None
    log: Path | None = None
    run_seconds: float = 0.0
    kit_match: bool = False   # the kit's compare alone (with the pins paired by name)


def _need_klayout_binary(script: Path) -> None:
    # The kit scripts shell out to `klayout -b -r deck`; the pip module alone is not enough.
    if shutil.which("klayout") is None:
        raise SignoffError(
            f"{script} runs the `klayout` executable, which is not on PATH; "
            "install KLayout >= 0.30 (e.g. `apt-get install klayout`) or put it on PATH")


def _kit_script(*parts: str) -> Path:
    script = klayout_tech_dir().joinpath("tech", *parts)
    if not script.is_file():
        raise SignoffError(f"{script} missing: the kit at $PDK_ROOT/{KIT_NAME} is "
                           "incomplete; reinstall the kit")
    return script


def _run(cmd: list[str], run_dir: Path, log_name: str) -> tuple[int, str, float]:
    run_dir.mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    proc = subprocess.run(cmd, cwd=run_dir, env=kit_env(), stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    dt = time.monotonic() - t0
    (run_dir / log_name).write_text(proc.stdout)
    return proc.returncode, proc.stdout, dt


def _tail(text: str, n: int = 15) -> str:
    return "\n".join(text.splitlines()[-n:])


# ---------------------------------------------------------------- DRC


def read_drc_report(lyrdb: Path) -> tuple[list[str], dict[str, int]]:
    """(every rule category, those without items too: what was checked;
    items per category, categories without items left out)."""
    rdb = krdb.ReportDatabase("drc")
    rdb.load(str(lyrdb))
    cats = [c.name().strip("'") for c in rdb.each_category()]
    counts: dict[str, int] = {}
    for item in rdb.each_item():
        name = rdb.category_by_id(item.category_id()).name().strip("'")
        counts[name] = counts.get(name, 0) + 1
    return cats, dict(sorted(counts.items()))


def run_drc(gds: Path, run_dir: Path, topcell: str, threads: int = 1) -> DrcResult:
    """The kit's full deck without density: main + maximal (extra rules on) +
    antenna (`--antenna`, off by default in run_drc.py), in one run.
    threads: the decks default to every core (--density_thr also sets the
    deck's `threads`); 1 keeps parallel runs within a core budget."""
    script = _kit_script("drc", "run_drc.py")
    _need_klayout_binary(script)
    gds = Path(gds).resolve()
    run_dir = Path(run_dir).resolve()
    for old in list(run_dir.glob("*.lyrdb")) + list(run_dir.glob("*.log")):
        old.unlink()  # a stale report or deck log would be read as this run's
    cmd = [sys.executable, str(script), f"--path={gds}", f"--run_dir={run_dir}",
           f"--topcell={topcell}", "--no_density", "--antenna", f"--density_thr={threads}"]
    rc, out, dt = _run(cmd, run_dir, "heron_drc.log")
    reports = sorted(run_dir.glob("*.lyrdb"))
    if rc not in (0, 1) or not reports:
        raise SignoffError(f"{script} exit {rc}, no report in {run_dir}; "
                           f"see {run_dir / 'heron_drc.log'}:\n{_tail(out)}")
    # run_drc.py merges the decks' reports into one <gds>_<top>_full.lyrdb and
    # deletes the parts; each deck leaves its log <gds>_<top>_<deck>.log. A deck
    # that did not run would read as zero errors, so its log must be there.
    decks = tuple(d for d in DRC_DECKS if any(run_dir.glob(f"*_{d}.log")))
    missing = [d for d in DRC_DECKS if d not in decks]
    if missing:
        raise SignoffError(f"{script} ran without deck(s) {', '.join(missing)} (no *_<deck>.log in "
                           f"{run_dir}); see {run_dir / 'heron_drc.log'}:\n{_tail(out)}")
    full = [p for p in reports if p.stem.endswith("_full")]
    if len(reports) != 1 or not full:
        raise SignoffError(f"{script} left {', '.join(p.name for p in reports)} in {run_dir}, "
                           "expected one merged *_full.lyrdb; has the kit's runner changed?")
    lyrdb = full[0]
    cats, by_rule = read_drc_report(lyrdb)
    ant = tuple(c for c in cats if c.startswith("Ant."))
    if not ant:
        raise SignoffError(f"{lyrdb} holds no Ant.* rule: the antenna deck's results are missing; "
                           f"see {run_dir / 'heron_drc.log'}")
    total = sum(by_rule.values())
    if rc == 1 and total == 0:
        raise SignoffError(f"{script} exit 1 but {lyrdb} holds no items; "
                           f"see {run_dir / 'heron_drc.log'}:\n{_tail(out)}")
    return DrcResult(violations=total, by_rule=by_rule, lyrdb=lyrdb, run_seconds=dt, decks=decks,
                     rules=len(cats), antenna_rules=ant)


def drc_record(r: DrcResult) -> dict:
    """drc.json as the build writes it; heron/deliverables.py signoff_failure judges it."""
    return {"violations": r.violations, "by_rule": r.by_rule, "decks": list(r.decks),
            "rules_checked": r.rules, "antenna_rules": list(r.antenna_rules)}


# ---------------------------------------------------------------- LVS


def _xref_reasons(lvsdb: Path) -> list[str]:
    """Everything the cross-reference does not call a plain Match."""
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    if xref is None:
        return [f"{lvsdb}: no cross-reference (compare did not run)"]
    ok = (kdb.NetlistCrossReference.Match,)
    reasons: list[str] = []

    def nm(o: object) -> str:
        if o is None:
            return "-"
        n = o.expanded_name() if hasattr(o, "expanded_name") else o.name
        return n() if callable(n) else n  # Pin.name is a method, Circuit.name a property

    def dev(d: kdb.Device | None) -> str:
        if d is None:
            return "-"
        cls = d.device_class()
        params = ", ".join(f"{p.name}={d.parameter(p.name):.9g}" for p in cls.parameter_definitions()
                           if p.is_primary)
        return f"{d.expanded_name()} {cls.name}({params})"

    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        tag = f"circuit {nm(a)}/{nm(b)}"
        if cp.status() not in ok:
            reasons.append(f"{tag}: {cp.status()}")
        if a is None or b is None:
            continue
        for p in xref.each_pin_pair(cp):
            # A schematic pin with no labelled layout net is listed as Match
            # with one side empty: that is the missing-port case.
            if p.first() is None or p.second() is None:
                side = "layout" if p.first() is None else "schematic"
                reasons.append(f"{tag}: pin {nm(p.first() or p.second())} missing in {side}")
            elif p.status() not in ok:
                reasons.append(f"{tag}: pin {nm(p.first())} <> {nm(p.second())} {p.status()}")
            elif nm(p.first()).lower() != nm(p.second()).lower():
                # The compare pairs pins by topology, so swapped labels still
                # read Match: the names must pair up too.
                reasons.append(f"{tag}: pin name: layout pin {nm(p.first())} sits on the net of "
                               f"schematic pin {nm(p.second())} (labels swapped or misplaced?)")
        for n in xref.each_net_pair(cp):
            if n.status() not in ok:
                reasons.append(f"{tag}: net {nm(n.first())} <> {nm(n.second())} {n.status()}")
        lone: dict[str, tuple[list[str], list[str]]] = {}
        for d in xref.each_device_pair(cp):
            if d.status() in ok:
                continue
            reasons.append(f"{tag}: device layout {dev(d.first())} <> schematic "
                           f"{dev(d.second())}: {d.status()}")
            for side, obj in enumerate((d.first(), d.second())):
                if obj is not None and (d.first() is None or d.second() is None):
                    lone.setdefault(obj.device_class().name.lower(), ([], []))[side].append(dev(obj))
        # A parameter mismatch shows as one unpaired device on each side.
        for cls, (lay, sch) in lone.items():
            if lay and sch:
                reasons.append(f"{tag}: {cls} parameters differ? layout {lay} vs schematic {sch}")
    return reasons


def subckt_ports(text: str, name: str, where: str) -> tuple[str, ...]:
    """The ports of `.subckt <name>` in a SPICE or CDL netlist, in their order
    (continuation lines joined; parameters, `x=...` or after `params:`, left out)."""
    from heron.pex_reduce import logical_lines
    words = [ln.split() for ln in logical_lines(text)]
    found = [w[2:] for w in words if len(w) >= 2 and w[0].lower() == ".subckt" and w[1].lower() == name.lower()]
    if len(found) != 1:
        raise SignoffError(f"{where}: {len(found)} subcircuit lines `.subckt {name} ...` (want exactly one); "
                           f"write the block's netlist again (python -m heron netlist)")
    ports: list[str] = []
    for word in found[0]:
        if "=" in word or word.lower() in ("params:", "param:"):
            break
        ports.append(word)
    return tuple(ports)


def interface_reasons(name: str, got: tuple[str, ...], want: tuple[str, ...], where: str) -> list[str]:
    """Where a subcircuit line's ports differ from the block's interface, in names or order.

    Every bench and every parent instantiates the block by position, so a line with
    the right names in another order is another block; the kit's LVS pairs pins by
    name and cannot see it. Names compare without regard to case, as SPICE reads them."""
    g, w = [p.lower() for p in got], [p.lower() for p in want]
    if g == w:
        return []
    head = (f"{where}: subcircuit line `.subckt {name} {' '.join(got)}`, the block's interface is "
            f"`{' '.join(want)}`")
    out: list[str] = []
    twice = sorted({p for p in g if g.count(p) > 1})
    if twice:
        out.append(f"{head}: port(s) {', '.join(twice)} listed more than once")
    missing = [p for p in want if p.lower() not in g]
    if missing:
        out.append(f"{head}: port(s) {', '.join(missing)} missing")
    extra = [p for p in got if p.lower() not in w]
    if extra:
        out.append(f"{head}: port(s) {', '.join(extra)} not in the block's interface")
    if not out:   # the same names once each, in another order
        moved = [i for i in range(len(w)) if g[i] != w[i]]
        if len(moved) == 2 and g[moved[0]] == w[moved[1]]:
            i, j = moved
            out.append(f"{head}: ports {want[i]} and {want[j]} swapped (positions {i + 1} and {j + 1})")
        else:
            out.append(f"{head}: ports out of order: " + ", ".join(
                f"{want[i]} at position {g.index(w[i]) + 1} (the interface's {i + 1})" for i in moved))
    return out


def run_lvs(gds: Path, cdl: Path, run_dir: Path, topcell: str,
            ports: tuple[str, ...] | None = None) -> LvsResult:
    """Kit LVS in its default strict-port mode (no --ignore_top_ports_mismatch), deep,
    and the schematic's subcircuit line held to the block's interface: `ports` in
    order, or when None the PORTS of the block file (heron/blocks) whose NAME is topcell."""
    script = _kit_script("lvs", "run_lvs.py")
    _need_klayout_binary(script)
    gds, cdl, run_dir = Path(gds).resolve(), Path(cdl).resolve(), Path(run_dir).resolve()
    if not cdl.is_file():
        raise SignoffError(f"schematic netlist {cdl} missing: write the CDL first")
    if ports is None:
        from heron.blocks import declared_ports
        ports = declared_ports(topcell)
    interface = interface_reasons(topcell, subckt_ports(cdl.read_text(errors="replace"), topcell, str(cdl)),
                                  tuple(ports), str(cdl))
    # every log: the deck appends to <top>.log and the kit script reads all of them
    for old in list(run_dir.glob("*.lvsdb")) + list(run_dir.glob("*.log")):
        old.unlink()
    # deep (hierarchical) mode: in the default flat mode the labels of the kit's
    # inductor ports (LA, LB) name the nets they sit on, so a block net on a
    # coil's lead reads "LA,rfin" and the strict port check fails; in deep mode
    # they stay inside the coil's cell
    cmd = [sys.executable, str(script), f"--layout={gds}", f"--netlist={cdl}",
           f"--run_dir={run_dir}", f"--topcell={topcell}", "--run_mode=deep"]
    rc, out, dt = _run(cmd, run_dir, "heron_lvs.log")
    logs = sorted(run_dir.glob("*.log"))
    text = out + "".join(p.read_text(errors="replace") for p in logs if p.name != "heron_lvs.log")
    said_match = bool(re.search(r"Netlists match", text))
    said_mismatch = bool(re.search(r"Netlists don't match", text))
    dbs = sorted(run_dir.glob("*.lvsdb"))
    if not dbs or said_match == said_mismatch:
        raise SignoffError(f"{script} exit {rc}: no verdict (lvsdb found: {bool(dbs)}); "
                           f"see {run_dir / 'heron_lvs.log'}:\n{_tail(out)}")
    kit = _xref_reasons(dbs[0])
    if said_mismatch and not kit:
        kit = [f"log says Netlists don't match, lvsdb names no cause; see {logs}"]
    kit_match = said_match and not kit
    reasons = interface + kit
    return LvsResult(match=kit_match and not reasons, reasons=reasons, lvsdb=dbs[0],
                     log=run_dir / "heron_lvs.log", run_seconds=dt, kit_match=kit_match)


# ---------------------------------------------------------------- PEX


def _kpex_cmd() -> list[str]:
    exe = Path(sys.executable).parent / "kpex"
    if exe.is_file():
        return [str(exe)]
    try:
        import klayout_pex  # noqa: F401
    except ImportError as e:
        raise SignoffError(
            f"klayout-pex missing for {sys.executable}: pip install klayout-pex==0.6.12 "
            "(needs Python >= 3.12; see requirements.txt)") from e
    return [sys.executable, "-m", "klayout_pex"]


def run_pex(gds: Path, topcell: str, out_dir: Path, threads: int = 1,
            blackbox_mim: bool = True, reduce: str = "none") -> Path:
    """kpex 2.5D RC extraction; returns the extracted SPICE netlist.

    blackbox_mim: without --blackbox kpex writes no cap_cmim instance and
    models the MIM as fixed extracted C (no corners, no mismatch); with it the
    netlist keeps `X.. top bottom cap_cmim w= l=` for the kit's model and adds
    only the wiring parasitics around it. threads: kpex defaults to 32.
    reduce: "none" (the raw network) or kpex's own "ticer" (eliminates the
    nodes whose time constant is below 0.1 ps: exact at DC, about
    2*pi*f*0.1ps per node at f). On lna_c TICER left S-parameters and NF
    unchanged to 0.001 dB and halved the transient time."""
    if shutil.which("klayout") is None:
        raise SignoffError("kpex runs its LVS through the `klayout` executable, not on "
                           "PATH; install KLayout >= 0.30 or set KPEX_KLAYOUT_EXE")
    gds, out_dir = Path(gds).resolve(), Path(out_dir).resolve()
    cmd = _kpex_cmd() + ["extract", "--pdk", KIT_NAME, "--gds", str(gds), "--cell", topcell,
                         "--2.5D", "--mode", "RC", "--out-dir", str(out_dir),
                         "--threads", str(threads)]
    if blackbox_mim:
        cmd += ["--blackbox", "True"]
    if reduce != "none":
        cmd += ["--reduce", reduce]
    before = {p: p.stat().st_mtime for p in out_dir.rglob("*.spice")} if out_dir.exists() else {}
    rc, out, _ = _run(cmd, out_dir, "heron_pex.log")
    fresh = [p for p in out_dir.rglob("*.spice")
             if p not in before or p.stat().st_mtime > before[p]]
    suffix = "_k25d_pex_netlist.spice" if reduce == "none" else "_k25d_pex_netlist_reduced.spice"
    nets = [p for p in fresh if p.name.endswith(suffix)]
    if rc != 0 or not nets:
        raise SignoffError(f"kpex exit {rc}, no extracted netlist under {out_dir}; "
                           f"see {out_dir / 'heron_pex.log'}:\n{_tail(out)}")
    return max(nets, key=lambda p: p.stat().st_mtime)
