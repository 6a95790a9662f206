"""The antenna diode as a device: its netlist lines, its sizing rows and its limits against the kit.

The ngspice line must name the kit's subcircuit (diodes.lib: `.subckt dantenna
1 2`, anode then cathode, params w and l); the CDL line is the D element the
kit's LVS reads (terminals A C; A = w l and P = 2 (w + l) when a/p are
missing, which is what its extractor measures on the drawn Activ).

The kit's models in ngspice: dantenna's current steps 160x at -3 n kT/q (its
soft-breakdown fit), where a dantenna to vss on C's gate would sit when the
block is off; that is why C uses dpantenna to vdd, which stays reverse-biased
by 0.4 V or more and is smooth there. The junction capacitance is the one the
hand formula reads from diodes.lib.
"""
from __future__ import annotations

import json
import re
from dataclasses import replace

import pytest

from conftest import ROOT
from heron import ngspice
from heron.blocks.lna_c import DEVICE_KINDS, LnaC
from heron.devices import Diode, DiodeSize
from heron.hand import antenna_diode_c_f
from heron.kit import LIMITS
from heron.sizing import load_sizing
from heron.units import InputError

ROW = """block = "lna_c"
[dant]
model = "{model}"
w = "{w}"
l = "{l}"
"""


def _load(tmp_path, model="dantenna", w="0.48 um", l="0.48 um", extra=""):
    p = tmp_path / "sizing_diode.toml"
    p.write_text(ROW.format(model=model, w=w, l=l) + extra)
    return p, load_sizing(p, block="lna_c", devices={"dant": "diode"})


def test_spice_line_is_the_kits_subcircuit_anode_first():
    d = Diode("dant", anode="vss", cathode="gate", size=DiodeSize("dantenna", 0.48, 0.48))
    assert d.spice() == "Xdant vss gate dantenna w=0.48u l=0.48u"
    assert d.nets == ("vss", "gate")


def test_cdl_line_is_a_d_element_with_w_and_l():
    d = Diode("dant", anode="vss", cathode="gate", size=DiodeSize("dantenna", 0.48, 0.6))
    assert d.cdl() == "Ddant vss gate dantenna w=0.48u l=0.6u"
    # what the kit's LVS computes from it, and compares within 1 % with the layout's
    assert d.size.area_um2 == pytest.approx(0.288)
    assert d.size.perimeter_um == pytest.approx(2.16)


def test_block_c_carries_the_diode_on_the_gate():
    b = LnaC.from_file(ROOT / "spec" / "sizing_c.toml")
    assert DEVICE_KINDS["dant"] == "diode"
    d = {x.name: x for x in b.devices()}["dant"]
    assert (d.anode, d.cathode, d.size.model) == ("gate", "vdd", "dpantenna")
    assert "Xdant gate vdd dpantenna " in b.spice()
    assert "Ddant gate vdd dpantenna " in b.cdl()
    # small (the PCell's minimum) and counted by the antenna deck
    assert d.size.area_um2 > LIMITS.diode_area_min_um2
    assert (d.size.w_um, d.size.l_um) == (LIMITS.diode_w_min_um, LIMITS.diode_l_min_um)


def test_sizing_reads_a_diode_row(tmp_path):
    _, s = _load(tmp_path, model="dpantenna", w="0.6 um", l="0.5 um")
    assert s["dant"] == DiodeSize("dpantenna", 0.6, 0.5)


def test_sizing_unknown_diode_model_names_file_row_and_fix(tmp_path):
    with pytest.raises(InputError) as e:
        _load(tmp_path, model="dantena")
    msg = str(e.value)
    assert "sizing_diode.toml [dant] model" in msg and "'dantena'" in msg
    assert "dantenna or dpantenna" in msg


def test_sizing_too_small_diode_names_file_row_and_fix(tmp_path):
    for w, l in (("0.4 um", "0.48 um"), ("0.48 um", "0.3 um")):
        with pytest.raises(InputError) as e:
            _load(tmp_path, w=w, l=l)
        msg = str(e.value)
        assert "sizing_diode.toml [dant]" in msg and "PCell minimum 0.48 x 0.48 um" in msg
        assert "enlarge it" in msg


def test_diode_at_or_below_the_antenna_area_is_refused(monkeypatch):
    """has_diode needs area > Ant.g: a diode of exactly that area protects nothing.
    The PCell minimum keeps every drawable size above it today; the rule is checked
    on its own with the minimum lowered, so a kit with smaller diodes is still held."""
    import heron.devices as devices
    monkeypatch.setattr(devices, "LIMITS", replace(LIMITS, diode_w_min_um=0.1, diode_l_min_um=0.1))
    with pytest.raises(InputError, match=r"\[x\]: dantenna area 0.16 um2 is not above 0.16 um2 "
                                         r"\(Ant\.g\).*enlarge it"):
        DiodeSize("dantenna", 0.4, 0.4).check("[x]")
    DiodeSize("dantenna", 0.41, 0.41).check("[x]")


def test_sizing_diode_unknown_field(tmp_path):
    with pytest.raises(InputError, match=r"\[dant\]: unknown parameter\(s\) ng; a diode device takes l, model, w"):
        _load(tmp_path, extra="ng = 1\n")


def test_diode_limits_are_the_kits(kit):
    """PCell minimum (sg13g2_tech.json) and Ant.g (the DRC deck's rule values)."""
    tech = json.loads((kit / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib"
                       / "sg13g2_tech.json").read_text())
    flat = json.dumps(tech)

    def um(key: str) -> float:
        m = re.search(rf'"{key}":\s*"([\d.]+)u"', flat)
        assert m, f"{key} not in the kit's sg13g2_tech.json"
        return float(m.group(1))

    for model in LIMITS.diode_models:
        assert um(f"{model}_minW") == LIMITS.diode_w_min_um
        assert um(f"{model}_minL") == LIMITS.diode_l_min_um
    rules = json.loads((kit / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks"
                        / "sg13g2_tech_default.json").read_text())["drc_rules"]
    assert float(rules["Ant_g"]) == LIMITS.diode_area_min_um2
    # the ngspice model: anode first, w and l as parameters
    lib = (kit / "libs.tech" / "ngspice" / "models" / "diodes.lib").read_text()
    for model in LIMITS.diode_models:
        assert re.search(rf"^\.subckt {model} 1 2\s*$", lib, re.M | re.I), model
        assert re.search(rf"^\.params l=\S+\s+w=\S+", lib[lib.lower().index(f".subckt {model}"):], re.M)


V_GATE = 0.69  # C's gate at tt (the output's DC level; schematic op 0.687 V)


def _kit_diode(folder, model: str, v_from: float, v_to: float, v_step: float,
               v_c: float) -> tuple[list[float], float]:
    """One kit diode alone at 27 C: reverse current over v_from..v_to and its
    capacitance at v_c reverse (1 MHz)."""
    deck = "\n".join([
        f"* the kit's {model} alone: reverse I-V and C",
        ".include diodes.lib", ".temp 27",
        "Vk k 0 dc 0", f"Xd 0 k {model} w=0.48u l=0.48u",
        f"Vc c 0 dc {v_c} ac 1", f"Xc 0 c {model} w=0.48u l=0.48u",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"dc Vk {v_from} {v_to} {v_step}", "let id = -i(vk)", "wrdata iv.txt id",
        "ac lin 1 1e6 1e6", "let cj = -imag(i(vc)) / (2 * pi * frequency)", "wrdata c.txt cj",
        ".endc", ".end", ""])
    r = ngspice.run(ngspice.prepare(folder, deck, {}, {}), ("iv.txt", "c.txt"))
    iv = [abs(float(x.real)) for x in ngspice.read_wrdata(r.folder / "iv.txt")["id"]]
    return iv, float(ngspice.read_wrdata(r.folder / "c.txt")["cj"][0].real)


def _jump(iv: list[float]) -> float:
    return max(max(b / a, a / b) for a, b in zip(iv, iv[1:]))


def test_dantenna_steps_near_zero_which_is_why_c_uses_dpantenna(kit, tmp_path):
    """dantenna's current jumps across -3 n kT/q (78 mV at 27 C), where C's gate sat
    with the block off (78.5 mV at tt: no DC solution for the wake-up bench): the
    reason for dpantenna to vdd. If the kit's model loses the step, the choice may
    be revisited (spec/sizing_c.toml [dant])."""
    iv, _ = _kit_diode(tmp_path / "n", "dantenna", 0.066, 0.090, 0.002, V_GATE)
    assert _jump(iv) > 20, f"the kit's dantenna no longer steps ({_jump(iv):.1f}x)"


def test_dpantenna_is_smooth_where_c_biases_it(kit, tmp_path):
    """Reverse bias vdd - V(gate): 0.43 V (ff_cold, on) to 1.26 V (off); 20 mV steps."""
    iv, c = _kit_diode(tmp_path / "p", "dpantenna", 0.3, 1.4, 0.02, 1.2 - V_GATE)
    assert _jump(iv) < 1.2, iv
    assert max(iv) < 1e-11                            # pA leakage from vdd into the gate
    # the capacitance, which is what the RF figures see, is the hand formula's
    assert c == pytest.approx(antenna_diode_c_f("dpantenna", 0.48, 0.48, 1.2 - V_GATE), rel=0.03)
    assert 0.1e-15 < c < 0.5e-15


def test_extraction_keeps_the_diode_as_a_kit_device():
    """kpex maps the LVS class dpantenna back to the kit's subcircuit (w and l from the
    extracted area and perimeter): the extracted view simulates the same diode."""
    from heron import flow
    from heron.pex_reduce import spice_number
    p = flow.paths("c")
    if not p.pex.is_file():
        pytest.fail(f"{p.pex} missing: run `make all` before the tests")
    z = flow.block("c").sizing["dant"]
    lines = [l.split() for l in p.pex.read_text().splitlines() if l.startswith("X") and " dpantenna " in l]
    assert len(lines) == 1, lines
    x = lines[0]
    assert x[2] == "vdd" and x[3] == "dpantenna"
    params = dict(t.split("=") for t in x[4:])
    assert spice_number(params["w"]) == pytest.approx(z.w_um * 1e-6, rel=1e-3)
    assert spice_number(params["l"]) == pytest.approx(z.l_um * 1e-6, rel=1e-3)
