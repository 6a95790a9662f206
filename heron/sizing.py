"""Sizing files (spec/sizing_<block>.toml) read into typed device sizes.

A block declares the devices it needs and their kinds; the file gives each
one's model and dimensions with units. Unknown devices or parameters, a wrong
unit or a size outside the kit's limits stop with the file, the row and the fix.
"""
from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

from .devices import CapSize, DiodeSize, MosSize, ResSize, SpiralSize
from .units import InputError, parse_quantity

_KIND_FIELDS = {
    "mos": {"model", "w", "l", "ng"},
    "res": {"model", "w", "l"},
    "cap": {"model", "w", "l"},
    "spiral": {"model", "turns", "w", "s", "d_out"},
    "diode": {"model", "w", "l"},
}
_KIND_MODELS = {"mos": ("sg13_lv_nmos", "sg13_lv_pmos"), "res": ("rppd",), "cap": ("cap_cmim",),
                "spiral": ("inductor2",), "diode": ("dantenna", "dpantenna")}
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

    def replace(self, name: str, size: Size) -> "Sizing":
        """A copy with one device resized (planted faults, sweeps)."""
        self[name]
        return Sizing(self.path, self.block, tuple((n, size if n == name else s) for n, s in self.sizes))


def _read(path: str | Path) -> dict:
    name = str(path)
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise InputError(f"{name}: sizing file not found; pass spec/sizing_<block>.toml") from None
    except tomllib.TOMLDecodeError as e:
        raise InputError(f"{name}: not valid TOML ({e}); fix the syntax at that line") from None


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


def _fields(tbl: dict, kind: str, where: str) -> None:
    bad = set(tbl) - _KIND_FIELDS[kind]
    if bad:
        raise InputError(f"{where}: unknown parameter(s) {', '.join(sorted(bad))}; "
                         f"a {kind} device takes {', '.join(sorted(_KIND_FIELDS[kind]))}")
    missing = _KIND_FIELDS[kind] - set(tbl)
    if missing:
        raise InputError(f"{where}: missing {', '.join(sorted(missing))}; add them")
    model = tbl["model"]
    if model not in _KIND_MODELS[kind]:
        raise InputError(f"{where} model: {model!r} is not allowed here; use "
                         f"{' or '.join(_KIND_MODELS[kind])}")


def load_sizing(path: str | Path, *, block: str, devices: dict[str, str]) -> Sizing:
    """Read a sizing file; `devices` maps each device name the block needs to its kind."""
    name = str(path)
    doc = _read(path)
    if doc.get("block") != block:
        raise InputError(f"{name}: block = {doc.get('block')!r}, expected {block!r}; "
                         f"this file sizes another block or lacks the block line")
    extra = set(doc) - set(devices) - {"block"}
    if extra:
        raise InputError(f"{name}: unknown device(s) {', '.join(sorted(extra))}; "
                         f"block {block} has {', '.join(devices)}")
    sizes = []
    for dev, kind in devices.items():
        where = f"{name} [{dev}]"
        if dev not in doc or not isinstance(doc[dev], dict):
            raise InputError(f"{where}: missing; add the table [{dev}] with "
                             f"{', '.join(sorted(_KIND_FIELDS[kind]))}")
        tbl = doc[dev]
        _fields(tbl, kind, where)
        model = tbl["model"]
        size: Size
        if kind == "spiral":
            size = _spiral(tbl, where)
        else:
            w = parse_quantity(tbl["w"], expect="um", where=f"{where} w")
            l = parse_quantity(tbl["l"], expect="um", where=f"{where} l")
            if kind == "mos":
                ng = tbl["ng"]
                if not isinstance(ng, int):
                    raise InputError(f"{where} ng: {ng!r} is not an integer finger count")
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
