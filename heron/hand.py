"""Hand analysis as code: the formulas the sizing files and the checks lean on.

Noise of the resistive shunt-feedback stage (block C), from nodal analysis of
the low-frequency small-signal circuit: source Rs, feedback RF from input to
output, transconductance gm (mn + mp for the current-reuse pair) with channel
noise 4kT*gamma*gm, noiseless load (as in a two-port noise figure):

    F = 1 + [ (1 + gm Rs)^2 Rs/RF + (1 + Rs/RF)^2 gamma gm Rs ] / (gm Rs - Rs/RF)^2

The output conductance drops out. At the textbook match gm = 1/Rs with
RF >> Rs, where the voltage gain is Av = RF/Rs, this is the specification's
F = 1 + 4/Av + gamma.
"""
from __future__ import annotations

import math


def friis(f1: float, f2: float, g1: float) -> float:
    """Cascade noise factor of two stages (linear factors and available gain)."""
    return f1 + (f2 - 1.0) / g1


def db10(x: float) -> float:
    return 10.0 * math.log10(x)


def nf_shunt_feedback(gm_s: float, rf_ohm: float, rs_ohm: float, gamma: float) -> float:
    """Noise factor (linear) of the shunt-feedback common-source stage (see module text)."""
    a = gm_s * rs_ohm
    r = rs_ohm / rf_ohm
    if a <= r:
        raise ValueError("gm*Rs must exceed Rs/RF: below that the stage does not amplify")
    return 1.0 + ((1 + a) ** 2 * r + (1 + r) ** 2 * gamma * a) / (a - r) ** 2


def nf_matched_form(av: float, gamma: float) -> float:
    """The specification's matched-stage form F = 1 + 4/Av + gamma."""
    return 1.0 + 4.0 / av + gamma


def gate_resistance_ohm(rsh_ohm_sq: float, finger_w_um: float, l_um: float, ng: int) -> float:
    """Distributed gate resistance of ng parallel fingers contacted at one end: Rsh W / (3 L ng).

    Decision (README): the kit's default MOS model (rfmode=0) carries almost no
    gate resistance; rfmode=1 adds ~40 ohm that does not scale with fingers, which
    is wrong for a strapped multi-finger device. We keep rfmode=0 and bound the
    omitted resistance with this estimate (silicided poly, 7 ohm/sq).
    """
    return rsh_ohm_sq * finger_w_um / (3.0 * l_um * ng)


RSH_GATPOLY_OHM_SQ = 7.0   # rsh_rsil, cornerRES.lib res_typ: silicided poly


# ---- kit passives by hand (values from the kit's model files, per corner) ------

def _model_text_params(lib: str, start: str, stop: str) -> dict[str, float]:
    """Plain numeric `name=value` pairs between two markers of a kit model file."""
    import re

    from .kit import kit_root
    text = (kit_root() / "libs.tech" / "ngspice" / "models" / lib).read_text()
    i = text.find(start)
    j = text.find(stop, i)
    if i < 0 or j < 0:
        raise RuntimeError(f"{lib}: cannot find {start!r} .. {stop!r}; the kit's model file changed")
    out = {}
    for name, value in re.findall(r"([A-Za-z_]\w*)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)(?![\w*/])",
                                  text[i:j]):
        out.setdefault(name.lower(), float(value))
    return out


def rppd_ohm(w_um: float, l_um: float, res_section: str, temp_c: float) -> float:
    """rppd as the kit models it: Rsh L/(W + dW) plus two contact terms rz/W, each with its tempco.

    Sheet resistance from cornerRES.lib (the corner's section); dW, rz and the
    temperature coefficients from resistors_mod.lib (subckt rppd, model res_rppd).
    """
    from .kit import lib_params
    rsh = lib_params("cornerRES.lib", res_section)["rsh_rppd"]
    p = _model_text_params("resistors_mod.lib", ".subckt rppd", ".ends rppd")
    dt = temp_c - 27.0
    body = rsh * l_um / (w_um + p["xw"]) * (1 + p["tc1"] * dt + p["tc2"] * dt * dt)
    contacts = 2 * p["rzspec"] / (w_um * 1e-6) * (1 + p["tc1rc"] * dt)
    return body + contacts


def cmim_f(w_um: float, l_um: float, cap_section: str) -> float:
    """cap_cmim: area and perimeter capacitance of the corner (cornerCAP.lib, capacitors_mod.lib)."""
    from .kit import lib_params
    carea = lib_params("cornerCAP.lib", cap_section)["cap_carea"]      # F/um2
    cjsw = _model_text_params("capacitors_mod.lib", ".model cmim_core", "\n")["cjsw"]  # F/um
    return carea * w_um * l_um + cjsw * 2 * (w_um + l_um)


# diodes.lib: each protection diode is an area model and a perimeter model (and corners, cj=0)
_DIODE_MODELS = {"dantenna": ("darea", "dperim"), "dpantenna": ("dparea", "dpperim")}


def antenna_diode_c_f(model: str, w_um: float, l_um: float, v_rev_v: float) -> float:
    """Junction capacitance of a kit protection diode at a reverse bias (diodes.lib): the
    area term (per um2) and the perimeter term (per um), each C0 (1 + V/vj)^-m. Its series
    resistance (rs per area, about 1 Mohm here) hides most of it in band; this is the
    low-frequency value, the most it can add."""
    if model not in _DIODE_MODELS:
        raise ValueError(f"{model!r}: not a kit protection diode; use {' or '.join(_DIODE_MODELS)}")
    area_name, perim_name = _DIODE_MODELS[model]
    a = _model_text_params("diodes.lib", f".MODEL {area_name} ", "\n")
    p = _model_text_params("diodes.lib", f".MODEL {perim_name} ", "\n")
    area_um2, perim_um = w_um * l_um, 2 * (w_um + l_um)
    c_area = a.get("cj0", a.get("cj"))  # darea names it cj0, dparea cj
    return (c_area * area_um2 * (1 + v_rev_v / a["vj"]) ** -a["m"]
            + p["cj"] * perim_um * (1 + v_rev_v / p["vj"]) ** -p["m"])
