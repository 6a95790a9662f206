"""NF of block C from the `noise` bench against the shunt-feedback formula, fed independent numbers.

heron.hand.nf_shunt_feedback(gm, RF, Rs, gamma) is the low-frequency two-port
noise factor of a resistive shunt-feedback stage (it reduces to the specification's
F = 1 + 4/Av + gamma at gm Rs = 1, RF >> Rs). Its inputs come from runs that
share nothing with the noise bench but the kit and the sizing file:

* gm of mn and mp: an operating-point run of the block with the noise bench's
  own sources and terminations (the noise deck with its .control replaced),
  printing @n.xdut.xmn.nsg13_lv_nmos[gm] and @n.xdut.xmp.nsg13_lv_pmos[gm].
* mp's effective gm: mp's gate gp is driven from the input node through cc and
  loaded by mp's own gate capacitance, so the signal reaching it is
  cc / (cc + Cgg_p) of the input (rbp, 1.7 kohm to the mirror, is 80x cc's
  reactance at f0 and in quadrature: < 0.1 % on the magnitude). Cgg_p is read
  from an .ac run of mp alone at the same bias (gate current / j w, drain,
  source, bulk AC-grounded): the OSDI op variable [cgg] of PSP103 reads about
  a third of that (it leaves out the extrinsic overlap/fringe part), so it is
  not used. The Miller share of mp's Cgd (52 fF by .ac, |Av| about 1.2) is
  left out: it would lower the divider from 0.957 to 0.942 (gm by 0.8 %,
  formula F - 1 up by 1.4 %).
  So gm = gm_n + gm_p * cc / (cc + Cgg_p).
* gamma: a noise run of each transistor alone at the block's bias (gate on an
  ideal source, drain current read through a 0 V ammeter and a 1 ohm CCVS):
  gamma = S_id / (4 k T gm) at f0, with T the circuit temperature (the noise
  bench's NF is referred to the circuit temperature too). The channel noise is
  set by the full gm of mp while its signal sees the divided one, so the
  stage's gamma is gamma_eff = (gamma_n gm_n + gamma_p gm_p) / gm, with gm
  the effective sum above (this keeps the noise current 4kT sum(gamma gm)
  exact; the specification's (gm_n + gm_p) denominator would give a 2 % lower gamma
  and an F - 1 lower by 1 %).
* RF: a DC run of the rppd alone, both ends biased at the block's gate/output
  DC level, R = dV / I; cc and cin: an .ac run of each cap_cmim alone.

Comparison frequency f0 = 2 GHz: the formula has no capacitance, so f0 sits
where the series reactance of cin (7.36 pF: 10.8 ohm) and the shunt reactance
of the input capacitance (Cgg_n plus mp's gate through cc, 0.26 pF: 305 ohm)
are about equally small against 50 ohm (ratios 0.22 and 0.16; f0 = 1 / (2 pi
Rs sqrt(cin C_in)) = 2.3 GHz would balance them). Lower, cin, the cc-rbp
high-pass (25 MHz) and flicker noise take over (NF is 0.7 dB higher at
0.5 GHz); higher, the input capacitance does. The test asserts both ratios
stay below 0.3. Flicker noise at f0 is in the measured gamma (both devices'
benches sample the same frequency).

Tolerance: (F_sim - 1) / (F_formula - 1) within 1/1.25 .. 1.25. What the
formula leaves out all adds noise: PSP's induced gate noise of mn and mp
(about 9 % of F - 1 in ngspice's per-device breakdown), the bias network
(rbp, mb: about 1 %), the small gate resistance of rfmode=0 (about 1 %); the
reactances above move F - 1 by a few % either way. Found: F_sim - 1 = 3.22,
F_formula - 1 = 3.01, ratio 1.07. A factor of 2 in F - 1 (ratio 2 or 0.5)
is far outside, and the test asserts that both would fail.
"""
from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT
from heron import benches, ngspice
from heron.blocks.lna_c import LnaC
from heron.devices import Cap, Mos, Res
from heron.hand import nf_shunt_feedback
from heron.measure import nf_from_noise
from heron.simulate import BenchConditions
from heron.spec import FreqWindow, load_spec

SPEC = load_spec(ROOT / "spec" / "spec.toml")
TT = SPEC.corner("tt")
BLOCK = LnaC.from_file(ROOT / "spec" / "sizing_c.toml")
NETFILE = f"{BLOCK.name}.spice"
JOBS = 2                       # parallel ngspice runs, one thread each (project cap: 4)
F0_HZ = 2e9                    # comparison frequency (see module text)
WINDOW = FreqWindow(1.5e9, 2.5e9, 3)    # samples 1.5, 2.0, 2.5 GHz; f0 is the middle one
RATIO_TOL = 1.25               # (F_sim - 1) / (F_formula - 1) within 1/1.25 .. 1.25
T_K = TT.temp_c + 273.15
DEV = {d.name: d for d in BLOCK.devices()}


def _at_f0(f: np.ndarray, y: np.ndarray) -> float:
    k = int(np.argmin(np.abs(f - F0_HZ)))
    assert abs(f[k] - F0_HZ) < 1.0, f"no sample at {F0_HZ:g} Hz"
    return float(np.real(y[k]))


def _run(folder: Path, text: str, outputs: tuple[str, ...], files: dict[str, str] | None = None,
         bench: str = "") -> dict[str, dict[str, np.ndarray]]:
    cond = BenchConditions(BLOCK.name, "schematic", bench or folder.name, TT, SPEC.z0_ohm)
    r = ngspice.run(ngspice.prepare(folder, text, files or {}, cond), outputs)
    return {o: ngspice.read_wrdata(r.folder / o) for o in outputs}


def _setup() -> benches.BenchSetup:
    return benches.BenchSetup(BLOCK.name, "schematic", NETFILE, TT, SPEC.z0_ohm)


def _block_op(folder: Path) -> dict[str, float]:
    """gm and node voltages of the block, biased exactly as in the noise bench."""
    noise = benches.noise_deck(_setup(), WINDOW).text
    head = noise[: noise.index(".control")]
    text = head + """.control
set wr_singlescale
set wr_vecnames
op
let gm_n = @n.xdut.xmn.nsg13_lv_nmos[gm]
let gm_p = @n.xdut.xmp.nsg13_lv_pmos[gm]
let v_gate = v(xdut.gate)
let v_out = v(xdut.out)
let v_gp = v(xdut.gp)
wrdata op_gm.txt gm_n gm_p v_gate v_out v_gp
.endc
.end
"""
    d = _run(folder, text, ("op_gm.txt",), {NETFILE: BLOCK.spice()})["op_gm.txt"]
    return {k: float(np.real(v[0])) for k, v in d.items()}


def _device_deck(name: str, vg: float, vd: float, vs: float) -> str:
    """One transistor of the block alone: op gm, Cgg by .ac, drain-current noise by .noise."""
    z = DEV[name].size
    inst = Mos("m", d="d", g="g", s="s", b="s", size=z).spice()
    c = TT
    return f"""* {name} of {BLOCK.name} alone at the block's bias: gm, Cgg, drain current noise
.lib cornerMOSlv.lib {c.mos}
.temp {c.temp_c:g}
Vg g 0 dc {vg:.9g} ac 1
Vd dd 0 dc {vd:.9g}
Vm dd d dc 0
Vs s 0 dc {vs:.9g}
* drain current to a voltage through 1 ohm: onoise(o)^2 is S_id in A^2/Hz
Hm o 0 Vm 1
{inst}
.control
set wr_singlescale
set wr_vecnames
op
let gm = @n.xm.n{z.model}[gm]
wrdata op.txt gm
ac lin {WINDOW.points} {WINDOW.f_low_hz:g} {WINDOW.f_high_hz:g}
let cgg = -imag(i(vg)) / (2 * pi * frequency)
wrdata cgg.txt cgg
noise v(o) Vg lin {WINDOW.points} {WINDOW.f_low_hz:g} {WINDOW.f_high_hz:g}
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
"""


def _device(folder: Path, name: str, vg: float, vd: float, vs: float) -> dict[str, float]:
    d = _run(folder, _device_deck(name, vg, vd, vs), ("op.txt", "cgg.txt", "noise.txt"))
    gm = float(np.real(d["op.txt"]["gm"][0]))
    f = np.real(d["noise.txt"]["frequency"])
    s_id = _at_f0(f, np.real(d["noise.txt"]["onoise_spectrum"]) ** 2)
    cgg = _at_f0(np.real(d["cgg.txt"]["frequency"]), d["cgg.txt"]["cgg"])
    return {"gm": gm, "s_id": s_id, "gamma": s_id / (4 * benches.K_BOLTZMANN * T_K * gm), "cgg": cgg}


def _passives(folder: Path, v_dc: float) -> dict[str, float]:
    """RF by a DC run of the rppd alone (ends at the block's DC level), cc and cin by .ac."""
    rf = Res("rf", a="a", b="b", bulk="0", size=DEV["rf"].size).spice()
    cc = Cap("cc", a="c1", b="0", size=DEV["cc"].size).spice()
    cin = Cap("cin", a="c2", b="0", size=DEV["cin"].size).spice()
    c = TT
    text = f"""* passives of {BLOCK.name} alone: RF (DC), cc and cin (.ac)
.lib cornerRES.lib {c.res}
.lib cornerCAP.lib {c.cap}
.temp {c.temp_c:g}
Va a 0 dc {v_dc + 0.005:.9g}
Vb b 0 dc {v_dc - 0.005:.9g}
{rf}
V1 c1 0 dc 0 ac 1
{cc}
V2 c2 0 dc 0 ac 1
{cin}
.control
set wr_singlescale
set wr_vecnames
op
let r_rf = (v(a) - v(b)) / i(vb)
wrdata rf.txt r_rf
ac lin {WINDOW.points} {WINDOW.f_low_hz:g} {WINDOW.f_high_hz:g}
let c_cc = -imag(i(v1)) / (2 * pi * frequency)
let c_cin = -imag(i(v2)) / (2 * pi * frequency)
wrdata caps.txt c_cc c_cin
.endc
.end
"""
    d = _run(folder, text, ("rf.txt", "caps.txt"))
    f = np.real(d["caps.txt"]["frequency"])
    return {"rf": float(np.real(d["rf.txt"]["r_rf"][0])),
            "cc": _at_f0(f, d["caps.txt"]["c_cc"]), "cin": _at_f0(f, d["caps.txt"]["c_cin"])}


def _nf_sim(folder: Path) -> float:
    d = benches.noise_deck(_setup(), WINDOW)
    _run(folder, d.text, d.outputs, {NETFILE: BLOCK.spice()}, bench="noise")
    nf_t, _ = nf_from_noise(folder, TT.temp_c, SPEC.z0_ohm)
    return 10 ** (_at_f0(nf_t.f_hz, nf_t.y) / 10)


def test_noise_bench_nf_agrees_with_the_shunt_feedback_formula(kit, tmp_path):
    op = _block_op(tmp_path / "op_gm")
    vdd = TT.vdd_v
    with ThreadPoolExecutor(JOBS) as ex:
        fn = ex.submit(_device, tmp_path / "dev_mn", "mn", op["v_gate"], op["v_out"], 0.0)
        fp = ex.submit(_device, tmp_path / "dev_mp", "mp", op["v_gp"], op["v_out"], vdd)
        fr = ex.submit(_passives, tmp_path / "passives", op["v_out"])
        fs = ex.submit(_nf_sim, tmp_path / "noise")
        n, p, pas, f_sim = fn.result(), fp.result(), fr.result(), fs.result()

    # the single devices sit at the block's bias: same gm to 0.1 %
    assert n["gm"] == pytest.approx(op["gm_n"], rel=1e-3)
    assert p["gm"] == pytest.approx(op["gm_p"], rel=1e-3)
    # sane device numbers (catches a unit slip: gamma of short-channel MOS is 0.5 .. 3)
    for dev in (n, p):
        assert 0.5 < dev["gamma"] < 3.0, dev
    assert 60.0 < pas["rf"] < 200.0, pas          # about 115 ohm: 260 ohm/sq x 1.5/4 + end terms

    div = pas["cc"] / (pas["cc"] + p["cgg"])
    gm = op["gm_n"] + op["gm_p"] * div
    gamma_eff = (n["gamma"] * op["gm_n"] + p["gamma"] * op["gm_p"]) / gm
    rs = SPEC.z0_ohm
    f_formula = nf_shunt_feedback(gm, pas["rf"], rs, gamma_eff)

    # f0 is low enough for the formula: cin in series and the input C in shunt are small vs Rs
    w0 = 2 * math.pi * F0_HZ
    c_in = n["cgg"] + p["cgg"] * div
    assert 1 / (w0 * pas["cin"]) / rs < 0.3
    assert rs * w0 * c_in < 0.3

    ratio = (f_sim - 1) / (f_formula - 1)
    report = (f"F_sim-1={f_sim - 1:.4f} ({10 * math.log10(f_sim):.3f} dB) "
              f"F_formula-1={f_formula - 1:.4f} ({10 * math.log10(f_formula):.3f} dB) ratio={ratio:.4f}; "
              f"gm_n={op['gm_n'] * 1e3:.3f} mS gm_p={op['gm_p'] * 1e3:.3f} mS div={div:.4f} "
              f"gm={gm * 1e3:.3f} mS gamma_n={n['gamma']:.4f} gamma_p={p['gamma']:.4f} "
              f"gamma_eff={gamma_eff:.4f} RF={pas['rf']:.2f} ohm cc={pas['cc'] * 1e12:.3f} pF "
              f"cin={pas['cin'] * 1e12:.3f} pF Cgg_n={n['cgg'] * 1e15:.1f} fF Cgg_p={p['cgg'] * 1e15:.1f} fF")
    print(report)
    assert 1 / RATIO_TOL < ratio < RATIO_TOL, report
    # the tolerance catches a factor of 2 in F - 1 either way
    for wrong in (2.0, 0.5):
        assert not (1 / RATIO_TOL < wrong * ratio < RATIO_TOL), wrong
