"""A planted fault as a design declares it (the runner is heron/faults.py).

A planted fault is never a switch in the product: it is a deliberate test bug that CI
plants in a copy of the tree, either
  how = "patch"   a patch file (under tests/cases/faults/) applied to the copy's heron/
                  or spec/, whose first line says it is a deliberate test bug, or
  how = "labels"  the copy's built layout with the labels of pins[0] and pins[1] swapped
                  (an edit of a built file; the copy's code is the product's).
"""
from __future__ import annotations

from dataclasses import dataclass

HOWS = ("patch", "labels")
CATCHES = ("drc", "lvs_device", "lvs_pin", "lvs", "wakeup_extracted", "spec")
#: where the fault patches live, and the words each one opens with
PATCH_DIR = "tests/cases/faults"
PATCH_MARK = "DELIBERATE TEST BUG"


@dataclass(frozen=True)
class PlantedFault:
    """One planted fault of a design: how its copy is made, what must catch it."""
    name: str
    what: str                      # the fault in a designer's words
    how: str                       # one of HOWS
    caught_by: tuple[str, ...]     # every check that must catch it (see heron/faults.py)
    patch: str = ""                # "patch": the patch file, relative to the tree's root
    device: str = ""               # "lvs_device": the device
    pins: tuple[str, ...] = ()     # "labels", "lvs_pin": the pins

    def __post_init__(self) -> None:
        if self.how not in HOWS:
            raise ValueError(f"fault {self.name}: how={self.how!r}; use one of {', '.join(HOWS)}")
        if not self.caught_by:
            raise ValueError(f"fault {self.name}: caught_by is empty; name the check that must catch it")
        for c in self.caught_by:
            if c.split(":", 1)[0] not in CATCHES:
                raise ValueError(f"fault {self.name}: unknown check {c!r}; use {', '.join(CATCHES)}")
        if self.how == "patch" and not (self.patch.startswith(PATCH_DIR + "/") and self.patch.endswith(".patch")):
            raise ValueError(f"fault {self.name}: how='patch' needs patch = \"{PATCH_DIR}/<design>/<fault>.patch\", "
                             f"got {self.patch!r}")
        if self.how != "patch" and self.patch:
            raise ValueError(f"fault {self.name}: a patch file ({self.patch}) needs how='patch', not {self.how!r}")
        if self.how == "labels" and len(self.pins) != 2:
            raise ValueError(f"fault {self.name}: a label swap needs two pins, got {self.pins}")
        if "lvs_device" in self.caught_by and not self.device:
            raise ValueError(f"fault {self.name}: caught_by lvs_device needs the device (device = \"...\")")
