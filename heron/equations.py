"""Equation sizing of A, B and C: the first milestone's hand analysis as code.

From the spec file's rows and the gm/ID tables (heron.gmid) to device sizes,
spiral geometries and estimated figures, one function per topology:

  size_c(...)  C, the resistive-feedback complementary stage: Zin = 1/gm, gain
               into the 50 ohm load, F ~ 1 + 4/Av + gamma (heron.hand)
  size_a(...)  A, complementary current-reuse first stage with feedback rppd
               and L1/C1 input match, series-peaking L2 into a cascode, L3/C2
               output match; NF of the cascade by Friis
  size_b(...)  B, CS input with active feedback through a follower
               (Zin = 1/(gm_f (1 - Av))), noise cancelling by a CS + follower
               combiner that shares its current (current reuse) and drives 50 ohm

How a figure is estimated. Each device sits at the bias found by a DC solve
with the tables (a device's current from its |VGS| and |VDS|, interpolated
between the tables' two |VDS| values); its gm, gds, Cgs, Cgd, Cdb and gamma
come from the same tables; rppd and MIM values from the kit's corner files
(heron.hand). The sized circuit is then a small linear network
(heron.smallsignal) solved over the band for S21, S11 and NF and over the
stability window for K and |Delta|. DC power is the supply times the sum of the
branch currents. Wake-up is a slew-plus-settling estimate of the bias nodes
(see `wakeup_ns`). Every estimate is made at each spec corner, with the sizes
held at the ones chosen at typical.

What the hand model leaves out, on purpose: the MIM plates' substrate
capacitance, wiring, induced gate noise, gate resistance, the PSP model's
non-quasi-static effects, and the spirals' substrate loss beyond the stated Q.
"""
from __future__ import annotations

import itertools
import math
from dataclasses import dataclass

import numpy as np

from . import spiral as spiral_mod
from .check import WindowError, holds, window_worst, worst
from .devices import CapSize, MosSize, ResSize, SpiralSize
from .gmid import GmIdTables
from .hand import cmim_f, db10, friis, rppd_ohm
from .smallsignal import Cap, Circuit, Element, Ind, Res, Vccs
from .spec import Corner, Spec

L_RF_UM = 0.13            # RF devices: minimum L, the highest fT the 1.2 V devices offer
L_BIAS_UM = 0.13          # mirror devices: the same L as the device they mirror
FIN_W_UM = 2.5            # finger width of RF devices (gate resistance: heron.hand)
# Body effect of sg13_lv_nmos (sources above ground in B's followers): one
# ngspice run at tt, W = 10 um, 0.2-0.5 mA: |VGS| rose 0.044 V at VSB = 0.4 V,
# i.e. gamma_body = 0.22 V^0.5 with 2 phi_F = 0.8 V; gmb/gm = gamma_body / (2 sqrt(2 phi_F + VSB)).
GAMMA_BODY = 0.22
PHI2_V = 0.8
# Settling to about 1 dB: the last small-signal time constant runs 3 tau (5 %).
SETTLE_TAUS = 3.0
# Q of every coil at 4 GHz as the milestone took it (heron.spiral.q_milestone gives the reason).
F_Q_HZ = 4e9
MIRROR_RATIO = 20         # stage current / reference current (as C)


# ---- devices at a bias ------------------------------------------------------------

@dataclass(frozen=True)
class DevBias:
    """One transistor at its operating point (magnitudes; SI units)."""
    name: str
    model: str
    w_um: float
    l_um: float
    id_a: float
    vgs_v: float
    vds_v: float
    gm_s: float
    gds_s: float
    cgs_f: float
    cgd_f: float
    cdb_f: float
    gamma: float
    ft_hz: float

    @property
    def gm_id_per_v(self) -> float:
        return self.gm_s / self.id_a


def _vds_weights(tables: GmIdTables, corner: str, model: str, l_um: float, vds_v: float):
    """The tables bracketing |VDS| and the linear weights (extrapolation up to 0.3 V past the edges)."""
    have = sorted({t.vds_v for t in tables.tables
                   if t.corner == corner and t.model == model and abs(t.l_um - l_um) < 1e-9})
    if len(have) < 2:
        raise KeyError(f"gm/ID tables: need two |VDS| values for {model} L={l_um} um at {corner}; "
                       f"run `python -m heron gmid`")
    v = min(max(vds_v, have[0] - 0.3), have[-1] + 0.3)
    lo, hi = (have[0], have[1]) if v <= have[1] else (have[-2], have[-1])
    x = (v - lo) / (hi - lo)
    return (tables.get(corner, model, l_um, lo), 1 - x), (tables.get(corner, model, l_um, hi), x)


_ROWS: dict[int, tuple[object, np.ndarray]] = {}
_COLS = ("vgs_v", "id_w_a_per_um", "gm_id_per_v", "gm_gds", "ft_hz", "gamma", "cgg_f_per_um",
         "cgd_f_per_um", "cdd_f_per_um")


def _rows(t) -> np.ndarray:
    """The table as an array (cached: the DC solves interpolate it thousands of times)."""
    hit = _ROWS.get(id(t))
    if hit is None or hit[0] is not t:
        hit = (t, np.array([[getattr(p, c) for c in _COLS] for p in t.points]))
        _ROWS[id(t)] = hit
    return hit[1]


def bias_at_vgs(tables: GmIdTables, corner: str, model: str, l_um: float, w_um: float,
                vgs_v: float, vds_v: float, name: str = "") -> DevBias:
    cols = np.zeros(len(_COLS))
    for t, wgt in _vds_weights(tables, corner, model, l_um, vds_v):
        r = _rows(t)
        if not r[0, 0] <= vgs_v <= r[-1, 0]:
            raise ValueError(f"|VGS| = {vgs_v:.3f} V is outside table {t.name}; the bias is off the table")
        cols += wgt * np.array([np.interp(vgs_v, r[:, 0], r[:, k]) for k in range(len(_COLS))])
    c = dict(zip(_COLS, cols))
    id_a = max(c["id_w_a_per_um"], 1e-15) * w_um
    gm = c["gm_id_per_v"] * id_a
    cgg, cgd, cdd = (c[k] * w_um for k in ("cgg_f_per_um", "cgd_f_per_um", "cdd_f_per_um"))
    return DevBias(name, model, w_um, l_um, id_a, vgs_v, vds_v, gm, gm / c["gm_gds"],
                   cgg - cgd, cgd, max(cdd - cgd, 0.0), c["gamma"], c["ft_hz"])


def gm_id_for_ft(tables: GmIdTables, model: str, l_um: float, vds_v: float, ft_min_hz: float) -> float:
    """The highest gm/ID (least current per gm) at which the typical device still has fT >= ft_min."""
    best = None
    for p in tables.get("tt", model, l_um, vds_v).strong_branch():
        if p.ft_hz >= ft_min_hz and (best is None or p.gm_id_per_v > best):
            best = p.gm_id_per_v
    if best is None:
        raise ValueError(f"{model} L={l_um} um never reaches fT = {ft_min_hz / 1e9:g} GHz; lower the target")
    return math.floor(best * 2) / 2


def vgs_for_id(tables: GmIdTables, corner: str, model: str, l_um: float, w_um: float,
               id_a: float, vds_v: float) -> float:
    """|VGS| at which the device carries id_a (bisection; the current rises with |VGS|)."""
    lo, hi = 0.15, 1.2
    for _ in range(30):
        mid = 0.5 * (lo + hi)
        if bias_at_vgs(tables, corner, model, l_um, w_um, mid, vds_v).id_a < id_a:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def width_for(tables: GmIdTables, corner: str, model: str, l_um: float, gm_id_per_v: float,
              id_a: float, vds_v: float) -> float:
    """Width that carries id_a at the given gm/ID, rounded up to whole 2.5 um fingers."""
    (t0, w0), (t1, w1) = _vds_weights(tables, corner, model, l_um, vds_v)
    id_w = w0 * t0.at_gm_id(gm_id_per_v).id_w_a_per_um + w1 * t1.at_gm_id(gm_id_per_v).id_w_a_per_um
    return FIN_W_UM * max(1, math.ceil(id_a / id_w / FIN_W_UM))


def body_dvt_v(vsb_v: float) -> float:
    return GAMMA_BODY * (math.sqrt(PHI2_V + max(vsb_v, 0.0)) - math.sqrt(PHI2_V))


def gmb_ratio(vsb_v: float) -> float:
    return GAMMA_BODY / (2 * math.sqrt(PHI2_V + max(vsb_v, 0.0)))


def mos(b: DevBias, d: str, g: str, s: str, bulk: str = "0", gmb_frac: float = 0.0) -> list[Element]:
    """Small-signal MOS: gm with channel noise, gds, Cgs, Cgd, Cdb (and gmb for a lifted source)."""
    out: list[Element] = [Vccs(d, s, g, s, b.gm_s, b.gamma * b.gm_s),
                          Res(d, s, 1 / b.gds_s, noisy=False),
                          Cap(g, s, b.cgs_f), Cap(g, d, b.cgd_f), Cap(d, bulk, b.cdb_f)]
    if gmb_frac:
        out.append(Vccs(d, s, bulk, s, gmb_frac * b.gm_s))
    return out


# ---- results ---------------------------------------------------------------------

@dataclass(frozen=True)
class HandFigures:
    """Estimated figures of one topology at one corner (row names of the spec)."""
    s21_db: float
    nf_db: float
    s11_db: float
    pdc_mw: float
    wakeup_ns: float
    k_min: float
    delta_max: float
    s22_db: float
    s12_db: float

    def value(self, row: str) -> float | None:
        return getattr(self, row, None)


@dataclass(frozen=True)
class Estimate:
    corner: str
    figures: HandFigures
    devices: tuple[DevBias, ...]
    notes: tuple[str, ...] = ()


@dataclass(frozen=True)
class HandDesign:
    """One topology sized by equations: the sizing file's devices and the estimates per corner."""
    block: str
    title: str
    sizes: tuple[tuple[str, MosSize | ResSize | CapSize | SpiralSize, str], ...]  # (name, size, why)
    estimates: tuple[Estimate, ...]
    equations: tuple[str, ...]        # the sizing steps, one line each, for the report
    spiral_q: tuple[tuple[str, float, float, str], ...] = ()   # (name, L_h, Q, reason)

    def at(self, corner: str) -> Estimate:
        for e in self.estimates:
            if e.corner == corner:
                return e
        raise KeyError(corner)


# The hand model's curves, each reduced over the window its row names (heron.spec, `over`).
CURVE_ROWS = ("s21_db", "nf_db", "s11_db", "k_min", "delta_max", "s22_db", "s12_db")


def band_estimate(spec: Spec, row: str, f_hz, y) -> float:
    """One curve of the hand model reduced to its row's estimate: its worst over the window
    the row names (the band; the stability window for K and |Delta|), at the end the row's
    sense makes the worst: S21 and K their minimum, NF, S11, S22, S12 and |Delta| their
    maximum, as the report states. A curve that misses an edge of the window, or holds a
    value that is not finite there, is refused (heron.check.window_worst)."""
    r = spec.row(row)
    w = spec.window(r.over)
    return window_worst(np.asarray(f_hz, float), np.asarray(y, float), w.f_low_hz, w.f_high_hz, r.sense)


def estimate_figures(spec: Spec, curves: dict, pdc_w: float, wake_s: float) -> HandFigures:
    """The figures of one estimate: each of CURVE_ROWS from its curve (row -> (f_hz, y)) by
    band_estimate, the power and the wake-up as they are."""
    if set(curves) != set(CURVE_ROWS):
        raise ValueError(f"hand curves {sorted(curves)}: want one of each of {list(CURVE_ROWS)}")
    return HandFigures(pdc_mw=pdc_w * 1e3, wakeup_ns=wake_s * 1e9,
                       **{n: band_estimate(spec, n, f, y) for n, (f, y) in curves.items()})


def _figures(c: Circuit, spec: Spec, pdc_w: float, wake_s: float) -> HandFigures:
    b, st = spec.band, spec.stability
    fb = np.linspace(b.f_low_hz, b.f_high_hz, b.points)
    fs = np.linspace(st.f_low_hz, st.f_high_hz, st.points)
    rb = c.solve(fb, spec.z0_ohm)
    rs = c.solve(fs, spec.z0_ohm, noise=False)
    k, d = rs.k_delta()
    return estimate_figures(spec, {
        "s21_db": (fb, rb.db(2, 1)), "nf_db": (fb, rb.nf_db), "s11_db": (fb, rb.db(1, 1)),
        "s22_db": (fb, rb.db(2, 2)), "s12_db": (fb, rb.db(1, 2)), "k_min": (fs, k), "delta_max": (fs, d)},
        pdc_w, wake_s)


def wakeup_s(steps: list[tuple[float, float, float]], taus_s: list[float]) -> float:
    """Slew-plus-settling estimate of a wake-up: the bias nodes charge one after another.

    steps: (capacitance F, voltage step V, charging current A) of each node
    that must move before the gain is there; taus: the small-signal time
    constants of the bias loop, of which the slowest (the greatest) runs SETTLE_TAUS times.
    """
    if not taus_s:
        raise ValueError("wake-up estimate: no bias time constant (the settling needs at least one)")
    return sum(c * v / i for c, v, i in steps) + SETTLE_TAUS * max(taus_s)


def _kelvin(c: Corner) -> float:
    return c.temp_c + 273.15


# ---- shared pieces: the enable-gated mirror and the complementary input pair -----------

@dataclass(frozen=True)
class MirrorBias:
    i_ref_a: float
    vsg_v: float
    mb: DevBias


def mirror(tables: GmIdTables, c: Corner, mb_w_um: float, rb: ResSize) -> MirrorBias:
    """Reference of the enable-gated mirror: Iref = (vdd - Vsg(mb)) / rb (men's drop neglected)."""
    r = rppd_ohm(rb.w_um, rb.l_um, c.res, c.temp_c)
    i = (c.vdd_v - 0.6) / r
    for _ in range(12):
        v = vgs_for_id(tables, c.name, "sg13_lv_pmos", L_BIAS_UM, mb_w_um, i, 0.6)
        v = vgs_for_id(tables, c.name, "sg13_lv_pmos", L_BIAS_UM, mb_w_um, i, v)
        i = 0.5 * i + 0.5 * (c.vdd_v - v) / r
    mb = bias_at_vgs(tables, c.name, "sg13_lv_pmos", L_BIAS_UM, mb_w_um, v, v, "mb")
    return MirrorBias(i, v, mb)


def inverter_bias(tables: GmIdTables, c: Corner, wn_um: float, wp_um: float, vsg_p_v: float,
                  vss_v: float = 0.0) -> tuple[DevBias, DevBias, float]:
    """Self-biased complementary stage: mp's |VGS| from the mirror, mn's gate = its drain (DC through RF).

    Returns (mn, mp, V_out): the output settles where mn carries mp's current
    with VGS = VDS, found by bisection.
    """
    lo, hi = vss_v + 0.15, c.vdd_v - 0.1
    for _ in range(30):
        v = 0.5 * (lo + hi)
        i_n = bias_at_vgs(tables, c.name, "sg13_lv_nmos", L_RF_UM, wn_um, v - vss_v, v - vss_v).id_a
        i_p = bias_at_vgs(tables, c.name, "sg13_lv_pmos", L_RF_UM, wp_um, vsg_p_v, c.vdd_v - v).id_a
        if i_n < i_p:
            lo = v
        else:
            hi = v
    v = 0.5 * (lo + hi)
    mn = bias_at_vgs(tables, c.name, "sg13_lv_nmos", L_RF_UM, wn_um, v - vss_v, v - vss_v, "mn")
    mp = bias_at_vgs(tables, c.name, "sg13_lv_pmos", L_RF_UM, wp_um, vsg_p_v, c.vdd_v - v, "mp")
    return mn, mp, v


def _cap(z: CapSize, c: Corner) -> float:
    return cmim_f(z.w_um, z.l_um, c.cap)


def _res(z: ResSize, c: Corner) -> float:
    return rppd_ohm(z.w_um, z.l_um, c.res, c.temp_c)


def res_for(r_ohm: float, w_um: float) -> ResSize:
    """rppd of width w whose typical resistance is r_ohm (length on a 0.05 um grid, >= 0.5 um)."""
    per_l = rppd_ohm(w_um, 2.0, "res_typ", 27.0) - rppd_ohm(w_um, 1.0, "res_typ", 27.0)
    fixed = rppd_ohm(w_um, 1.0, "res_typ", 27.0) - per_l
    l = max(0.5, round((r_ohm - fixed) / per_l / 0.05) * 0.05)
    return ResSize(w_um, round(l, 2))


def cap_for(c_f: float) -> CapSize:
    """Square cap_cmim of about c_f at typical (side on a 0.5 um grid)."""
    side = math.sqrt(c_f / cmim_f(1.0, 1.0, "cap_typ"))
    for _ in range(3):
        side = math.sqrt((c_f - cmim_f(side, side, "cap_typ") + cmim_f(1, 1, "cap_typ") * side ** 2)
                         / cmim_f(1.0, 1.0, "cap_typ"))
    return CapSize(round(side * 2) / 2, round(side * 2) / 2)


def mos_size(model: str, w_um: float, l_um: float = L_RF_UM) -> MosSize:
    return MosSize(model, w_um, l_um, max(1, round(w_um / FIN_W_UM)))


# ---- C ------------------------------------------------------------------------------

def circuit_c(z: dict, tables: GmIdTables, c: Corner) -> tuple[Circuit, float, float, tuple[DevBias, ...]]:
    """C's small-signal circuit at a corner from its sizing (dict name -> size)."""
    m = mirror(tables, c, z["mb"].w_um, z["rb"])
    mn, mp, vout = inverter_bias(tables, c, z["mn"].w_um, z["mp"].w_um, m.vsg_v)
    cin, cout, cc = _cap(z["cin"], c), _cap(z["cout"], c), _cap(z["cc"], c)
    rf, rbp, rb = _res(z["rf"], c), _res(z["rbp"], c), _res(z["rb"], c)
    els: list[Element] = [
        Cap("rfin", "gate", cin), Res("gate", "out", rf), Cap("gate", "gp", cc),
        Res("gp", "pb", rbp), Res("pb", "0", 1 / m.mb.gm_s), Res("pb", "0", rb),
        Cap("out", "rfout", cout),
        *mos(mn, "out", "gate", "0"), *mos(mp, "out", "gp", "0"),
    ]
    # the antenna diode dant is left out: about 0.2 fF at its reverse bias (hand.antenna_diode_c_f;
    # less in band behind the kit model's ~1 Mohm series resistance), 0.1 % of the gate node's
    # ~180 fF (mn's 70 fF and mp's 119 fF through cc at tt)
    pdc = c.vdd_v * (mp.id_a + m.i_ref_a)
    # wake-up: the reference pulls pb and mp's gate (cc through rbp) down by Vsg, then mp's
    # current lifts out and the gate (cin, cout, cc) to Vout; the gp loop settles with rbp cc
    steps = [(cc + mp.cgs_f + mp.cgd_f + m.mb.cgs_f, m.vsg_v, m.i_ref_a),
             (cin + cout + cc, vout, mp.id_a)]
    wake = wakeup_s(steps, [rbp * cc, (cc + m.mb.cgs_f) / m.mb.gm_s, rf * (cin + cc)])
    return Circuit(tuple(els), "rfin", "rfout", _kelvin(c)), pdc, wake, (mn, mp, m.mb)


def estimate_c(z: dict, tables: GmIdTables, spec: Spec) -> tuple[Estimate, ...]:
    out = []
    for c in spec.corners:
        ckt, pdc, wake, devs = circuit_c(z, tables, c)
        out.append(Estimate(c.name, _figures(ckt, spec, pdc, wake), devs))
    return tuple(out)


def size_c(spec: Spec, tables: GmIdTables, built: dict) -> HandDesign:
    """C by the specification's equations: Zin = 1/gm, Av = RF/Rs, F = 1 + 4/Av + gamma.

    The stage drives the 50 ohm load directly, so the gain is bounded by
    gm (RL || ro) with gm ~ 1/Rs for the match: the equations show why C
    cannot reach 15 dB, whatever its current. The estimates are made for C as
    built (spec/sizing_c.toml) so that they can be held against its simulation.
    """
    tt = spec.corner("tt")
    ests = estimate_c(built, tables, spec)
    e = ests[[x.corner for x in ests].index("tt")]
    mn, mp, _ = e.devices
    gm = mn.gm_s + mp.gm_s
    rl = 1 / (1 / spec.z0_ohm + mn.gds_s + mp.gds_s)
    rf = _res(built["rf"], tt)
    av = (gm * rf - 1) * rl / (rf + rl)
    gamma = (mn.gamma * mn.gm_s + mp.gamma * mp.gm_s) / gm
    eqs = (f"C as built: gm = gm_n + gm_p = {gm * 1e3:.1f} mS at {mn.id_a * 1e3:.2f} mA "
           f"(gm/ID {mn.gm_id_per_v:.1f} / {mp.gm_id_per_v:.1f} /V), RF = {rf:.0f} ohm, "
           f"load 50 ohm || ro = {rl:.1f} ohm",
           f"Zin = (RF + RL)/(1 + gm RL) = {(rf + rl) / (1 + gm * rl):.1f} ohm (specification: Zin = 1/gm = "
           f"{1 / gm:.1f} ohm at RL >> RF)",
           f"Av = (gm RF - 1) RL/(RF + RL) = {av:.2f} ({20 * math.log10(av):.1f} dB): into 50 ohm the gain is "
           f"bounded by gm RL ~ RL/Zin ~ 1; reaching 15 dB needs gm RL = 5.6, i.e. gm ~ {5.6 / rl * 1e3:.0f} mS and "
           f"a match lost (Zin ~ 1/gm = {rl / 5.6:.0f} ohm)",
           f"F = 1 + 4/Av + gamma with Av = RF/Rs = {rf / 50:.2f}, gamma = {gamma:.2f}: "
           f"{db10(1 + 4 / (rf / 50) + gamma):.1f} dB at low frequency")
    sizes = tuple((n, s, "as built (spec/sizing_c.toml, signed off)") for n, s in built.items())
    return HandDesign("lna_c", "C: resistive-feedback complementary CS into 50 ohm (as built)",
                      sizes, ests, eqs)


# ---- A ------------------------------------------------------------------------------

@dataclass(frozen=True)
class ChoicesA:
    """A's design choices, each with its reason (see size_a)."""
    p_margin: float = 0.95       # ff_cold power at 95 % of the power row: every milliwatt buys gain
    gm1_rs: float = 2.0          # first-stage gm x Rs: Av1 = A0 (1 - 1/(gm1 Rs)) is half the inverter's
                                 # own gain at 2, and F - 1 falls as 1/(gm1 Rs)
    ft_ratio_n: float = 8.0      # NMOS at fT >= 8 f_high: its Cgs (with Miller) stays absorbable by L1
    ft_ratio_p: float = 4.0      # PMOS at fT >= 4 f_high: it reaches the input through cc
    q_match_out: float = 1.4     # output L-match Q: R_d = 3 z0, a 2x voltage step-up over 2.5-4.9 GHz
    stacked: bool = False        # the lever: the first stage stacked on the cascode, one current for both


def stack_gm_id(tables: GmIdTables, vdd_min_v: float) -> float:
    """The lowest gm/ID (highest fT) at which mn1's VGS plus three saturation voltages fit vdd_min."""
    for p in reversed(tables.get("tt", "sg13_lv_nmos", L_RF_UM, 0.6).strong_branch()):
        if p.vgs_v + 3 * vdsat_v(p.gm_id_per_v) <= vdd_min_v:
            return math.ceil(p.gm_id_per_v * 2) / 2
    raise ValueError(f"no gm/ID fits four devices under {vdd_min_v:g} V")


def vdsat_v(gm_id_per_v: float) -> float:
    """Saturation voltage estimate 2 ID/gm (strong-inversion form; moderate inversion needs about this)."""
    return 2.0 / gm_id_per_v


def _stack_dc(z: dict, tables: GmIdTables, c: Corner, m: MirrorBias):
    """Stacked A (the lever): the inverter sits on the cascode and both carry the mirror's current.

    mn1 self-biases at VGS = VDS; the supply left over after it is shared by
    mp1, m2 and m3, each at its saturation voltage plus a third of the margin
    (the margin is returned; negative means the stack does not fit).
    """
    i = bias_at_vgs(tables, c.name, "sg13_lv_pmos", L_RF_UM, z["mp1"].w_um, m.vsg_v, 0.3).id_a
    vn = vgs_for_id(tables, c.name, "sg13_lv_nmos", L_RF_UM, z["mn1"].w_um, i, 0.6)
    g = {k: bias_at_vgs(tables, c.name, model, L_RF_UM, z[k].w_um,
                        vgs_for_id(tables, c.name, model, L_RF_UM, z[k].w_um, i, 0.3), 0.3).gm_id_per_v
         for k, model in (("mp1", "sg13_lv_pmos"), ("m2", "sg13_lv_nmos"), ("m3", "sg13_lv_nmos"))}
    margin = c.vdd_v - vn - sum(vdsat_v(x) for x in g.values())
    vds = {k: max(0.05, vdsat_v(x) + margin / 3) for k, x in g.items()}
    mn1 = bias_at_vgs(tables, c.name, "sg13_lv_nmos", L_RF_UM, z["mn1"].w_um, vn, vn, "mn1")
    mp1 = bias_at_vgs(tables, c.name, "sg13_lv_pmos", L_RF_UM, z["mp1"].w_um, m.vsg_v, vds["mp1"], "mp1")
    m2 = bias_at_vgs(tables, c.name, "sg13_lv_nmos", L_RF_UM, z["m2"].w_um,
                     vgs_for_id(tables, c.name, "sg13_lv_nmos", L_RF_UM, z["m2"].w_um, i, vds["m2"]),
                     vds["m2"], "m2")
    m3 = bias_at_vgs(tables, c.name, "sg13_lv_nmos", L_RF_UM, z["m3"].w_um,
                     vgs_for_id(tables, c.name, "sg13_lv_nmos", L_RF_UM, z["m3"].w_um, i, vds["m3"]),
                     vds["m3"], "m3")
    return mn1, mp1, m2, m3, vn, margin


def circuit_a(z: dict, tables: GmIdTables, c: Corner, q_coil: dict[str, float], stacked: bool = False):
    m = mirror(tables, c, z["mb"].w_um, z["rb"])
    if stacked:
        mn1, mp1, m2, m3, vout1, margin = _stack_dc(z, tables, c, m)
        return (*_a_network(z, tables, c, q_coil, m, mn1, mp1, m2, m3, vout1, stacked=True), margin)
    mn1, mp1, vout1 = inverter_bias(tables, c, z["mn1"].w_um, z["mp1"].w_um, m.vsg_v)
    # m2 is DC-coupled to out1 through L2: its |VGS| is mn1's, so it mirrors mn1's density;
    # m3's gate sits at vdd, its source (x2) settles where m3 carries m2's current
    lo, hi = 0.1, c.vdd_v - 0.1
    for _ in range(30):
        vx = 0.5 * (lo + hi)
        i2 = bias_at_vgs(tables, c.name, "sg13_lv_nmos", L_RF_UM, z["m2"].w_um, vout1, vx).id_a
        i3 = bias_at_vgs(tables, c.name, "sg13_lv_nmos", L_RF_UM, z["m3"].w_um, c.vdd_v - vx,
                         c.vdd_v - vx).id_a
        # raising x2 raises m2's current and lowers m3's
        if i2 < i3:
            lo = vx
        else:
            hi = vx
    vx = 0.5 * (lo + hi)
    m2 = bias_at_vgs(tables, c.name, "sg13_lv_nmos", L_RF_UM, z["m2"].w_um, vout1, vx, "m2")
    m3 = bias_at_vgs(tables, c.name, "sg13_lv_nmos", L_RF_UM, z["m3"].w_um, c.vdd_v - vx,
                     c.vdd_v - vx, "m3")
    return _a_network(z, tables, c, q_coil, m, mn1, mp1, m2, m3, vout1)


def _a_network(z, tables, c, q_coil, m, mn1, mp1, m2, m3, vout1, stacked: bool = False):
    """A's small-signal network (the same for both DC arrangements: the stack's mid rail is bypassed)."""
    lh = {k: spiral_mod.l_estimate_h(z[k]) for k in ("l1", "l2", "l3")}
    c1, c2, cc = _cap(z["c1"], c), _cap(z["c2"], c), _cap(z["cc"], c)
    rf, rbp, rb = _res(z["rf"], c), _res(z["rbp"], c), _res(z["rb"], c)
    els: list[Element] = [
        Cap("rfin", "x1", c1), Ind("x1", "gate1", lh["l1"], q_coil["l1"], F_Q_HZ),
        Res("gate1", "out1", rf), Cap("gate1", "gp1", cc), Res("gp1", "pb", rbp),
        Res("pb", "0", 1 / m.mb.gm_s), Res("pb", "0", rb),
        *mos(mn1, "out1", "gate1", "0"), *mos(mp1, "out1", "gp1", "0"),
        Ind("out1", "g2", lh["l2"], q_coil["l2"], F_Q_HZ),
        *mos(m2, "x2", "g2", "0"), *mos(m3, "out2", "0", "x2"),
        Ind("out2", "0", lh["l3"], q_coil["l3"], F_Q_HZ), Cap("out2", "rfout", c2),
    ]
    pdc = c.vdd_v * (mp1.id_a + (0 if stacked else m2.id_a) + m.i_ref_a)
    steps = [(cc + mp1.cgs_f + mp1.cgd_f + m.mb.cgs_f, m.vsg_v, m.i_ref_a),
             (c1 + cc + mn1.cgs_f + m2.cgs_f, vout1, mp1.id_a)]
    wake = wakeup_s(steps, [rbp * cc, (cc + m.mb.cgs_f) / m.mb.gm_s, rf * (c1 + cc)])
    return Circuit(tuple(els), "rfin", "rfout", _kelvin(c)), pdc, wake, (mn1, mp1, m2, m3, m.mb)


class Unbuildable(ValueError):
    """A sizing whose coils no spiral under the kit-limited diameter can give (and no match absorbs)."""

    def __init__(self, msg: str, i1_a: float, gm1_s: float, c_in1_f: float, l1_h: float):
        super().__init__(msg)
        self.i1_a, self.gm1_s, self.c_in1_f, self.l1_h = i1_a, gm1_s, c_in1_f, l1_h


def size_a(spec: Spec, tables: GmIdTables, ch: ChoicesA = ChoicesA(), q: float | None = None) -> HandDesign:
    """A by equations; the power budget is then scaled so that ff_cold lands at p_margin of the row."""
    budget = spec.row("pdc_mw").limit * 1e-3 * ch.p_margin / 1.2   # first guess: ff_cold 20 % above tt
    for _ in range(3):
        d = _size_a(spec, tables, ch, q, budget)
        ff = worst(spec.row("pdc_mw").sense, (e.figures.pdc_mw for e in d.estimates)) * 1e-3
        budget *= spec.row("pdc_mw").limit * 1e-3 * ch.p_margin / ff
    return _size_a(spec, tables, ch, q, budget)


def _size_a(spec: Spec, tables: GmIdTables, ch: ChoicesA, q: float | None, budget_w: float) -> HandDesign:
    tt = spec.corner("tt")
    z0, vdd = spec.z0_ohm, tt.vdd_v
    f_lo, f_hi = spec.band.f_low_hz, spec.band.f_high_hz
    f0 = math.sqrt(f_lo * f_hi)
    w0 = 2 * math.pi * f0
    g_n = gm_id_for_ft(tables, "sg13_lv_nmos", L_RF_UM, 0.6, ch.ft_ratio_n * f_hi)
    g_p = gm_id_for_ft(tables, "sg13_lv_pmos", L_RF_UM, 0.6, ch.ft_ratio_p * f_hi)
    i1 = ch.gm1_rs / z0 / (g_n + g_p)
    i_total = budget_w / vdd
    i2 = i_total - i1 * (1 + 1 / MIRROR_RATIO)
    if ch.stacked:
        # four devices on one current: gm/ID from the headroom at the lowest supply instead of fT
        g_n = g_p = stack_gm_id(tables, min(c.vdd_v for c in spec.corners))
        i1 = i2 = i_total / (1 + 1 / MIRROR_RATIO)
        eqs_head = (f"stacked: gm/ID {g_n:g} /V for all four devices (mn1's VGS and three saturation voltages "
                    f"fit the lowest supply); both stages carry I = {i1 * 1e3:.2f} mA")
    if i2 <= 0:
        raise ValueError(f"A: the first stage alone ({i1 * 1e3:.2f} mA) exceeds the budget "
                         f"({i_total * 1e3:.2f} mA); lower gm1_rs")
    eqs = [eqs_head if ch.stacked else
           f"gm/ID from fT: NMOS fT >= {ch.ft_ratio_n:g} f_high -> gm/ID {g_n:g} /V; PMOS fT >= "
           f"{ch.ft_ratio_p:g} f_high -> gm/ID {g_p:g} /V (typical, L = {L_RF_UM} um)",
           f"budget: {budget_w * 1e3:.2f} mW at typical, so that ff_cold lands at {ch.p_margin:.0%} of the "
           f"{spec.row('pdc_mw').limit:g} mW row; first stage I1 = gm1_Rs / (z0 (gm/ID_n + gm/ID_p)) = "
           f"{i1 * 1e3:.2f} mA (gm1 Rs = {ch.gm1_rs:g}), cascode I2 = the rest = {i2 * 1e3:.2f} mA, "
           f"Iref = I1/{MIRROR_RATIO}"]
    wn = width_for(tables, "tt", "sg13_lv_nmos", L_RF_UM, g_n, i1, vdd / 2)
    wp = width_for(tables, "tt", "sg13_lv_pmos", L_RF_UM, g_p, i1, vdd / 2)
    wmb = max(FIN_W_UM, round(wp / MIRROR_RATIO / 0.25) * 0.25)
    mb_ratio = wp / wmb
    vsg = vgs_for_id(tables, "tt", "sg13_lv_pmos", L_BIAS_UM, wmb, i1 / mb_ratio, 0.6)
    rb = res_for((vdd - vsg) / (i1 / mb_ratio), 1.0)
    # the first stage at its real bias, for gm, ro and the capacitances
    m = mirror(tables, tt, wmb, rb)
    mn1, mp1, vout1 = inverter_bias(tables, tt, wn, wp, m.vsg_v)
    gm1 = mn1.gm_s + mp1.gm_s
    ro1 = 1 / (mn1.gds_s + mp1.gds_s)
    rf_ohm = z0 * (1 + gm1 * ro1) - ro1          # Zin = (RF + ro)/(1 + gm ro) = z0
    av1 = (gm1 * rf_ohm - 1) * ro1 / (rf_ohm + ro1)
    eqs.append(f"stage 1: mn1 {wn:g} um, mp1 {wp:g} um: gm1 = {gm1 * 1e3:.1f} mS, "
               f"ro1 = {ro1:.0f} ohm; match (RF + ro1)/(1 + gm1 ro1) = {z0:g} ohm -> RF = {rf_ohm:.0f} ohm; "
               f"Av1 = (gm1 RF - 1) ro1/(RF + ro1) = A0 (1 - 1/(gm1 Rs)) = {av1:.2f} ({20 * math.log10(av1):.1f} dB)")
    rf = res_for(rf_ohm, 2.0)
    cc_f = 10 * (mp1.cgs_f + mp1.cgd_f)          # coupling loss under 10 %
    cc = cap_for(cc_f)
    rbp = res_for(1e-9 / cmim_f(cc.w_um, cc.l_um, "cap_typ"), 0.5)   # rbp cc = 1 ns, as C
    c_in1 = mn1.cgs_f + mn1.cgd_f * (1 + av1) + (mp1.cgs_f + mp1.cgd_f * (1 + av1)) * 0.9
    l1_h = z0 ** 2 * c_in1                         # constant-k section: L1 = z0^2 C_in
    c1 = cap_for(4 / (2 * math.pi * f_lo * z0))  # series C1: |X| = z0/4 at f_low
    eqs.append(f"input: C_in1 = Cgs + Cgd (1 + Av1) of both = {c_in1 * 1e15:.0f} fF; L1 = z0^2 C_in1 = "
               f"{l1_h * 1e9:.2f} nH (constant-k section keeps Zin ~ z0 up to ~2/sqrt(L1 C_in1)); "
               f"C1: |X| = z0/4 at f_low -> {cmim_f(c1.w_um, c1.l_um, 'cap_typ') * 1e12:.2f} pF")
    # cascode: m2 mirrors mn1's density (DC-coupled through L2), m3 of the same width
    if ch.stacked:
        w2 = width_for(tables, "tt", "sg13_lv_nmos", L_RF_UM, g_n, i2, 0.3)
    else:
        w2 = FIN_W_UM * max(1, round(wn * i2 / mn1.id_a / FIN_W_UM))
    w3 = w2
    m2 = bias_at_vgs(tables, "tt", "sg13_lv_nmos", L_RF_UM, w2,
                     vgs_for_id(tables, "tt", "sg13_lv_nmos", L_RF_UM, w2, i2, 0.6) if ch.stacked else vout1,
                     0.6, "m2")
    m3 = bias_at_vgs(tables, "tt", "sg13_lv_nmos", L_RF_UM, w3, m2.vgs_v, 0.6, "m3")
    c_in2 = m2.cgs_f + m2.cgd_f * (1 + m2.gm_s / m3.gm_s)
    c_out1 = mn1.cdb_f + mp1.cdb_f + mn1.cgd_f + mp1.cgd_f
    r_out1 = 1 / (1 / ro1 + (1 + gm1 * z0) / (rf_ohm + z0))   # the feedback stage's output resistance
    l2_h = r_out1 ** 2 * (c_out1 + c_in2) / 2                  # series peaking, C split across L2
    eqs.append(f"stage 2: m2 = m3 = {w2:g} um (m2 at mn1's |VGS| = {vout1:.3f} V: I2 = {m2.id_a * 1e3:.2f} mA, "
               f"gm2 = {m2.gm_s * 1e3:.1f} mS); series peaking L2 = R_out1^2 (C_out1 + C_in2)/2 with R_out1 = "
               f"ro1 || (RF + z0)/(1 + gm1 z0) = {r_out1:.0f} ohm, C_out1 = {c_out1 * 1e15:.0f} fF, C_in2 = "
               f"{c_in2 * 1e15:.0f} fF -> {l2_h * 1e9:.2f} nH (resonance with C_in2 at "
               f"{1 / (2 * math.pi * math.sqrt(l2_h * c_in2)) / 1e9:.1f} GHz)")
    rd = z0 * (1 + ch.q_match_out ** 2)
    cd = m3.cdb_f + m3.cgd_f
    l3_h = 1 / (w0 * (ch.q_match_out / rd + w0 * cd))
    c2 = cap_for(1 / (w0 * ch.q_match_out * z0))
    eqs.append(f"output: L-match of Q {ch.q_match_out:g} at f0 = {f0 / 1e9:.2f} GHz lifts z0 to R_d = "
               f"z0 (1 + Q^2) = {rd:.0f} ohm at the drain; shunt L3 = 1/(w0 (Q/R_d + w0 C_d)) with C_d = "
               f"{cd * 1e15:.0f} fF -> {l3_h * 1e9:.2f} nH; series C2 = 1/(w0 Q z0) = "
               f"{1 / (w0 * ch.q_match_out * z0) * 1e12:.2f} pF; Av2 ~ gm2 R_d sqrt(z0/R_d) = "
               f"{m2.gm_s * rd * math.sqrt(z0 / rd):.2f}")
    coils = {"l1": l1_h, "l2": l2_h, "l3": l3_h}
    if any(v > 12e-9 for v in coils.values()):
        raise Unbuildable(f"A: a coil above 12 nH ({', '.join(f'{k} {v * 1e9:.1f} nH' for k, v in coils.items())})",
                          i1, gm1, c_in1, l1_h)
    spirals = {k: spiral_mod.design_for_l(v, w_um=SPIRAL_W_UM, s_um=SPIRAL_S_UM, turns=_turns(v))
               for k, v in coils.items()}
    q_coil, spiral_q = {}, []
    for k, s in spirals.items():
        qs, why = spiral_mod.q_milestone(s, F_Q_HZ)
        q_coil[k] = q if q is not None else qs
        spiral_q.append((k, spiral_mod.l_estimate_h(s), q_coil[k], why))
    sizes = {
        "mn1": mos_size("sg13_lv_nmos", wn), "mp1": mos_size("sg13_lv_pmos", wp),
        "mb": MosSize("sg13_lv_pmos", wmb, L_BIAS_UM, max(1, round(wmb / FIN_W_UM))),
        "mpu": MosSize("sg13_lv_pmos", 1.0, 0.13, 1), "men": MosSize("sg13_lv_nmos", 2.0, 0.13, 1),
        "m2": mos_size("sg13_lv_nmos", w2), "m3": mos_size("sg13_lv_nmos", w3),
        "rb": rb, "rbp": rbp, "rf": rf, "c1": c1, "cc": cc, "c2": c2, **spirals,
    }
    why = {
        "mn1": f"first-stage NMOS at gm/ID {g_n:g} /V (fT >= {ch.ft_ratio_n:g} f_high), I1 = {i1 * 1e3:.2f} mA",
        "mp1": f"first-stage PMOS (current reuse with mn1) at gm/ID {g_p:g} /V (fT >= {ch.ft_ratio_p:g} f_high)",
        "mb": f"mirror reference diode: mp1 carries {mb_ratio:.0f}x its current",
        "mpu": "pulls pb (and mp1's gate) to vdd when en is low: block off",
        "men": "reference switch, closed when en is high",
        "m2": "cascode input, DC-coupled to out1 through L2: mirrors mn1's current density",
        "m3": "cascode device, gate at vdd: x2 settles one |VGS| below vdd",
        "rb": f"reference resistor: Iref = (vdd - Vsg) / rb = {i1 / mb_ratio * 1e6:.0f} uA",
        "rbp": "mp1's gate bias feed: rbp cc = 1 ns (as C's) so mp1's gate follows the mirror at wake-up",
        "rf": f"feedback rppd, {rf_ohm:.0f} ohm: sets the input match with gm1 and ro1",
        "c1": "input series MIM: |X| = z0/4 at the lower band edge",
        "cc": "couples the input to mp1's gate: 10x mp1's gate capacitance (under 10 % loss)",
        "c2": f"output series MIM of the L-match (Q {ch.q_match_out:g} at the band centre)",
        "l1": f"input constant-k inductor, {l1_h * 1e9:.2f} nH",
        "l2": f"series-peaking inductor, {l2_h * 1e9:.2f} nH, splits out1's and the cascode's capacitance",
        "l3": f"output shunt inductor to vdd, {l3_h * 1e9:.2f} nH (also the cascode's DC feed)",
    }
    ests = []
    for c in spec.corners:
        ckt, pdc, wake, devs, *margin = circuit_a(sizes, tables, c, q_coil, stacked=ch.stacked)
        notes = (f"stack headroom margin {margin[0]:+.3f} V",) if margin else ()
        ests.append(Estimate(c.name, _figures(ckt, spec, pdc, wake), devs, notes))
    return HandDesign("lna_a", "A: complementary current-reuse CS + series-peaked cascode",
                      tuple((n, s, why[n]) for n, s in sizes.items()), tuple(ests), tuple(eqs),
                      tuple(spiral_q))


SPIRAL_W_UM = 8.0         # TopMetal2 trace: wide enough for Q, narrow enough for area (TM2 min 2 um)
SPIRAL_S_UM = 2.5         # turn spacing a little above TM2's 2 um minimum


def _turns(l_h: float) -> int:
    """Fewer turns for small coils keep the inner diameter open (the hollow spiral's Q)."""
    return 2 if l_h < 1.5e-9 else 3 if l_h < 3e-9 else 4


# ---- B ------------------------------------------------------------------------------

@dataclass(frozen=True)
class ChoicesB:
    p_margin: float = 0.95       # as A: ff_cold at 95 % of the power row
    gm_id_1: float = 10.0        # input device: fT about 5 f_high, its noise is cancelled anyway
    gm_id_f: float = 10.0        # feedback follower
    gm_id_3: float = 8.0         # combiner follower: sets the cancellation against the gain
    i1_share: float = 0.2        # share of the current in the input device (the combiner drives 50 ohm)
    o_margin_v: float = 0.1      # o above m2's saturation voltage


def _b_dc(z: dict, tables: GmIdTables, c: Corner):
    """B's DC: mf's gate at the enable level (rg) puts x one |VGS| below it; m1 and m2 take x as
    their gate; y = vdd - I1 RL; o = y - m3's |VGS| (body effect included)."""
    rs, rl = _res(z["rs"], c), _res(z["rl"], c)
    ven = c.vdd_v
    vx, vy, vo = 0.55, 0.9, 0.3
    for _ in range(25):
        vgs_f = vgs_for_id(tables, c.name, "sg13_lv_nmos", L_RF_UM, z["mf"].w_um, vx / rs, c.vdd_v - vx)
        vx = 0.5 * vx + 0.5 * (ven - vgs_f - body_dvt_v(vx))
        i1 = bias_at_vgs(tables, c.name, "sg13_lv_nmos", L_RF_UM, z["m1"].w_um, vx, vy).id_a
        vy = 0.5 * vy + 0.5 * max(c.vdd_v - i1 * rl, 0.1)
        i2 = bias_at_vgs(tables, c.name, "sg13_lv_nmos", L_RF_UM, z["m2"].w_um, vx, vo).id_a
        vo = 0.5 * vo + 0.5 * max(vy - vgs_for_id(tables, c.name, "sg13_lv_nmos", L_RF_UM, z["m3"].w_um, i2,
                                                  c.vdd_v - vo) - body_dvt_v(vo), 0.05)
    m1 = bias_at_vgs(tables, c.name, "sg13_lv_nmos", L_RF_UM, z["m1"].w_um, vx, vy, "m1")
    mf = bias_at_vgs(tables, c.name, "sg13_lv_nmos", L_RF_UM, z["mf"].w_um, ven - vx - body_dvt_v(vx),
                     c.vdd_v - vx, "mf")
    m2 = bias_at_vgs(tables, c.name, "sg13_lv_nmos", L_RF_UM, z["m2"].w_um, vx, vo, "m2")
    m3 = bias_at_vgs(tables, c.name, "sg13_lv_nmos", L_RF_UM, z["m3"].w_um, vy - vo - body_dvt_v(vo),
                     c.vdd_v - vo, "m3")
    return m1, mf, m2, m3, (vx, vy, vo)


def circuit_b(z: dict, tables: GmIdTables, c: Corner):
    rs, rl, rg = _res(z["rs"], c), _res(z["rl"], c), _res(z["rg"], c)
    m1, mf, m2, m3, (vx, vy, vo) = _b_dc(z, tables, c)
    cin, cout, cfb = _cap(z["cin"], c), _cap(z["cout"], c), _cap(z["cfb"], c)
    els: list[Element] = [
        Cap("rfin", "x", cin), Res("x", "0", rs), Res("y", "0", rl),
        *mos(m1, "y", "x", "0"),
        Cap("y", "gf", cfb), Res("gf", "0", rg), *mos(mf, "0", "gf", "x", gmb_frac=gmb_ratio(vx)),
        *mos(m2, "o", "x", "0"), *mos(m3, "0", "y", "o", gmb_frac=gmb_ratio(vo)),
        Cap("o", "rfout", cout),
    ]
    pdc = c.vdd_v * (m1.id_a + mf.id_a + m2.id_a)
    # wake-up: en lifts mf's gate through rg (rg cfb), mf charges cin and x's gate load to Vx,
    # then m2 pulls o down to its level through cout
    steps = [(cin + m1.cgs_f + m2.cgs_f, vx, mf.id_a), (cout, max(c.vdd_v - vo, 0.0), m2.id_a)]
    wake = wakeup_s(steps, [rg * cfb, rs * cin / (1 + mf.gm_s * rs)])
    return Circuit(tuple(els), "rfin", "rfout", _kelvin(c)), pdc, wake, (m1, mf, m2, m3)


def size_b(spec: Spec, tables: GmIdTables, ch: ChoicesB = ChoicesB()) -> HandDesign:
    """B by equations; the budget is scaled so that ff_cold lands at p_margin of the power row."""
    budget = spec.row("pdc_mw").limit * 1e-3 * ch.p_margin / 1.2
    for _ in range(3):
        d = _size_b(spec, tables, ch, budget)
        ff = worst(spec.row("pdc_mw").sense, (e.figures.pdc_mw for e in d.estimates)) * 1e-3
        budget *= spec.row("pdc_mw").limit * 1e-3 * ch.p_margin / ff
    return _size_b(spec, tables, ch, budget)


def _size_b(spec: Spec, tables: GmIdTables, ch: ChoicesB, budget_w: float) -> HandDesign:
    tt = spec.corner("tt")
    z0, vdd = spec.z0_ohm, tt.vdd_v
    f_lo, f_hi = spec.band.f_low_hz, spec.band.f_high_hz
    i_total = budget_w / vdd
    i1 = ch.i1_share * i_total
    w1 = width_for(tables, "tt", "sg13_lv_nmos", L_RF_UM, ch.gm_id_1, i1, 0.4)
    m1 = bias_at_vgs(tables, "tt", "sg13_lv_nmos", L_RF_UM, w1,
                     vgs_for_id(tables, "tt", "sg13_lv_nmos", L_RF_UM, w1, i1, 0.4), 0.4)
    vx = m1.vgs_v
    # headroom: o = y - Vgs3 must stay a saturation voltage (plus margin) above ground
    vgs3 = tables.get("tt", "sg13_lv_nmos", L_RF_UM, 0.6).at_gm_id(ch.gm_id_3).vgs_v + body_dvt_v(0.3)
    vy = vgs3 + vdsat_v(m1.gm_id_per_v) + ch.o_margin_v
    rl_ohm = (vdd - vy) / i1
    av = m1.gm_s * rl_ohm / (1 + m1.gds_s * rl_ohm)
    gm_f = 1 / (z0 * (1 + av))                   # Zin = 1/(gm_f (1 - Av)) = z0, Av = -av
    i_f = gm_f / ch.gm_id_f
    wf = width_for(tables, "tt", "sg13_lv_nmos", L_RF_UM, ch.gm_id_f, i_f, vdd - vx)
    rs_ohm = vx / i_f
    vgs_f = tables.get("tt", "sg13_lv_nmos", L_RF_UM, 0.6).at_gm_id(ch.gm_id_f).vgs_v
    eqs = [f"budget: {budget_w * 1e3:.2f} mW at typical (ff_cold at {ch.p_margin:.0%} of the power row); "
           f"input device I1 = {ch.i1_share:.0%} of it = {i1 * 1e3:.2f} mA",
           f"core: m1 {w1:g} um at gm/ID {ch.gm_id_1:g}: gm1 = {m1.gm_s * 1e3:.1f} mS, x = Vgs1 = {vx:.3f} V; "
           f"y must sit at Vgs3 + Vdsat2 + {ch.o_margin_v:g} V = {vy:.2f} V for the combiner: RL = (vdd - y)/I1 = "
           f"{rl_ohm:.0f} ohm, Av = gm1 (RL || ro1) = {av:.2f}, i.e. (gm/ID)_1 (vdd - y) at most",
           f"match: Zin = 1/(gm_f (1 - Av)) = z0 -> gm_f = {gm_f * 1e3:.2f} mS, follower at gm/ID {ch.gm_id_f:g}: "
           f"I_f = {i_f * 1e6:.0f} uA, sink rppd Rs = x/I_f = {rs_ohm:.0f} ohm; the follower's gate is AC-coupled "
           f"from y (cfb) and held at the enable level through rg, so x = V(en) - Vgs_f = "
           f"{vdd - vgs_f - body_dvt_v(vx):.3f} V: the DC follower would put y at x + Vgs_f, at the rail"]
    i2 = i_total - i1 - i_f
    rsp = 1 / (1 / z0 + 1 / rs_ohm)
    alpha = gm_f * rsp / (1 + gm_f * rsp)
    w2 = FIN_W_UM * max(1, round(w1 * i2 / i1 / FIN_W_UM))   # m2 mirrors m1's density (gate on x)
    gm2 = m1.gm_id_per_v * i2
    w3 = width_for(tables, "tt", "sg13_lv_nmos", L_RF_UM, ch.gm_id_3, i2, 0.6)
    gm3 = ch.gm_id_3 * i2
    s21 = (gm3 * av + gm2) / (1 / z0 + gm3)
    eqs.append(f"noise cancelling: M1's noise reaches x as alpha = gm_f Rs'/(1 + gm_f Rs') = {alpha:.3f} of y; "
               f"the combiner (m2 CS from x, m3 follower from y, one current I2 = {i2 * 1e3:.2f} mA: current reuse) "
               f"cancels it at gm2/gm3 = 1/alpha = {1 / alpha:.1f}; with m2 at m1's density gm2 = {gm2 * 1e3:.0f} mS, "
               f"full cancellation would need gm/ID_3 = {gm2 * alpha / i2:.1f} /V; gm/ID_3 = {ch.gm_id_3:g} keeps "
               f"gain: S21 ~ (gm3 Av + gm2)/(1/z0 + gm3) = {s21:.2f} ({20 * math.log10(s21):.1f} dB), and cancels "
               f"{100 * min(1, gm2 * alpha / gm3):.0f} % of M1's noise")
    cin = cap_for(4 / (2 * math.pi * f_lo * z0))
    cout = cap_for(4 / (2 * math.pi * f_lo * z0))
    cfb = cap_for(10 * wf * tables.get("tt", "sg13_lv_nmos", L_RF_UM, 0.6).at_gm_id(ch.gm_id_f).cgg_f_per_um)
    rg = res_for(2e-9 / cmim_f(cfb.w_um, cfb.l_um, "cap_typ"), 0.5)     # rg cfb = 2 ns
    sizes = {
        "m1": mos_size("sg13_lv_nmos", w1), "mf": mos_size("sg13_lv_nmos", wf),
        "m2": mos_size("sg13_lv_nmos", w2), "m3": mos_size("sg13_lv_nmos", w3),
        "rl": res_for(rl_ohm, 2.0), "rs": res_for(rs_ohm, 1.0), "rg": rg,
        "cin": cin, "cout": cout, "cfb": cfb,
    }
    why = {
        "m1": f"CS input at gm/ID {ch.gm_id_1:g} /V; its channel noise is the one cancelled",
        "mf": "active feedback: source follower from y (through cfb) back to the input x",
        "m2": "combiner CS from x; mirrors m1's current density (same gate), drives the output",
        "m3": "combiner follower from y, stacked on m2 (current reuse): output node o",
        "rl": f"m1's load, {rl_ohm:.0f} ohm: the drop that leaves y where the combiner needs it",
        "rs": "current sink of the follower at the input (a resistor: less noise than a transistor)",
        "rg": "holds mf's gate at the enable level: en low turns mf off, x and every branch follow; "
              "rg cfb = 2 ns",
        "cin": "input DC block: |X| = z0/4 at the lower band edge",
        "cout": "output DC block: |X| = z0/4 at the lower band edge",
        "cfb": "couples y to mf's gate: 10x its gate capacitance",
    }
    ests = []
    for c in spec.corners:
        ckt, pdc, wake, devs = circuit_b(sizes, tables, c)
        ests.append(Estimate(c.name, _figures(ckt, spec, pdc, wake), devs))
    i_in = [e.devices[0].id_a for e in ests]
    eqs.append(f"bias over the corners: x = V(en) - Vgs_f follows the threshold, so m1 carries "
               f"{min(i_in) * 1e3:.2f}-{max(i_in) * 1e3:.2f} mA ({max(i_in) / min(i_in):.1f}x) and the power moves "
               f"{min(e.figures.pdc_mw for e in ests):.2f}-{max(e.figures.pdc_mw for e in ests):.2f} mW: B's design "
               f"needs a replica bias for x before its gain can be judged at the corners")
    return HandDesign("lna_b", "B: CS with active follower feedback, noise-cancelling CS + follower combiner",
                      tuple((n, s, why[n]) for n, s in sizes.items()), tuple(ests), tuple(eqs))


# ---- A's choices: a small grid, judged by the receiver ------------------------------------

A_GRID = {"gm1_rs": (1.5, 2.0, 2.5), "ft_ratio_n": (5.0, 8.0), "ft_ratio_p": (3.0, 4.0),
          "q_match_out": (1.4, 2.0)}


# The rows a grid point must hold at every corner; the receiver NF then chooses among them.
HOLDS_REST = ("s11_db", "k_min", "delta_max", "pdc_mw")


@dataclass(frozen=True)
class GridPoint:
    """One choice of A_GRID: each figure's worst over the corners, as the grid table prints it
    (|Delta| is judged at each corner in holds_rest, not printed)."""
    choices: ChoicesA
    worst_s21_db: float
    worst_nf_db: float
    worst_s11_db: float
    min_k: float
    max_pdc_mw: float
    worst_rx_nf_db: float      # receiver NF behind it (Friis, REAR_NF_DB), worst corner
    holds_rest: bool           # S11, K, |Delta| and power held at every corner


def choose_a(spec: Spec, tables: GmIdTables) -> tuple[HandDesign, ChoicesA, tuple[GridPoint, ...]]:
    """Size A for every choice of A_GRID; keep the one whose worst-corner receiver NF is lowest
    among those that hold S11, K, |Delta| and the power row at every corner.

    The receiver NF (Friis with the 9 dB rear stage of Zhao et al. 2020, section 2.2) weighs the
    first stage's noise against its gain as the radio sees them.
    """
    pts, designs = [], []
    keys = list(A_GRID)
    for vals in itertools.product(*(A_GRID[k] for k in keys)):
        ch = ChoicesA(**dict(zip(keys, vals)))
        try:
            d = size_a(spec, tables, ch)
        except WindowError:
            raise               # a curve of the model itself is broken: never a missing point
        except ValueError:
            continue            # a coil out of reach: not a design
        pts.append(grid_point(spec, ch, [e.figures for e in d.estimates]))
        designs.append(d)
    best = pick_grid(pts)
    return designs[best], pts[best].choices, tuple(pts)


def grid_point(spec: Spec, ch: ChoicesA, figures: list[HandFigures]) -> GridPoint:
    """One choice of the grid from its estimates at the corners: each figure at its worst
    corner by its row's sense (heron.check.worst: S21 and K the least, NF, S11 and power the
    greatest; the receiver NF as NF), and whether S11, K, |Delta| and power hold at every one."""
    def w(row: str, vals=None) -> float:
        return worst(spec.row(row).sense, [f.value(row) for f in figures] if vals is None else vals)
    ok = all(holds(r.kind, f.value(r.name), r.limit, r.strict) for f in figures
             for r in (spec.row(n) for n in HOLDS_REST))
    return GridPoint(ch, w("s21_db"), w("nf_db"), w("s11_db"), w("k_min"), w("pdc_mw"),
                     w("nf_db", [system_nf_db(f.nf_db, f.s21_db) for f in figures]), ok)


def pick_grid(pts: list[GridPoint]) -> int:
    """The index of the point kept: of those that hold the rest, the one whose worst-corner
    receiver NF is the least (the first on a tie)."""
    ok = [i for i, p in enumerate(pts) if p.holds_rest]
    if not ok:
        raise ValueError("A: no choice of the grid holds S11, K, |Delta| and power at every corner")
    return min(ok, key=lambda i: pts[i].worst_rx_nf_db)


# ---- cascade view of a row's cost (Friis with the rear stage of Zhao et al. 2020, section 2.2) ----------

REAR_NF_DB = 9.0     # Zhao et al. 2020, section 2.2: the rear stage of the receiver example


def system_nf_db(lna_nf_db: float, lna_gain_db: float, rear_nf_db: float = REAR_NF_DB) -> float:
    """Receiver NF with the LNA ahead of a 9 dB rear stage (S21 taken as the available gain)."""
    f = friis(10 ** (lna_nf_db / 10), 10 ** (rear_nf_db / 10), 10 ** (lna_gain_db / 10))
    return db10(f)
