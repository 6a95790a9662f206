"""Spiral inductors by formula (heron/spiral.py): the three forms agree on every geometry
the designs use, one value checked by hand, resistance rebuilt from the kit's numbers,
the stated Q, the size checks and the sizing kind "spiral"."""
from __future__ import annotations

import itertools
import json
import math
import re

import pytest

from conftest import CASES, ROOT
from heron import spiral as sp
from heron.devices import SpiralSize
from heron.kit import LIMITS, NoKit
from heron.sizing import load_sizing, load_spirals
from heron.units import InputError

ITF = ("libs.tech", "parasitics", "itf", "sg13g2_typ.itf")

# Example coils: 1, 2 and 4 nH over the widths, spaces and turns the LNAs consider.
TARGETS_H = (1e-9, 2e-9, 4e-9)
GRID = [(l, w, s, n) for l in TARGETS_H for w in (8.0, 10.0, 12.0) for s in (2.0, 3.0) for n in (2, 3, 4)]


def _designs() -> list[tuple[str, SpiralSize]]:
    out = []
    for l, w, s, n in GRID:
        try:
            out.append((f"{l * 1e9:g}nH n{n} w{w:g} s{s:g}", sp.design_for_l(l, w_um=w, s_um=s, turns=n)))
        except ValueError:
            pass                     # out of reach: test_design_for_l_reach holds which ones
    for f in sorted((ROOT / "spec").glob("sizing_*.toml")):   # the real designs, as they come
        out += [(f"{f.name} [{name}]", z) for name, z in load_spirals(f)]
    return out


DESIGNS = _designs()


def test_design_for_l_reach():
    """Every target is met by most of the grid; what is out of reach says so, naming the target
    and the bounds: 1 nH with 4 turns of 12 um (no hollow spiral that small) and 4 nH with
    2 turns (d_out would pass 400 um)."""
    for l in TARGETS_H:
        assert sum(n.startswith(f"{l * 1e9:g}nH") for n, _ in DESIGNS) >= 12, l
    with pytest.raises(ValueError, match=r"4 nH.*2 turns.*40\.\.400 um"):
        sp.design_for_l(4e-9, w_um=10, s_um=2, turns=2)
    with pytest.raises(ValueError, match=r"1 nH.*4 turns.*w 12 um"):
        sp.design_for_l(1e-9, w_um=12, s_um=2, turns=4)
    z = sp.design_for_l(2e-9, w_um=10, s_um=2, turns=3)
    assert z.d_out_um * 2 == round(z.d_out_um * 2)          # 0.5 um grid
    assert abs(sp.l_estimate_h(z) / 2e-9 - 1) <= 0.01


@pytest.mark.parametrize("name,z", DESIGNS, ids=[n for n, _ in DESIGNS])
def test_three_forms_agree_within_10_percent(name, z):
    z.check(name)
    f = sp.l_forms(z)
    assert f.spread < 0.10, (name, f)
    assert sp.spread(z) == f.spread and sp.l_estimate_h(z) == pytest.approx(f.mean_h)
    # found: the widest spread on this grid is 5.4 % (1 nH, 4 turns of 10 um, s 3 um, rho 0.67)



@pytest.mark.parametrize("order", list(itertools.permutations((0.9e-9, 1.0e-9, 1.1e-9))))
def test_spread_is_greatest_less_least_over_the_mean(order):
    """The spread the 10 % bound judges, of three unequal forms in every order: (greatest -
    least) / mean, 0.2 here; never the negative a min-max swap gives."""
    assert sp.LForms(*order).spread == pytest.approx(0.2, rel=1e-12)

def test_wheeler_by_hand_and_a_unit_slip():
    z = SpiralSize(3, 10.0, 2.0, 200.0)
    # by hand: d_in = 200 - 2*3*10 - 2*2*2 = 132 um; d_avg = 166 um; rho = 68/332 = 0.20482
    # L = 2.25 * 4e-7*pi * 3^2 * 166e-6 / (1 + 3.55*0.20482)
    #   = 2.25 * 1.2566e-6 * 9 * 166e-6 / 1.72711 = 4.2242e-9 / 1.72711 = 2.4458e-9 H
    assert (z.d_in_um, z.d_avg_um) == (132.0, 166.0)
    assert z.fill_ratio == pytest.approx(0.20482, rel=1e-4)
    assert sp.l_wheeler_h(z) == pytest.approx(2.4458e-9, rel=0.01)
    # the other two forms land near it (found: 2.433 and 2.464 nH)
    assert sp.l_current_sheet_h(z) == pytest.approx(2.4458e-9, rel=0.03)
    assert sp.l_monomial_h(z) == pytest.approx(2.4458e-9, rel=0.03)
    # the same coil given in metres or millimetres: check() stops it, naming the field and
    # the unit; and the formula would be off by a factor 1e6 or 1e3
    for factor in (1e-6, 1e-3):
        slip = SpiralSize(3, 10.0 * factor, 2.0 * factor, 200.0 * factor)
        with pytest.raises(InputError, match=r"\[l1\] d_out: .* outside 1\.\.1000 um.*micrometres"):
            slip.check("sizing_x.toml [l1]")
        assert sp.l_wheeler_h(slip) / sp.l_wheeler_h(z) == pytest.approx(factor)
    with pytest.raises(InputError, match=r"\[l1\] w: .*TM2\.a.*metres"):
        SpiralSize(3, 10e-6, 2.0, 200.0).check("sizing_x.toml [l1]")


@pytest.mark.parametrize("bad,match", [
    (SpiralSize(0, 10, 2, 200), r"turns: 0 is not a whole number"),
    (SpiralSize(2.5, 10, 2, 200), r"turns: 2\.5"),
    (SpiralSize(3, 1.5, 2, 200), r"w: 1\.5 um is below .* 2 um \(TM2\.a\)"),
    (SpiralSize(3, 31, 2, 300), r"w: 31 um is above 30 um.*Slt\.c\.TM2"),
    (SpiralSize(3, 10, 1.8, 200), r"s: 1\.8 um is below .* \(TM2\.b\)"),
    (SpiralSize(4, 12, 3, 140), r"inner diameter 26\.0 um is below 28\.0 um"),
    (SpiralSize(3, 10, 2, 1200), r"d_out: 1200 um is outside"),
    (SpiralSize(3, 10, 2, 200, shape="square"), r"shape: 'square'"),
    (SpiralSize(3, 10, 2, 200, model="inductor3"), r"model: 'inductor3'"),
])
def test_check_names_field_and_fix(bad, match):
    with pytest.raises(InputError, match=r"^here.*" + match):
        bad.check("here")


def _itf_numbers(kit) -> dict[str, float]:
    """TopMetal2/TopMetal1 RPSQ and THICKNESS and TopVia2 RPV, read here without heron.spiral."""
    text = kit.joinpath(*ITF).read_text()
    got = {}
    for layer, key in (("TopMetal2", "RPSQ"), ("TopMetal2", "THICKNESS"), ("TopMetal1", "RPSQ"),
                       ("TopMetal1", "THICKNESS"), ("TopVia2", "RPV")):
        m = re.search(rf"\b{layer}\s*\{{[^}}]*\b{key}=([0-9.]+)", text)
        got[f"{layer}.{key}"] = float(m.group(1))
    return got


def test_r_dc_from_the_kit_numbers(kit):
    n = _itf_numbers(kit)
    assert (n["TopMetal2.RPSQ"], n["TopMetal2.THICKNESS"], n["TopVia2.RPV"]) == (0.011, 3.0, 1.1)
    z = SpiralSize(3, 10.0, 2.0, 200.0)
    # TopMetal2: turn centre lines at 190, 166, 142 um flat to flat; octagon perimeter 8 d tan(22.5 deg)
    length = 8 * math.tan(math.radians(22.5)) * (190 + 166 + 142)
    r_tm2 = n["TopMetal2.RPSQ"] * length / 10
    r_tm1 = n["TopMetal1.RPSQ"] * (3 * (10 + 2) + 10) / 10      # underpass, 46 um long
    r_vias = 2 * n["TopVia2.RPV"] / 25                           # two arrays of 5 x 5 for w = 10 um
    ref = r_tm2 + r_tm1 + r_vias
    r = sp.r_dc_ohm(z)
    assert r == pytest.approx(ref, rel=1e-6)
    assert not 2 * ref == pytest.approx(r, rel=0.01) and not ref / 2 == pytest.approx(r, rel=0.01)
    assert 1.9 < r < 2.1                                         # found 1.986 ohm
    # at DC the series resistance is R_dc; at 4 GHz skin effect on 3 um TopMetal2
    assert sp.r_series_ohm(z, 0.0) == pytest.approx(r)
    k2 = sp.skin_factor(n["TopMetal2.RPSQ"], n["TopMetal2.THICKNESS"], 4e9)
    assert 1 < k2 < 4                                            # found 2.37 (skin depth 1.45 um)
    assert 1 < sp.r_series_ohm(z, 4e9) / r < 4


def test_stack_from_the_itf(kit):
    st = sp.kit_stack()
    # klayout-pex's SG13G2 stack puts TopMetal2's bottom 11.23 um above the field-oxide base
    # and TopVia2 2.8 um tall: the ITF's dielectrics reproduce both
    assert st.h_sub_um == pytest.approx(11.23)
    assert st.sub_layers[0] == "oxTopMetal1" and st.sub_layers[-1] == "fox"
    assert st.h_tm1_tm2_um == pytest.approx(2.8)
    assert 4.0 < st.er_sub < 4.2 and st.er_tm1_tm2 == 4.1


def test_kit_limits_match_the_kit(kit):
    text = kit.joinpath(*ITF).read_text()
    m = re.search(r"CONDUCTOR\s+TopMetal2\s*\{[^}]*WMIN=([0-9.]+)\s+SMIN=([0-9.]+)", text)
    assert (float(m.group(1)), float(m.group(2))) == (LIMITS.tm2_w_min_um, LIMITS.tm2_s_min_um)
    m = re.search(r"VIA\s+TopVia2\s*\{[^}]*AREA=([0-9.]+)", text)
    assert float(m.group(1)) == pytest.approx(LIMITS.tv2_side_um ** 2)
    drc = kit / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks"
    rules = json.loads((drc / "sg13g2_tech_default.json").read_text())
    rules = rules.get("drc_rules", rules)
    assert (rules["TM2_a"], rules["TM2_b"]) == (LIMITS.tm2_w_min_um, LIMITS.tm2_s_min_um)
    assert (rules["TV2_a"], rules["TV2_b"]) == (LIMITS.tv2_side_um, LIMITS.tv2_space_um)
    assert rules["TV2_c"] == rules["TV2_d"] == LIMITS.tv2_enclosure_um
    assert "Max. TopMetal2 width without requiring a slit = 30.00" in (drc / "sg13g2_maximal.drc").read_text()
    assert LIMITS.tm2_w_max_um == 30.0


def test_q_milestone_and_metal_bound(kit):
    z = sp.design_for_l(2e-9, w_um=10, s_um=2, turns=3)
    qm = sp.q_metal(z, 4e9)
    assert 10 < qm < 60                                          # found 12.6 (R_ac 3.97 ohm)
    q, why = sp.q_milestone(z, 4e9)
    assert q == min(qm, sp.Q_CAP) == 10.0
    assert "16" in why and "substrate" in why and "Q_LOW" in why
    assert sp.Q_LOW == 6.0
    # a coil whose metal bound is under the cap states the bound itself
    thin = sp.design_for_l(2e-9, w_um=2, s_um=2, turns=3)
    q, why = sp.q_milestone(thin, 4e9)
    assert q == sp.q_metal(thin, 4e9) < sp.Q_CAP and "metal bound" in why


def test_parasitics(kit):
    """Oxide C: Sakurai and Tamaru for the band of turns (4 x 10 + 3 x 2 = 46 um wide)
    over 11.23 um, along its centre line; underpass: 3 crossings of 10 x 10 um over
    2.8 um. The self-resonance they give is the lumped model's (tests/test_spiral_model.py)."""
    z = sp.design_for_l(4e-9, w_um=10, s_um=2, turns=4)
    length = 8 * math.tan(math.pi / 8) * (z.d_out_um + z.d_in_um) / 2 * 1e-6
    c = 8.854e-12 * sp.kit_stack().er_sub * (1.15 * 46 / 11.23 + 2.80 * (3 / 11.23) ** 0.222) * length
    assert sp.band_width_um(z) == 46 and sp.c_ox_f(z) == pytest.approx(c, rel=0.01)
    plate = 8.854e-12 * 4.1 * sp.tm2_length_um(z) * 10e-12 / 11.23e-6
    assert 1.5 < sp.c_ox_f(z) / plate < 2.5          # the fringe: found 1.9x the plate
    assert sp.c_underpass_f(z) == pytest.approx(8.854e-12 * 4.1 * 3 * (10e-6) ** 2 / 2.8e-6, rel=0.01)
    assert sp.area_um2(z) == z.d_out_um * (z.d_out_um + 2 + 10)


def test_missing_kit_says_nokit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(NoKit, match=r"^nokit"):
        sp.kit_stack()
    # a kit without its interconnect file: nokit, naming the file
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice").mkdir(parents=True)
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit").write_text("")
    with pytest.raises(NoKit, match=r"^nokit: .*sg13g2_typ\.itf"):
        sp.r_dc_ohm(SpiralSize(3, 10, 2, 200))


def test_sizing_spiral_unknown_field_names_file_device_and_field():
    with pytest.raises(InputError, match=r"sizing_spiral_unknown_field\.toml \[l1\].*d_in.*takes d_out, model, s, turns, w"):
        load_sizing(CASES / "sizing_spiral_unknown_field.toml", block="spiral_case", devices={"l1": "spiral"})
    with pytest.raises(InputError, match=r"sizing_spiral_unknown_field\.toml \[l1\].*d_in"):
        load_spirals(CASES / "sizing_spiral_unknown_field.toml")


def test_sizing_spiral_good_case_loads(tmp_path):
    s = load_sizing(CASES / "sizing_spiral_good.toml", block="spiral_case", devices={"l1": "spiral"})
    assert s["l1"] == SpiralSize(3, 10.0, 2.0, 178.0)
    assert load_spirals(CASES / "sizing_spiral_good.toml") == (("l1", SpiralSize(3, 10.0, 2.0, 178.0)),)
    text = (CASES / "sizing_spiral_good.toml").read_text()
    for find, repl, match in (('turns = 3', 'turns = 3.0', r"\[l1\] turns: 3\.0"),
                              ('model = "inductor2"', 'model = "inductor3"', r"\[l1\] model: 'inductor3'"),
                              ('d_out = "178 um"', 'd_out = "178 GHz"', r"\[l1\] d_out.*frequency"),
                              ('d_out = "178 um"', 'd_out = "178e-6 um"', r"\[l1\] d_out: .*micrometres")):
        p = tmp_path / "sizing_spiral_bad.toml"
        p.write_text(text.replace(find, repl))
        with pytest.raises(InputError, match=r"sizing_spiral_bad\.toml " + match):
            load_sizing(p, block="spiral_case", devices={"l1": "spiral"})
