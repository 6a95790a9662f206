"""Quantities as written in the spec and sizing files: "2.515 GHz", "15 dB".

Values are kept in one base unit per dimension inside the program (Hz, s, V,
ohm, W, A, m2, degC, dB, dBm, plain numbers); callers ask for the unit they
want and get a clear error when the file gave another dimension.
"""
from __future__ import annotations

import re


class InputError(ValueError):
    """Bad input in a project file; the message names the file, the row and the fix."""


def read_toml(path, missing: str) -> dict:
    """A project file read as TOML; `missing` is the fix printed when it is not there."""
    import tomllib
    from pathlib import Path
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise InputError(f"{path}: not found; {missing}") from None
    except tomllib.TOMLDecodeError as e:
        raise InputError(f"{path}: not valid TOML ({e}); fix the syntax at that line") from None


# unit -> (dimension, factor to the dimension's base unit)
_UNITS: dict[str, tuple[str, float]] = {
    "Hz": ("frequency", 1.0), "kHz": ("frequency", 1e3), "MHz": ("frequency", 1e6),
    "GHz": ("frequency", 1e9),
    "s": ("time", 1.0), "ms": ("time", 1e-3), "us": ("time", 1e-6), "ns": ("time", 1e-9),
    "ps": ("time", 1e-12),
    "V": ("voltage", 1.0), "mV": ("voltage", 1e-3),
    "ohm": ("resistance", 1.0), "kohm": ("resistance", 1e3),
    "W": ("power", 1.0), "mW": ("power", 1e-3), "uW": ("power", 1e-6),
    "A": ("current", 1.0), "mA": ("current", 1e-3), "uA": ("current", 1e-6), "nA": ("current", 1e-9),
    "m": ("length", 1.0), "um": ("length", 1e-6), "nm": ("length", 1e-9),
    "mm2": ("area", 1e-6), "um2": ("area", 1e-12),
    "degC": ("temperature", 1.0),
    "dB": ("ratio_db", 1.0), "dBm": ("power_dbm", 1.0),
    "F": ("capacitance", 1.0), "pF": ("capacitance", 1e-12), "fF": ("capacitance", 1e-15),
    "H": ("inductance", 1.0), "nH": ("inductance", 1e-9),
    "": ("number", 1.0),
}

_QTY = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([A-Za-z0-9]*)\s*$")


def parse_quantity(text: object, *, expect: str, where: str) -> float:
    """Parse "2.515 GHz" and return it in unit `expect` (e.g. "Hz").

    `where` names the file and row for the error message.
    """
    want_dim, want_factor = _UNITS[expect]
    if isinstance(text, (int, float)) and not isinstance(text, bool) and want_dim == "number":
        return float(text)
    if not isinstance(text, str):
        raise InputError(f"{where}: expected a quantity such as \"1 {expect}\", got {text!r}; "
                         f"write it as a string with its unit")
    m = _QTY.match(text)
    if not m:
        raise InputError(f"{where}: cannot read {text!r} as a number and a unit; "
                         f"write it like \"1.5 {expect}\"")
    number, unit = float(m.group(1)), m.group(2)
    if unit not in _UNITS:
        raise InputError(f"{where}: unknown unit {unit!r} in {text!r}; "
                         f"use one of the {want_dim} units, e.g. {expect!r}")
    dim, factor = _UNITS[unit]
    if dim != want_dim:
        raise InputError(f"{where}: {text!r} is a {dim}, this row needs a {want_dim} "
                         f"(e.g. \"{number:g} {expect}\"); fix the unit")
    # 12 significant digits: "60 ns" is 60.0, not the 60.00000000000001 of binary scaling
    return float(f"{number * factor / want_factor:.12g}")

