"""Shared test set-up: the repository root on sys.path, and the kit check."""
from __future__ import annotations

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def kit():
    """The kit's folder; a missing kit fails the test with 'nokit' (never a pass, never a skip)."""
    from heron.kit import NoKit, kit_root
    try:
        return kit_root()
    except NoKit as e:
        pytest.fail(str(e))


def inventory_without_records():
    """The committed inventory with no out-of-reach record in reach: for fake builds that test
    the gates themselves (a planted S21 miss stays a miss, whatever C's record holds)."""
    from dataclasses import replace

    from heron import flow
    from heron.deliverables import Reach
    inv = flow.load_inventory(flow.DELIVERABLES_FILE)
    return replace(inv, reach=Reach("tests/cases/reach/absent/{key}/record.toml", inv.reach.shown_by))


@pytest.fixture
def no_reach_records(monkeypatch):
    """The flow's steps read no out-of-reach record (see inventory_without_records)."""
    from heron import flow
    monkeypatch.setattr(flow, "inventory", inventory_without_records)


def refuses_garbled_case(load, good: Path, tmp_path: Path, garble) -> None:
    """A shared case's loader refuses the file missing and the file garbled (an
    AssertionError each, never a pass): `garble` maps the good text to the bad."""
    with pytest.raises(AssertionError):
        load(tmp_path / "gone.toml")
    bad = tmp_path / good.name
    bad.write_text(garble(good.read_text()))
    with pytest.raises(AssertionError):
        load(bad)


def clean_drc_record(**change) -> dict:
    """drc.json as the build writes it for a layout with no item on the kit's full deck."""
    from heron.signoff import DRC_DECKS, full_deck_rules
    rules = full_deck_rules()
    return {"violations": 0, "by_rule": {}, "decks": list(DRC_DECKS), "rules_checked": len(rules),
            "antenna_rules": [r for r in rules if r.startswith("Ant.")], **change}


def clean_lvs_record(**change) -> dict:
    """lvs.json as the build writes it for a match (a block without spirals)."""
    return {"match": True, "kit_match": True, "reasons": [], "coils": [], **change}


#: figures of a made-up box cell that pass every row with room (NF aside: set per test)
BOX_COMFORT = dict(s21_db=20.0, s11_db=-20.0, pdc_mw=3.0, k_min=2.0, delta_max=0.5, s22_db=-20.0, s12_db=-30.0,
                   ioff_ua=0.01)


def fake_box(spec, cells: list[str], nf_db: dict[str, float] | None = None) -> dict:
    """A box.json as heron/box.py writes it (bx.to_json over every searched cell), made up so
    that its verification cells are `cells` (the typical cell among them, any order): the
    cells after the typical are each the worst of one binding row (S21, S11, power, K,
    |Delta|, then the enable step's proxy, in that order), every other searched cell reads
    the same comfortable figures. Its NF at each verification cell is nf_db[cell] (the
    noise bench's figure that figures.json holds there: the check holds the two together),
    at every other cell the lowest of those. Write figures.json's "cells" as the returned
    doc's "verify" (the order the box gives)."""
    from heron import box as bx
    from heron.figures import Figures, ROW_FIELDS
    centre = spec.box.centre.name
    searched = spec.box.searched()
    names = [c.name for c in searched]
    others = [c for c in cells if c != centre]
    worse = ("s21_db", "s11_db", "pdc_mw", "k_min", "delta_max", bx.PROXY_ROW)
    assert centre in cells and len(set(cells)) == len(cells), f"{cells}: give the typical cell {centre} once"
    assert all(c in names for c in cells), f"{cells}: every cell must be one the box's search runs"
    assert len(others) <= len(worse), f"at most {len(worse)} cells besides the typical"
    nf_db = nf_db or {}
    nf_low = min([v for c, v in nf_db.items() if c in cells and v is not None] or [2.0])
    base = dict(dict.fromkeys(ROW_FIELDS), **BOX_COMFORT)
    bump = {"s21_db": -1.0, "s11_db": 1.0, "pdc_mw": 0.5, "k_min": -0.5, "delta_max": 0.1}
    results = {}
    for n in names:
        f = dict(base, nf_db=nf_db.get(n, nf_low) if n in cells else nf_low)
        proxy = 5.0
        if n in others:
            row = worse[others.index(n)]
            if row == bx.PROXY_ROW:
                proxy = 10.0
            else:
                f[row] += bump[row]
        results[n] = bx.CellResult(n, Figures(**f), proxy)
    doc = bx.to_json("lna_c", spec, spec.box.search, searched, results)
    assert sorted(doc["verify"]) == sorted(cells), doc["verify"]
    return doc


def fake_mc(spec, p, runs: int = 20) -> dict:
    """An mc.json as `python -m heron mc` writes it for the build at p (its figures.json
    written first): every CI kind on both views, `runs` samples each reading the typical
    cell of the same view exactly (so none fails a row the typical cell meets), each kind
    and view naming the build's netlist of that view. Writes p.spice when the build has
    none (a made-up netlist, other than p.pex's)."""
    import json

    from heron import flow
    from heron import montecarlo as mc
    from heron.figures import Figures
    if not p.spice.is_file():
        p.spice.write_text("* made-up schematic netlist of a fake build\nXm1 a b c d sg13_lv_nmos w=2u l=0.13u\n")
    figs = json.loads(p.figures.read_text())
    built = {"schematic": p.spice, "extracted": p.pex}
    doc = {"block": "lna_c", "corner": spec.box.centre.name, "seed_base": spec.montecarlo.seed_base, "kinds": {}}
    for kname in spec.montecarlo.ci_kinds:
        kind = spec.montecarlo.kind(kname)
        corner = mc.mc_corner(spec, kind)
        views = {}
        for view in flow.VIEWS:
            nominal = Figures.from_dict(figs["views"][view][spec.box.centre.name])
            samples = tuple(mc.McSample(seed, nominal) for seed in mc.seeds(spec, runs))
            views[view] = mc.view_record(spec, corner, samples, nominal, {},
                                         mc.netlist_record(built[view].name, built[view].read_text()))
        doc["kinds"][kname] = {"sort": kind.sort, "why": kind.why, "views": views}
    p.mc.write_text(json.dumps(doc, indent=2) + "\n")
    return doc


@pytest.fixture(scope="session")
def planted(tmp_path_factory, kit):
    """planted(ref, name): the GDS a design's planted fault draws, built as CI builds it
    (heron.faults.plant: the fault's patch applied to a copy of the tree, the copy's own
    writers run); each fault built once a session."""
    from heron import faults
    root = tmp_path_factory.mktemp("planted")
    built: dict[tuple[str, str], Path] = {}

    def get(ref: str, name: str) -> Path:
        if (ref, name) not in built:
            f = next((x for x in faults.design(ref).planted_faults if x.name == name), None)
            assert f is not None, f"{ref} declares no planted fault {name!r}"
            built[ref, name] = faults.plant(ref, f, root / ref.replace(":", "_") / name).gds
        return built[ref, name]
    return get
