"""Layout engine against the kit's own sign-off: DRC, LVS and klayout-pex.

One small cell: an nmos (W=4u L=0.13u ng=2) with its gate strap, a pmos in
an NWell with an ntap, a ptap within 20 um of both (LU.a/LU.b), an rppd and
a cmim, each terminal routed to a named pin. Without the kit every test
fails with 'nokit' (skips are not allowed in this project).
"""

from __future__ import annotations

import os
from functools import cache
from pathlib import Path

import pytest

os.environ["PDK"] = "ihp-sg13g2"  # the shell may name another kit

from heron.layout import pcells as pc  # noqa: E402
from heron.layout import tech  # noqa: E402
from heron.signoff import run_drc, run_lvs, run_pex  # noqa: E402

TOP = "HERON_ENGINE_T"
NMOS_W_UM = 4.0


def _require_kit() -> Path:
    try:
        return tech.kit_root()
    except tech.KitNotFound as e:
        pytest.fail(str(e))  # message starts with 'nokit'


@pytest.fixture(scope="module")
def work(tmp_path_factory: pytest.TempPathFactory) -> Path:
    return tmp_path_factory.mktemp("layout_engine")


def build_test_cell(gds: Path, nmos_w_um: float = NMOS_W_UM, drop_label: str = "") -> Path:
    """The test cell; nmos_w_um changes only the layout (for the LVS negative)."""
    L = tech.LAYERS
    ly = pc.open_layout()
    c = ly.create_cell(TOP)

    def label(metal: tech.MetalName, box: pc.BoxLike, name: str) -> None:
        if name == drop_label:  # drawn metal and pin shape stay, the label goes
            pc.rect(c, metal, box)
        else:
            pc.pin(c, metal, box, name)

    # nmos, gate strap on top; sources strapped below on Metal1 to the ptap
    mn = pc.place_nmos(c, 0.0, 0.0, nmos_w_um, 0.13, 2)
    tap = pc.place_ptap(c, -3.0, -0.78)
    for s in mn.source_strips_um:
        pc.rect(c, "Metal1", (s.left_um, -0.48, s.right_um, s.bottom_um))
    pc.rect(c, "Metal1", (tap.terminal_um.left_um, -0.48, mn.source_strips_um[-1].right_um, -0.18))
    label("Metal1", tap.terminal_um, "gnd")
    dx, dy = mn.drain_strips_um[0].center_um
    pc.via_stack(c, (dx - 0.145, dy - 0.145, dx + 0.145, dy + 0.145), "Metal1", "Metal2")
    top_y = mn.gate_um.top_um + 1.0
    pc.wire(c, "Metal2", [(dx, dy), (dx, top_y)], 0.3)
    label("Metal2", (dx - 0.15, top_y - 0.3, dx + 0.15, top_y), "nd")
    gx = mn.gate_um.left_um + 0.15
    pc.wire(c, "Metal1", [(gx, mn.gate_um.top_um), (gx, top_y - 0.5), (-1.0, top_y - 0.5)], 0.3)
    label("Metal1", (-1.3, top_y - 0.65, -1.0, top_y - 0.35), "ng")

    # pmos and ntap under one NWell; sources strapped below to the ntap
    y0 = 8.0
    mp = pc.place_pmos(c, 0.0, y0, 2.0, 0.13, 2)
    nt = pc.place_ntap(c, 3.0, y0 - 0.78)
    pc.rect(c, L.nwell, (mp.nwell_um.left_um, nt.nwell_um.bottom_um,
                         nt.nwell_um.right_um, mp.nwell_um.top_um))
    for s in mp.source_strips_um:
        pc.rect(c, "Metal1", (s.left_um, y0 - 0.48, s.right_um, s.bottom_um))
    pc.rect(c, "Metal1", (mp.source_strips_um[0].left_um, y0 - 0.48, nt.terminal_um.right_um, y0 - 0.18))
    label("Metal1", nt.terminal_um, "vdd")
    dx, dy = mp.drain_strips_um[0].center_um
    pc.via_stack(c, (dx - 0.145, dy - 0.145, dx + 0.145, dy + 0.145), "Metal1", "Metal2")
    top_y = mp.gate_um.top_um + 1.5
    pc.wire(c, "Metal2", [(dx, dy), (dx, top_y)], 0.3)
    label("Metal2", (dx - 0.15, top_y - 0.3, dx + 0.15, top_y), "pd")
    gx = mp.gate_um.left_um + 0.15
    pc.wire(c, "Metal1", [(gx, mp.gate_um.top_um), (gx, top_y - 0.5), (-1.0, top_y - 0.5)], 0.3)
    label("Metal1", (-1.3, top_y - 0.65, -1.0, top_y - 0.35), "pg")

    # rppd: a on Metal1, b up to Metal3 (the Metal2 step needs Mn.d area)
    r = pc.place_rppd(c, 6.0, 0.0, 0.5, 2.0)
    label("Metal1", r.a_um, "ra")
    b = r.b_um
    pc.via_stack(c, (b.left_um, b.bottom_um, b.right_um, b.top_um + 0.05), "Metal1", "Metal3")
    bx, by = b.center_um
    pc.wire(c, "Metal3", [(bx, by), (bx, 4.0)], 0.3)
    label("Metal3", (bx - 0.15, 3.7, bx + 0.15, 4.0), "rb")

    # cmim: top plate out on TopMetal1 and up to a TopMetal2 pin,
    # bottom plate out on Metal5 and down to a Metal2 pin
    cap = pc.place_cmim(c, 10.0, 0.0, 5.0, 5.0)
    tx = cap.top_um.center_um[0]
    pc.wire(c, "TopMetal1", [(tx, cap.top_um.top_um - 1.0), (tx, 9.0)], 2.0)
    pc.via_stack(c, (tx - 1.0, 8.0, tx + 1.0, 10.0), "TopMetal1", "TopMetal2")
    label("TopMetal2", (tx - 1.0, 8.0, tx + 1.0, 10.0), "ct")
    bx = cap.bottom_um.center_um[0]
    pc.wire(c, "Metal5", [(bx, cap.bottom_um.top_um - 0.3), (bx, -3.0)], 0.6)
    pc.via_stack(c, (bx - 0.3, -3.3, bx + 0.3, -2.7), "Metal2", "Metal5")
    label("Metal2", (bx - 0.3, -3.3, bx + 0.3, -2.7), "cb")

    ly.write(str(gds))
    return gds


# Element lines as the kit LVS reads them (X lines would read as nothing).
# Bulk of nmos and rppd is the substrate, tied to gnd by the drawn ptap.
# rppd: b=0 and no ps (the layout extracts ps=0 and LVS compares it).
# the test cell's interface (no block file declares it, so LVS is given it)
PORTS = ("gnd", "nd", "ng", "vdd", "pd", "pg", "ra", "rb", "ct", "cb")
CDL = f"""* heron layout engine test cell
.SUBCKT {TOP} {' '.join(PORTS)}
M1 nd ng gnd gnd sg13_lv_nmos W={NMOS_W_UM:g}u L=0.13u
M2 pd pg vdd vdd sg13_lv_pmos W=2u L=0.13u
R1 ra rb gnd rppd w=0.5u l=2u b=0 m=1
C1 ct cb cap_cmim w=5u l=5u
.ENDS
"""


@cache
def _gds(folder: str, name: str, nmos_w_um: float = NMOS_W_UM, drop_label: str = "") -> Path:
    return build_test_cell(Path(folder) / f"{name}.gds", nmos_w_um, drop_label)


def _cdl(work: Path) -> Path:
    p = work / "test_cell.cdl"
    p.write_text(CDL)
    return p


def test_kit_rules_match_drc_deck() -> None:
    _require_kit()
    assert tech.rule_mismatches() == []


def test_engine_refuses_bad_geometry() -> None:
    _require_kit()
    ly = pc.open_layout()  # keep it: a Cell does not keep its Layout alive
    c = ly.create_cell("BAD")
    with pytest.raises(ValueError, match="grid"):
        pc.rect(c, "Metal1", (0.0, 0.0, 1.0, 0.5012))
    with pytest.raises(ValueError, match="min area"):
        pc.via_stack(c, (0.0, 0.0, 0.29, 0.29), "Metal1", "Metal3")
    with pytest.raises(ValueError, match="min width"):
        pc.via_stack(c, (0.0, 0.0, 1.0, 1.0), "Metal5", "TopMetal1")


def test_gate_strap_connects_all_fingers() -> None:
    _require_kit()
    ly = pc.open_layout()
    c = ly.create_cell("STRAP")
    m = pc.place_nmos(c, 0.0, 0.0, 4.0, 0.13, 2)
    assert m.finger_pitch_um == pytest.approx(0.51)
    assert len(m.source_strips_um) == 2 and len(m.drain_strips_um) == 1
    assert m.gate_um.left_um <= m.gate_fingers_um[0].left_um
    assert m.gate_um.right_um >= m.gate_fingers_um[-1].right_um
    assert m.gate_um.bottom_um - m.activ_um.top_um >= tech.RULES.m1_min_space_um


def test_drc_clean(work: Path) -> None:
    _require_kit()
    res = run_drc(_gds(str(work), "good"), work / "drc_good", TOP)
    assert res.violations == 0, res.by_rule


def test_lvs_match(work: Path) -> None:
    _require_kit()
    res = run_lvs(_gds(str(work), "good"), _cdl(work), work / "lvs_good", TOP, PORTS)
    assert res.match, res.reasons
    assert res.reasons == []


def test_lvs_nmos_w_off_20_percent_fails(work: Path) -> None:
    _require_kit()
    gds = _gds(str(work), "w_plus_20", NMOS_W_UM * 1.2)
    res = run_lvs(gds, _cdl(work), work / "lvs_w20", TOP, PORTS)
    assert not res.match
    assert any("sg13_lv_nmos" in r and "W=4.8" in r for r in res.reasons), res.reasons


def test_lvs_missing_port_fails(work: Path) -> None:
    # strict port mode: a pin without its label must not pass
    _require_kit()
    gds = _gds(str(work), "no_rb_label", NMOS_W_UM, "rb")
    res = run_lvs(gds, _cdl(work), work / "lvs_nolabel", TOP, PORTS)
    assert not res.match
    assert any("RB" in r and "missing" in r for r in res.reasons), res.reasons


def test_drc_m1_spacing_cut_is_m1b(work: Path) -> None:
    """Two Metal1 shapes 0.10 um apart give M1.b and nothing else, alongside
    engine corner cases (single short finger, bottom strap, many fingers,
    tiny and large taps, full via stack, >3x3 via arrays, small cmim)."""
    _require_kit()
    L = tech.LAYERS
    ly = pc.open_layout()
    c = ly.create_cell("M1B_T")
    pc.rect(c, "Metal1", (40.0, 0.0, 41.0, 0.5))
    pc.rect(c, "Metal1", (41.1, 0.0, 42.1, 0.5))
    pc.place_nmos(c, 0.0, 0.0, 1.0, 0.5, 1, strap="bottom")
    pc.place_nmos(c, 3.0, 0.0, 3.0, 0.13, 5)
    pc.place_nmos(c, 12.0, 0.0, 10.0, 1.0, 4, strap="bottom")
    mp = pc.place_pmos(c, 8.0, 0.0, 0.6, 0.13, 1)
    nt = pc.place_ntap(c, 8.0, 2.0, 2.0, 0.5)
    pc.rect(c, L.nwell, (mp.nwell_um.left_um, mp.nwell_um.bottom_um,
                         nt.nwell_um.right_um, nt.nwell_um.top_um))
    pc.place_ptap(c, 0.0, 6.0, 3.0, 3.0)
    pc.place_ptap(c, 5.0, 6.0, 0.35, 0.35)
    pc.via_stack(c, (20.0, 0.0, 22.0, 2.0), "Metal1", "TopMetal2")
    pc.via_stack(c, (24.0, 0.0, 24.38, 0.38), "Metal1", "Metal3")
    pc.wire(c, "Metal2", [(26.0, 0.0), (26.0, 3.0), (28.0, 3.0)], 0.2)
    pc.place_rppd(c, 30.0, 0.0, 1.0, 5.0)
    pc.place_cmim(c, 34.0, 0.0, 1.5, 1.5)
    gds = work / "m1b.gds"
    ly.write(str(gds))
    res = run_drc(gds, work / "drc_m1b", "M1B_T")
    assert res.violations > 0
    assert res.by_rule.get("M1.b", 0) > 0, res.by_rule
    assert set(res.by_rule) == {"M1.b"}, res.by_rule


def test_pex_netlist_has_devices(work: Path) -> None:
    _require_kit()
    net = run_pex(_gds(str(work), "good"), TOP, work / "pex_good")
    text = net.read_text().lower()
    for model in ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"):
        assert any(model in line for line in text.splitlines()
                   if line.startswith("x")), f"{model} missing in {net}"
    lines = text.splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.startswith(f".subckt {TOP.lower()}"))
    header = lines[i].split()[2:]
    for ln in lines[i + 1:]:
        if not ln.startswith("+"):
            break
        header += ln[1:].split()
    # ports come from labels over pin shapes (x/25 over x/2)
    assert set(header) == {"gnd", "nd", "ng", "vdd", "pd", "pg", "ra", "rb", "ct", "cb"}, header
