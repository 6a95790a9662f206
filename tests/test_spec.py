"""The spec and sizing files: every row of the specification present, bad input stopped with file, row and fix."""
from __future__ import annotations

import re
import tomllib

import pytest

from conftest import CASES, ROOT
from heron.blocks.lna_c import DEVICE_KINDS, LnaC
from heron.sizing import load_sizing
from heron.spec import (BINDING_ROWS, ROW_UNITS, SPEC_BAND_HZ, SPEC_STABILITY_HZ, SPEC_VDD_V, SPEC_Z0_OHM,
                        SPECIFICATION, TABLE, load_spec)
from heron.units import InputError, parse_quantity

SPEC = ROOT / "spec" / "spec.toml"


SPECIFICATION_TEXT = ROOT / "tests" / "fixtures" / "specification.md"


def _specification_text() -> str:
    """The specification, word for word (a committed copy, held to the shared document)."""
    text = SPECIFICATION_TEXT.read_text()
    shared = ROOT.parent / "shared" / "specification.md"
    assert shared.is_file(), f"{shared} missing: CI copies the shared folder beside the project"
    assert shared.read_text() == text, f"{SPECIFICATION_TEXT.relative_to(ROOT)} differs from {shared}: copy it again"
    return " ".join(text.split())


def test_the_code_table_is_the_specifications_words():
    """heron.spec.SPECIFICATION, which the loader holds the spec file to, against the text."""
    t = _specification_text()
    m = re.search(r"Binding rows at ([\d.]+) to ([\d.]+) GHz, ([\d.]+) V, (\d+) ohm: S21 at least (\d+) dB; "
                  r"NF at most (\d+) dB; S11 at most (-\d+) dB; DC power at most (\d+) mW; S21 within 1 dB of "
                  r"final at most (\d+) ns after enable; K > (\d+) and \|Δ\| < (\d+) from ([\d.]+) to (\d+) GHz\. "
                  r"Stretch: IIP3 of (-\d+) dBm or better, S22, S12, off-state current, area\.", t)
    assert m, "the specification's table sentence was not found; read it again"
    f_lo, f_hi, vdd, z0, s21, nf, s11, pdc, wake, k, delta, st_lo, st_hi, iip3 = map(float, m.groups())
    assert SPEC_BAND_HZ == (f_lo * 1e9, f_hi * 1e9) and SPEC_STABILITY_HZ == (st_lo * 1e9, st_hi * 1e9)
    assert (SPEC_VDD_V, SPEC_Z0_OHM) == (vdd, z0)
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
