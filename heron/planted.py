"""A planted fault as a block declares it (the runner is heron/faults.py)."""
from __future__ import annotations

from dataclasses import dataclass

HOWS = ("layout", "labels", "resize")
CATCHES = ("drc", "lvs_device", "lvs_pin", "lvs", "wakeup_extracted", "spec")


@dataclass(frozen=True)
class PlantedFault:
    """One planted fault of a block: how its copy is made, what must catch it."""
    name: str
    what: str                      # the fault in a designer's words
    how: str                       # one of HOWS
    caught_by: tuple[str, ...]     # every check that must catch it (see the module doc)
    device: str = ""               # "resize", "lvs_device": the device
    w_scale: float = 1.0           # "resize": the width factor
    pins: tuple[str, ...] = ()     # "labels", "lvs_pin": the pins

    def __post_init__(self) -> None:
        if self.how not in HOWS:
            raise ValueError(f"fault {self.name}: how={self.how!r}; use one of {', '.join(HOWS)}")
        if not self.caught_by:
            raise ValueError(f"fault {self.name}: caught_by is empty; name the check that must catch it")
        for c in self.caught_by:
            if c.split(":", 1)[0] not in CATCHES:
                raise ValueError(f"fault {self.name}: unknown check {c!r}; use {', '.join(CATCHES)}")
        if self.how == "labels" and len(self.pins) != 2:
            raise ValueError(f"fault {self.name}: a label swap needs two pins, got {self.pins}")
        if self.how == "resize" and (not self.device or self.w_scale == 1.0):
            raise ValueError(f"fault {self.name}: a resize needs a device and a w_scale other than 1")
