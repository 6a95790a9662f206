"""Where the IHP SG13G2 kit is, and the device limits the generator holds sizes to.

The kit is read from $PDK_ROOT/ihp-sg13g2 whatever $PDK says (the machine's
default PDK may be another kit). HERON_KIT may name the kit, and only this one is
accepted: the devices, models, rule decks and limits below are SG13G2's. A
missing or other kit raises NoKit, whose message starts with "nokit" so that a
test reports it instead of passing silently.
"""
from __future__ import annotations

import os
import shutil
from dataclasses import dataclass
from pathlib import Path

PDK_NAME = "ihp-sg13g2"


class NoKit(RuntimeError):
    pass


def kit_root() -> Path:
    name = os.environ.get("HERON_KIT", PDK_NAME)
    if name != PDK_NAME:
        raise NoKit(f"nokit: kit {name!r} (HERON_KIT) is not one heron can use: its devices, models, rule decks "
                    f"and limits are {PDK_NAME}'s; unset HERON_KIT or set it to {PDK_NAME}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NoKit("nokit: PDK_ROOT is not set; export PDK_ROOT to the folder holding ihp-sg13g2")
    p = Path(root) / PDK_NAME
    if not (p / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise NoKit(f"nokit: no {PDK_NAME} kit under $PDK_ROOT ({root}); install the IHP open PDK there")
    return p


def kit_env() -> dict[str, str]:
    """Environment for every kit tool: PDK forced to this kit."""
    env = dict(os.environ)
    env["PDK"] = PDK_NAME
    kit_root()
    return env


def spiceinit_into(folder: Path) -> None:
    """Copy the kit's .spiceinit next to a deck, and pin ngspice to one thread.

    NOTES.md: the kit's models run on two threads by default; one thread per run
    keeps parallel runs within the cores and gives the same speed.
    """
    src = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    folder.mkdir(parents=True, exist_ok=True)
    text = src.read_text()
    (folder / ".spiceinit").write_text(text + "\nset num_threads=1\n")


def tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise RuntimeError(f"{name} not found on PATH; install it (see .ci/run)")
    return path


@dataclass(frozen=True)
class KitLimits:
    """Device limits of the SG13G2 PCells and models, and the operating conditions the
    specification may ask for, in one place: every size and condition read from the
    project's files is held to these (heron/devices.py, heron/spec.py).

    Each limit says where it comes from: a kit rule, or a project choice (a plausible range
    that catches a unit slip, or what the layout can draw).
    Sources: the PCell defaults (Wmin/Lmin of nmos, pmos, rppd, cmim) and the
    DRC deck (MIM.g: at most 5625 um2 per MIM device). Protection diodes: the
    PCells' minimum (dantenna_minW/minL in sg13g2_pycell_lib/sg13g2_tech.json;
    a smaller size is drawn at the minimum without an error) and the antenna
    deck (Ant.g, rule_decks/sg13g2_tech_default.json; the deck counts a net
    as protected only above that diode area). Spiral limits: the DRC
    deck under libs.tech/klayout/tech/drc (rule values in
    rule_decks/sg13g2_tech_default.json, slit rules in sg13g2_maximal.drc) and
    the interconnect file libs.tech/parasitics/itf/sg13g2_typ.itf;
    tests/test_spiral.py compares them with the kit's files.
    """
    mos_l_min_um: float = 0.13        # sg13_lv_nmos/pmos Lmin
    mos_w_finger_min_um: float = 0.15  # Wmin per finger
    # MOS upper limits: the kit's PCell parameter limits (nmos_maxL, nmos_maxW, nmos_maxNG, the
    # same for pmos). maxW is held per finger, as the PCell draws each finger w/ng wide (our RF
    # devices use 2.5 um fingers, up to 55 of them). L at most 10 um is also the longest device the
    # SG13G2 Process Specification measures (sections 2.1 and 2.2: W x L = 10 x 10 um).
    mos_l_max_um: float = 10.0
    mos_w_finger_max_um: float = 10.0
    mos_ng_max: int = 100
    # project choice: what the layout can draw as one device, maxNG fingers of maxW (1 mm of gate;
    # the widest device of the designs is 137.5 um)
    mos_w_max_um: float = 1000.0
    rppd_w_min_um: float = 0.5
    rppd_l_min_um: float = 0.5
    # the kit's rppd PCell limits (rppd_maxW, rppd_maxL: 1 mm each); 1 mm of rppd is about 260 kohm
    # at 1 um width, far past any resistor of these designs
    rppd_w_max_um: float = 1000.0
    rppd_l_max_um: float = 1000.0
    cmim_side_min_um: float = 1.14    # MIM.a
    cmim_area_max_um2: float = 5625.0  # MIM.g
    mos_models: tuple[str, ...] = ("sg13_lv_nmos", "sg13_lv_pmos")
    diode_w_min_um: float = 0.48      # dantenna/dpantenna PCell minW (and minL)
    diode_l_min_um: float = 0.48
    diode_area_min_um2: float = 0.16  # Ant.g; has_diode needs area > 0.16 um2
    diode_w_max_um: float = 1000.0    # dantenna/dpantenna PCell maxW (and maxL): 1 mm
    diode_l_max_um: float = 1000.0
    diode_models: tuple[str, ...] = ("dantenna", "dpantenna")
    # TopMetal2 spiral (inductor2). TM2.bR (5 um space beside lines wider than 5 um)
    # is not checked inside the IND marker, which the LVS needs anyway: TM2.b holds there.
    tm2_w_min_um: float = 2.0         # TM2.a; ITF CONDUCTOR TopMetal2 WMIN=2.0
    tm2_s_min_um: float = 2.0         # TM2.b; ITF SMIN=2.0
    tm2_w_max_um: float = 30.0        # Slt.c.TM2: wider TopMetal2 needs slits (IND not exempt)
    tv2_side_um: float = 0.9          # TV2.a: TopVia2 is exactly 0.9 um square (ITF AREA=0.81)
    tv2_space_um: float = 1.06        # TV2.b
    tv2_enclosure_um: float = 0.5     # TV2.c (TopMetal1) and TV2.d (TopMetal2)
    # project choices, not kit rules: a plausible micrometre range catches a size given
    # in metres or millimetres; a hollow spiral (inner turns add R and C, little L)
    spiral_d_out_min_um: float = 1.0
    spiral_d_out_max_um: float = 1000.0
    spiral_d_in_min_um: float = 20.0
    spiral_d_in_min_frac: float = 0.2  # of d_out
    spiral_models: tuple[str, ...] = ("inductor2",)  # the element the kit's LVS extracts
    spiral_shapes: tuple[str, ...] = ("octagon",)
    # Operating conditions (spec/spec.toml [supply] and every [[corner]]).
    # Supply: 1.2 V +-10 %, the range the kit characterises its 1.2 V core at (the standard-cell
    # library's slow corner 1.08 V / 125 degC and fast corner 1.32 V / -40 degC); the SG13G2
    # Process Specification (sections 2.1 and 2.2) rates the thin-oxide MOS at VGS <= 1.65 V.
    vdd_min_v: float = 1.08
    vdd_max_v: float = 1.32
    # Temperature: the range over which the kit's temperature coefficients are extracted
    # (SG13G2 Process Specification, section 1.2 Process Control: -40 degC < T < 125 degC).
    temp_min_c: float = -40.0
    temp_max_c: float = 125.0
    # project choices, not kit rules: a port impedance of an RF system (50 and 75 ohm systems,
    # 100 ohm differential) lies well inside 1 .. 1000 ohm; outside it is a slip (0, a sign, kohm).
    z0_min_ohm: float = 1.0
    z0_max_ohm: float = 1000.0
    # Frequencies of the band and the stability window: the 1.2 V MOS of these designs work from
    # MHz to some tens of GHz; a value outside 1 MHz .. 100 GHz is a unit slip (Hz for GHz).
    f_min_hz: float = 1e6
    f_max_hz: float = 100e9
    # Bench tones (wake-up tone, two-tone powers): a small signal, at least 10 dB under the
    # specification's -10 dBm IIP3 figure; below -100 dBm (about 3 uV on 50 ohm) a tone is lost
    # under the transient's tolerances.
    tone_dbm_min: float = -100.0
    tone_dbm_max: float = -20.0
    # How closely the kit's LVS holds a drawn size to the netlist's (relative). Nothing in the
    # product eases or tightens these: they are the kit's, and tests/test_lvs_damage.py plants
    # a size just past each on a copy of the netlist (and just inside, which must match).
    # MOS W and L: the kit sets no tolerance for them, so KLayout's default compare holds
    # them; measured here on lna_c's mn: W 55 um 0.98e-6 up or down matched, 1.02e-6 did not,
    # and L 0.13 um the same upward. (rppd w and cmim w 2e-6 off did not match either.)
    lvs_size_rel_tol: float = 1e-6
    # dantenna/dpantenna area and perimeter: 1 % (the kit's LVS device classes, EnDiode in
    # rule_decks/custom_devices.lvs); tests/test_lvs_damage.py reads it there
    lvs_diode_rel_tol: float = 0.01
    # inductor w, s and d: 5 % (DeviceCustomInd in the same file)
    lvs_inductor_rel_tol: float = 0.05


LIMITS = KitLimits()


def lib_params(lib: str, section: str) -> dict[str, float]:
    """`.param` values of one section of a kit corner library (e.g. cornerRES.lib, res_bcs).

    Used by the hand analysis so that it takes the kit's corner values from the
    kit rather than retyped numbers. Products such as 0.9*1.5E-15 are evaluated.
    """
    path = kit_root() / "libs.tech" / "ngspice" / "models" / lib
    out: dict[str, float] = {}
    inside = False
    for line in path.read_text().splitlines():
        w = line.split()
        if not w:
            continue
        if w[0].lower() == ".lib" and len(w) == 2:
            inside = w[1] == section
        elif w[0].lower() == ".endl":
            inside = False
        elif inside and w[0].lower() == ".param":
            for name, _, value in (p.partition("=") for p in " ".join(w[1:]).replace(" = ", "=").split()):
                factors = [float(x) for x in value.split("*")]
                prod = 1.0
                for x in factors:
                    prod *= x
                out[name] = prod
    if not out:
        raise RuntimeError(f"{path}: no section {section!r} with .param lines; check the corner name")
    return out
