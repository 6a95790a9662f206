"""Reduce an extracted RC netlist so the transient benches stay affordable.

klayout-pex writes every via and strap segment, and the enable-step transient
on the full network is the slowest bench by far. Each reduced netlist's first
line states what this did to it (lna_c: "nodes 808 -> 309, R 2632 -> 713,
C 12562 -> 3919" in the build of commit 70fc40d). Two reductions that no
figure can see:

* nodes joined by a resistor below `r_short_ohm` are merged (0.5 ohm by
  default: 1 % of the 50 ohm ports, and below the gate resistance estimate
  of heron/hand.py; the flow passes heron/flow.py's PEX_R_SHORT_OHM, 0.1 ohm)
  -- the resistor is dropped, the node keeps the port's or device terminal's
  name;
* capacitors between the same two nodes are summed, and parallel resistors
  are combined.

Every device line stays. The reduction is checked in tests against the full
extracted netlist (S-parameters and NF at tt).
"""
from __future__ import annotations

import re
from collections import defaultdict
from dataclasses import dataclass

_SUFFIX = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
           "meg": 1e6, "g": 1e9}
# device models an extracted X line can name (never node names)
_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim", "rsil", "rhigh", "dantenna", "dpantenna"}
_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


def spice_number(text: str) -> float:
    m = _NUM.match(text)
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    suffix = m.group(2).lower()
    for k in ("meg", "f", "a", "p", "n", "u", "m", "k", "g"):
        if suffix.startswith(k):
            return float(m.group(1)) * _SUFFIX[k]
    return float(m.group(1))


@dataclass(frozen=True)
class ReduceStats:
    nodes_before: int
    nodes_after: int
    r_before: int
    r_after: int
    c_before: int
    c_after: int

    def line(self) -> str:
        return (f"nodes {self.nodes_before} -> {self.nodes_after}, R {self.r_before} -> {self.r_after}, "
                f"C {self.c_before} -> {self.c_after}")


def logical_lines(text: str) -> list[str]:
    """SPICE lines with their continuation lines (a leading +) joined."""
    out: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw)
    return out


_SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.I | re.M)


def set_subckt_header(raw: str, old: str, new: str, ports: tuple[str, ...]) -> str:
    """Subcircuit `old` of an extracted netlist renamed `new` (its .ends too) with its
    ports in this order; the extraction must have exactly these ports (any case)."""
    m = None
    for cand in _SUBCKT.finditer(raw):
        if cand.group(1).lower() == old.lower():
            m = cand
    if m is None:
        raise RuntimeError(f"extracted netlist has no .subckt {old}; check the top cell name")
    start, end = m.start(), m.end()
    rest = raw[end:]
    pins = m.group(2).split()
    while rest.startswith("\n+"):            # continuation lines of the header
        line_end = rest.find("\n", 2)
        line_end = len(rest) if line_end < 0 else line_end
        pins += rest[2:line_end].split()
        end += line_end
        rest = raw[end:]
    pins = [x for x in pins if "=" not in x]
    if sorted(p.lower() for p in pins) != sorted(p.lower() for p in ports):
        raise RuntimeError(f"extracted {old} has ports {pins}, the schematic {list(ports)}; "
                           f"fix the layout's pin labels")
    by_lower = {p.lower(): p for p in pins}
    body = raw[end:]
    if new != old:
        body = re.sub(rf"^\.ends\s+{re.escape(old)}\b", f".ends {new}", body, count=1, flags=re.I | re.M)
    return raw[:start] + f".subckt {new} " + " ".join(by_lower[p.lower()] for p in ports) + body


def subckt_lines(text: str, subckt: str):
    """The element lines of subcircuit `subckt`, split into words."""
    inside = False
    for line in text.splitlines():
        w = line.split()
        if not w:
            continue
        if w[0].lower() == ".subckt":
            inside = w[1] == subckt
        elif w[0].lower() == ".ends":
            inside = False
        elif inside:
            yield w


def reduce_netlist(text: str, subckt: str, r_short_ohm: float = 0.5) -> tuple[str, ReduceStats]:
    """Reduce the body of `.subckt subckt`; lines outside it pass unchanged."""
    lines = logical_lines(text)
    start = next(i for i, l in enumerate(lines) if l.lower().startswith(f".subckt {subckt.lower()} "))
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    ports = lines[start].split()[2:]
    body = lines[start + 1:end]

    parent: dict[str, str] = {}

    def find(a: str) -> str:
        root = a
        while parent.get(root, root) != root:
            root = parent[root]
        while parent.get(a, a) != root:       # path compression
            parent[a], a = root, parent[a]
        return root

    keep_name = set(ports)
    res, caps, other = [], [], []
    nodes: set[str] = set()
    for l in body:
        p = l.split()
        if not p or l.startswith("*"):
            continue
        kind = p[0][0].upper()
        if kind == "R" and len(p) == 4:
            res.append((p[1], p[2], spice_number(p[3])))
            nodes |= {p[1], p[2]}
        elif kind == "C" and len(p) == 4:
            caps.append((p[1], p[2], spice_number(p[3])))
            nodes |= {p[1], p[2]}
        else:
            other.append(p)
            for t in p[1:]:
                if "=" in t:
                    break
                if t not in _MODELS:
                    nodes.add(t)
    for a, b, r in res:
        if r < r_short_ohm:
            ra, rb = find(a), find(b)
            if ra != rb:
                # a port keeps its name; otherwise either representative will do
                if rb in keep_name:
                    parent[ra] = rb
                else:
                    parent[rb] = ra
    g_sum: dict[tuple[str, str], float] = defaultdict(float)
    for a, b, r in res:
        if r >= r_short_ohm:
            a, b = sorted((find(a), find(b)))
            if a != b:
                g_sum[(a, b)] += 1.0 / r
    c_sum: dict[tuple[str, str], float] = defaultdict(float)
    for a, b, c in caps:
        a, b = sorted((find(a), find(b)))
        if a != b:
            c_sum[(a, b)] += c
    out = [lines[start]]
    for p in other:
        q, renaming = [p[0]], True
        for t in p[1:]:
            if "=" in t:
                renaming = False
            q.append(find(t) if renaming and t not in _MODELS else t)
        out.append(" ".join(q))
    out += [f"Rr{i} {a} {b} {1.0 / g:.6g}" for i, ((a, b), g) in enumerate(sorted(g_sum.items()))]
    out += [f"Cr{i} {a} {b} {c:.6g}" for i, ((a, b), c) in enumerate(sorted(c_sum.items()))]
    new_nodes = {find(n) for n in nodes}
    stats = ReduceStats(len(nodes), len(new_nodes), len(res), len(g_sum), len(caps), len(c_sum))
    text_out = "\n".join(lines[:start] + out + lines[end:]) + "\n"
    return text_out, stats

