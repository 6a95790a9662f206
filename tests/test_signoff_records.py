"""A DRC or LVS record passes sign-off only when its fields agree with each other.

(a) The case `c-signoff-records` (the shared cases folder, which CI copies beside the
    project): block C's own drc.json and lvs.json as the build wrote them pass the gate
    (heron.deliverables.signoff_failure), the check step and the misses list (built);
    each copy with one field changed fails all three, the gate naming the file and the
    field: items in by_rule with violations 0, rules_checked 0, violations the string
    "0", match the string "false", match true beside a mismatch reason, the kit's LVS
    not matched.
(b) Other records of the same kinds, by hand, each side of each term: the rule count
    one under and one over the kit's full deck (kit_drc_rules.txt), an antenna rule
    left out, repeated or made up, a deck missing or run twice, by_rule naming a rule
    the deck lacks, violations as a float, a bool or negative, each field removed, a
    record that is no object; LVS: match 1, kit_match "true", a failing coil check, a
    mismatch with no reason, reasons a text.
(c) A record that is missing or not JSON fails the check step and the misses list.
"""
from __future__ import annotations

import copy
import json
from pathlib import Path

import pytest

from conftest import ROOT
from heron import flow
from heron.deliverables import signoff_failure
from heron.signoff import DRC_DECKS, full_deck_rules
from test_single_item import BLOCK, _build, spec_figures  # noqa: F401 (fixture)

CASE = ROOT.parent / "shared" / "cases" / "c-signoff-records"
FULL = full_deck_rules()
ANT = [r for r in FULL if r.startswith("Ant.")]

#: the case's files that must fail, with the field the gate must name
CHANGED = {
    "drc_items_but_violations_0.json": ("drc", "violations"),
    "drc_rules_checked_0.json": ("drc", "rules_checked"),
    "drc_violations_string.json": ("drc", "violations"),
    "lvs_match_string_false.json": ("lvs", "match"),
    "lvs_match_with_reasons.json": ("lvs", "reasons"),
    "lvs_kit_mismatch.json": ("lvs", "kit_match"),
}
WHOLE = {"drc_whole.json": "drc", "lvs_whole.json": "lvs"}


def _case(name: str) -> dict:
    f = CASE / name
    assert f.is_file(), f"{f} missing: CI copies ../shared beside the project (the README's test command)"
    return json.loads(f.read_text())


def test_the_case_holds_every_file():
    assert sorted(p.name for p in CASE.glob("*.json")) == sorted([*CHANGED, *WHOLE])


# ---- (a) the case ------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(WHOLE))
def test_the_whole_records_pass(name):
    assert signoff_failure(WHOLE[name], _case(name), name) is None


@pytest.mark.parametrize("name", sorted(CHANGED))
def test_each_changed_record_fails_naming_file_and_field(name):
    kind, field = CHANGED[name]
    why = signoff_failure(kind, _case(name), str(CASE / name))
    assert why is not None and name in why and f"field {field}" in why, why


def _place(root: Path, kind: str, rec: dict | str) -> None:
    d = root / "build" / "c"
    d.mkdir(parents=True, exist_ok=True)
    (d / f"{kind}.json").write_text(rec if isinstance(rec, str) else json.dumps(rec))


def _built(root: Path) -> set[str]:
    """Which of DRC and LVS the misses list counts as built for block C."""
    entries, _ = flow.misses_status(root)
    unbuilt = {e.item for e in entries if e.block == BLOCK and e.state == "not built"}
    return {"DRC", "LVS"} - unbuilt


def test_whole_records_pass_the_check_step_and_count_as_built(tmp_path, spec_figures):
    _place(tmp_path, "drc", _case("drc_whole.json"))
    _place(tmp_path, "lvs", _case("lvs_whole.json"))
    p = _build(tmp_path)
    r = flow.check("c", p)
    assert not [f for f in r.failures if f.startswith(("DRC", "LVS"))], r.failures
    assert any("893 rules, 31 of them antenna rules" in x for x in r.lines)
    assert _built(tmp_path) == {"DRC", "LVS"}


@pytest.mark.parametrize("name", sorted(CHANGED))
def test_each_changed_record_fails_the_check_step_and_is_not_built(tmp_path, spec_figures, name):
    kind, field = CHANGED[name]
    other = "lvs" if kind == "drc" else "drc"
    _place(tmp_path, kind, _case(name))
    _place(tmp_path, other, _case(f"{other}_whole.json"))
    p = _build(tmp_path)
    r = flow.check("c", p)
    mine = [f for f in r.failures if f.startswith(kind.upper())]
    assert len(mine) == 1 and f"build/c/{kind}.json" in mine[0] and f"field {field}" in mine[0], r.failures
    assert not [f for f in r.failures if f.startswith(other.upper())]
    assert _built(tmp_path) == {other.upper()}


# ---- (b) other records of the same kinds ------------------------------------------

def _drc(**change) -> dict:
    rec = copy.deepcopy(_case("drc_whole.json"))
    rec.update(change)
    return rec


def _lvs(**change) -> dict:
    rec = copy.deepcopy(_case("lvs_whole.json"))
    rec.update(change)
    return rec


def test_the_whole_record_is_the_kit_full_deck():
    rec = _case("drc_whole.json")
    assert rec["rules_checked"] == len(FULL) == 893 and sorted(rec["antenna_rules"]) == sorted(ANT)
    assert len(ANT) == 31


DRC_BAD = {
    "one rule under the full deck": (_drc(rules_checked=len(FULL) - 1), "rules_checked"),
    "one rule over the full deck": (_drc(rules_checked=len(FULL) + 1), "rules_checked"),
    "the off-grid and angle groups off (490)": (_drc(rules_checked=490), "rules_checked"),
    "rules_checked a text": (_drc(rules_checked="893"), "rules_checked"),
    "an antenna rule left out": (_drc(antenna_rules=ANT[1:]), "antenna_rules"),
    "an antenna rule repeated": (_drc(antenna_rules=ANT + ANT[:1]), "antenna_rules"),
    "an antenna rule made up": (_drc(antenna_rules=ANT[1:] + ["Ant.z"]), "antenna_rules"),
    "no antenna rule": (_drc(antenna_rules=[]), "antenna_rules"),
    "the antenna deck missing": (_drc(decks=["main", "sg13g2_maximal"]), "decks"),
    "the main deck run twice": (_drc(decks=["main", "main", "sg13g2_maximal", "antenna"]), "decks"),
    "a deck made up": (_drc(decks=[*DRC_DECKS, "nokit"]), "decks"),
    "decks a text": (_drc(decks="main sg13g2_maximal antenna"), "decks"),
    "one item, violations 1": (_drc(violations=1, by_rule={"M1.b": 1}), "violations"),
    "violations 1, by_rule empty": (_drc(violations=1), "violations"),
    "by_rule naming a rule the deck lacks, violations 0": (_drc(by_rule={"Nokit.a": 0}), "by_rule"),
    "by_rule counts 2, violations 1": (_drc(violations=1, by_rule={"M1.b": 2}), "violations"),
    "by_rule counts 1, violations 2": (_drc(violations=2, by_rule={"M1.b": 1}), "violations"),
    "by_rule with a text count": (_drc(by_rule={"M1.b": "1"}), "by_rule"),
    "by_rule a list": (_drc(by_rule=[]), "by_rule"),
    "violations 0.0": (_drc(violations=0.0), "violations"),
    "violations false": (_drc(violations=False), "violations"),
    "violations -1": (_drc(violations=-1, by_rule={"M1.b": -1}), "violations"),
    "violations null": (_drc(violations=None), "violations"),
}



@pytest.mark.parametrize("reverse", [False, True])
def test_a_drc_failure_names_the_most_items_first_and_the_larger_count(reverse):
    """The DRC sign-off answer lists the rules by falling count of items (unequal counts,
    the record's rules in one order and then the other); where the record contradicts
    itself, the answer counts the larger of its two counts, violations or by_rule's sum."""
    a, b, c = FULL[0], FULL[1], FULL[2]
    by = {a: 1, b: 5, c: 2}
    if reverse:
        by = dict(reversed(list(by.items())))
    why = signoff_failure("drc", _drc(violations=8, by_rule=by), "x/drc.json")
    assert f"8 violations: {b}=5, {c}=2, {a}=1" in why, why
    for v, most in ((3, 8), (10, 10)):
        why = signoff_failure("drc", _drc(violations=v, by_rule=by), "x/drc.json")
        assert f"{most} violations: {b}=5" in why and "contradicts itself" in why, why

def test_a_drc_record_in_another_order_passes():
    rec = _drc(decks=list(reversed(DRC_DECKS)), antenna_rules=list(reversed(ANT)))
    assert signoff_failure("drc", rec) is None


LVS_BAD = {
    "match 1": (_lvs(match=1), "match"),
    "match null": (_lvs(match=None), "match"),
    "kit_match the text true": (_lvs(kit_match="true"), "kit_match"),
    "kit_match false, match false": (_lvs(match=False, kit_match=False, reasons=["pin EN missing"]), "kit_match"),
    "a mismatch with no reason": (_lvs(match=False), "no reason"),
    "reasons a text": (_lvs(reasons="pin EN missing"), "reasons"),
    "a coil check that fails": (_lvs(coils=[{"name": "l1", "ok": False}]), "coils"),
    "a coil check with a text ok": (_lvs(coils=[{"name": "l1", "ok": "true"}]), "coils"),
    "coils null": (_lvs(coils=None), "coils"),
}


@pytest.mark.parametrize("kind,what", [*(("drc", w) for w in sorted(DRC_BAD)),
                                       *(("lvs", w) for w in sorted(LVS_BAD))])
def test_a_record_that_contradicts_itself_fails_naming_the_field(kind, what):
    rec, field = (DRC_BAD if kind == "drc" else LVS_BAD)[what]
    why = signoff_failure(kind, rec, f"x/{kind}.json")
    assert why is not None and why.startswith(f"x/{kind}.json: ") and field in why, (what, why)


def test_one_failing_coil_among_passing_ones_fails():
    ok = {"name": "l2", "ok": True}
    assert signoff_failure("lvs", _lvs(coils=[ok, dict(ok, name="l3")])) is None
    for at in range(3):
        coils = [dict(ok, name=f"l{i}") for i in range(3)]
        coils[at]["ok"] = False
        why = signoff_failure("lvs", _lvs(coils=coils))
        assert why is not None and f"fails on l{at}" in why


@pytest.mark.parametrize("kind,field", [
    *(("drc", f) for f in ("violations", "by_rule", "decks", "rules_checked", "antenna_rules")),
    *(("lvs", f) for f in ("match", "kit_match", "reasons", "coils"))])
def test_a_record_without_a_field_fails_naming_it(kind, field):
    rec = _drc() if kind == "drc" else _lvs()
    del rec[field]
    why = signoff_failure(kind, rec, f"x/{kind}.json")
    assert why is not None and why.startswith(f"x/{kind}.json: ") and field in why and "missing" in why


@pytest.mark.parametrize("kind", ["drc", "lvs"])
@pytest.mark.parametrize("rec", [[], None, "match", 0])
def test_a_record_that_is_no_object_fails(kind, rec):
    assert "not a JSON object" in signoff_failure(kind, rec, "x.json")


def test_an_unknown_kind_is_an_error():
    with pytest.raises(ValueError, match="'drc' or 'lvs'"):
        signoff_failure("pex", {})


# ---- (c) a record missing or garbled ----------------------------------------------

@pytest.mark.parametrize("kind", ["drc", "lvs"])
@pytest.mark.parametrize("garble", ["missing", "not JSON"])
def test_a_missing_or_garbled_record_fails_the_check_and_is_not_built(tmp_path, spec_figures, kind, garble):
    other = "lvs" if kind == "drc" else "drc"
    _place(tmp_path, kind, _case(f"{kind}_whole.json"))
    _place(tmp_path, other, _case(f"{other}_whole.json"))
    p = _build(tmp_path)
    f = getattr(p, kind)
    if garble == "missing":
        f.unlink()
    else:
        f.write_text('{"violations": 0, "by_rule": {')
    r = flow.check("c", p)
    mine = [x for x in r.failures if x.startswith(kind.upper())]
    assert len(mine) == 1 and f"{kind}.json" in mine[0] and garble in mine[0], r.failures
    entries, problems = flow.misses_status(tmp_path)
    assert kind.upper() not in _built(tmp_path)
    assert (garble == "not JSON") == any(f"{kind}.json is not JSON" in x for x in problems)
