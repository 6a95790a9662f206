"""Inputs range-checked, tried as a new user would: every case file in tests/cases/ stops
with an InputError naming the file, the device (or the specification's table and field)
and the fix; and at every limit (heron/kit.py LIMITS) a value just inside loads while one
just past it stops.
"""
from __future__ import annotations

import re

import pytest

from conftest import CASES, ROOT
from heron import __main__ as cli
from heron import flow
from heron.blocks import lna_a, lna_c
from heron.blocks.lna_c import LnaC
from heron.blocks.spiral_probe import SpiralProbe
from heron.kit import LIMITS
from heron.sizing import load_sizing, load_spirals
from heron.spec import load_spec
from heron.units import InputError

SIZING_C = ROOT / "spec" / "sizing_c.toml"
SPEC = ROOT / "spec" / "spec.toml"
PROBE = ROOT / "spec" / "sizing_spiral_probe.toml"


def _refused(load, path, words) -> str:
    with pytest.raises(InputError) as e:
        load()
    msg = str(e.value)
    assert str(path) in msg, msg
    for w in words:
        assert w in msg, f"{w!r} not in: {msg}"
    return msg


# ---- sizing cases of block C: one device each, loaded with C's own kinds for it --------------

# (case file, device, words the message must hold: the device's field, the limit, the fix)
C_CASES = [
    ("sizing_c_mos_w_huge.toml", "mn", ["[mn] w", "1e+09 um", "above 1000 um", "split it"]),
    ("sizing_c_mos_l_huge.toml", "mn", ["[mn] l", "1e+09 um", "above 10 um", "shorten it"]),
    ("sizing_c_mos_finger_wide.toml", "mn", ["[mn]", "finger width 55 um", "above", "use more fingers"]),
    ("sizing_c_mos_ng_many.toml", "mn", ["[mn] ng", "200 fingers", "100", "use wider fingers"]),
    ("sizing_c_nmos_slot_pmos.toml", "mn",
     ["[mn] model", "'sg13_lv_pmos' is a PMOS model", "[mn] of block lna_c is an NMOS slot",
      "use model = 'sg13_lv_nmos'"]),
    ("sizing_c_pmos_slot_nmos.toml", "mp",
     ["[mp] model", "'sg13_lv_nmos' is an NMOS model", "[mp] of block lna_c is a PMOS slot",
      "use model = 'sg13_lv_pmos'"]),
    ("sizing_c_w_negative.toml", "mn", ["[mn] w", "-55 um", "must be positive", "give the size in um"]),
    ("sizing_c_w_zero.toml", "mn", ["[mn] w", "0 um", "must be positive", "give the size in um"]),
    ("sizing_c_rppd_l_huge.toml", "rf", ["[rf] l", "1e+09 um", "above 1000 um", "shorten it"]),
    ("sizing_c_rppd_w_negative.toml", "rf", ["[rf] w", "-4 um", "must be positive", "give the size in um"]),
    ("sizing_c_cmim_l_zero.toml", "cin", ["[cin] l", "0 um", "must be positive", "give the size in um"]),
    ("sizing_c_diode_w_negative.toml", "dant",
     ["[dant] w", "-0.48 um", "must be positive", "give the size in um"]),
]


@pytest.mark.parametrize("case,dev,words", C_CASES, ids=[c[0] for c in C_CASES])
def test_sizing_case_of_c_stops_with_file_device_and_fix(case, dev, words):
    p = CASES / case
    msg = _refused(lambda: load_sizing(p, block=lna_c.NAME, devices={dev: lna_c.DEVICE_KINDS[dev]}), p, words)
    assert "fewer fingers" not in msg   # a zero or negative width is no finger-count matter


def test_every_sizing_case_of_c_is_tried():
    assert {c[0] for c in C_CASES} >= {p.name for p in CASES.glob("sizing_c_*.toml")} - {
        "sizing_c_unknown_param.toml", "sizing_c_wrong_unit.toml"}   # those two: tests/test_spec.py


def test_polarity_of_every_mos_slot_is_declared():
    """Each block's MOS slots say nmos or pmos, and its sizing file gives each the model of
    that polarity (the loader holds them to it; this names the slots as the circuits draw them)."""
    from heron.blocks import lna_b, spiral_probe
    assert {d: k for d, k in lna_c.DEVICE_KINDS.items() if k in ("nmos", "pmos")} == {
        "mn": "nmos", "mp": "pmos", "mb": "pmos", "mpu": "pmos", "men": "nmos"}
    assert {d: k for d, k in lna_a.DEVICE_KINDS.items() if k in ("nmos", "pmos")} == {
        "mn1": "nmos", "mp1": "pmos", "mb": "pmos", "mpu": "pmos", "men": "nmos", "m2": "nmos", "m3": "nmos"}
    assert set(lna_b.DEVICE_KINDS.values()) - {"res", "cap"} == {"nmos"}
    assert spiral_probe.DEVICE_KINDS == {"mt": "nmos"}
    for mod in (lna_a, lna_b, lna_c, spiral_probe):
        assert "mos" not in mod.DEVICE_KINDS.values()
    # every committed sizing file still loads
    assert len(lna_a.from_file(ROOT / "spec" / "sizing_a.toml").sizes) == len(lna_a.DEVICE_KINDS)
    assert len(lna_b.from_file(ROOT / "spec" / "sizing_b.toml").sizes) == len(lna_b.DEVICE_KINDS)
    assert len(LnaC.from_file(SIZING_C).sizing.sizes) == len(lna_c.DEVICE_KINDS)
    assert SpiralProbe.from_files(ROOT / "spec" / "sizing_a.toml", PROBE).sizing["mt"].model == "sg13_lv_nmos"


# ---- sizing files of block A that are no sizing file ------------------------------------------

# (case file, words of every refusal, words when the loader knows the block: A's own path)
A_CASES = [
    ("sizing_a_empty.toml", ["empty", "one table per device"], ['block = "lna_a"', "[mn1]"]),
    ("sizing_a_not_toml.toml", ["not valid TOML", "fix the syntax"], ['block = "lna_a"']),
    ("sizing_a_not_devices.toml", ["[mn1]", "a single value, not a table", "write [mn1] on a line of its own"],
     []),
    ("sizing_a_no_block.toml", ["no block line", "not a sizing file"], ['block = "lna_a"']),
    ("sizing_a_binary.toml", ["not a text file"], ['block = "lna_a"']),
]


@pytest.mark.parametrize("case,words,own", A_CASES, ids=[c[0] for c in A_CASES])
def test_sizing_file_of_a_that_is_no_sizing_file_stops_with_file_and_fix(case, words, own):
    p = CASES / case
    _refused(lambda: lna_a.from_file(p), p, words + own)
    # the spirals' path (python -m heron spirals a) reads the same file: the same stop
    _refused(lambda: load_spirals(p), p, words)
    _refused(lambda: SpiralProbe.from_files(p, PROBE), p, words)


def test_design_without_spirals_stops_the_probe_with_file_and_fix():
    _refused(lambda: SpiralProbe.from_files(SIZING_C, PROBE), SIZING_C,
             ["no spiral", "pass the sizing file of a design with spirals"])


def test_command_line_answers_a_bad_sizing_file_with_an_error_not_a_traceback(tmp_path, monkeypatch, capsys):
    """python -m heron as a new user runs it: exit 2 and one line naming file, device and fix."""
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "sizing_a.toml").write_bytes((CASES / "sizing_a_not_toml.toml").read_bytes())
    (tmp_path / "spec" / "sizing_spiral_probe.toml").write_bytes(PROBE.read_bytes())
    real_c = SIZING_C.read_text()
    i = real_c.index("[mn]")
    (tmp_path / "spec" / "sizing_c.toml").write_text(
        real_c[:i] + real_c[i:].replace('model = "sg13_lv_nmos"', 'model = "sg13_lv_pmos"', 1))
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    monkeypatch.setitem(flow.BLOCKS, "c", (LnaC, tmp_path / "spec" / "sizing_c.toml"))
    assert cli.main(["spirals", "a"]) == 2
    err = capsys.readouterr().err
    assert err.startswith("error: spec/sizing_a.toml: not valid TOML") and "fix the syntax" in err
    assert cli.main(["netlist", "c"]) == 2
    err = capsys.readouterr().err
    assert err.startswith("error: spec/sizing_c.toml [mn] model: 'sg13_lv_pmos' is a PMOS model")
    assert "use model = 'sg13_lv_nmos'" in err
    assert not (tmp_path / "build").exists()


# ---- each range of a size: just inside loads, just past stops ---------------------------------

def _set(text: str, dev: str, fields: dict[str, str]) -> str:
    """The sizing text with fields of one device's table replaced."""
    i = text.index(f"[{dev}]")
    j = text.find("\n[", i + 1)
    j = len(text) if j < 0 else j
    tbl = text[i:j]
    for k, v in fields.items():
        tbl, n = re.subn(rf'^{k} = .*$', f"{k} = {v}", tbl, count=1, flags=re.M)
        assert n == 1, (dev, k)
    return text[:i] + tbl + text[j:]


k = LIMITS
# (id, device, fields just inside, fields just past, words of the refusal)
SIZE_EDGES = [
    ("mos l max", "mn", {"l": f'"{k.mos_l_max_um:g} um"'}, {"l": f'"{k.mos_l_max_um + 0.005:g} um"'},
     ["[mn] l", "above"]),
    ("mos l min", "mn", {"l": f'"{k.mos_l_min_um:g} um"'}, {"l": f'"{k.mos_l_min_um - 0.005:g} um"'},
     ["[mn] l", "below Lmin"]),
    ("mos w total max", "mn", {"w": f'"{k.mos_w_max_um:g} um"', "ng": str(k.mos_ng_max)},
     {"w": f'"{k.mos_w_max_um + 0.5:g} um"', "ng": str(k.mos_ng_max)}, ["[mn] w", "above", "split it"]),
    ("mos finger w max", "mp", {"w": f'"{k.mos_w_finger_max_um:g} um"', "ng": "1"},
     {"w": f'"{k.mos_w_finger_max_um + 0.005:g} um"', "ng": "1"}, ["[mp]", "finger width", "more fingers"]),
    ("mos finger w min", "men", {"w": f'"{k.mos_w_finger_min_um:g} um"', "ng": "1"},
     {"w": f'"{k.mos_w_finger_min_um - 0.005:g} um"', "ng": "1"}, ["[men]", "finger width", "fewer fingers"]),
    ("mos ng max", "mp", {"w": '"250 um"', "ng": str(k.mos_ng_max)},
     {"w": '"252.5 um"', "ng": str(k.mos_ng_max + 1)}, ["[mp] ng", "use wider fingers"]),
    ("mos w positive", "mn", {"w": '"0.15 um"', "ng": "1"}, {"w": '"-0.15 um"', "ng": "1"},
     ["[mn] w", "must be positive"]),
    ("rppd l max", "rb", {"l": f'"{k.rppd_l_max_um:g} um"'}, {"l": f'"{k.rppd_l_max_um + 0.5:g} um"'},
     ["[rb] l", "above", "shorten it"]),
    ("rppd w max", "rb", {"w": f'"{k.rppd_w_max_um:g} um"'}, {"w": f'"{k.rppd_w_max_um + 0.5:g} um"'},
     ["[rb] w", "above"]),
    ("rppd min", "rf", {"w": f'"{k.rppd_w_min_um:g} um"'}, {"w": f'"{k.rppd_w_min_um - 0.005:g} um"'},
     ["[rf]", "below the kit minimum"]),
    ("rppd l positive", "rf", {"l": f'"{k.rppd_l_min_um:g} um"'}, {"l": '"0 um"'},
     ["[rf] l", "must be positive"]),
    ("cmim area max", "cc", {"w": '"75 um"', "l": '"75 um"'}, {"w": '"75 um"', "l": '"75.05 um"'},
     ["[cc]", "MIM.g"]),
    ("cmim side min", "cc", {"w": f'"{k.cmim_side_min_um:g} um"'}, {"w": f'"{k.cmim_side_min_um - 0.005:g} um"'},
     ["[cc]", "MIM.a"]),
    ("cmim w positive", "cc", {"w": '"35 um"'}, {"w": '"-35 um"'}, ["[cc] w", "must be positive"]),
    ("diode max", "dant", {"l": f'"{k.diode_l_max_um:g} um"'}, {"l": f'"{k.diode_l_max_um + 0.5:g} um"'},
     ["[dant] l", "above"]),
    ("diode min", "dant", {"w": f'"{k.diode_w_min_um:g} um"'}, {"w": f'"{k.diode_w_min_um - 0.005:g} um"'},
     ["[dant]", "below the PCell minimum"]),
]


@pytest.mark.parametrize("dev,inside,past,words", [e[1:] for e in SIZE_EDGES], ids=[e[0] for e in SIZE_EDGES])
def test_size_just_inside_its_range_loads_and_just_past_stops(tmp_path, dev, inside, past, words):
    real = SIZING_C.read_text()
    p = tmp_path / "sizing_c.toml"
    p.write_text(_set(real, dev, inside))
    LnaC.from_file(p)
    p.write_text(_set(real, dev, past))
    _refused(lambda: LnaC.from_file(p), p, words)


# ---- each range of the specification: just inside loads, just past stops ----------------------

# (id, find in spec.toml, value just inside, value just past, words of the refusal)
SPEC_EDGES = [
    ("supply max", 'vdd = "1.2 V"', f'vdd = "{k.vdd_max_v:g} V"', f'vdd = "{k.vdd_max_v + 0.005:g} V"',
     ["[supply] vdd", "1.08 .. 1.32 V"]),
    ("supply min", 'vdd = "1.2 V"', f'vdd = "{k.vdd_min_v:g} V"', f'vdd = "{k.vdd_min_v - 0.005:g} V"',
     ["[supply] vdd", "1.08 .. 1.32 V"]),
    ("corner supply max", 'vdd = "1.26 V"', f'vdd = "{k.vdd_max_v:g} V"', f'vdd = "{k.vdd_max_v + 0.005:g} V"',
     ["(ff_cold) vdd", "1.08 .. 1.32 V"]),
    ("corner supply min", 'vdd = "1.14 V"', f'vdd = "{k.vdd_min_v:g} V"', f'vdd = "{k.vdd_min_v - 0.005:g} V"',
     ["(ss_hot) vdd", "1.08 .. 1.32 V"]),
    ("temperature max", 'temp = "85 degC"', f'temp = "{k.temp_max_c:g} degC"',
     f'temp = "{k.temp_max_c + 0.5:g} degC"', ["(ss_hot) temp", "-40 .. 125 degC"]),
    ("temperature min", 'temp = "-40 degC"', f'temp = "{k.temp_min_c:g} degC"',
     f'temp = "{k.temp_min_c - 0.5:g} degC"', ["(ff_cold) temp", "-40 .. 125 degC"]),
    ("z0 min", 'z0 = "50 ohm"', f'z0 = "{k.z0_min_ohm:g} ohm"', f'z0 = "{k.z0_min_ohm - 0.01:g} ohm"',
     ["[ports] z0", "1 .. 1000 ohm"]),
    ("z0 max", 'z0 = "50 ohm"', f'z0 = "{k.z0_max_ohm:g} ohm"', f'z0 = "{k.z0_max_ohm + 1:g} ohm"',
     ["[ports] z0", "1 .. 1000 ohm"]),
    ("wake-up tone at the upper band edge", 'tone = "3.7 GHz"', 'tone = "4.9 GHz"', 'tone = "4.91 GHz"',
     ["[wakeup] tone", "outside the band"]),
    ("wake-up tone at the lower band edge", 'tone = "3.7 GHz"', 'tone = "2.515 GHz"', 'tone = "2.5 GHz"',
     ["[wakeup] tone", "outside the band"]),
    ("wake-up tone power max", 'tone_power = "-40 dBm"', f'tone_power = "{k.tone_dbm_max:g} dBm"',
     f'tone_power = "{k.tone_dbm_max + 0.1:g} dBm"', ["[wakeup] tone_power", "-100 .. -20 dBm"]),
    ("wake-up tone power min", 'tone_power = "-40 dBm"', f'tone_power = "{k.tone_dbm_min:g} dBm"',
     f'tone_power = "{k.tone_dbm_min - 0.1:g} dBm"', ["[wakeup] tone_power", "-100 .. -20 dBm"]),
    ("wake-up rise time positive", 't_rise = "0.1 ns"', 't_rise = "1 ps"', 't_rise = "0 ps"',
     ["[wakeup] t_rise", "must be positive"]),
    # the settle band is the specification's 1 dB and nothing else (tests/test_spec.py holds
    # 0.99 and 1.01 dB); zero is refused first as no band at all
    ("wake-up settle positive", 'settle = "1 dB"', 'settle = "1.0 dB"', 'settle = "0 dB"',
     ["[wakeup] settle", "must be positive"]),
    ("two-tone power max", 'powers = ["-35 dBm", "-30 dBm"]', f'powers = ["-25 dBm", "{k.tone_dbm_max:g} dBm"]',
     f'powers = ["-25 dBm", "{k.tone_dbm_max + 0.5:g} dBm"]', ["[twotone] powers", "-100 .. -20 dBm"]),
    ("stability window low", 'f_low = "0.1 GHz"', f'f_low = "{k.f_min_hz / 1e6:g} MHz"',
     f'f_low = "{k.f_min_hz / 1e6 - 0.01:g} MHz"', ["[stability] f_low", "0.001 .. 100 GHz"]),
    ("stability window high", 'f_high = "20 GHz"', f'f_high = "{k.f_max_hz / 1e9:g} GHz"',
     f'f_high = "{k.f_max_hz / 1e9 + 0.5:g} GHz"', ["[stability] f_high", "0.001 .. 100 GHz"]),
]


# The specification fixes the supply, the port impedance and the windows (heron.spec: the
# table's conditions): a value inside the range but not the specification's is refused too.
FIXED_BY_SPECIFICATION = {"supply max", "supply min", "z0 min", "z0 max", "stability window low",
                          "stability window high"}


SPEC_FIXED = [e for e in SPEC_EDGES if e[0] in FIXED_BY_SPECIFICATION]
SPEC_FREE = [e for e in SPEC_EDGES if e[0] not in FIXED_BY_SPECIFICATION]

# A named corner is a cell of the corner box ([box]): a corner's supply or temperature moved to
# its range's edge takes the box's axis with it (the value just inside), so that only the range
# is tested. (find in spec.toml, the axis with the edge value)
BOX_AXIS = {
    "corner supply max": ('vdd = ["1.14 V", "1.2 V", "1.26 V"]', f'vdd = ["1.14 V", "1.2 V", "{k.vdd_max_v:g} V"]'),
    "corner supply min": ('vdd = ["1.14 V", "1.2 V", "1.26 V"]', f'vdd = ["{k.vdd_min_v:g} V", "1.2 V", "1.26 V"]'),
    "temperature max": ('temp = ["-40 degC", "27 degC", "85 degC"]',
                        f'temp = ["-40 degC", "27 degC", "{k.temp_max_c:g} degC"]'),
    "temperature min": ('temp = ["-40 degC", "27 degC", "85 degC"]',
                        f'temp = ["{k.temp_min_c:g} degC", "27 degC", "85 degC"]'),
}


@pytest.mark.parametrize("find,inside,past,words", [e[1:] for e in SPEC_FIXED], ids=[e[0] for e in SPEC_FIXED])
def test_a_condition_the_specification_fixes_is_ranged_then_held(tmp_path, find, inside, past, words):
    text = SPEC.read_text()
    assert find in text, f"{find!r} no longer in spec.toml"
    p = tmp_path / "spec.toml"
    p.write_text(text.replace(find, inside, 1))
    _refused(lambda: load_spec(p), p, [words[0].split()[0], "differs from the specification's", "restore"])
    p.write_text(text.replace(find, past, 1))
    _refused(lambda: load_spec(p), p, words)


@pytest.mark.parametrize("name,find,inside,past,words", SPEC_FREE, ids=[e[0] for e in SPEC_FREE])
def test_condition_just_inside_its_range_loads_and_just_past_stops(tmp_path, name, find, inside, past, words):
    text = SPEC.read_text()
    assert find in text, f"{find!r} no longer in spec.toml"
    if name in BOX_AXIS:
        axis, edge = BOX_AXIS[name]
        assert axis in text, f"{axis!r} no longer in spec.toml [box]: update BOX_AXIS"
        text = text.replace(axis, edge, 1)
    p = tmp_path / "spec.toml"
    p.write_text(text.replace(find, inside, 1))
    load_spec(p)
    p.write_text(text.replace(find, past, 1))
    _refused(lambda: load_spec(p), p, words)


# ---- the limits against the kit ------------------------------------------------------------------

def test_size_and_condition_limits_are_the_kits(kit):
    """The MOS, rppd and diode limits are the kit PCells' parameter limits; the supply and
    temperature range are the corners the kit characterises its 1.2 V standard cells at."""
    import json
    tech = json.loads((kit / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib"
                       / "sg13g2_tech.json").read_text())["techParams"]

    def um(key: str) -> float:
        m = re.fullmatch(r"([\d.]+)([um])", tech[key])
        assert m, f"{key}: {tech[key]!r}"
        return float(m.group(1)) * (1.0 if m.group(2) == "u" else 1000.0)

    for mos in ("nmos", "pmos"):
        assert um(f"{mos}_minL") == LIMITS.mos_l_min_um and um(f"{mos}_maxL") == LIMITS.mos_l_max_um
        assert um(f"{mos}_minW") == LIMITS.mos_w_finger_min_um
        assert um(f"{mos}_maxW") == LIMITS.mos_w_finger_max_um
        assert int(tech[f"{mos}_maxNG"]) == LIMITS.mos_ng_max
    assert LIMITS.mos_w_max_um == LIMITS.mos_ng_max * LIMITS.mos_w_finger_max_um
    assert (um("rppd_minW"), um("rppd_minL")) == (LIMITS.rppd_w_min_um, LIMITS.rppd_l_min_um)
    assert (um("rppd_maxW"), um("rppd_maxL")) == (LIMITS.rppd_w_max_um, LIMITS.rppd_l_max_um)
    for model in LIMITS.diode_models:
        assert (um(f"{model}_maxW"), um(f"{model}_maxL")) == (LIMITS.diode_w_max_um, LIMITS.diode_l_max_um)
    libs = {p.name for p in (kit / "libs.ref" / "sg13g2_stdcell" / "lib").glob("*.lib")}
    lo, hi = LIMITS.vdd_min_v, LIMITS.vdd_max_v
    assert f"sg13g2_stdcell_slow_{lo:.2f}V_{LIMITS.temp_max_c:g}C.lib".replace(".", "p", 1) in libs, libs
    assert f"sg13g2_stdcell_fast_{hi:.2f}V_m{-LIMITS.temp_min_c:g}C.lib".replace(".", "p", 1) in libs, libs
    assert (lo + hi) / 2 == pytest.approx(1.2) and hi / 1.2 == pytest.approx(1.1)
