"""gm/ID tables (build/gmid/tables.json, written by `make gmid`) against direct simulation.

The cross-check takes the tt tables of sg13_lv_nmos and sg13_lv_pmos at
L = 0.13 um, |VDS| = 0.6 V, reads |VGS|, ID/W and gm/ID at gm/ID = 12 /V and
simulates one operating point of a device of another width (25 um in 10
fingers: the tables' 2.5 um finger) at that bias, with a deck written here
(source at 0 V, pmos biased with negative VGS and VDS), so that it shares
nothing with heron/gmid.py but the kit. ID must be within 2 % of (ID/W) W
and gm within 5 % of (gm/ID) ID; the test shows that a doubled ID/W column
or swapped gm/ID and gm/gds columns would break those tolerances.

fT: the table's fT comes from the AC current gain. At gm/ID = 12 the nmos
(L = 0.13 um) reads about 19 GHz (range asserted: 10 .. 40 GHz); the
operating-point estimate gm / (2 pi cgg_op) reads about 4x that, because
PSP's cgg leaves out the overlap capacitance (NOTES.md: about 3x): the test
asserts a ratio of 2 .. 6, which a table built from cgg_op (ratio 1) fails.
"""
from __future__ import annotations

import math

import numpy as np
import pytest

from conftest import ROOT
from heron import ngspice
from heron.gmid import GmIdPoint, GmIdTable, GmIdTables, load_tables
from heron.spec import load_spec

SPEC = load_spec(ROOT / "spec" / "spec.toml")
TABLES = ROOT / "build" / "gmid" / "tables.json"
GM_ID = 12.0                # /V, the point checked
L_UM, VDS_V = 0.13, 0.6
W_UM, NG = 25.0, 10         # not the tables' 10 um / 4 fingers; same 2.5 um finger
ID_TOL, GM_TOL = 0.02, 0.05


def _tables() -> GmIdTables:
    if not TABLES.is_file():
        pytest.fail(f"{TABLES.relative_to(ROOT)} is missing: run `make gmid` (python -m heron gmid) "
                    f"before pytest")
    return load_tables(TABLES)


def _direct_op(folder, model: str, vgs_v: float, vds_v: float) -> dict[str, float]:
    """One operating point of the W = 25 um device at |VGS|, |VDS| (tt); ID, gm and PSP's cgg."""
    c = SPEC.corner("tt")
    s = 1 if model == "sg13_lv_nmos" else -1
    text = f"""* direct op of {model} W={W_UM:g}u L={L_UM:g}u ng={NG} at |VGS|={vgs_v:.6f} |VDS|={vds_v:g}
.lib cornerMOSlv.lib {c.mos}
.temp {c.temp_c:g}
Vg g 0 dc {s * vgs_v:.9g}
Vd d 0 dc {s * vds_v:.9g}
Xm d g 0 0 {model} w={W_UM:g}u l={L_UM:g}u ng={NG}
.control
set wr_singlescale
set wr_vecnames
op
let id_a = abs(i(vd))
let gm_s = @n.xm.n{model}[gm]
let cgg_op_f = @n.xm.n{model}[cgg]
wrdata op.txt id_a gm_s cgg_op_f
.endc
.end
"""
    cond = {"model": model, "w_um": W_UM, "l_um": L_UM, "ng": NG, "vgs_v": vgs_v, "vds_v": vds_v,
            "corner": c.name}
    r = ngspice.run(ngspice.prepare(folder, text, {}, cond), ("op.txt",))
    d = ngspice.read_wrdata(r.folder / "op.txt")
    return {k: float(np.real(d[k][0])) for k in ("id_a", "gm_s", "cgg_op_f")}


def _within(x: float, ref: float, tol: float) -> bool:
    return abs(x / ref - 1) <= tol


@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_table_predicts_a_device_of_another_width(kit, tmp_path, model):
    t = _tables().get("tt", model, L_UM, VDS_V)
    p = t.at_gm_id(GM_ID)
    assert p.gm_id_per_v == pytest.approx(GM_ID)
    sim = _direct_op(tmp_path / model, model, p.vgs_v, VDS_V)

    id_table = p.id_w_a_per_um * W_UM
    gm_table = p.gm_id_per_v * id_table
    report = (f"{model}: |VGS|={p.vgs_v:.4f} V ID table {id_table * 1e3:.4f} mA sim "
              f"{sim['id_a'] * 1e3:.4f} mA; gm table {gm_table * 1e3:.4f} mS sim {sim['gm_s'] * 1e3:.4f} mS")
    print(report)
    assert _within(id_table, sim["id_a"], ID_TOL), report
    assert _within(gm_table, sim["gm_s"], GM_TOL), report

    # the tolerances catch a wrong table: ID/W doubled, or gm/ID and gm/gds columns swapped
    assert not _within(2 * id_table, sim["id_a"], ID_TOL)
    assert not _within(p.gm_gds * id_table, sim["gm_s"], GM_TOL), p

    # the gamma of a short-channel MOS is 0.5 .. 3 (a k or T slip would land far outside)
    assert 0.5 < p.gamma < 3.0, p


def test_nmos_ft_from_ac_current_gain(kit, tmp_path):
    t = _tables().get("tt", "sg13_lv_nmos", L_UM, VDS_V)
    p = t.at_gm_id(GM_ID)
    sim = _direct_op(tmp_path / "nmos_op", "sg13_lv_nmos", p.vgs_v, VDS_V)
    ft_op = sim["gm_s"] / (2 * math.pi * sim["cgg_op_f"])
    report = f"fT table {p.ft_hz / 1e9:.2f} GHz, op-point gm/(2 pi cgg) {ft_op / 1e9:.2f} GHz"
    print(report)
    assert 10e9 < p.ft_hz < 40e9, report
    assert 2.0 < ft_op / p.ft_hz < 6.0, report
    # the AC gate capacitance holds the overlap part the op-point cgg misses
    assert p.cgg_f_per_um > 2 * sim["cgg_op_f"] / W_UM, (p, sim)
    # fT = gm / (2 pi Cgg) in the 1/f region: the table's own columns agree within 2 %
    gm_per_um = p.gm_id_per_v * p.id_w_a_per_um
    assert p.ft_hz == pytest.approx(gm_per_um / (2 * math.pi * p.cgg_f_per_um), rel=0.02)


def test_tables_cover_every_corner_model_length_and_vds():
    ts = _tables()
    for c in SPEC.corners:
        for model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            for l_um in (0.13, 0.26, 0.52):
                for vds in (0.3, 0.6):
                    t = ts.get(c.name, model, l_um, vds)
                    assert (t.w_um, t.ng) == (10.0, 4)
                    v = [q.vgs_v for q in t.points]
                    assert v[0] == pytest.approx(0.1) and v[-1] == pytest.approx(1.2), t.name
                    assert all(b > a for a, b in zip(v, v[1:])), t.name
                    for q in t.points:
                        assert q.id_w_a_per_um > 0 and q.ft_hz > 0 and q.cgg_f_per_um > q.cgd_f_per_um > 0


# ---- the table's API on a made-up table (no simulation) ---------------------------------

def _made_up() -> GmIdTable:
    """gm/ID rises to a peak of 25 at 0.3 V, then falls to 3 at 1.2 V; other columns follow VGS."""
    pts = []
    for k in range(1, 13):
        v = k / 10
        g = 10 + 50 * v if k <= 3 else 25 - (v - 0.3) * 22 / 0.9
        pts.append(GmIdPoint(float(v), float(g), float(v * 1e-5), 10 + v, float(v * 1e11), 0.8,
                             1e-15, 4e-16, 6e-16))
    return GmIdTable("tt", "sg13_lv_nmos", 0.13, 0.6, 10.0, 4, tuple(pts))


def test_at_gm_id_uses_the_branch_above_the_peak():
    t = _made_up()
    p = t.at_gm_id(24.0)          # 24 /V also occurs below the peak (0.28 V); the answer is above
    assert p.vgs_v > 0.3
    assert p.gm_id_per_v == pytest.approx(24.0)
    q = t.at_vgs(p.vgs_v)
    assert q.gm_id_per_v == pytest.approx(24.0) and q.ft_hz == pytest.approx(p.ft_hz)
    assert t.gm_id_range_per_v == pytest.approx((3.0, 25.0))


def test_out_of_range_and_missing_tables_name_the_fix(tmp_path):
    t = _made_up()
    for g in (26.0, 2.0):
        with pytest.raises(ValueError, match=r"3\.000 \.\. 25\.000.*python -m heron gmid"):
            t.at_gm_id(g)
    with pytest.raises(ValueError, match="python -m heron gmid"):
        t.at_vgs(1.3)
    with pytest.raises(KeyError, match=r"tt sg13_lv_nmos L=0.13 VDS=0.6.*python -m heron gmid"):
        GmIdTables((t,)).get("tt", "sg13_lv_nmos", 0.26, 0.6)
    with pytest.raises(FileNotFoundError, match="make gmid"):
        load_tables(tmp_path / "none.json")
