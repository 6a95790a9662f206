"""Run the benches of a view at the given cells, one folder and one thread per run."""
from __future__ import annotations

import os
import shutil
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from . import benches, ngspice
from .figures import BENCHES, Measured, measure_corner
from .spec import Corner, Spec


def jobs() -> int:
    """Parallel ngspice runs: HERON_JOBS, else the cores this process may use (one thread each)."""
    return max(1, int(os.environ.get("HERON_JOBS", len(os.sched_getaffinity(0)))))


@dataclass(frozen=True)
class BenchConditions:
    """Written beside each deck as conditions.json (CACE-style: a run says its conditions)."""
    block: str
    view: str
    bench: str
    corner: Corner
    z0_ohm: float
    seed: int | None = None      # Monte Carlo: the sample's seed
    mc_kind: str = ""            # Monte Carlo: the kind (spec [montecarlo])


def corner_decks(spec: Spec, setup: benches.BenchSetup,
                 which: tuple[str, ...] = BENCHES) -> list[benches.Deck]:
    """The decks of the benches named in `which` (heron.figures.BENCHES) for one setup."""
    decks = []
    if "sp" in which:
        decks.append(benches.sp_deck(setup, spec.band, spec.stability))
    if "noise" in which:
        decks.append(benches.noise_deck(setup, spec.band))
    if "op" in which:
        decks.append(benches.op_deck(setup))
    if "wakeup" in which:
        decks.append(benches.wakeup_deck(setup, spec))
    if "twotone" in which:
        decks += [benches.twotone_deck(setup, spec.twotone, p) for p in spec.twotone.powers_dbm]
    return decks


def run_parallel(fn, items: list, n_jobs: int | None = None) -> list:
    """fn(item) for every item, n_jobs at once (default jobs()); results in item order.

    The first failure cancels what has not started and is raised: no waiting on the rest.
    """
    with ThreadPoolExecutor(n_jobs or jobs()) as ex:
        futures = [ex.submit(fn, it) for it in items]
        done, pending = wait(futures, return_when=FIRST_EXCEPTION)
        for f in pending:
            f.cancel()
        for f in futures:
            if f in done:
                f.result()
        return [f.result() for f in futures]


def run_decks(tasks: list[tuple[Path, benches.Deck, dict[str, str], object]]) -> None:
    """Run (folder, deck, files, conditions) tasks in parallel; raise the first failure."""
    def one(t):
        folder, deck, files, cond = t
        r = ngspice.prepare(folder, deck.text, files, cond)
        ngspice.run(r, deck.outputs)
    # longest first (the transients), so the pool drains evenly
    run_parallel(one, sorted(tasks, key=lambda t: (t[1].name != "wakeup", not t[1].name.startswith("twotone"))))


def drop_stale(folder: Path, keep: set[str]) -> None:
    """Remove run folders under `folder` that this run does not write (a bench or a power
    the spec no longer names), so nothing stale passes for a result."""
    if folder.is_dir():
        for sub in folder.iterdir():
            if sub.is_dir() and sub.name not in keep:
                shutil.rmtree(sub)


def netlist_file(block: str, view: str) -> str:
    return f"{block}.{'pex.' if view == 'extracted' else ''}spice"


def simulate_view(block: str, view: str, netlist: str, spec: Spec, root: Path,
                  corners: tuple[Corner, ...],
                  area_mm2: float | None = None,
                  which: tuple[str, ...] = BENCHES) -> dict[str, Measured]:
    """The benches `which` of one netlist view at the given corners (box cells); what they
    measured per corner name."""
    netfile = netlist_file(block, view)
    tasks = []
    for c in corners:
        setup = benches.BenchSetup(block, view, netfile, c, spec.z0_ohm)
        decks = corner_decks(spec, setup, which)
        drop_stale(root / view / c.name, {d.name for d in decks})
        for d in decks:
            cond = BenchConditions(block, view, d.name, c, spec.z0_ohm)
            tasks.append((root / view / c.name / d.name, d, {netfile: netlist}, cond))
    run_decks(tasks)
    return {c.name: measure_corner(root / view / c.name, spec, c, area_mm2, which) for c in corners}
