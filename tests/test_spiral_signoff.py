"""The spirals' sign-off as the build ran it (build/a/spirals.json, make spirals):

* the probe (A's spirals, a transistor, wiring) has zero items on the kit's full DRC
  deck without density, the antenna rules included;
* it matches its netlist in the kit's LVS (w, s, d per coil), and our coil check
  finds every coil as drawn with its turns;
* the extraction holds no coil metal, exactly one lumped model per spiral (in the
  netlist the benches simulate too), none inside the extraction itself; the coils'
  nets carry only their wiring's C there, against hundreds of fF with the coils left
  in as wiring;
* both sections' two-ports match the schematic's within 0.5 dB and 5 degrees from
  0.1 to 20 GHz;
* the planted faults are caught: a TopMetal1 bridge inside l1's marker (which the
  kit's LVS alone passes: our coil check fails it), l1 drawn 10 % wider (a w
  property mismatch on L1);
* the figures recorded are the model's and the closed forms', and the benches used
  the spec's typical corner and port impedance.
"""
from __future__ import annotations

import json

import pytest

from conftest import ROOT
from heron import flow, spiral as sp, spiral_model as sm, spiral_pex, spirals
from heron.deliverables import signoff_failure
from heron.sizing import load_spirals

BUILD = ROOT / "build" / "a"
SUMMARY = BUILD / "spirals.json"
NAMES = [n for n, _ in load_spirals(ROOT / "spec" / "sizing_a.toml")]


@pytest.fixture(scope="module")
def out() -> dict:
    if not SUMMARY.is_file():
        pytest.fail("build/a/spirals.json missing: run `make spirals` (make test does)")
    return json.loads(SUMMARY.read_text())


def test_no_failure_recorded(out):
    assert out["failures"] == [] and out["failures"] == spirals.judge(out, NAMES)


def test_drc_zero_on_the_full_deck(out):
    d = out["drc"]
    assert d["violations"] == 0 and d["by_rule"] == {}
    assert set(d["decks"]) == {"main", "sg13g2_maximal", "antenna"} and d["rules_checked"] == 893
    assert any(r.startswith("Ant.e") for r in d["antenna_rules"])
    assert signoff_failure("drc", d) is None          # the blocks' gate: the kit's full deck


def test_lvs_and_coil_check(out):
    lv = out["lvs"]
    assert lv["match"] and lv["kit_match"] and lv["reasons"] == []
    assert signoff_failure("lvs", lv) is None
    coils = {c["name"]: c for c in lv["coils"]}
    assert list(coils) == NAMES
    for n, z in load_spirals(ROOT / "spec" / "sizing_a.toml"):
        c = coils[n]
        assert c["ok"] and c["turns_drawn"] == c["turns_netlist"] == z.turns
        assert all(v == 0 for v in c["xor_um2"].values())


def test_extraction_counts_each_coil_once(out):
    ex = out["extraction"]
    assert ex["coil_metal_left_um2"] == 0
    assert ex["model_instances"] == {n: 1 for n in NAMES} and ex["cut_subckt_models"] == {}
    assert ex["cut_subckt_inductors"] == 0
    # the netlists themselves: the full extraction and the reduced one the benches run
    name = out["probe"]
    for f in (BUILD / "spirals" / f"{name}.pex_full.spice", BUILD / "spirals" / f"{name}.pex.spice"):
        text = f.read_text()
        assert spiral_pex.model_instances(text, name) == {n: 1 for n in NAMES}, f
        assert spiral_pex.model_instances(text, f"{name}__cut") == {}
        assert " inductor " not in text.lower().replace(".subckt", "")
    # the coils' own C is in the models only: with them cut the coil nets carry their
    # wiring (found 6.7 fF), with them left in kpex adds the coils' metal (found 316 fF)
    assert ex["c_coils_cut_ff"] < 0.05 * (ex["c_coils_kept_ff"] - ex["c_coils_cut_ff"])
    assert spirals.within(ex["c_ox_model_ff"], ex["c_coils_kept_ff"] - ex["c_coils_cut_ff"], 0.15)


def test_twoports_match_the_schematic(out):
    tps = out["twoports"]
    assert [t["ports"] for t in tps] == [["p1", "p2"], ["p3", "p4"]]
    for t in tps:
        assert (t["f_low_ghz"], t["f_high_ghz"]) == (0.1, 20.0)
        assert t["max_db"] <= spirals.TWOPORT_DB and t["max_deg"] <= spirals.TWOPORT_DEG, t
    # and the sweep really reached 20 GHz from 0.1 GHz in both views
    for view in ("schematic", "extracted"):
        probe = spirals.probe_for("a")
        sps = spirals.twoports(probe, BUILD / "spirals" / "runs" / "twoport" / view)
        assert sps[0].f_hz[0] == pytest.approx(0.1e9) and sps[0].f_hz[-1] == pytest.approx(20e9)


def test_planted_faults_caught(out):
    f = {x["fault"]: x for x in out["faults"]}
    assert set(f) == {"l1_short", "l1_wide"} and all(x["caught"] for x in f.values())
    short = json.loads((BUILD / "spirals" / "faults" / "l1_short" / "lvs.json").read_text())
    assert short["kit_match"] and not short["match"]           # the kit's LVS cannot see it; ours does
    assert any("coil l1: TopMetal1" in r for r in short["reasons"])
    wide = json.loads((BUILD / "spirals" / "faults" / "l1_wide" / "lvs.json").read_text())
    assert not wide["kit_match"] and any("w=8.8" in r and " L1 " in r for r in wide["reasons"])


def test_figures_recorded_are_the_models(out):
    sizes = dict(load_spirals(ROOT / "spec" / "sizing_a.toml"))
    for s in out["spirals"]:
        z = sizes[s["name"]]
        f, st = sp.l_forms(z), sm.stated(z)
        assert s["l_wheeler_nh"] == pytest.approx(f.wheeler_h * 1e9)
        assert s["l_current_sheet_nh"] == pytest.approx(f.current_sheet_h * 1e9)
        assert s["l_monomial_nh"] == pytest.approx(f.monomial_h * 1e9)
        assert s["l_nh"] == pytest.approx(sp.l_estimate_h(z) * 1e9)
        assert s["q_4ghz"] == pytest.approx(st.q_4ghz) and s["f_srf_ghz"] == pytest.approx(st.f_srf_hz / 1e9)
        assert s["q_peak"] == pytest.approx(st.q_peak) and s["area_um2"] == pytest.approx(sp.area_um2(z))
        assert s["q_milestone"] == pytest.approx(sp.q_milestone(z, 4e9)[0])
        # the model's simulated figures sit next to them (held in tests/test_spiral_model.py)
        assert spirals.within(s["l_model_nh"], s["l_nh"], spirals.L_MODEL_REL)


def test_bench_conditions_are_the_specs(out):
    s = flow.spec()
    tt = s.corner("tt")
    for view in ("schematic", "extracted"):
        cond = json.loads((BUILD / "spirals" / "runs" / "twoport" / view / "conditions.json").read_text())
        assert cond["corner"]["name"] == "tt" and cond["corner"]["mos"] == tt.mos
        assert cond["corner"]["temp_c"] == tt.temp_c and cond["z0_ohm"] == s.z0_ohm
        deck = (BUILD / "spirals" / "runs" / "twoport" / view / "deck.sp").read_text()
        assert f".lib cornerMOSlv.lib {tt.mos}" in deck and f"z0 {s.z0_ohm:g}" in deck
        assert "sp lin 996 1e+08 2e+10" in deck
