"""The spec and sizing files: every row of the specification present, bad input stopped with file, row and fix."""
from __future__ import annotations

import re
import tomllib

import pytest

from conftest import CASES, ROOT
from heron.blocks.lna_c import DEVICE_KINDS, LnaC
from heron.sizing import load_sizing
from heron.spec import (BINDING_ROWS, ROW_UNITS, SPEC_BAND_HZ, SPEC_MC_RUNS, SPEC_SETTLE_DB, SPEC_STABILITY_HZ,
                        SPEC_VDD_V, SPEC_Z0_OHM, SPECIFICATION, TABLE, load_spec)
from heron.units import InputError, parse_quantity

SPEC = ROOT / "spec" / "spec.toml"


# The specification, word for word, beside the project (CI copies the shared folder there; it
# is not committed: it is the user's text, quoted by the command that copied it).
SPECIFICATION_TEXT = ROOT.parent / "shared" / "specification.md"


def _specification_text() -> str:
    assert SPECIFICATION_TEXT.is_file(), f"{SPECIFICATION_TEXT} missing: copy the shared folder beside the project"
    return " ".join(SPECIFICATION_TEXT.read_text().split())


def test_the_code_table_is_the_specifications_words():
    """heron.spec.SPECIFICATION, which the loader holds the spec file to, against the text."""
    t = _specification_text()
    m = re.search(r"Binding rows at ([\d.]+) to ([\d.]+) GHz, ([\d.]+) V, (\d+) ohm: S21 at least (\d+) dB; "
                  r"NF at most (\d+) dB; S11 at most (-\d+) dB; DC power at most (\d+) mW; S21 within (\d+) dB of "
                  r"final at most (\d+) ns after enable; K > (\d+) and \|Δ\| < (\d+) from ([\d.]+) to (\d+) GHz\. "
                  r"Stretch: IIP3 of (-\d+) dBm or better, S22, S12, off-state current, area\.", t)
    assert m, "the specification's table sentence was not found; read it again"
    f_lo, f_hi, vdd, z0, s21, nf, s11, pdc, settle, wake, k, delta, st_lo, st_hi, iip3 = map(float, m.groups())
    assert SPEC_BAND_HZ == (f_lo * 1e9, f_hi * 1e9) and SPEC_STABILITY_HZ == (st_lo * 1e9, st_hi * 1e9)
    assert (SPEC_VDD_V, SPEC_Z0_OHM) == (vdd, z0)
    assert SPEC_SETTLE_DB == settle
    mc = re.search(r"(\d+) to (\d+) fixed-seed Monte Carlo runs, more via make mc", t)
    assert mc, "the specification's Monte Carlo count was not found; read it again"
    assert SPEC_MC_RUNS == tuple(map(int, mc.groups()))
    want = {"s21_db": ("window_min", "band", False, s21), "nf_db": ("window_max", "band", False, nf),
            "s11_db": ("window_max", "band", False, s11), "pdc_mw": ("max", "dc", False, pdc),
            "wakeup_ns": ("max", "step", False, wake), "k_min": ("window_min", "stability", True, k),
            "delta_max": ("window_max", "stability", True, delta), "iip3_dbm": ("min", "band", False, iip3),
            "s22_db": ("window_max", "band", False, None), "s12_db": ("window_max", "band", False, None),
            "ioff_ua": ("max", "dc", False, None), "area_mm2": ("max", "layout", False, None)}
    assert {r.name: (r.kind, r.over, r.strict, r.figure) for r in SPECIFICATION} == want
    assert {r.name for r in SPECIFICATION if r.binding} == set(list(want)[:7])


def test_spec_file_holds_every_row_at_the_specifications_figure():
    s = load_spec(SPEC)
    assert {r.name for r in s.rows} == set(ROW_UNITS)
    assert {r.name for r in s.rows if r.binding} == set(BINDING_ROWS)
    for r in s.rows:
        t = TABLE[r.name]
        assert (r.kind, r.over, r.strict, r.binding) == (t.kind, t.over, t.strict, t.binding), r.name
        if t.figure is None:
            assert r.target and r.figure is None, r.name        # our target, gating nothing
        else:
            assert not r.target and r.limit == t.figure, r.name
    # every binding limit in force, as the specification writes it
    assert {r.name: r.limit for r in s.binding_rows} == {
        "s21_db": 15.0, "nf_db": 4.0, "s11_db": -10.0, "pdc_mw": 6.0, "wakeup_ns": 100.0, "k_min": 1.0,
        "delta_max": 1.0}
    assert s.row("iip3_dbm").limit == -10.0 and not s.row("iip3_dbm").binding
    assert (s.band.f_low_hz, s.band.f_high_hz) == (2.515e9, 4.9e9)
    assert (s.stability.f_low_hz, s.stability.f_high_hz) == (0.1e9, 20e9)
    assert (s.z0_ohm, s.vdd_v) == (50.0, 1.2)
    tt = s.corner("tt")
    assert (tt.mos, tt.res, tt.cap, tt.temp_c, tt.vdd_v) == ("mos_tt", "res_typ", "cap_typ", 27.0, 1.2)
    assert len(s.corners) >= 3


# One mutated spec file per way a row may differ from the specification's table; each is
# spec/spec.toml with one line changed, and the loader refuses it naming the row and the figure.
MUTATED = {
    "spec_s21_limit_14p9.toml": ("s21_db", ["14.9 dB", "specification's figure 15 dB", "restore"]),
    "spec_nf_limit_4p1.toml": ("nf_db", ["4.1 dB", "specification's figure 4 dB", "restore"]),
    "spec_nf_as_minimum.toml": ("nf_db", ["kind", "a maximum", "nf_db <= 4 dB", 'kind = "window_max"']),
    "spec_s11_over_stability.toml": ("s11_db", ["over", "'band'", "s11_db <= -10 dB", 'over = "band"']),
    "spec_k_not_strict.toml": ("k_min", ["strict", "k_min > 1", "strict = true"]),
    "spec_k_strict_as_string.toml": ("k_min", ["strict", "not a boolean", "no quotes"]),
    "spec_delta_strict_string_false.toml": ("delta_max", ["strict", "not a boolean", "no quotes"]),
}


@pytest.mark.parametrize("case", sorted(MUTATED))
def test_a_mutated_spec_file_is_refused_naming_row_and_figure(case):
    path = CASES / case
    ours, theirs = SPEC.read_text().splitlines(), path.read_text().splitlines()
    changed = [(a, b) for a, b in zip(ours, theirs) if a != b]
    assert len(ours) == len(theirs) and len(changed) == 1, \
        f"{case} must be spec/spec.toml with one line changed; copy spec.toml again and change that line"
    row, expect = MUTATED[case]
    with pytest.raises(InputError) as e:
        load_spec(path)
    msg = str(e.value)
    assert str(path) in msg and f"[[row]] {row}" in msg, msg
    for want in expect:
        assert want in msg, (want, msg)


CASES_SPEC = tomllib.loads((CASES / "spec_mutations.toml").read_text())["case"]


@pytest.mark.parametrize("case", CASES_SPEC, ids=[c["name"] for c in CASES_SPEC])
def test_bad_spec_stops_with_file_row_and_fix(case, tmp_path):
    text = SPEC.read_text()
    assert case["find"] in text, f"case {case['name']!r} no longer applies to spec.toml"
    bad = tmp_path / "spec.toml"
    bad.write_text(text.replace(case["find"], case["replace"], 1))
    with pytest.raises(InputError) as e:
        load_spec(bad)
    msg = str(e.value)
    assert str(bad) in msg
    for want in case["expect"]:
        assert want in msg, f"{want!r} not in: {msg}"


def test_sizing_unknown_parameter_names_device_and_parameter():
    with pytest.raises(InputError, match=r"sizing_c_unknown_param.toml \[mn\].*wf"):
        load_sizing(CASES / "sizing_c_unknown_param.toml", block="lna_c", devices={"mn": "nmos"})


def test_sizing_wrong_unit_names_device_and_field():
    with pytest.raises(InputError, match=r"\[mn\] w.*frequency.*length"):
        load_sizing(CASES / "sizing_c_wrong_unit.toml", block="lna_c", devices={"mn": "nmos"})


def test_sizing_missing_device_and_kit_limits(tmp_path):
    real = (ROOT / "spec" / "sizing_c.toml").read_text()
    p = tmp_path / "s.toml"
    p.write_text(real.replace("[cout]", "[cout_gone]"))
    with pytest.raises(InputError, match=r"cout"):
        LnaC.from_file(p)
    i = real.index("[mn]")
    p.write_text(real[:i] + re.sub(r'^w = ".*"$', 'w = "2 um"', real[i:], count=1, flags=re.M))  # < 0.15 um fingers
    with pytest.raises(InputError, match=r"\[mn\].*finger width"):
        LnaC.from_file(p)
    i = real.index("[cin]")
    p.write_text(real[:i] + real[i:].replace('w = "70 um"', 'w = "80 um"', 1).replace('l = "70 um"', 'l = "80 um"', 1))
    with pytest.raises(InputError, match=r"\[cin\].*MIM.g"):
        LnaC.from_file(p)


def test_block_ports_and_devices():
    b = LnaC.from_file(ROOT / "spec" / "sizing_c.toml")
    assert b.ports == ("rfin", "rfout", "en", "vdd", "vss")
    assert {d.name for d in b.devices()} == set(DEVICE_KINDS)
    spice, cdl = b.spice(), b.cdl()
    assert ".subckt lna_c rfin rfout en vdd vss" in spice and ".subckt lna_c rfin rfout en vdd vss" in cdl
    # LVS reads element lines; ngspice needs the kit's subcircuits
    assert all(l[0] in "MRCD" for l in cdl.splitlines() if l and l[0] not in "*.")
    assert all(l[0] == "X" for l in spice.splitlines() if l and l[0] not in "*.")
    # only kit devices, no ideal element in the block
    kit = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim", "dantenna", "dpantenna")
    models = {l.split()[5] if l[0] in "XM" and len(l.split()) > 5 and l.split()[5].startswith("sg13") else
              next(t for t in l.split() if t in kit)
              for l in spice.splitlines() if l.startswith("X")}
    assert models <= set(kit)


def test_quantity_parser():
    assert parse_quantity("2.515 GHz", expect="Hz", where="x") == 2.515e9
    assert parse_quantity("-40 degC", expect="degC", where="x") == -40
    assert parse_quantity("80 um", expect="um", where="x") == pytest.approx(80)
    with pytest.raises(InputError, match="unknown unit"):
        parse_quantity("3 furlongs", expect="Hz", where="x")
    with pytest.raises(InputError, match="cannot read"):
        parse_quantity("fast", expect="Hz", where="x")


@pytest.mark.parametrize("f1,f2,ok", [
    ("4.88 GHz", "4.89 GHz", True),     # 2 f2 - f1 = 4.90 GHz: on the band's upper edge
    ("4.89 GHz", "4.9 GHz", False),     # 4.91 GHz: 10 MHz past it
    ("2.535 GHz", "2.54 GHz", True),    # 2 f1 - f2 = 2.53 GHz, inside the lower edge
    ("2.52 GHz", "2.525 GHz", True),    # 2.515 GHz: on the lower edge
    ("2.515 GHz", "2.52 GHz", False),   # 2.51 GHz: 5 MHz below it
])
def test_twotone_products_at_the_band_edges(tmp_path, f1, f2, ok):
    """Both IM3 products must lie in the band, its edges included."""
    text = SPEC.read_text().replace('f1 = "3.69 GHz"', f'f1 = "{f1}"', 1).replace('f2 = "3.7 GHz"', f'f2 = "{f2}"', 1)
    p = tmp_path / "spec.toml"
    p.write_text(text)
    if ok:
        tt = load_spec(p).twotone
        assert (tt.f1_hz, tt.f2_hz) == (parse_quantity(f1, expect="Hz", where="x"),
                                        parse_quantity(f2, expect="Hz", where="x"))
    else:
        with pytest.raises(InputError, match="outside the band"):
            load_spec(p)


def _step(env_extra: dict, *args: str):
    import os
    import subprocess
    import sys
    env = dict(os.environ, **env_extra)
    return subprocess.run([sys.executable, "-m", "heron", *args], cwd=ROOT, env=env, capture_output=True,
                          text=True)


@pytest.mark.parametrize("env_extra,words", [
    ({"HERON_KIT": "nokit"}, ["nokit", "kit 'nokit'", "HERON_KIT", "ihp-sg13g2"]),
    ({"PDK_ROOT": "/nokit"}, ["nokit", "no ihp-sg13g2 kit under $PDK_ROOT (/nokit)"]),
])
def test_a_step_with_the_kit_named_nokit_stops_naming_it(env_extra, words):
    """The layout step draws with the kit's PCells: without the kit it stops, exit 2, naming it."""
    r = _step(env_extra, "gds", "c")
    assert r.returncode == 2, (r.returncode, r.stdout, r.stderr)
    for w in words:
        assert w in r.stderr, (w, r.stderr)
    assert "Traceback" not in r.stderr


# ---- the benches' conditions that the specification fixes --------------------------
# "S21 within 1 dB of final at most 100 ns after enable": the settle band is part of the
# wake-up row, and the bench must run long enough to judge it; "20 to 60 fixed-seed Monte
# Carlo runs"; "a short fixed-seed Monte Carlo where matching matters"; "at typical and at
# least two extreme corners". Each edit of spec/spec.toml just past the specification's
# figure (both sides where there are two) is refused naming the field and the figure; the
# edit just inside loads. t_stop's least is t_enable + t_rise / 2 + 100 ns + final_window:
# 10 + 0.05 + 100 + 40 = 150.05 ns in the committed file.
CONDITIONS = [
    # (case, find, replace, refused, words the refusal holds)
    ("settle 1.01 dB", 'settle = "1 dB"', 'settle = "1.01 dB"', True, ["[wakeup] settle", "1.01 dB", "1 dB"]),
    ("settle 0.99 dB", 'settle = "1 dB"', 'settle = "0.99 dB"', True, ["[wakeup] settle", "0.99 dB", "1 dB"]),
    ("settle written 1.000 dB", 'settle = "1 dB"', 'settle = "1.000 dB"', False, []),
    ("settle with no unit", 'settle = "1 dB"', 'settle = "1"', True, ["[wakeup] settle"]),
    ("settle removed", 'settle = "1 dB"\n', '', True, ["[wakeup]", "settle", "missing"]),
    ("samples 19", "samples = 20", "samples = 19", True, ["[montecarlo] samples", "19", "20 to 60"]),
    ("samples 61", "samples = 20", "samples = 61", True, ["[montecarlo] samples", "61", "20 to 60"]),
    ("samples 60", "samples = 20", "samples = 60", False, []),
    ("samples 20.0", "samples = 20", "samples = 20.0", True, ["[montecarlo] samples", "integer"]),
    ("samples removed", "samples = 20\n", "", True, ["[montecarlo]", "samples", "missing"]),
    ("t_stop 150.04 ns", 't_stop = "160 ns"', 't_stop = "150.04 ns"', True,
     ["[wakeup] t_stop", "150.04 ns", "wakeup_ns <= 100 ns", "10.05 ns", "150.05 ns"]),
    ("t_stop 150.05 ns", 't_stop = "160 ns"', 't_stop = "150.05 ns"', False, []),
    ("t_rise 20.2 ns", 't_rise = "0.1 ns"', 't_rise = "20.2 ns"', True,
     ["[wakeup] t_stop", "20.1 ns", "160.1 ns"]),
    ("final window 50 ns", 'final_window = "40 ns"', 'final_window = "50 ns"', True,
     ["[wakeup] t_stop", "50 ns", "160.05 ns"]),
    ("enable at 20 ns", 't_enable = "10 ns"', 't_enable = "20 ns"', True, ["[wakeup] t_stop", "20.05 ns"]),
    ("CI Monte Carlo without a mismatch kind", 'ci_kinds = ["mismatch", "process"]', 'ci_kinds = ["process"]',
     True, ["[montecarlo] ci_kinds", "mismatch", "matching"]),
    ("CI Monte Carlo of mismatch alone", 'ci_kinds = ["mismatch", "process"]', 'ci_kinds = ["mismatch"]',
     False, []),
    ("ff_cold at 27 C: one extreme corner", 'temp = "-40 degC"\nvdd = "1.26 V"', 'temp = "27 degC"\nvdd = "1.26 V"',
     True, ["[[corner]]", "1 extreme corner(s) (ss_hot)", "ff_cold (ff-rwcs-cbcs-27C-1.26V)",
            "at least two extreme corners"]),
    ("ss_hot at typical MIM: one extreme corner", 'cap = "cap_wcs"\ntemp = "85 degC"',
     'cap = "cap_typ"\ntemp = "85 degC"', True,
     ["[[corner]]", "1 extreme corner(s) (ff_cold)", "ss_hot (ss-rbcs-ctyp-85C-1.14V)"]),
    ("ff_cold at -40 C, 1.26 V another vertex", 'res = "res_wcs"\ncap = "cap_bcs"\ntemp = "-40 degC"',
     'res = "res_bcs"\ncap = "cap_bcs"\ntemp = "-40 degC"', False, []),
]


@pytest.mark.parametrize("case,find,replace,refused,words", CONDITIONS, ids=[c[0] for c in CONDITIONS])
def test_bench_conditions_the_specification_fixes(tmp_path, case, find, replace, refused, words):
    text = SPEC.read_text()
    assert text.count(find) >= 1, f"case {case!r} no longer applies to spec.toml"
    f = tmp_path / "spec.toml"
    f.write_text(text.replace(find, replace, 1))
    if not refused:
        load_spec(f)
        return
    _refused_naming(f, words)


def _refused_naming(f, words: list[str]) -> None:
    """load_spec(f) stops with an error that names the file and holds every one of words."""
    with pytest.raises(InputError) as e:
        load_spec(f)
    msg = str(e.value)
    assert str(f) in msg, msg
    for w in words:
        assert w in msg, (w, msg)


# ../shared/cases/c-spec-conditions: the spec file as of c5eb218 and three copies with one
# line changed, each of which the loader must refuse naming the field and the specification's figure.
SHARED_CONDITIONS = ROOT.parent / "shared" / "cases" / "c-spec-conditions"
SHARED_EXPECT = {
    "spec_whole.toml": None,
    "spec_settle_2db.toml": ["[wakeup] settle", "2 dB", "specification's 1 dB", "S21 within 1 dB of final"],
    "spec_mc_samples_5.toml": ["[montecarlo] samples", "5 runs", "20 to 60 fixed-seed Monte Carlo runs"],
    "spec_wakeup_t_stop_60ns.toml": ["[wakeup] t_stop", "60 ns", "wakeup_ns <= 100 ns", "final_window (40 ns)",
                                     "150.05 ns"],
}


@pytest.mark.parametrize("name", sorted(SHARED_EXPECT))
def test_shared_case_spec_conditions(name):
    assert SHARED_CONDITIONS.is_dir(), f"{SHARED_CONDITIONS} missing: CI copies ../shared beside the project"
    assert sorted(x.name for x in SHARED_CONDITIONS.glob("*.toml")) == sorted(SHARED_EXPECT), "the case's files changed"
    whole = (SHARED_CONDITIONS / "spec_whole.toml").read_text().splitlines()
    f = SHARED_CONDITIONS / name
    lines = f.read_text().splitlines()
    assert len(lines) == len(whole) and sum(a != b for a, b in zip(lines, whole)) == (0 if name == "spec_whole.toml"
                                                                                      else 1), name
    expect = SHARED_EXPECT[name]
    if expect is None:
        assert load_spec(f).wakeup.settle_db == SPEC_SETTLE_DB
        return
    _refused_naming(f, expect)
