"""The spec and sizing files: every row of the specification present, bad input stopped with file, row and fix."""
from __future__ import annotations

import re
import tomllib

import pytest

from conftest import CASES, ROOT
from heron.blocks.lna_c import DEVICE_KINDS, LnaC
from heron.sizing import load_sizing
from heron.spec import BINDING_ROWS, ROW_UNITS, load_spec
from heron.units import InputError, parse_quantity

SPEC = ROOT / "spec" / "spec.toml"


def test_spec_holds_every_row_of_the_brief():
    s = load_spec(SPEC)
    assert {r.name for r in s.rows} == set(ROW_UNITS)
    binding = {r.name: r for r in s.rows if r.binding}
    assert set(binding) == set(BINDING_ROWS)
    # the brief's binding figures, word for word
    assert (binding["s21_db"].brief, binding["s21_db"].kind) == (15.0, "window_min")
    assert (binding["nf_db"].brief, binding["nf_db"].kind) == (4.0, "window_max")
    assert (binding["s11_db"].brief, binding["s11_db"].kind) == (-10.0, "window_max")
    assert (binding["pdc_mw"].brief, binding["pdc_mw"].kind) == (6.0, "max")
    assert (binding["wakeup_ns"].brief, binding["wakeup_ns"].kind) == (100.0, "max")
    assert (binding["k_min"].brief, binding["k_min"].strict) == (1.0, True)
    assert (binding["delta_max"].brief, binding["delta_max"].strict) == (1.0, True)
    assert s.row("iip3_dbm").brief == -10.0 and not s.row("iip3_dbm").binding
    # the band, ports and supply of the brief
    assert (s.band.f_low_hz, s.band.f_high_hz) == (2.515e9, 4.9e9)
    assert (s.stability.f_low_hz, s.stability.f_high_hz) == (0.1e9, 20e9)
    assert (s.z0_ohm, s.vdd_v) == (50.0, 1.2)
    tt = s.corner("tt")
    assert (tt.mos, tt.res, tt.cap, tt.temp_c, tt.vdd_v) == ("mos_tt", "res_typ", "cap_typ", 27.0, 1.2)
    assert len(s.corners) >= 3


def test_limits_in_force_equal_the_brief_until_revised():
    for r in load_spec(SPEC).rows:
        if r.brief is not None:
            assert r.limit == r.brief or r.revision_reason.strip(), r.name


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
