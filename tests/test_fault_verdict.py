"""A planted fault is caught only when EVERY check it names catches it (README, "Planted
faults"; heron/faults.py run_fault_on). Here each term of that verdict is held:

* the shared case c-fault-verdict: block C's own patches en_open and rf_third, each
  declared with other lists of checks, planted and judged for real by the fault runner
  (the kit's DRC and LVS, the benches at the typical cell); a list holding one check that
  misses the fault reads "not caught" in either order, a list of checks that all catch it
  reads "caught";
* every kind of check the runner knows, on made-up records: for each, a copy that every
  other check catches and this one misses is not caught, with the missing check first and
  last in the list, and caught once that check is left out of the list.
"""
from __future__ import annotations

import json
import os
import re
import tomllib
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

os.environ["PDK"] = "ihp-sg13g2"  # the shell may name another kit

from conftest import ROOT, clean_drc_record, clean_lvs_record, refuses_garbled_case  # noqa: E402
from heron import faults, flow  # noqa: E402
from heron.figures import Figures  # noqa: E402
from heron.planted import CATCHES  # noqa: E402

CASE = ROOT.parent / "shared" / "cases" / "c-fault-verdict"


def _case(path: Path = CASE / "verdicts.toml") -> list[dict]:
    assert path.is_file(), f"{path} missing: the shared case lies beside the tree"
    try:
        rows = tomllib.loads(path.read_text()).get("fault")
    except tomllib.TOMLDecodeError as err:
        raise AssertionError(f"{path}: not TOML: {err}") from err
    assert rows, f"{path}: no [[fault]] row"
    for i, r in enumerate(rows):
        assert set(r) == {"patch", "caught_by", "caught"}, f"{path} fault {i + 1}: {sorted(r)}"
        assert isinstance(r["caught"], bool) and r["caught_by"] and all(isinstance(c, str) for c in r["caught_by"]), \
            f"{path} fault {i + 1}: caught must be true or false, caught_by a list of checks"
    return rows


# Each garble adds one bad row, so that it garbles any text of the case.
@pytest.mark.parametrize("garble", [
    lambda t: "",
    lambda t: t + "\n[[fault]\n",                                                           # not TOML
    lambda t: t + '\n[[fault]]\npatch = "en_open"\ncaught_by = ["lvs"]\ncaught = "no"\n',
    lambda t: t + '\n[[fault]]\npatch = "en_open"\nchecks = ["lvs"]\ncaught = true\n',
    lambda t: t + '\n[[fault]]\npatch = "en_open"\ncaught_by = []\ncaught = true\n',
])
def test_a_garbled_or_missing_case_is_refused(tmp_path, garble):
    refuses_garbled_case(_case, CASE / "verdicts.toml", tmp_path, garble)


def _declared(name: str):
    f = next((x for x in flow.block("c").planted_faults if x.name == name), None)
    assert f is not None, f"block C declares no planted fault {name!r} (the case's patch)"
    return f


# ---- the shared case, run for real --------------------------------------------------

def test_the_case_asks_for_each_term_alone_in_both_orders():
    """The case holds, for each patch, a list that one of its checks misses in both orders,
    and a list that is caught: the verdict's "every" is what tells them apart."""
    rows = _case()
    assert {r["patch"] for r in rows} == {"en_open", "rf_third"}
    for patch in ("en_open", "rf_third"):
        mine = [r for r in rows if r["patch"] == patch]
        missed = [tuple(r["caught_by"]) for r in mine if not r["caught"]]
        assert any(tuple(reversed(m)) in missed for m in missed if len(m) > 1), (patch, missed)
        assert any(r["caught"] for r in mine), patch


@pytest.fixture(scope="module")
def case_results(tmp_path_factory, kit):
    """Each row of the case through the fault runner as CI runs a block's faults: the fault's
    own patch, the case's list of checks, the build's healthy figures. Each row plants and
    judges its own copy, one row at a time (the benches of a row already use every core)."""
    healthy = flow.paths("c").figures
    if not healthy.is_file():
        pytest.fail(f"{healthy} missing: run the block's sims (make all) before the tests")
    root = tmp_path_factory.mktemp("fault_verdict")
    rows = _case()

    def one(i: int):
        r = rows[i]
        f = replace(_declared(r["patch"]), caught_by=tuple(r["caught_by"]))
        return faults.run_fault_on("block:c", root / f"{i}_{r['patch']}", f, healthy_figures=healthy)

    return root, rows, [one(i) for i in range(len(rows))]


def test_each_row_of_the_case_gets_its_verdict(case_results):
    _, rows, res = case_results
    got = [(r["patch"], r["caught_by"], x.caught) for r, x in zip(rows, res)]
    want = [(r["patch"], r["caught_by"], r["caught"]) for r in rows]
    assert got == want, "\n".join(f"{r['patch']} {r['caught_by']}: {x.evidence}" for r, x in zip(rows, res))
    for r, x in zip(rows, res):
        assert [c.check for c in x.checks] == r["caught_by"]          # each named check judged, in order


def _check(x, name: str):
    return next(c for c in x.checks if c.check == name)


def test_the_case_figures_are_what_the_runner_saw(case_results):
    """Each check's own verdict and figures, against the case's (its README): en_open's copy
    is DRC-clean on the full deck and fails LVS on the EN pin; rf_third's copy reads S11
    -5.76 dB (healthy -13.74), K 0.796 (healthy 1.606), power 3.411 mW as the healthy block."""
    root, rows, res = case_results
    for i, (r, x) in enumerate(zip(rows, res)):
        d = root / f"{i}_{r['patch']}"
        if r["patch"] == "en_open":
            assert _check(x, "lvs").caught, x.evidence
            lv = json.loads((d / "lvs.json").read_text())
            assert lv["match"] is False and any(re.search(r"\ben\b", s, re.I) for s in lv["reasons"]), lv
            if "drc:M1.b" in r["caught_by"]:
                assert not _check(x, "drc:M1.b").caught, x.evidence
                drc = json.loads((d / "drc.json").read_text())
                assert drc["violations"] == 0 and drc["by_rule"] == {}, drc
                assert drc["rules_checked"] == clean_drc_record()["rules_checked"]   # the full deck ran
        else:
            said = {c.check: c.evidence for c in x.checks}
            for check, copy, healthy, tol in (("spec:s11_db", -5.76, -13.74, 0.05),
                                               ("spec:k_min", 0.796, 1.606, 0.005),
                                               ("spec:pdc_mw", 3.411, 3.411, 0.005)):
                if check not in said:
                    continue
                row = check.split(":")[1]
                m = re.match(rf"{row} (\S+) \(healthy (\S+)\)", said[check])
                assert m, said[check]
                assert float(m[1]) == pytest.approx(copy, abs=tol) and float(m[2]) == pytest.approx(healthy, abs=tol), \
                    said[check]
                assert _check(x, check).caught is (row != "pdc_mw"), said[check]


# ---- every kind of check, on made-up records -------------------------------------------

#: every check the runner knows, as a fault names it (one per kind, two of spec's forms)
CHECKS = ("drc:M1.b", "lvs", "lvs_device", "lvs_pin", "wakeup_extracted", "spec:s11_db", "spec")
PROP = ("circuit lna_c/LNA_C: device layout $9 sg13_lv_nmos(L=0.13, W=44, rfmode=0) <> schematic MN "
        "sg13_lv_nmos(L=0.13, W=55, rfmode=0): MatchWithWarning")
PINS = ["pin name: layout pin rfin sits on the net of schematic pin RFOUT",
        "pin name: layout pin rfout sits on the net of schematic pin RFIN"]
HEALTHY = dict(s21_db=16.0, nf_db=3.0, s11_db=-13.74, pdc_mw=3.411, wakeup_ns=20.0, k_min=1.606,
               delta_max=0.5, iip3_dbm=-5.0, s22_db=-12.0, s12_db=-30.0, ioff_ua=0.01, area_mm2=0.05)


def _world(misses: str) -> dict:
    """Records of a made-up copy that every check catches but `misses` (the LVS checks share
    one record: a copy LVS matches is missed by all three)."""
    lvs_reasons = ([] if misses == "lvs" else
                   PINS + ["net en open"] if misses == "lvs_device" else
                   [PROP, "net en open"] if misses == "lvs_pin" else PINS + [PROP])
    # S11 breaks but where spec:s11_db misses; K breaks but where "spec" alone misses, so
    # "spec" still catches the copy spec:s11_db misses (and misses only a copy that breaks no row)
    s11 = -13.5 if misses in ("spec:s11_db", "spec") else -5.76
    k = HEALTHY["k_min"] if misses == "spec" else 0.796
    return {
        "drc": clean_drc_record() if misses == "drc:M1.b" else clean_drc_record(violations=1, by_rule={"M1.b": 1}),
        "lvs": clean_lvs_record(match=not lvs_reasons, kit_match=not lvs_reasons, reasons=lvs_reasons),
        "wakeup_ns": 60.0 if misses == "wakeup_extracted" else None,
        "schematic": dict(HEALTHY, s11_db=s11, k_min=k),
    }


def _judged(tmp_path: Path, monkeypatch, world: dict, caught_by: tuple[str, ...]):
    """run_fault_on on made-up records: the copy is not built, its checks read `world`."""
    s = flow.spec()
    p = flow.BuildPaths(tmp_path / "copy", "lna_c")

    def plant(ref, f, root):
        p.root.mkdir(parents=True, exist_ok=True)
        for x in (p.spice, p.cdl, p.gds):
            x.write_text("* made up\n")
        return p

    def drc(b, gds, run_dir, out):
        out.write_text(json.dumps(world["drc"]))
        return world["drc"]

    def lvs(b, gds, cdl, run_dir, out):
        out.write_text(json.dumps(world["lvs"]))
        return world["lvs"]

    def sim(block, view, netlist, spec, root, corners, which):
        figs = dict(HEALTHY, wakeup_ns=world["wakeup_ns"]) if view == "extracted" else world["schematic"]
        return {"tt": SimpleNamespace(figures=Figures.from_dict(figs))}

    monkeypatch.setattr(faults, "plant", plant)
    monkeypatch.setattr(faults.flow, "drc", drc)
    monkeypatch.setattr(faults.flow, "lvs", lvs)
    monkeypatch.setattr(faults.flow, "pex", lambda b, gds, run_dir, out: out.write_text("* made up\n"))
    monkeypatch.setattr(faults, "simulate_view", sim)
    tmp_path.mkdir(parents=True, exist_ok=True)
    healthy = tmp_path / "figures.json"
    healthy.write_text(json.dumps({"views": {"schematic": {s.box.centre.name: HEALTHY}}}))
    # mn_narrow names the device lvs_device looks for (mn); the pins are lvs_pin's
    f = replace(_declared("mn_narrow"), caught_by=caught_by, pins=("rfin", "rfout"))
    return faults.run_fault_on("block:c", tmp_path / "fault", f, healthy_figures=healthy)


def test_the_made_up_checks_cover_every_kind_the_runner_knows():
    assert {c.split(":")[0] for c in CHECKS} == set(CATCHES)


def test_the_healthy_figures_meet_the_rows_the_worlds_break():
    """The made-up healthy block meets S11 and wake-up, the made-up copies fail them: else a
    spec or wake-up check would miss for the wrong reason."""
    from heron.check import judge
    s = flow.spec()
    assert judge(s.row("s11_db"), HEALTHY["s11_db"]).passed and judge(s.row("s11_db"), -13.5).passed
    assert not judge(s.row("s11_db"), -5.76).passed and not judge(s.row("k_min"), 0.796).passed
    assert judge(s.row("wakeup_ns"), 60.0).passed and not judge(s.row("wakeup_ns"), None).passed
    assert all(judge(r, HEALTHY[r.name]).passed for r in s.binding_rows), "the made-up healthy block fails a row"


def _others(world: dict, misses: str, tmp_path: Path, monkeypatch) -> tuple[str, ...]:
    """The checks that do catch the copy in `misses`'s world, each judged alone."""
    out = []
    for c in CHECKS:
        if c == misses:
            continue
        r = _judged(tmp_path / f"alone_{c.replace(':', '_')}", monkeypatch, world, (c,))
        if r.caught:
            out.append(c)
    return tuple(out)


@pytest.mark.parametrize("misses", CHECKS)
def test_one_check_that_misses_leaves_the_fault_not_caught(misses, tmp_path, monkeypatch):
    world = _world(misses)
    alone = _judged(tmp_path / "alone", monkeypatch, world, (misses,))
    assert not alone.caught, alone.evidence
    others = _others(world, misses, tmp_path, monkeypatch)
    # every other check catches it, save lvs_device and lvs_pin when LVS itself matches, and
    # spec:s11_db when no binding row breaks
    family = {"lvs": ("lvs_device", "lvs_pin"), "spec": ("spec:s11_db",)}.get(misses, ())
    want = tuple(c for c in CHECKS if c != misses and c not in family)
    assert others == want
    assert _judged(tmp_path / "rest", monkeypatch, world, others).caught
    for order in (others + (misses,), (misses,) + others, others[:1] + (misses,) + others[1:]):
        r = _judged(tmp_path / "_".join(c.replace(":", "-") for c in order[:2]), monkeypatch, world, order)
        assert not r.caught, (order, r.evidence)
        assert [c.check for c in r.checks] == list(order)
        assert [c.caught for c in r.checks] == [c != misses for c in order], r.evidence


def test_a_verdict_without_a_check_is_refused():
    with pytest.raises(ValueError, match="at least one check"):
        faults.verdict(())
