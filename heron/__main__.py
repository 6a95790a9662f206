"""Command line of the flow: python -m heron STEP BLOCK (the Makefile calls these)."""
from __future__ import annotations

import argparse
import sys

from . import flow
from .kit import NoKit
from .units import InputError


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="heron", description=__doc__)
    ap.add_argument("step", choices=["netlist", "gds", "drc", "lvs", "pex", "sim", "check", "misses",
                                     "faults"])
    ap.add_argument("block", nargs="+", help="block key(s): " + ", ".join(flow.BLOCKS))
    a = ap.parse_args(argv)
    status = 0
    try:
        for key in a.block if a.step != "misses" else [None]:
            if a.step == "misses":
                flow.write_misses(a.block)
                print(f"wrote {flow.MISSES_FILE.name}")
                continue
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
                flow.simulate(b, flow.spec(), p)
                print(f"{b.name} figures: {p.figures.relative_to(flow.ROOT)}")
            elif a.step == "check":
                r = flow.check(key)
                print("\n".join(r.lines))
                for f in r.failures:
                    print(f"FAIL: {f}")
                print(f"{b.name} check: {'PASS' if not r.failures else 'FAIL'}")
                status |= bool(r.failures)
            elif a.step == "faults":
                from .faults import run_all
                for r in run_all(key):
                    print(f"{b.name} planted fault {r.fault}: {'CAUGHT' if r.caught else 'NOT CAUGHT'} ({r.evidence})")
                    status |= not r.caught
    except (InputError, NoKit) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return status


if __name__ == "__main__":
    sys.exit(main())
