"""Sizing files (spec/sizing_<block>.toml) read into typed device sizes.

A block declares the devices it needs and their kinds (a MOS slot is "nmos"
or "pmos": the circuit fixes its polarity); the file gives each one's model
and dimensions with units. An empty or non-TOML file, a file that is not a
table of devices, unknown devices or parameters, a model of the wrong kind or
polarity, a wrong unit or a size outside the kit's limits (heron/kit.py
LIMITS) stop with the file, the device and the fix.
"""
from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

from .devices import CapSize, DiodeSize, MosSize, ResSize, SpiralSize
from .units import InputError, parse_quantity

_KIND_FIELDS = {
    "nmos": {"model", "w", "l", "ng"},
    "pmos": {"model", "w", "l", "ng"},
    "res": {"model", "w", "l"},
    "cap": {"model", "w", "l"},
    "spiral": {"model", "turns", "w", "s", "d_out"},
    "diode": {"model", "w", "l"},
}
_KIND_MODELS = {"nmos": ("sg13_lv_nmos",), "pmos": ("sg13_lv_pmos",), "res": ("rppd",), "cap": ("cap_cmim",),
                "spiral": ("inductor2",), "diode": ("dantenna", "dpantenna")}
#: a kind as a message names it
_KIND_NAMES = {"nmos": "an NMOS", "pmos": "a PMOS", "res": "a resistor", "cap": "a capacitor",
               "spiral": "a spiral", "diode": "a protection diode"}
KINDS = tuple(_KIND_FIELDS)
Size = MosSize | ResSize | CapSize | SpiralSize | DiodeSize


@dataclass(frozen=True)
class Sizing:
    path: str
    block: str
    sizes: tuple[tuple[str, Size], ...]

    def __getitem__(self, name: str) -> Size:
        for n, s in self.sizes:
            if n == name:
                return s
        raise KeyError(f"{self.path}: no device {name!r}")


def _how(block: str | None, devices: dict[str, str] | None) -> str:
    """What a sizing file holds, for the messages about one that does not."""
    want = f'block = "{block}"' if block else 'block = "<block name>"'
    tables = (f"one table per device ({', '.join(f'[{d}]' for d in devices)})" if devices
              else "one table per device")
    return f"a sizing file gives {want}, then {tables}, each with its model and sizes in um"


def _read(path: str | Path, block: str | None = None, devices: dict[str, str] | None = None) -> dict:
    """The file as TOML, checked to be a sizing file: a block line, then tables only."""
    name = str(path)
    how = _how(block, devices)
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise InputError(f"{name}: sizing file not found; pass spec/sizing_<block>.toml") from None
    except IsADirectoryError:
        raise InputError(f"{name}: a folder, not a sizing file; pass spec/sizing_<block>.toml") from None
    except UnicodeDecodeError:
        raise InputError(f"{name}: not a text file, so not a sizing file; {how}") from None
    try:
        doc = tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        raise InputError(f"{name}: not valid TOML ({e}); fix the syntax at that line ({how})") from None
    if not doc:
        raise InputError(f"{name}: empty (no block line, no device); {how}")
    if "block" not in doc:
        raise InputError(f"{name}: no block line, so not a sizing file; {how}")
    if not isinstance(doc["block"], str):
        raise InputError(f"{name} block: {doc['block']!r} is not a block name; "
                         f"write {'block = ' + repr(block) if block else 'the block name in quotes'}")
    for dev, tbl in doc.items():
        if dev != "block" and not isinstance(tbl, dict):
            what = "an array of tables" if isinstance(tbl, list) else "a single value"
            raise InputError(f"{name} [{dev}]: {dev} is {what}, not a table of the device's fields; "
                             f"write [{dev}] on a line of its own and its fields under it ({how})")
    return doc


def block_of(path: str | Path) -> str:
    """The block a sizing file sizes (its block line), the file checked as in load_sizing."""
    return _read(path)["block"]


def _spiral(tbl: dict, where: str) -> SpiralSize:
    turns = tbl["turns"]
    if not isinstance(turns, int) or isinstance(turns, bool):
        raise InputError(f"{where} turns: {turns!r} is not a whole number of turns; write e.g. turns = 3")
    return SpiralSize(turns, parse_quantity(tbl["w"], expect="um", where=f"{where} w"),
                      parse_quantity(tbl["s"], expect="um", where=f"{where} s"),
                      parse_quantity(tbl["d_out"], expect="um", where=f"{where} d_out"),
                      model=tbl["model"])


def load_spirals(path: str | Path) -> tuple[tuple[str, SpiralSize], ...]:
    """Every table of a sizing file whose model is a spiral's, read and checked as kind "spiral".

    For checks over all designs (tests/test_spiral.py) without knowing each block's device list.
    """
    name = str(path)
    out = []
    for dev, tbl in _read(path).items():
        if isinstance(tbl, dict) and tbl.get("model") in _KIND_MODELS["spiral"]:
            where = f"{name} [{dev}]"
            _fields(tbl, "spiral", where)
            size = _spiral(tbl, where)
            size.check(where)
            out.append((dev, size))
    return tuple(out)


def _fields(tbl: dict, kind: str, where: str, slot: str = "") -> None:
    """The table's fields and model against its kind; `slot` names the block's slot
    ("[mn] of block lna_c") for the message about a model of another kind or polarity."""
    bad = set(tbl) - _KIND_FIELDS[kind]
    if bad:
        article = "an" if kind == "nmos" else "a"
        raise InputError(f"{where}: unknown parameter(s) {', '.join(sorted(bad))}; "
                         f"{article} {kind} device takes {', '.join(sorted(_KIND_FIELDS[kind]))}")
    missing = _KIND_FIELDS[kind] - set(tbl)
    if missing:
        raise InputError(f"{where}: missing {', '.join(sorted(missing))}; add them")
    model = tbl["model"]
    if model not in _KIND_MODELS[kind]:
        use = " or ".join(_KIND_MODELS[kind])
        other = next((k for k, ms in _KIND_MODELS.items() if model in ms), None)
        if other is not None and slot:
            raise InputError(f"{where} model: {model!r} is {_KIND_NAMES[other]} model, but {slot} is "
                             f"{_KIND_NAMES[kind]} slot (the block's circuit fixes it); use "
                             f"{' or '.join(f'model = {m!r}' for m in _KIND_MODELS[kind])}")
        raise InputError(f"{where} model: {model!r} is not allowed here; use {use}")


def load_sizing(path: str | Path, *, block: str, devices: dict[str, str]) -> Sizing:
    """Read a sizing file; `devices` maps each device name the block needs to its kind."""
    name = str(path)
    unknown = {d: k for d, k in devices.items() if k not in _KIND_FIELDS}
    if unknown:
        raise ValueError(f"block {block}: device kind(s) {unknown} unknown; kinds are {', '.join(KINDS)}")
    doc = _read(path, block, devices)
    if doc["block"] != block:
        raise InputError(f"{name}: block = {doc['block']!r}, expected {block!r}; "
                         f"this file sizes another block: pass the sizing file of {block}")
    extra = set(doc) - set(devices) - {"block"}
    if extra:
        raise InputError(f"{name}: unknown device(s) {', '.join(sorted(extra))}; "
                         f"block {block} has {', '.join(devices)}")
    sizes = []
    for dev, kind in devices.items():
        where = f"{name} [{dev}]"
        if dev not in doc:
            raise InputError(f"{where}: missing; add the table [{dev}] with "
                             f"{', '.join(sorted(_KIND_FIELDS[kind]))}")
        tbl = doc[dev]
        _fields(tbl, kind, where, slot=f"[{dev}] of block {block}")
        model = tbl["model"]
        size: Size
        if kind == "spiral":
            size = _spiral(tbl, where)
        else:
            w = parse_quantity(tbl["w"], expect="um", where=f"{where} w")
            l = parse_quantity(tbl["l"], expect="um", where=f"{where} l")
            if kind in ("nmos", "pmos"):
                ng = tbl["ng"]
                if not isinstance(ng, int) or isinstance(ng, bool):
                    raise InputError(f"{where} ng: {ng!r} is not an integer finger count; write e.g. ng = 4")
                size = MosSize(model, w, l, ng)
            elif kind == "res":
                size = ResSize(w, l)
            elif kind == "diode":
                size = DiodeSize(model, w, l)
            else:
                size = CapSize(w, l)
        size.check(where)
        sizes.append((dev, size))
    return Sizing(name, block, tuple(sizes))
