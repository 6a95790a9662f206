"""Command line of the flow: python -m heron STEP BLOCK (the Makefile calls these).

`python -m heron gmid [--short]` takes no block: it writes the device gm/ID
tables to build/gmid/tables.json. `python -m heron hand` takes none either: the
first milestone's hand analysis, written to build/hand/. `python -m heron misses`
writes MISSES.md from the whole build (every block and deliverable);
`--check` holds the committed MISSES.md to the build instead. `python -m heron
spirals KEY` signs off the spirals of design KEY on their own (build/KEY/spirals.json).
`python -m heron mc KEY` runs the fixed-seed Monte Carlo (build/KEY/mc.json: the spec's
sample count of its CI kinds); `--samples N --kinds all --out FILE` runs more (make mc).
`python -m heron attempts KEY` re-simulates the design attempts of the block's
out-of-reach record (spec/attempts/KEY/record.toml) and holds the record to them.
`python -m heron box KEY` searches the corner box (build/KEY/box.json: the cells
of spec [box] search); `--all` searches all of it and sweeps the enable step over
every cell (build/KEY/box_full.json, make box), and `python -m heron boxreport`
writes docs/corner_box.md from every block's box_full.json.
"""
from __future__ import annotations

import argparse
import sys

from . import flow
from .figures import refused_lines
from .kit import NoKit
from .units import InputError


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="heron", description=__doc__)
    ap.add_argument("step", choices=["netlist", "gds", "drc", "lvs", "pex", "sim", "check", "misses",
                                     "faults", "gmid", "hand", "spirals", "mc", "attempts", "box",
                                     "boxreport"])
    ap.add_argument("block", nargs="*", help="block key(s): " + ", ".join(flow.BLOCKS)
                    + " (every step but gmid needs one)")
    ap.add_argument("--short", action="store_true", help="gmid: 40 mV VGS step instead of 20 mV (CI)")
    ap.add_argument("--jobs", type=int, default=None,
                    help="gmid: parallel ngspice runs (default: HERON_JOBS, else the cores)")
    ap.add_argument("--check", action="store_true",
                    help="misses: hold the committed MISSES.md to the build instead of writing it")
    ap.add_argument("--samples", type=int, default=None,
                    help="mc: samples of each kind (default: the spec's [montecarlo] samples)")
    ap.add_argument("--kinds", default=None,
                    help="mc: comma-separated kinds, or all (default: the spec's ci_kinds)")
    ap.add_argument("--out", default=None, help="mc: the record to write (default: build/KEY/mc.json)")
    ap.add_argument("--all", action="store_true", dest="everything",
                    help="box: every cell of the box and the enable step swept over it (build/KEY/box_full.json)")
    a = ap.parse_args(argv)
    if a.everything and a.step != "box":
        ap.error("--all applies to step box only")
    if a.check and a.step != "misses":
        ap.error("--check applies to step misses only")
    if a.step != "mc" and (a.samples is not None or a.kinds is not None or a.out is not None):
        ap.error("--samples, --kinds and --out apply to step mc only")
    if a.step == "misses":
        if a.block:
            ap.error("step misses takes no block key: it reads every block's build")
        return _misses(a.check)
    if a.step == "gmid":
        if a.block:
            ap.error("step gmid takes no block key")
        return _gmid(a.short, a.jobs)
    if a.step == "hand":
        if a.block:
            ap.error("step hand takes no block key")
        return _hand()
    if a.step == "boxreport":
        if a.block:
            ap.error("step boxreport takes no block key: it reports every block's box_full.json")
        return _boxreport()
    if a.step == "spirals":
        if len(a.block) != 1:
            ap.error("step spirals takes one design key with spirals in spec/sizing_KEY.toml, e.g. a")
        return _spirals(a.block[0])
    if a.short or a.jobs is not None:
        ap.error("--short and --jobs apply to step gmid only")
    if not a.block:
        ap.error(f"step {a.step} needs a block key: {', '.join(flow.BLOCKS)}")
    status = 0
    try:
        for key in a.block:
            b, p = flow.block(key), flow.paths(key)
            if a.step == "netlist":
                flow.write_netlists(b, p)
            elif a.step == "gds":
                flow.write_gds(b, p.gds)
            elif a.step == "drc":
                d = flow.drc(b, p.gds, p.root / "drc", p.drc)
                print(f"{b.name} DRC: {d['violations']} violations {d['by_rule'] or ''}")
            elif a.step == "lvs":
                lv = flow.lvs(b, p.gds, p.cdl, p.root / "lvs", p.lvs)
                print(f"{b.name} LVS: {'match' if lv['match'] else 'MISMATCH ' + '; '.join(lv['reasons'])}")
            elif a.step == "pex":
                flow.pex(b, p.gds, p.root / "pex", p.pex)
                print(f"{b.name} extraction: {p.pex.relative_to(flow.ROOT)}")
            elif a.step == "sim":
                figs = flow.simulate(b, flow.spec(), p)
                print(f"{b.name} figures: {p.figures.relative_to(flow.ROOT)}")
                # written as measured; the check step fails on each refusal (no figure for its row)
                for view, per in figs["refused"].items():
                    for x in refused_lines(per):
                        print(f"{b.name} {view} {x}: bench output refused, no figure")
            elif a.step == "check":
                r = flow.check(key)
                print("\n".join(r.lines))
                for f in r.failures:
                    print(f"FAIL: {f}")
                print(f"{b.name} check: {r.summary}")
                status |= bool(r.failures)
            elif a.step == "mc":
                status |= _mc(b, p, a.samples, a.kinds, a.out)
            elif a.step == "attempts":
                status |= _attempts(key, b, p)
            elif a.step == "box":
                status |= _box(key, b, p, a.everything)
            elif a.step == "faults":
                from .faults import run_all
                for r in run_all(key):
                    print(f"{b.name} planted fault {r.fault}: {'CAUGHT' if r.caught else 'NOT CAUGHT'} ({r.evidence})")
                    status |= not r.caught
    except (InputError, NoKit) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return status


def _misses(check: bool) -> int:
    try:
        if not check:
            entries = flow.write_misses()
            print(f"wrote {flow.MISSES_FILE.name}: {len(entries)} row(s)")
            return 0
        r = flow.check_misses()
    except (InputError, NoKit) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    except RuntimeError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print("\n".join(r.lines))
    for f in r.failures:
        print(f"FAIL: {f}")
    print(f"misses list check: {'up to date' if not r.failures else 'FAIL'}")
    return 1 if r.failures else 0


def _mc(b, p, samples: int | None, kinds: str | None, out: str | None) -> int:
    """Fixed-seed Monte Carlo of one block; prints its summary (heron/montecarlo.py)."""
    from pathlib import Path
    from .montecarlo import summary_lines
    from .spec import SPEC_MC_RUNS
    s = flow.spec()
    n = s.montecarlo.samples if samples is None else samples
    if n < 2:
        raise InputError(f"--samples {n}: a Monte Carlo needs two or more samples for its sigma")
    lo, hi = SPEC_MC_RUNS
    if out is None and not lo <= n <= hi:
        # mc.json is CI's Monte Carlo, which the misses list holds to the specification's count
        raise InputError(f"--samples {n}: {p.mc.name} is CI's Monte Carlo, {lo} to {hi} runs (the "
                         f"specification's); give a count in that range, or write elsewhere with --out "
                         f"(make mc writes mc_full.json)")
    names = (s.montecarlo.ci_kinds if kinds is None else
             tuple(k.name for k in s.montecarlo.kinds) if kinds == "all" else tuple(kinds.split(",")))
    known = {k.name for k in s.montecarlo.kinds}
    bad = [k for k in names if k not in known]
    if bad:
        raise InputError(f"--kinds {kinds}: unknown kind(s) {', '.join(bad)}; {s.path} [montecarlo] has "
                         f"{', '.join(sorted(known))} (or give all)")
    dest = Path(out).resolve() if out else p.mc
    if dest.suffix != ".json":
        raise InputError(f"--out {out}: give a .json file; its run folders go beside it")
    doc = flow.montecarlo(b, s, p, n, names, dest)
    print(f"== {b.name}: fixed-seed Monte Carlo, {n} samples of {', '.join(names)} "
          f"({dest.relative_to(flow.ROOT) if dest.resolve().is_relative_to(flow.ROOT) else dest}) ==")
    print("\n".join(summary_lines(s, doc)))
    return 0


def _attempts(key: str, b, p) -> int:
    """The block's out-of-reach record: its attempts re-simulated, the record held (heron/attempts.py)."""
    from .attempts import lines
    s = flow.spec()
    rec, results, failures = flow.attempts(key, s, p)
    print(f"== {b.name}: out-of-reach record {rec.path}: {len(rec.attempts)} attempts at schematic level, "
          f"over the box's search ({p.attempts.relative_to(flow.ROOT)}) ==")
    print("\n".join(lines(rec, results, s)))
    for f in failures:
        print(f"FAIL: {f}")
    print(f"{b.name} out-of-reach record: {'holds' if not failures else 'FAIL'}")
    return 1 if failures else 0


def _box(key: str, b, p, everything: bool) -> int:
    """The corner box of one block (heron/box.py): CI's search, or (--all) every cell and
    the enable step swept over them (heron/box_report.py)."""
    s = flow.spec()
    if everything:
        from . import box_report
        doc = box_report.full(key, s)
        print(f"== {b.name}: the whole corner box, {len(doc['figures'])} cells, and the enable step over "
              f"every cell ({box_report.full_path(key).relative_to(flow.ROOT)}) ==")
        print("\n".join(box_report.block_lines(s, doc)))
        return 0
    from .box import lines
    doc = flow.box_search(b, s, p)
    print(f"== {b.name}: the corner box, {len(doc['figures'])} of {len(s.box.cells())} cells ({doc['search']}; "
          f"sp and op, schematic) -> {p.box.relative_to(flow.ROOT)} ==")
    print("\n".join(lines(s, doc)))
    for x in refused_lines(doc.get("refused", {})):
        print(f"FAIL: bench output refused, no figure: {x}")
    return 1 if doc.get("refused") else 0


def _boxreport() -> int:
    from . import box_report
    try:
        path = box_report.write_report()
    except (InputError, NoKit, FileNotFoundError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(f"wrote {path.relative_to(flow.ROOT)} (review and commit it)")
    return 0


def _spirals(key: str) -> int:
    """The spirals of design KEY signed off on their own (heron/spirals.py)."""
    from . import spirals
    try:
        out = spirals.run(key)
    except (InputError, NoKit) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print("\n".join(spirals.lines(out)))
    return 1 if out["failures"] else 0


def _gmid(short: bool, jobs: int | None) -> int:
    """Device gm/ID tables at every spec corner; one summary line per table."""
    import time
    from . import gmid
    from .ngspice import SimError
    out = flow.ROOT / "build" / "gmid"
    t0 = time.monotonic()
    try:
        tables = gmid.characterise(flow.spec(), out, jobs=jobs, short=short)
    except (InputError, NoKit) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    except (gmid.GmIdError, SimError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    for t in tables.tables:
        print(gmid.summary_line(t))
    print(f"gm/ID tables: {(out / gmid.TABLES_FILE).relative_to(flow.ROOT)} ({len(tables.tables)} tables, "
          f"{time.monotonic() - t0:.1f} s{', short' if short else ''})")
    return 0


def _hand() -> int:
    """The first milestone's hand analysis: sizes A, B, C, estimates each binding row, writes build/hand/."""
    from .milestone import distance_lines, write_hand
    try:
        r = write_hand(flow.ROOT)
    except (InputError, NoKit, FileNotFoundError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print("== first milestone: hand analysis of A, B and C, distance to the specification's table "
          "(worst corner per row) ==")
    print("\n".join(distance_lines(r)))
    print("report and sizing files: build/hand/ (make milestone copies them to docs/ and spec/)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
