"""Where the IHP SG13G2 kit is, and the device limits the generator holds sizes to.

The kit is read from $PDK_ROOT/ihp-sg13g2 whatever $PDK says (the machine's
default PDK may be another kit). A missing kit raises NoKit, whose message
starts with "nokit" so that a test reports it instead of passing silently.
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
    """Device limits of the SG13G2 PCells and models, in one place.

    Sources: the PCell defaults (Wmin/Lmin of nmos, pmos, rppd, cmim) and the
    DRC deck (MIM.g: at most 5625 um2 per MIM device).
    """
    mos_l_min_um: float = 0.13        # sg13_lv_nmos/pmos Lmin
    mos_w_finger_min_um: float = 0.15  # Wmin per finger
    rppd_w_min_um: float = 0.5
    rppd_l_min_um: float = 0.5
    cmim_side_min_um: float = 1.14    # MIM.a
    cmim_area_max_um2: float = 5625.0  # MIM.g
    mos_models: tuple[str, ...] = ("sg13_lv_nmos", "sg13_lv_pmos")


LIMITS = KitLimits()
