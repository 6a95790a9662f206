"""The spirals' lumped model (heron/spiral_model.py) simulated in ngspice, against
what it states and against independent numbers:

* its low-frequency inductance is the closed form (mean of the three forms) within 2 %;
* its Q at 4 GHz and its self-resonance are the stated (closed-form, Yue and Wong)
  values within 10 %;
* its DC resistance is the kit's sheet resistance times squares, counted on the
  drawn polygons and, for l1, by hand from the ITF (a factor 2 either way fails);
* its oxide capacitance is Sakurai and Tamaru's formula, worked here by hand, and
  kpex's 2.5D extraction of the same coils drawn as wiring reads within 15 %
  (build/a/spirals.json);
* against the kit's own field solution of its 2 nH coil (tests/fixtures): L within
  10 %, Q at 4 GHz below the field solution's and above half of it (conservative,
  within a factor 2).
"""
from __future__ import annotations

import json
import math
import re
import tomllib

import numpy as np
import pytest

from conftest import ROOT
from heron import ngspice, spiral as sp, spiral_model as sm, spirals
from heron.devices import SpiralSize
from heron.sizing import load_spirals

FIXTURE = ROOT / "tests" / "fixtures" / "ihp_openems_L2n0.toml"
SPIRALS_JSON = ROOT / "build" / "a" / "spirals.json"
# the designs' spirals and a few example coils of other turns and widths
DESIGNS = list(load_spirals(ROOT / "spec" / "sizing_a.toml")) + [
    ("ex_1nH_n2_w10", sp.design_for_l(1e-9, w_um=10, s_um=2, turns=2)),
    ("ex_2nH_n3_w8", sp.design_for_l(2e-9, w_um=8, s_um=2.5, turns=3)),
    ("ex_4nH_n4_w10", sp.design_for_l(4e-9, w_um=10, s_um=2, turns=4)),
]


@pytest.fixture(scope="module")
def sims(kit, tmp_path_factory):
    root = tmp_path_factory.mktemp("spiral_models")
    return {n: spirals.run_model(z, root / n) for n, z in DESIGNS}


@pytest.mark.parametrize("name,z", DESIGNS, ids=[n for n, _ in DESIGNS])
def test_model_against_what_it_states(name, z, sims):
    m, st = sims[name], sm.stated(z)
    assert spirals.within(m.l_lf_h, sp.l_estimate_h(z), spirals.L_MODEL_REL), (m.l_lf_h, sp.l_estimate_h(z))
    assert spirals.within(m.q_4ghz, st.q_4ghz, spirals.Q_SRF_REL), (m.q_4ghz, st.q_4ghz)
    assert m.f_srf_hz is not None and spirals.within(m.f_srf_hz, st.f_srf_hz, spirals.Q_SRF_REL), \
        (m.f_srf_hz, st.f_srf_hz)
    assert spirals.within(m.r_dc_ohm, st.r_dc_ohm, spirals.R_DC_REL)
    # the peak, not gated (a broad maximum; the ladder's R differs from the skin formula's
    # above 12 GHz): the same height within 25 % (found within 5 %) below the resonance
    assert 0.8 < m.q_peak / st.q_peak < 1.25 and m.f_q_peak_hz < m.f_srf_hz


def _itf(kit) -> dict[str, float]:
    text = kit.joinpath("libs.tech", "parasitics", "itf", "sg13g2_typ.itf").read_text()
    got = {}
    for layer, key in (("TopMetal2", "RPSQ"), ("TopMetal1", "RPSQ"), ("TopVia2", "RPV"),
                       ("TopMetal2", "THICKNESS")):
        got[f"{layer}.{key}"] = float(re.search(rf"\b{layer}\s*\{{[^}}]*\b{key}=([0-9.]+)", text).group(1))
    return got


@pytest.mark.parametrize("name,z", DESIGNS, ids=[n for n, _ in DESIGNS])
def test_dc_resistance_against_the_drawing(name, z, sims):
    """Squares counted on the drawn polygons (heron/spirals.py r_dc_drawn_ohm), a count
    independent of the model's centre lines: within 2 %, and a factor 2 either way fails."""
    drawn = spirals.r_dc_drawn_ohm(z)
    assert spirals.within(sims[name].r_dc_ohm, drawn, spirals.R_DC_REL), (sims[name].r_dc_ohm, drawn)
    for wrong in (2 * drawn, drawn / 2):
        assert not spirals.within(sims[name].r_dc_ohm, wrong, spirals.R_DC_REL)


def test_dc_resistance_is_sheet_times_squares(kit, sims):
    """l1 of A counted by hand from the ITF: turns, underpass, two 4 x 4 TopVia2 arrays, leads."""
    n = _itf(kit)
    z = dict(DESIGNS)["l1"]
    assert (z.turns, z.w_um, z.s_um, z.d_out_um) == (2, 8.0, 2.5, 188.5)
    t = math.tan(math.pi / 8)
    turns_len = 8 * t * ((188.5 - 8) + (188.5 - 8 - 2 * 10.5))      # centre lines 180.5, 159.5 um
    under = 2 * 10.5 + 8                                               # underpass, 29 um
    leads = 20 + (20 - 2.5 - 8)                                        # inside the 20 um keep-out
    ref = (n["TopMetal2.RPSQ"] * (turns_len + leads) / 8 + n["TopMetal1.RPSQ"] * under / 8
           + 2 * n["TopVia2.RPV"] / 16)
    sim = sims["l1"].r_dc_ohm
    assert sim == pytest.approx(ref, rel=0.01)
    for wrong in (2 * ref, ref / 2):                                   # a factor 2 either way fails
        assert not spirals.within(sim, wrong, spirals.R_DC_REL)


def test_oxide_capacitance_by_hand(kit):
    """Sakurai and Tamaru for l1: band 2 x 8 + 2.5 = 18.5 um wide, 11.23 um over the
    silicon, 3 um thick, along the band's centre line (flat to flat 170 um)."""
    z = dict(DESIGNS)["l1"]
    st = sp.kit_stack()
    eps = 8.854e-12 * st.er_sub
    per_m = eps * (1.15 * 18.5 / 11.23 + 2.80 * (3.0 / 11.23) ** 0.222)
    ref = per_m * 8 * math.tan(math.pi / 8) * 170e-6
    assert sp.c_ox_f(z) == pytest.approx(ref, rel=0.005)
    assert 75e-15 < ref < 90e-15                       # found 81.5 fF; the plate alone is 33 fF
    m = sm.lumped(z)
    assert m.c_ox_f == pytest.approx(sp.c_ox_f(z) / 2)  # half at each end
    # underpass over one turn: 8 x 8 um over 2.8 um of oxide
    assert sp.c_underpass_f(z) == pytest.approx(8.854e-12 * 4.1 * 64e-12 / 2.8e-6, rel=0.01)


def test_oxide_capacitance_against_kpex():
    """kpex 2.5D of the probe with the coils left in as wiring, less the same wiring with
    them cut out: the coils' own C to the substrate, against the models' (15 %)."""
    if not SPIRALS_JSON.is_file():
        pytest.fail("build/a/spirals.json missing: run `make spirals` (make test does)")
    ex = json.loads(SPIRALS_JSON.read_text())["extraction"]
    kpex = ex["c_coils_kept_ff"] - ex["c_coils_cut_ff"]
    assert spirals.within(ex["c_ox_model_ff"], kpex, 0.15), (ex["c_ox_model_ff"], kpex)
    # a parallel-plate model (no fringe) would read 40 % of it and fail
    plate = sum(8.854e-12 * 4.1 * z.turns * z.w_um * sp.band_length_um(z) * 1e-12 / 11.23e-6
                for _, z in load_spirals(ROOT / "spec" / "sizing_a.toml")) * 1e15
    assert not spirals.within(plate, kpex, 0.15)


def _em() -> tuple[SpiralSize, np.ndarray, np.ndarray]:
    d = tomllib.loads(FIXTURE.read_text())
    z = SpiralSize(d["turns"], d["w_um"], d["s_um"], d["d_out_um"])
    pts = np.array(d["points"])
    s11 = pts[:, 1] + 1j * pts[:, 2]
    return z, pts[:, 0], d["z0_ohm"] * (1 + s11) / (1 - s11)


def test_against_the_kits_field_solution(kit, tmp_path):
    """Our model of the kit's L2n0 coil, driven across its leads as the field solver's
    port is, the substrate grounded."""
    z, f, z_em = _em()
    m = spirals.run_model(z, tmp_path / "em", differential=True)
    d = ngspice.read_wrdata(tmp_path / "em" / "z.txt")
    f_m, z_m = np.real(d["frequency"]), d["z"]
    ours = np.interp(f, f_m, np.real(z_m)) + 1j * np.interp(f, f_m, np.imag(z_m))
    l_em, l_ours = z_em.imag[0] / (2 * math.pi * f[0]), ours.imag[0] / (2 * math.pi * f[0])
    assert spirals.within(l_ours, l_em, 0.10), (l_ours, l_em)          # found +8 %
    k = int(np.argmin(abs(f - 4e9)))
    q_em, q_ours = z_em.imag[k] / z_em.real[k], ours.imag[k] / ours.real[k]
    assert q_em / 2 < q_ours <= q_em, (q_ours, q_em)                    # found 11.6 against 16.4
    # documented in the README: the field solution's reactance rises faster towards
    # 20 GHz (more capacitance across the coil than the model holds): the model's
    # self-resonance is the higher one; if that ever flips, revisit the README
    k15 = int(np.argmin(abs(f - 15e9)))
    assert ours.imag[k15] < z_em.imag[k15]
    assert m.f_srf_hz is not None and m.f_srf_hz > 20e9
    # the README's figures for this comparison, each as this run reads it (the model's
    # curves interpolated on its sweep to the field solution's frequencies): both drives of
    # the model's subcircuit (across the leads as above; one end grounded, as the spirals'
    # table takes its model Q) and the closed form it states
    spirals.run_model(z, tmp_path / "one_end")      # one end grounded: its z.txt is read here
    d1 = ngspice.read_wrdata(tmp_path / "one_end" / "z.txt")
    z1 = np.interp(f[k], np.real(d1["frequency"]), np.real(d1["z"])) + 1j * np.interp(
        f[k], np.real(d1["frequency"]), np.imag(d1["z"]))
    q_one = z1.imag / z1.real
    q_em_peak = max(z_em.imag / z_em.real)
    got = (f"reads L {round(100 * (l_ours / l_em - 1))} % high ({l_ours * 1e9:.1f} against {l_em * 1e9:.2f} nH "
           f"at 1 GHz; read on the sweep's grid), Q at 4 GHz {round(100 * (1 - q_ours / q_em))} % low ({q_ours:.1f} against {q_em:.1f}:",
           f"and peak Q {m.q_peak:.0f} against {q_em_peak:.0f}.",
           f"it reads {q_one:.1f} at 4 GHz ({round(100 * (1 - q_one / q_em))} % low); the closed form states "
           f"{sm.stated(z).q_4ghz:.1f}")
    readme = " ".join((ROOT / "README.md").read_text().split())
    for phrase in got:
        assert phrase in readme, f"README.md no longer says what this run reads: {phrase!r}"
    print("\n".join(got))


def test_ladder_follows_the_skin_formula(kit):
    """Rdc + Re(Rsk || j w Lsk) equals heron/spiral.py's series R at both fit points."""
    for _, z in DESIGNS:
        m = sm.lumped(z)
        for f in (sm.F_FIT_HZ, sm.F_FIT2_HZ):
            x = 2 * math.pi * f * m.l_sk_h / m.r_sk_ohm
            re_lad = m.r_sk_ohm * x * x / (1 + x * x)
            assert m.r_dc_ohm + re_lad == pytest.approx(sm.r_ac_ohm(z, f), rel=1e-6)
        assert m.l_sk_h < 0.25 * m.l_lf_h and m.l_lf_h == pytest.approx(sp.l_estimate_h(z))


def test_substrate_by_hand(kit):
    """l3: footprint 0.8284 x 237^2 um2, disc radius r = sqrt(A/pi); R = 1/(4 sigma r) at
    2 S/m; C = eps_si eps0 / (sigma R) = 4 eps_si eps0 r. Half of C and twice R at each end."""
    z = dict(DESIGNS)["l3"]
    a = 2 * (math.sqrt(2) - 1) * (237e-6) ** 2
    r = math.sqrt(a / math.pi)
    m = sm.lumped(z)
    assert m.r_si_ohm == pytest.approx(2 / (4 * 2.0 * r), rel=1e-6)
    assert m.c_si_f == pytest.approx(4 * 11.9 * 8.854e-12 * r / 2, rel=1e-3)
    assert sm.SUBSTRATE.sigma_s_per_m == 2.0 and sm.SUBSTRATE.er == 11.9


def test_model_subckt_is_what_lumped_says(kit):
    z = dict(DESIGNS)["l1"]
    text = sm.subckt_text(z)
    m = sm.lumped(z)
    vals = {w[0]: float(w[3]) for w in (l.split() for l in text.splitlines())
            if len(w) == 4 and w[0][0] in "LRC"}
    assert vals["Ls"] == pytest.approx(m.l_s_h, rel=1e-5) and vals["Rdc"] == pytest.approx(m.r_dc_ohm, rel=1e-5)
    assert vals["Coxa"] == vals["Coxb"] == pytest.approx(m.c_ox_f, rel=1e-5)
    assert vals["Rsia"] == vals["Rsib"] == pytest.approx(m.r_si_ohm, rel=1e-5)
    assert f".subckt {sm.model_name(z)} a b sub" in text and sm.model_name(z) == "heron_spiral_2t_w8_s2p5_d188p5"
