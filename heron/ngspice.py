"""Run one ngspice deck in its own folder and read what it wrote.

Each run folder is self-contained (deck, netlist copy, the kit's .spiceinit
pinned to one thread, conditions.json): a designer can cd there and run
`PDK=ihp-sg13g2 ngspice deck.sp` by hand.
"""
from __future__ import annotations

import json
import subprocess
from dataclasses import asdict, dataclass, is_dataclass
from pathlib import Path

import numpy as np

from .kit import kit_env, spiceinit_into, tool


class SimError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    folder: Path
    deck: str = "deck.sp"

    @property
    def log(self) -> Path:
        return self.folder / "ngspice.out"


def prepare(folder: Path, deck: str, files: dict[str, str], conditions: object) -> Run:
    """Write a run folder: deck.sp, the listed files, .spiceinit, conditions.json."""
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.txt"):
        old.unlink()           # a stale output must never pass for a new one
    spiceinit_into(folder)
    (folder / "deck.sp").write_text(deck)
    for name, text in files.items():
        (folder / name).write_text(text)
    cond = asdict(conditions) if is_dataclass(conditions) else conditions
    (folder / "conditions.json").write_text(json.dumps(cond, indent=2, default=str) + "\n")
    return Run(folder)


def run(r: Run, expect: tuple[str, ...]) -> Run:
    """Run ngspice in batch mode; raise SimError naming the log if an output is missing."""
    with open(r.log, "w") as log:
        proc = subprocess.run([tool("ngspice"), "-b", r.deck], cwd=r.folder, stdout=log,
                              stderr=subprocess.STDOUT, env=kit_env(), stdin=subprocess.DEVNULL)
    missing = [e for e in expect if not (r.folder / e).is_file() or (r.folder / e).stat().st_size == 0]
    if proc.returncode != 0 or missing:
        tail = r.log.read_text(errors="replace").splitlines()[-15:]
        raise SimError(f"ngspice failed in {r.folder} (exit {proc.returncode}, missing "
                       f"{', '.join(missing) or 'nothing'}); see {r.log}:\n" + "\n".join(tail))
    return r


def read_wrdata(path: Path) -> dict[str, np.ndarray]:
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector appears as two columns under the same name (real, imag).
    """
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise SimError(f"{path}: {len(lines)} line(s), no data row under the names; re-run its bench")
    names = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as e:       # a cut or garbled row: never read around it
        raise SimError(f"{path}: a row that is not {len(names)} numbers ({e}); re-run its bench") from None
    if data.shape[1] != len(names):
        raise SimError(f"{path}: {len(names)} names but {data.shape[1]} columns")
    out: dict[str, np.ndarray] = {}
    i = 0
    while i < len(names):
        n = names[i]
        if i + 1 < len(names) and names[i + 1] == n:
            out[n] = data[:, i] + 1j * data[:, i + 1]
            i += 2
        else:
            out[n] = data[:, i]
            i += 1
    return out


def read_op_raw(path: Path) -> dict[str, float]:
    """Every vector of an operating point written by `write` with filetype=ascii: name
    (lower case, as ngspice writes it, e.g. "v(xdut.gate)") -> value."""
    lines = path.read_text().splitlines()
    try:
        n = int(next(x for x in lines if x.startswith("No. Variables:")).split(":")[1])
        iv = lines.index("Variables:")
        ival = lines.index("Values:")
    except (StopIteration, ValueError):
        raise SimError(f"{path}: not an ascii rawfile of one operating point (no Variables/Values)") from None
    names = [lines[iv + 1 + k].split()[1] for k in range(n)]
    vals = " ".join(lines[ival + 1:]).split()
    if len(vals) != n + 1:      # the point's index, then one value per vector
        raise SimError(f"{path}: {len(vals) - 1} values for {n} vectors; one operating point expected")
    return {name: float(v) for name, v in zip(names, vals[1:])}
