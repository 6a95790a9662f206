"""IHP SG13G2 layer numbers and the routing rules the layout engine relies on.

Layer numbers are those of the kit's DRC/LVS layer definitions
($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/layers_def.drc and
.../lvs/rule_decks/layers_definitions.lvs). Rule values are the kit's own
defaults (.../drc/rule_decks/sg13g2_tech_default.json, key in brackets); the
rule name each one implements is cited next to the field. `load_kit_rules()`
reads the JSON so a kit update that changes a value is caught by the tests
instead of silently producing DRC errors.
"""

from __future__ import annotations

import json
from dataclasses import dataclass, fields
from pathlib import Path
from typing import Literal

from ..kit import PDK_NAME as KIT_NAME, NoKit, kit_root  # noqa: F401 (re-exported)

LayerSpec = tuple[int, int]
MetalName = Literal[
    "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"
]
#: Metals bottom to top; via_stack walks this list.
METALS: tuple[MetalName, ...] = (
    "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2",
)


# One kit locator for the whole project (heron.kit): a missing kit says "nokit".
KitNotFound = NoKit


def klayout_tech_dir() -> Path:
    return kit_root() / "libs.tech" / "klayout"


@dataclass(frozen=True)
class KitLayers:
    """GDS (layer, datatype) of the drawing layers the engine draws or reads."""

    activ: LayerSpec = (1, 0)
    gatpoly: LayerSpec = (5, 0)
    cont: LayerSpec = (6, 0)
    nsd: LayerSpec = (7, 0)
    metal1: LayerSpec = (8, 0)
    metal2: LayerSpec = (10, 0)
    psd: LayerSpec = (14, 0)
    via1: LayerSpec = (19, 0)
    ind: LayerSpec = (27, 0)  # inductor marker: LVS extracts `inductor` from it
    via2: LayerSpec = (29, 0)
    metal3: LayerSpec = (30, 0)
    nwell: LayerSpec = (31, 0)
    mim: LayerSpec = (36, 0)
    substrate: LayerSpec = (40, 0)  # ptap1 marker; we do not draw it (see pcells)
    via3: LayerSpec = (49, 0)
    metal4: LayerSpec = (50, 0)
    text: LayerSpec = (63, 0)  # generic TEXT: 'sub!'/'well' here make tap devices
    via4: LayerSpec = (66, 0)
    metal5: LayerSpec = (67, 0)
    topvia1: LayerSpec = (125, 0)
    topmetal1: LayerSpec = (126, 0)
    vmim: LayerSpec = (129, 0)
    topvia2: LayerSpec = (133, 0)
    topmetal2: LayerSpec = (134, 0)
    recog_diode: LayerSpec = (99, 31)  # diode marker: DRC (antenna) and LVS read a diode from it
    #: pin shape datatype (x/2): klayout-pex takes a label as a port only over it
    pin_datatype: int = 2
    #: label datatype (x/25): the LVS deck reads metalN_text = labels(N, 25)
    text_datatype: int = 25

    def metal(self, name: MetalName) -> LayerSpec:
        return getattr(self, name.lower())

    def pin(self, name: MetalName) -> LayerSpec:
        return (self.metal(name)[0], self.pin_datatype)

    def label(self, name: MetalName) -> LayerSpec:
        return (self.metal(name)[0], self.text_datatype)

    def via_above(self, name: MetalName) -> LayerSpec:
        """Cut layer between `name` and the next metal up."""
        cuts = {
            "Metal1": self.via1, "Metal2": self.via2, "Metal3": self.via3,
            "Metal4": self.via4, "Metal5": self.topvia1, "TopMetal1": self.topvia2,
        }
        return cuts[name]


@dataclass(frozen=True)
class KitRules:
    """Minimum dimensions in um. Comment = kit rule name [JSON key]."""

    # FEOL
    activ_min_width_um: float = 0.15  # Act.a [Act_a]
    activ_min_space_um: float = 0.21  # Act.b [Act_b]
    activ_min_area_um2: float = 0.122  # Act.d [Act_d]
    gatpoly_min_width_um: float = 0.13  # Gat.a [Gat_a]
    gatpoly_min_space_um: float = 0.18  # Gat.b [Gat_b]
    gatpoly_endcap_um: float = 0.18  # Gat.c: GatPoly extension over Activ [Gat_c]
    gatpoly_to_activ_um: float = 0.07  # Gat.d [Gat_d]
    cont_size_um: float = 0.16  # Cnt.a: min and max Cont width [Cnt_a]
    cont_min_space_um: float = 0.18  # Cnt.b [Cnt_b]
    cont_array_space_um: float = 0.20  # Cnt.b1: arrays > 4x4 [Cnt_b1]
    activ_enc_cont_um: float = 0.07  # Cnt.c [Cnt_c]
    gatpoly_enc_cont_um: float = 0.07  # Cnt.d [Cnt_d]
    cont_on_gatpoly_to_activ_um: float = 0.14  # Cnt.e [Cnt_e]
    cont_on_activ_to_gatpoly_um: float = 0.11  # Cnt.f [Cnt_f]
    psd_min_width_um: float = 0.31  # pSD.a [pSD_a]
    psd_enc_pactiv_pwell_um: float = 0.03  # pSD.c1: P+ tie in PWell [pSD_c1]
    psd_to_nactiv_pwell_um: float = 0.18  # pSD.d [pSD_d]
    psd_to_nfet_gate_um: float = 0.30  # pSD.j [pSD_j]
    psd_min_area_um2: float = 0.25  # pSD.k [pSD_k]
    nwell_min_width_um: float = 0.62  # NW.a [NW_a]
    nwell_min_space_um: float = 0.62  # NW.b [NW_b]
    nwell_enc_pactiv_um: float = 0.31  # NW.c [NW_c]
    nwell_to_nactiv_um: float = 0.31  # NW.d [NW_d]
    nwell_enc_ntap_um: float = 0.24  # NW.e [NW_e]
    nwell_to_ptap_um: float = 0.24  # NW.f [NW_f]
    latchup_tie_distance_um: float = 20.0  # LU.a / LU.b: max distance to a tie [LU_a]
    rppd_min_width_um: float = 0.50  # Rppd.a [Rppd_a]
    # Metal1
    m1_min_width_um: float = 0.16  # M1.a [M1_a]
    m1_min_space_um: float = 0.18  # M1.b [M1_b]
    m1_enc_cont_um: float = 0.0  # M1.c [M1_c]
    m1_endcap_enc_cont_um: float = 0.05  # M1.c1 [M1_c1]
    m1_min_area_um2: float = 0.09  # M1.d [M1_d]
    # Metal2..Metal5 (Mn rules)
    mx_min_width_um: float = 0.20  # Mn.a [Mn_a]
    mx_min_space_um: float = 0.21  # Mn.b [Mn_b]
    mx_min_area_um2: float = 0.144  # Mn.d [Mn_d]
    # Via1..Via4 share the values of V1/Vn
    via_size_um: float = 0.19  # V1.a / Vn.a: min and max width [V1_a, Vn_a]
    via_min_space_um: float = 0.22  # V1.b / Vn.b [V1_b, Vn_b]
    via_array_space_um: float = 0.29  # V1.b1 / Vn.b1: arrays > 3x3 [V1_b1]
    via1_m1_enc_um: float = 0.01  # V1.c: Metal1 enclosure of Via1 [V1_c]
    via_metal_enc_um: float = 0.005  # Vn.c / M2.c..M5.c [Vn_c]
    via_endcap_enc_um: float = 0.05  # V1.c1 / Vn.c1 / Mn.c1 endcap [V1_c1, Vn_c1]
    # Top vias and top metals
    topvia1_size_um: float = 0.42  # TV1.a [TV1_a]
    topvia1_min_space_um: float = 0.42  # TV1.b [TV1_b]
    topvia1_m5_enc_um: float = 0.10  # TV1.c [TV1_c]
    topvia1_tm1_enc_um: float = 0.42  # TV1.d [TV1_d]
    tm1_min_width_um: float = 1.64  # TM1.a [TM1_a]
    tm1_min_space_um: float = 1.64  # TM1.b [TM1_b]
    topvia2_size_um: float = 0.90  # TV2.a [TV2_a]
    topvia2_min_space_um: float = 1.06  # TV2.b [TV2_b]
    topvia2_tm1_enc_um: float = 0.50  # TV2.c [TV2_c]
    topvia2_tm2_enc_um: float = 0.50  # TV2.d [TV2_d]
    tm2_min_width_um: float = 2.00  # TM2.a [TM2_a]
    tm2_min_space_um: float = 2.00  # TM2.b [TM2_b]
    # MIM
    mim_min_width_um: float = 1.14  # MIM.a [Mim_a]
    m5_enc_mim_um: float = 0.60  # MIM.c [Mim_c]
    tm1_to_mim_um: float = 0.60  # MIM.e [Mim_e]
    mim_min_area_um2: float = 1.30  # MIM.f: per device [Mim_f]
    #: manufacturing grid: offgrid rules (3_1_offgrid.drc, GRID = 5.nm)
    grid_um: float = 0.005

    def metal_min_width_um(self, metal: MetalName) -> float:
        return {
            "Metal1": self.m1_min_width_um, "TopMetal1": self.tm1_min_width_um,
            "TopMetal2": self.tm2_min_width_um,
        }.get(metal, self.mx_min_width_um)

    def metal_min_space_um(self, metal: MetalName) -> float:
        return {
            "Metal1": self.m1_min_space_um, "TopMetal1": self.tm1_min_space_um,
            "TopMetal2": self.tm2_min_space_um,
        }.get(metal, self.mx_min_space_um)

    def metal_min_area_um2(self, metal: MetalName) -> float:
        if metal == "Metal1":
            return self.m1_min_area_um2
        if metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
            return self.mx_min_area_um2
        return 0.0

    def via_geometry_um(self, lower: MetalName) -> tuple[float, float, float, float, float]:
        """(size, space, array space, lower-metal enclosure, upper-metal enclosure)
        for the cut above `lower`. Via1..Via4 take the endcap value (0.05) on
        every side so that no side needs to be classified as an endcap."""
        if lower == "Metal5":
            return (self.topvia1_size_um, self.topvia1_min_space_um,
                    self.topvia1_min_space_um, self.topvia1_m5_enc_um,
                    self.topvia1_tm1_enc_um)
        if lower == "TopMetal1":
            return (self.topvia2_size_um, self.topvia2_min_space_um,
                    self.topvia2_min_space_um, self.topvia2_tm1_enc_um,
                    self.topvia2_tm2_enc_um)
        enc = max(self.via_endcap_enc_um, self.via1_m1_enc_um, self.via_metal_enc_um)
        return (self.via_size_um, self.via_min_space_um, self.via_array_space_um,
                enc, enc)


#: field -> key in sg13g2_tech_default.json ("drc_rules")
_RULE_KEYS: dict[str, str] = {
    "activ_min_width_um": "Act_a", "activ_min_space_um": "Act_b",
    "activ_min_area_um2": "Act_d",
    "gatpoly_min_width_um": "Gat_a", "gatpoly_min_space_um": "Gat_b",
    "gatpoly_endcap_um": "Gat_c", "gatpoly_to_activ_um": "Gat_d",
    "cont_size_um": "Cnt_a", "cont_min_space_um": "Cnt_b",
    "cont_array_space_um": "Cnt_b1", "activ_enc_cont_um": "Cnt_c",
    "gatpoly_enc_cont_um": "Cnt_d", "cont_on_gatpoly_to_activ_um": "Cnt_e",
    "cont_on_activ_to_gatpoly_um": "Cnt_f", "psd_min_width_um": "pSD_a",
    "psd_enc_pactiv_pwell_um": "pSD_c1", "psd_to_nactiv_pwell_um": "pSD_d",
    "psd_to_nfet_gate_um": "pSD_j", "psd_min_area_um2": "pSD_k",
    "nwell_min_width_um": "NW_a", "nwell_min_space_um": "NW_b",
    "nwell_enc_pactiv_um": "NW_c", "nwell_to_nactiv_um": "NW_d",
    "nwell_enc_ntap_um": "NW_e", "nwell_to_ptap_um": "NW_f",
    "latchup_tie_distance_um": "LU_a", "rppd_min_width_um": "Rppd_a",
    "m1_min_width_um": "M1_a", "m1_min_space_um": "M1_b",
    "m1_enc_cont_um": "M1_c", "m1_endcap_enc_cont_um": "M1_c1",
    "m1_min_area_um2": "M1_d", "mx_min_width_um": "Mn_a",
    "mx_min_space_um": "Mn_b", "mx_min_area_um2": "Mn_d",
    "via_size_um": "V1_a", "via_min_space_um": "V1_b",
    "via_array_space_um": "V1_b1", "via1_m1_enc_um": "V1_c",
    "via_metal_enc_um": "Vn_c", "via_endcap_enc_um": "V1_c1",
    "topvia1_size_um": "TV1_a", "topvia1_min_space_um": "TV1_b",
    "topvia1_m5_enc_um": "TV1_c", "topvia1_tm1_enc_um": "TV1_d",
    "tm1_min_width_um": "TM1_a", "tm1_min_space_um": "TM1_b",
    "topvia2_size_um": "TV2_a", "topvia2_min_space_um": "TV2_b",
    "topvia2_tm1_enc_um": "TV2_c", "topvia2_tm2_enc_um": "TV2_d",
    "tm2_min_width_um": "TM2_a", "tm2_min_space_um": "TM2_b",
    "mim_min_width_um": "Mim_a", "m5_enc_mim_um": "Mim_c", "tm1_to_mim_um": "Mim_e",
    "mim_min_area_um2": "Mim_f",
}
#: Vn rules must equal their V1 counterparts for KitRules to be one value.
_SHARED_KEYS: tuple[tuple[str, str], ...] = (
    ("V1_a", "Vn_a"), ("V1_b", "Vn_b"), ("V1_b1", "Vn_b1"), ("V1_c1", "Vn_c1"),
    ("LU_a", "LU_b"),
)


def kit_rules_json() -> Path:
    return klayout_tech_dir() / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"


def load_kit_rules() -> KitRules:
    """KitRules with every value read from the kit's DRC rule JSON."""
    path = kit_rules_json()
    table = json.loads(path.read_text())["drc_rules"]
    for a, b in _SHARED_KEYS:
        if float(table[a]) != float(table[b]):
            raise ValueError(f"{path}: {a}={table[a]} differs from {b}={table[b]}; "
                             "KitRules assumes one value for both")
    values = {name: float(table[key]) for name, key in _RULE_KEYS.items()}
    return KitRules(**values)


def rule_mismatches(rules: KitRules | None = None) -> list[str]:
    """Fields of `rules` (default KitRules()) that differ from the kit JSON."""
    rules = rules or KitRules()
    kit = load_kit_rules()
    out = []
    for f in fields(KitRules):
        if f.name in _RULE_KEYS and getattr(rules, f.name) != getattr(kit, f.name):
            out.append(f"{f.name}={getattr(rules, f.name)} but kit "
                       f"{_RULE_KEYS[f.name]}={getattr(kit, f.name)}")
    return out


LAYERS = KitLayers()
RULES = KitRules()
