"""LVS alone must fail a copy of a block's netlist with two ports swapped or one size just past
the kit's compare, and match one just inside it.

(a) The shared case c-lvs-ports: block C's LVS netlist as the build wrote it and four copies
    each one line off (rfin/rfout and en/vdd swapped in the subcircuit line; mn's W 55u ->
    55.01u; mn's L 0.13u -> 0.131u), each through the LVS step (heron.signoff.run_lvs with
    the block file's interface) against the build's GDS: the first matches, each other fails
    naming the two ports or the device.
(b) Every block of the flow (flow.BLOCKS), on its build's GDS, with copies of the CDL the build
    wrote: the first two and the last two ports swapped (fail, naming both); its first MOS's
    W and L moved 1.1 times the kit's compare (KitLimits.lvs_size_rel_tol) up and down (fail,
    naming the device) and W 0.9 times it up and down (match); its first diode's w moved so
    that its area is 1.1 times the kit's 1 % off each way (fail) and 0.9 times (match).
(c) A copy of the product with a deliberate test bug (tests/cases/cdl_ports_swapped.patch:
    the LVS netlist writer swaps the first two ports): the copy's LVS step records a mismatch
    naming both ports while the kit's compare alone matched, and the sign-off gate fails it.
(d) The diode's and the inductor's tolerances of KitLimits are the kit's LVS device classes'.

One LVS run takes about 11 s; the runs go two at a time, one kit run each.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest

from conftest import CASES, ROOT
from heron import flow
from heron.deliverables import signoff_failure
from heron.devices import Diode, Mos
from heron.kit import LIMITS, kit_root
from heron.signoff import run_lvs

SHARED = ROOT.parent / "shared" / "cases" / "c-lvs-ports"
PATCH = CASES / "cdl_ports_swapped.patch"


@dataclass(frozen=True)
class Damage:
    name: str                 # the case's id: <block key>/<damage>
    key: str                  # the block
    cdl: str                  # the netlist LVS reads
    match: bool               # the verdict it must have
    names: tuple[str, ...]    # words every failing case's reasons must hold (ports, device)
    shows: str = ""           # and this text (a damaged size as the reason prints it)


def _build(key: str) -> flow.BuildPaths:
    p = flow.paths(key)
    for f in (p.gds, p.cdl):
        assert f.is_file(), f"{f} missing: run `make {key}` first (make test does)"
    return p


def _ports_swapped(text: str, name: str, i: int, j: int) -> tuple[str, tuple[str, str]]:
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    assert m, f"no subcircuit line for {name}"
    ports = m.group(1).split()
    pair = (ports[i], ports[j])
    ports[i], ports[j] = ports[j], ports[i]
    return text[:m.start(1)] + " ".join(ports) + text[m.end(1):], pair


def _resized(text: str, line: str, param: str, factor: float) -> tuple[str, float]:
    """The CDL with `param` of this device line times factor (written to 12 digits)."""
    assert text.count(line + "\n") == 1, f"device line {line!r} not once in the CDL"
    m = re.search(rf"\b{param}=(\S+?)u\b", line)
    assert m, f"{param}= (in um) not on {line!r}"
    v = float(m.group(1)) * factor
    new = line[:m.start(1)] + f"{v:.12g}" + line[m.end(1):]
    return text.replace(line + "\n", new + "\n"), v


def _damages_of(key: str) -> list[Damage]:
    b, p = flow.block(key), _build(key)
    text, out = p.cdl.read_text(), []
    n = len(b.ports)
    for tag, (i, j) in (("first", (0, 1)), ("last", (n - 2, n - 1))):
        cdl, pair = _ports_swapped(text, b.name, i, j)
        out.append(Damage(f"{key}/ports_{tag}_two_swapped", key, cdl, False, pair, "swapped"))
    tol = LIMITS.lvs_size_rel_tol
    mos = next((d for d in b.devices() if isinstance(d, Mos)), None)
    if mos is not None:
        for param, k, ok in (("W", 1.1, False), ("W", -1.1, False), ("L", 1.1, False), ("L", -1.1, False),
                             ("W", 0.9, True), ("W", -0.9, True)):
            cdl, v = _resized(text, mos.cdl(), param, 1 + k * tol)
            out.append(Damage(f"{key}/{mos.name}_{param}_{k:+g}tol", key, cdl, ok, (mos.name,),
                              f"{param}={v:.9g}"))
    dio = next((d for d in b.devices() if isinstance(d, Diode)), None)
    if dio is not None:
        tol = LIMITS.lvs_diode_rel_tol
        for k, ok in ((1.1, False), (-1.1, False), (0.9, True), (-0.9, True)):
            # w alone: the area moves by the factor, the perimeter by less
            cdl, _ = _resized(text, dio.cdl(), "w", 1 + k * tol)
            out.append(Damage(f"{key}/{dio.name}_area_{k:+g}tol", key, cdl, ok, (dio.name,)))
    return out


def _shared_case() -> list[Damage]:
    assert SHARED.is_dir(), f"{SHARED} missing: CI copies ../shared beside the project"
    want = {"lna_c.cdl": (True, ()),
            "lna_c_ports_rfin_rfout_swapped.cdl": (False, ("rfin", "rfout")),
            "lna_c_ports_en_vdd_swapped.cdl": (False, ("en", "vdd")),
            "lna_c_mn_w_55p01.cdl": (False, ("mn", "W=55.01")),
            "lna_c_mn_l_0p131.cdl": (False, ("mn", "L=0.131"))}
    assert sorted(f.name for f in SHARED.glob("*.cdl")) == sorted(want), "the case's files changed"
    return [Damage(f"c-lvs-ports/{f}", "c", (SHARED / f).read_text(), ok, names)
            for f, (ok, names) in want.items()]


def _patched_copy(tmp: Path) -> dict:
    """The copy's own LVS step (flow.lvs) on the build's GDS with the CDL its writer makes."""
    copy = tmp / "copy"
    shutil.copytree(ROOT / "heron", copy / "heron", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "spec", copy / "spec")
    assert PATCH.read_text().startswith("DELIBERATE TEST BUG")
    r = subprocess.run(["git", "apply", str(PATCH)], cwd=copy, capture_output=True, text=True)
    assert r.returncode == 0, f"{PATCH} no longer applies to heron/devices.py: {r.stderr}"
    code = ("import json, sys; from pathlib import Path; from heron import flow; "
            "b = flow.block('c'); d = Path(sys.argv[2]); d.mkdir(parents=True); "
            "cdl = d / (b.name + '.cdl'); cdl.write_text(b.cdl()); "
            "print(json.dumps(flow.lvs(b, Path(sys.argv[1]), cdl, d / 'lvs', d / 'lvs.json')))")
    out = subprocess.run([sys.executable, "-c", code, str(_build("c").gds), str(tmp / "run")],
                         cwd=copy, env=dict(os.environ, PYTHONPATH=str(copy)), capture_output=True, text=True)
    assert out.returncode == 0, out.stderr[-3000:]
    return json.loads(out.stdout.strip().splitlines()[-1])


def _cases() -> list[Damage]:
    return _shared_case() + [d for key in flow.BLOCKS for d in _damages_of(key)]


@pytest.fixture(scope="module")
def verdicts(kit, tmp_path_factory) -> dict:
    """Every case's LVS run, two at a time: name -> (match, reasons); 'patched copy' -> record."""
    root = tmp_path_factory.mktemp("lvs_damage")
    cases = _cases()

    def one(d: Damage):
        run = root / d.name.replace("/", "__")
        run.mkdir(parents=True)
        (run / "x.cdl").write_text(d.cdl)
        r = run_lvs(_build(d.key).gds, run / "x.cdl", run, flow.block(d.key).name)
        return d.name, (r.match, r.reasons)

    workers = max(1, min(2, len(os.sched_getaffinity(0))))
    with ThreadPoolExecutor(workers) as ex:
        copy = ex.submit(_patched_copy, root)
        got = dict(ex.map(one, cases))
        got["patched copy"] = copy.result()
    return got


@pytest.mark.parametrize("case", _cases(), ids=lambda d: d.name)
def test_lvs_alone_judges_the_damage(verdicts, case):
    match, reasons = verdicts[case.name]
    if case.match:
        assert match and reasons == [], f"{case.name}: just inside the kit's compare, LVS said {reasons[:3]}"
        return
    assert not match, f"{case.name}: LVS matched a damaged netlist"
    text = "\n".join(reasons)
    for w in case.names:
        assert re.search(rf"(?<![\w.]){re.escape(w)}(?![\w])", text, re.I), \
            f"{case.name}: the reasons do not name {w}: {reasons[:4]}"
    assert case.shows in text, f"{case.name}: the reasons do not show {case.shows!r}: {reasons[:4]}"


def test_the_damages_cover_both_ports_sizes_and_both_sides():
    names = [d.name for d in _cases()]
    assert len(names) == len(set(names))
    for key in flow.BLOCKS:
        mine = [n for n in names if n.startswith(f"{key}/")]
        assert f"{key}/ports_first_two_swapped" in mine and f"{key}/ports_last_two_swapped" in mine
        assert any("_W_+1.1tol" in n for n in mine) and any("_W_-1.1tol" in n for n in mine)
        assert any("_L_+1.1tol" in n for n in mine) and any("_L_-1.1tol" in n for n in mine)


def test_a_copy_whose_writer_swaps_two_ports_fails_lvs(verdicts):
    rec = verdicts["patched copy"]
    assert rec["kit_match"] is True, "the kit's compare pairs pins by name: it should match this copy"
    assert rec["match"] is False
    assert any("ports rfin and rfout swapped" in r for r in rec["reasons"]), rec["reasons"]
    why = signoff_failure("lvs", rec, "copy/lvs.json")
    assert why is not None and "rfin and rfout swapped" in why


def _kit_class(text: str, cls: str) -> str:
    m = re.search(rf"^class {cls}\b(.*?)(?=^class |\Z)", text, re.M | re.S)
    assert m, f"class {cls} not in the kit's LVS device classes"
    return m.group(1)


def test_the_tolerances_are_the_kits(kit):
    deck = kit_root() / "libs.tech" / "klayout" / "tech" / "lvs" / "rule_decks" / "custom_devices.lvs"
    text = deck.read_text()

    def rel(cls: str) -> dict[str, float]:
        return {p: float(t) for p, t in re.findall(
            r"EqualDeviceParameters::new\(parameter_id\('(\w+)'\),\s*[\d.]+,\s*([\d.]+)\)", _kit_class(text, cls))}

    assert rel("EnDiode") == {"A": LIMITS.lvs_diode_rel_tol, "P": LIMITS.lvs_diode_rel_tol}
    assert rel("DeviceCustomInd") == {p: LIMITS.lvs_inductor_rel_tol for p in ("w", "s", "d")}
