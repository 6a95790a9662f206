"""The blocks: one file each (its NAME, PORTS, devices and planted faults)."""
from __future__ import annotations

import importlib
import pkgutil


def declared_ports(cell: str) -> tuple[str, ...]:
    """The interface a block file declares for `cell`: its PORTS, in the order every
    bench and parent instantiates it, from the module of heron/blocks whose NAME is cell."""
    found = []
    for m in pkgutil.iter_modules(__path__):
        mod = importlib.import_module(f"{__name__}.{m.name}")
        if getattr(mod, "NAME", None) == cell:
            found.append((m.name, getattr(mod, "PORTS", None)))
    if len(found) != 1 or not isinstance(found[0][1], tuple) or not found[0][1]:
        from ..signoff import SignoffError
        raise SignoffError(f"cell {cell}: {len(found)} block file(s) under heron/blocks declare NAME = "
                           f"{cell!r} with a PORTS tuple (want one); pass the ports in their order "
                           f"(run_lvs(..., ports=...)) or declare them in the block's file")
    return found[0][1]
