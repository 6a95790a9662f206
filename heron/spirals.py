"""The spirals' sign-off, before the design that uses them is laid out:
python -m heron spirals KEY (make spirals), outputs in build/KEY/spirals/ and
build/KEY/spirals.json.

For every spiral of spec/sizing_KEY.toml:
* the closed forms (three L, heron/spiral.py) and the lumped model's stated
  figures (heron/spiral_model.py), and the model simulated alone in ngspice:
  its low-frequency L, DC resistance, Q at 4 GHz, peak Q, self-resonance;
* the spiral probe (the spirals, a transistor and wiring; heron/blocks/
  spiral_probe.py) through the kit's full DRC deck, the kit's LVS with our coil
  check, and extraction with the coils cut out and the models in their place
  (heron/spiral_pex.py), whose two-port is held to the schematic's;
* the extraction's evidence: coil metal left in the cut copy, model instances
  per spiral, the C on the coils' nets with the coils cut and, as a
  counter-check, with the coils left in as wiring;
* the probe's planted faults (a shorted coil, a coil drawn wider), each caught.

Pass or fail is decided here, in `judge`, from the gates below; each gate has
its cases just inside and just past its limit in tests/test_spiral_gates.py.
"""
from __future__ import annotations

import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from . import flow, ngspice, spiral as sp, spiral_model as sm
from .blocks.spiral_probe import SpiralProbe
from .devices import Spiral, SpiralSize
from .measure import SParams
from .simulate import run_parallel
from .check import window_coverage
from .deliverables import signoff_failure
from .spiral_benches import (TWOPORT_F_HIGH_HZ, TWOPORT_F_LOW_HZ, TWOPORT_POINTS, TwoPortSetup, model_deck,
                             twoport_deck)

# ---- gates (the limits) ---------------------------------------------------
L_MODEL_REL = 0.02       # the model's low-frequency L against the closed form
Q_SRF_REL = 0.10         # the model's simulated Q at 4 GHz and self-resonance against the stated
R_DC_REL = 0.02          # the model's DC resistance against sheet resistance x squares of the drawing
TWOPORT_DB = 0.5         # extracted probe against schematic, every S_ij, 0.1-20 GHz
TWOPORT_DEG = 5.0


def within(value: float, ref: float, rel: float) -> bool:
    """|value / ref - 1| <= rel (a window around ref)."""
    return ref != 0 and abs(value / ref - 1) <= rel


def at_most(value: float, limit: float) -> bool:
    return value <= limit


# ---- the model alone -----------------------------------------------------------

@dataclass(frozen=True)
class ModelSim:
    """What ngspice reads off one spiral's lumped model (SI units)."""
    l_lf_h: float
    r_dc_ohm: float
    q_4ghz: float
    q_peak: float
    f_q_peak_hz: float
    f_srf_hz: float | None


def model_sim_from_z(f_hz: np.ndarray, z: np.ndarray, r_dc_ohm: float) -> ModelSim:
    """L at the lowest frequency, Q = Im/Re (at 4 GHz by interpolation in log f), the
    peak of Q below the first zero of Im Z, and that zero (the self-resonance)."""
    im, re = np.imag(z), np.real(z)
    q = im / re
    l_lf = im[0] / (2 * math.pi * f_hz[0])
    lf = np.log(f_hz)
    q4 = float(np.interp(math.log(sm.F_Q_HZ), lf, q))
    neg = np.nonzero(im <= 0)[0]
    srf = None
    stop = len(f_hz)
    if len(neg):
        k = int(neg[0])
        stop = k
        # linear in log f between the last positive and the first non-positive point
        x = lf[k - 1] + (lf[k] - lf[k - 1]) * im[k - 1] / (im[k - 1] - im[k])
        srf = float(math.exp(x))
    i = int(np.argmax(q[:stop]))
    return ModelSim(float(l_lf), float(r_dc_ohm), q4, float(q[i]), float(f_hz[i]), srf)


def read_model_run(folder: Path) -> ModelSim:
    d = ngspice.read_wrdata(folder / "z.txt")
    dc = ngspice.read_wrdata(folder / "dc.txt")
    return model_sim_from_z(np.real(d["frequency"]), d["z"], float(np.real(dc["r_dc"])[0]))


def run_model(z: SpiralSize, folder: Path, differential: bool = False) -> ModelSim:
    deck = model_deck(z, "models.spice", differential)
    r = ngspice.prepare(folder, deck.text, {"models.spice": sm.subckt_text(z)},
                        {"model": sm.model_name(z), "size": asdict(z), "differential": differential})
    ngspice.run(r, deck.outputs)
    return read_model_run(folder)


# ---- the probe's two-port ----------------------------------------------------------

@dataclass(frozen=True)
class TwoPortDiff:
    max_db: float
    max_deg: float
    at_db: str          # which S_ij and frequency hold the worst dB difference
    at_deg: str


def compare_twoports(a: SParams, b: SParams) -> TwoPortDiff:
    """Worst |dB| and |degree| difference over every S_ij and frequency (same grid)."""
    if a.s.shape != b.s.shape or not np.allclose(a.f_hz, b.f_hz):
        raise ValueError("two-ports on different frequency grids; run both views with one deck")
    best_db = best_deg = (0.0, "")
    for i in range(2):
        for j in range(2):
            sa, sb = a.s[:, i, j], b.s[:, i, j]
            ddb = np.abs(20 * np.log10(np.abs(sb) / np.abs(sa)))
            ddeg = np.abs(np.degrees(np.angle(sb / sa)))
            k, m = int(np.argmax(ddb)), int(np.argmax(ddeg))
            if ddb[k] > best_db[0]:
                best_db = (float(ddb[k]), f"S{i + 1}{j + 1} at {a.f_hz[k] / 1e9:.3g} GHz")
            if ddeg[m] > best_deg[0]:
                best_deg = (float(ddeg[m]), f"S{i + 1}{j + 1} at {a.f_hz[m] / 1e9:.3g} GHz")
    return TwoPortDiff(best_db[0], best_deg[0], best_db[1], best_deg[1])


def read_nport(path: Path, n: int) -> tuple[np.ndarray, np.ndarray]:
    """(f, S[f, i, j]) of an n-port from a wrdata file of every S_i_j."""
    d = ngspice.read_wrdata(path)
    s = np.empty((len(d["frequency"]), n, n), complex)
    for i in range(n):
        for j in range(n):
            s[:, i, j] = d[f"S_{i + 1}_{j + 1}"]
    return np.real(d["frequency"]), s


def twoports(probe: SpiralProbe, folder: Path) -> list[SParams]:
    """The probe's sections' two-ports out of its full S matrix."""
    sig = [p for p in probe.ports if p != "vss"]
    f, s = read_nport(folder / "sp.txt", len(sig))
    # the views are compared point by point over the whole window: never over part of it
    why = window_coverage(f, TWOPORT_F_LOW_HZ, TWOPORT_F_HIGH_HZ, TWOPORT_POINTS)
    if why:
        raise ngspice.SimError(f"{folder / 'sp.txt'}: does not cover {TWOPORT_F_LOW_HZ / 1e9:g}-"
                               f"{TWOPORT_F_HIGH_HZ / 1e9:g} GHz ({TWOPORT_POINTS} points): {why}; re-run its bench")
    out = []
    for a, b in probe.sections:
        i, j = sig.index(a), sig.index(b)
        out.append(SParams(f, s[:, [i, j]][:, :, [i, j]]))
    return out


def run_twoport(probe: SpiralProbe, view: str, netlist: str, folder: Path) -> list[SParams]:
    s = flow.spec()
    setup = TwoPortSetup(probe.name, view, f"{probe.name}.{view}.spice", s.corner("tt"), s.z0_ohm,
                         probe.ports)
    deck = twoport_deck(setup)
    r = ngspice.prepare(folder, deck.text, {setup.netlist_file: netlist}, setup)
    ngspice.run(r, deck.outputs)
    return twoports(probe, folder)


# ---- the step ------------------------------------------------------------------

def probe_for(key: str) -> SpiralProbe:
    sizing = flow.ROOT / "spec" / f"sizing_{key}.toml"
    if not sizing.is_file():
        raise SystemExit(f"no spec/sizing_{key}.toml; spirals KEY takes a design key with a sizing file")
    return SpiralProbe.from_files(sizing.relative_to(flow.ROOT),
                                  (flow.ROOT / "spec" / "sizing_spiral_probe.toml").relative_to(flow.ROOT))


def paths(key: str, probe: SpiralProbe) -> flow.BuildPaths:
    return flow.BuildPaths(flow.ROOT / "build" / key / "spirals", probe.name)


def summary_path(key: str) -> Path:
    return flow.ROOT / "build" / key / "spirals.json"


def run(key: str) -> dict:
    """Build, sign off and characterise the spirals of design KEY; write spirals.json."""
    from . import spiral_pex
    from .faults import run_fault_on
    from .signoff import run_pex
    probe = probe_for(key)
    p = paths(key, probe)
    p.root.mkdir(parents=True, exist_ok=True)
    flow.write_netlists(probe, p)
    flow.write_gds(probe, p.gds)
    coils = flow.spirals_of(probe)

    # models alone and the two views of the probe: independent ngspice runs, one thread each
    def model_job(d: Spiral):
        return run_model(d.size, p.runs / "model" / d.name)

    models = dict(zip((d.name for d in coils), run_parallel(model_job, list(coils))))
    drc = flow.drc(probe, p.gds, p.root / "drc", p.drc)
    lvs = flow.lvs(probe, p.gds, p.cdl, p.root / "lvs", p.lvs)
    flow.pex(probe, p.gds, p.root / "pex", p.pex)
    # the counter-check: the same extraction with the coils left in as wiring
    keep = spiral_pex.cut_coils(p.gds, p.root / "pex_coils_kept.gds", probe.name, coils, probe.ports,
                                keep_coil=True)
    kept = Path(run_pex(keep.gds, probe.name, p.root / "pex_coils_kept", reduce="ticer")).read_text()
    full = flow.full_pex_path(p.pex).read_text()
    cut_name = f"{probe.name}__cut"

    sch, ext = run_parallel(lambda v: run_twoport(probe, v[0], v[1], p.runs / "twoport" / v[0]),
                            [("schematic", p.spice.read_text()), ("extracted", p.pex.read_text())])
    diffs = [compare_twoports(a, b) for a, b in zip(sch, ext)]

    faults = [asdict(run_fault_on(f"spirals:{key}", p.root / "faults" / f.name, f))
              for f in probe.planted_faults]

    rows = []
    for d in coils:
        z, m = d.size, models[d.name]
        forms = sp.l_forms(z)
        st = sm.stated(z)
        el = sm.lumped(z)
        nets = [d.a, d.b]
        rows.append({
            "name": d.name, "turns": z.turns, "w_um": z.w_um, "s_um": z.s_um, "d_out_um": z.d_out_um,
            "d_in_um": z.d_in_um, "area_um2": sp.area_um2(z), "marker_area_um2": _marker_area_um2(z),
            "l_wheeler_nh": forms.wheeler_h * 1e9, "l_current_sheet_nh": forms.current_sheet_h * 1e9,
            "l_monomial_nh": forms.monomial_h * 1e9, "l_nh": forms.mean_h * 1e9, "l_spread": forms.spread,
            "l_model_nh": m.l_lf_h * 1e9,
            "r_dc_ohm": st.r_dc_ohm, "r_dc_model_ohm": m.r_dc_ohm, "r_dc_drawn_ohm": r_dc_drawn_ohm(z),
            "q_4ghz": st.q_4ghz, "q_4ghz_model": m.q_4ghz,
            "q_peak": st.q_peak, "f_q_peak_ghz": st.f_q_peak_hz / 1e9,
            "q_peak_model": m.q_peak, "f_q_peak_model_ghz": m.f_q_peak_hz / 1e9,
            "f_srf_ghz": st.f_srf_hz / 1e9, "f_srf_model_ghz": None if m.f_srf_hz is None else m.f_srf_hz / 1e9,
            "q_milestone": sp.q_milestone(z, sm.F_Q_HZ)[0],
            "model": {"name": sm.model_name(z), **{k: v for k, v in asdict(el).items()}},
            "c_cut_ff": {n: spiral_pex.nets_capacitance_f(full, cut_name, {n}) * 1e15 for n in nets},
            "c_kept_ff": {n: spiral_pex.nets_capacitance_f(kept, probe.name, {n}) * 1e15 for n in nets},
        })
    cut_gds = flow.pex_cut_path(p.root / "pex")
    # the coils' metal as kpex sees it (coils left in, minus the same wiring with them cut)
    # against the model's oxide capacitance: an independent check of c_ox_f
    nets = sorted({n for d in coils for n in (d.a, d.b)})
    c_kept = spiral_pex.nets_capacitance_f(kept, probe.name, nets)
    c_cut = spiral_pex.nets_capacitance_f(full, cut_name, nets)
    c_model = sum(sp.c_ox_f(d.size) for d in coils)
    out = {
        "design": probe.design, "probe": probe.name,
        "spirals": rows,
        "drc": drc, "lvs": lvs,
        "extraction": {
            "method": "coils cut out of a flattened copy, leads labelled with their nets, kpex 2.5D RC, "
                      "one lumped model per spiral in a wrapper (heron/spiral_pex.py)",
            "coil_metal_left_um2": _coil_metal_left(p.gds, cut_gds),
            "model_instances": spiral_pex.model_instances(full, probe.name),
            "cut_subckt_models": spiral_pex.model_instances(full, cut_name),
            "cut_subckt_inductors": spiral_pex.inductor_elements(full, cut_name),
            "coil_nets": nets,
            "c_coils_kept_ff": c_kept * 1e15, "c_coils_cut_ff": c_cut * 1e15,
            "c_ox_model_ff": c_model * 1e15,
        },
        "twoports": [{"ports": list(sec), **asdict(d), "f_low_ghz": TWOPORT_F_LOW_HZ / 1e9,
                      "f_high_ghz": TWOPORT_F_HIGH_HZ / 1e9}
                     for sec, d in zip(probe.sections, diffs)],
        "faults": faults,
    }
    out["failures"] = judge(out, [d.name for d in coils])
    summary_path(key).write_text(json.dumps(out, indent=2) + "\n")
    return out


def r_dc_drawn_ohm(z: SpiralSize) -> float:
    """Sheet resistance times squares counted on the drawn coil (heron/layout/spiral.py),
    independent of the model's centre-line count: TopMetal2 and TopMetal1 area inside the
    marker over w^2 (the parts are w wide; the diagonals and pads make the count a little
    high), the two TopVia2 arrays in parallel each."""
    from .layout import spiral as geo
    g = geo.geometry(z.turns, z.w_um, z.s_um, z.d_out_um)
    tm2, tm1, tv2 = geo.coil_regions(g)
    marker = geo.octagon(g.marker_a, g.marker_c)
    import klayout.db as db
    inside = db.Region(marker)
    a2 = (tm2 & inside).area() * geo.DBU_UM ** 2
    a1 = tm1.area() * geo.DBU_UM ** 2
    st = sp.kit_stack()
    vias = (2 * st.tv2_rpv_ohm / (tv2.count() // 2)) if z.turns > 1 else 0.0
    return st.tm2_rpsq_ohm * a2 / z.w_um ** 2 + st.tm1_rpsq_ohm * a1 / z.w_um ** 2 + vias


def _marker_area_um2(z: SpiralSize) -> float:
    """The IND marker's octagon: the coil with its keep-out (what a layout must set aside)."""
    from .layout import spiral as geo
    g = geo.geometry(z.turns, z.w_um, z.s_um, z.d_out_um)
    return geo.octagon(g.marker_a, g.marker_c).area() * geo.DBU_UM ** 2


def _coil_metal_left(gds: Path, cut_gds: Path) -> float:
    """Coil metal inside the markers of the layout (gds) that its cut copy still holds."""
    import klayout.db as db
    from .layout.tech import LAYERS
    from .spiral_pex import COIL_LAYERS
    a, b = db.Layout(), db.Layout()
    a.read(str(gds))
    b.read(str(cut_gds))
    markers = db.Region(a.top_cell().begin_shapes_rec(a.layer(*LAYERS.ind))).merged()
    left = 0.0
    for spec in COIL_LAYERS:
        li = b.find_layer(*spec)
        if li is not None:
            left += (db.Region(b.top_cell().begin_shapes_rec(li)) & markers).area()
    return round(left * b.dbu ** 2, 3)


def judge(out: dict, names: list[str]) -> list[str]:
    """Every gate of the spirals' sign-off; an empty list is a pass."""
    fail = []
    # the blocks' gate: a record passes only when its fields agree (the kit's full deck, a true match)
    for kind in ("drc", "lvs"):
        why = signoff_failure(kind, out[kind], f"the probe's {kind.upper()} record")
        if why:
            fail.append(f"{kind.upper()}: {why}")
    ex = out["extraction"]
    if ex["coil_metal_left_um2"] != 0:
        fail.append(f"extraction: {ex['coil_metal_left_um2']} um2 of coil metal left in the cut copy")
    if ex["model_instances"] != {n: 1 for n in names}:
        fail.append(f"extraction: model instances {ex['model_instances']}, expected one per spiral {names}")
    if ex["cut_subckt_models"]:
        fail.append(f"extraction: the cut extraction itself holds models {ex['cut_subckt_models']}")
    if ex["cut_subckt_inductors"]:
        fail.append(f"extraction: kpex's netlist holds {ex['cut_subckt_inductors']} inductor element(s)")
    for tp in out["twoports"]:
        sec = "/".join(tp["ports"])
        if not at_most(tp["max_db"], TWOPORT_DB):
            fail.append(f"two-port {sec}: extracted differs from schematic by {tp['max_db']:.2f} dB "
                        f"({tp['at_db']}), limit {TWOPORT_DB} dB")
        if not at_most(tp["max_deg"], TWOPORT_DEG):
            fail.append(f"two-port {sec}: extracted differs from schematic by {tp['max_deg']:.1f} deg "
                        f"({tp['at_deg']}), limit {TWOPORT_DEG} deg")
    for s in out["spirals"]:
        n = s["name"]
        if not within(s["l_model_nh"], s["l_nh"], L_MODEL_REL):
            fail.append(f"{n}: model L {s['l_model_nh']:.4g} nH vs closed form {s['l_nh']:.4g} nH "
                        f"(limit {L_MODEL_REL:.0%})")
        if not within(s["r_dc_model_ohm"], s["r_dc_drawn_ohm"], R_DC_REL):
            fail.append(f"{n}: model DC R {s['r_dc_model_ohm']:.4g} ohm vs sheet x squares of the drawing "
                        f"{s['r_dc_drawn_ohm']:.4g} ohm (limit {R_DC_REL:.0%})")
        if not within(s["q_4ghz_model"], s["q_4ghz"], Q_SRF_REL):
            fail.append(f"{n}: model Q at 4 GHz {s['q_4ghz_model']:.3g} vs stated {s['q_4ghz']:.3g} "
                        f"(limit {Q_SRF_REL:.0%})")
        if s["f_srf_model_ghz"] is None or not within(s["f_srf_model_ghz"], s["f_srf_ghz"], Q_SRF_REL):
            fail.append(f"{n}: model self-resonance {s['f_srf_model_ghz']} GHz vs stated "
                        f"{s['f_srf_ghz']:.3g} GHz (limit {Q_SRF_REL:.0%})")
    for f in out["faults"]:
        if not f["caught"]:
            fail.append(f"planted fault {f['fault']} NOT caught: {f['evidence']}")
    return fail


def lines(out: dict) -> list[str]:
    """The summary CI prints."""
    say = [f"== spirals of {out['design']} (probe {out['probe']}) =="]
    d = out["drc"]
    say.append(f"DRC of the probe (kit decks {', '.join(d['decks'])}; no density; {d['rules_checked']} rules): "
               f"{d['violations']} violations")
    lv = out["lvs"]
    say.append(f"LVS: {'match' if lv['match'] else 'MISMATCH'} (kit: {'match' if lv['kit_match'] else 'mismatch'}; "
               f"coil check: " + ", ".join(f"{c['name']} {c['turns_drawn']}/{c['turns_netlist']} turns "
                                           f"{'ok' if c['ok'] else 'BAD'}" for c in lv["coils"]) + ")")
    ex = out["extraction"]
    say.append(f"Extraction (coils cut out, lumped models in place): coil metal in the extracted copy "
               f"{ex['coil_metal_left_um2']} um2, so 0 parasitic R and 0 C on a coil's metal; model instances "
               f"{ex['model_instances']} (one per spiral), none inside the extraction itself")
    for s in out["spirals"]:
        say.append(f"  {s['name']}: coil nets' C cut {_ff(s['c_cut_ff'])}, with the coil left in as wiring "
                   f"{_ff(s['c_kept_ff'])}")
    say.append(f"  coils' own C by kpex (left in minus cut, nets {', '.join(ex['coil_nets'])}): "
               f"{ex['c_coils_kept_ff'] - ex['c_coils_cut_ff']:.1f} fF; the models' oxide C: "
               f"{ex['c_ox_model_ff']:.1f} fF (in the models only: counted once)")
    for tp in out["twoports"]:
        say.append(f"Two-port {'/'.join(tp['ports'])} extracted vs schematic, 0.1-20 GHz: worst "
                   f"{tp['max_db']:.3f} dB ({tp['at_db']}), {tp['max_deg']:.2f} deg ({tp['at_deg']}); "
                   f"limits {TWOPORT_DB} dB, {TWOPORT_DEG} deg")
    say.append("| spiral | n | w/s/d_out um | area um2 coil/marker | L Wheeler/sheet/monomial nH | L model nH | "
               "R_dc ohm | Q 4 GHz stated/model | peak Q @ GHz | SRF stated/model GHz | Q milestone |")
    say.append("|---|---|---|---|---|---|---|---|---|---|---|")
    for s in out["spirals"]:
        srf_m = "none" if s["f_srf_model_ghz"] is None else f"{s['f_srf_model_ghz']:.1f}"
        say.append(f"| {s['name']} | {s['turns']} | {s['w_um']:g}/{s['s_um']:g}/{s['d_out_um']:g} | "
                   f"{s['area_um2']:.0f}/{s['marker_area_um2']:.0f} | {s['l_wheeler_nh']:.3f}/{s['l_current_sheet_nh']:.3f}/"
                   f"{s['l_monomial_nh']:.3f} | {s['l_model_nh']:.3f} | {s['r_dc_model_ohm']:.3f} | "
                   f"{s['q_4ghz']:.2f}/{s['q_4ghz_model']:.2f} | {s['q_peak']:.1f} @ {s['f_q_peak_ghz']:.1f} | "
                   f"{s['f_srf_ghz']:.1f}/{srf_m} | {s['q_milestone']:.1f} |")
    for f in out["faults"]:
        say.append(f"planted fault {f['fault']}: {'CAUGHT' if f['caught'] else 'NOT CAUGHT'} ({f['evidence']})")
    say.append(f"spirals of {out['design']}: " + ("PASS" if not out["failures"] else "FAIL"))
    say += [f"FAIL: {x}" for x in out["failures"]]
    return say


def _ff(d: dict) -> str:
    return ", ".join(f"{k} {v:.1f} fF" for k, v in d.items()) or "-"
