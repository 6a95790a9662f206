"""The LVS step holds a netlist's subcircuit line to the block's interface (no LVS run here).

The kit's LVS pairs pins by name, so a subcircuit line with the right names in another
order matches there; every bench and parent instantiates the block by position, so it is
another block. heron.signoff.interface_reasons names what differs; these cases hold it on
each pair of ports swapped, a rotation, a port missing, added or repeated, a garbled or
missing subcircuit line, and the ngspice netlist's line in flow.lvs. The runs with the
kit's LVS are in tests/test_lvs_damage.py.
"""
from __future__ import annotations

import itertools
import json
from dataclasses import dataclass

import pytest

from heron import flow
from heron.blocks import declared_ports
from heron.blocks.lna_c import NAME, PORTS
from heron.deliverables import signoff_failure
from heron.signoff import LvsResult, SignoffError, interface_reasons, subckt_ports

WHERE = "x.cdl"


def test_the_blocks_interface_is_declared_in_its_file():
    assert declared_ports(NAME) == PORTS == ("rfin", "rfout", "en", "vdd", "vss")
    for key in flow.BLOCKS:
        b = flow.block(key)
        assert declared_ports(b.name) == b.ports


def test_an_unknown_cell_has_no_interface():
    with pytest.raises(SignoffError, match="nokit_cell: 0 block file"):
        declared_ports("nokit_cell")


def test_the_same_line_passes_and_case_does_not_count():
    assert interface_reasons(NAME, PORTS, PORTS, WHERE) == []
    assert interface_reasons(NAME, tuple(p.upper() for p in PORTS), PORTS, WHERE) == []


@pytest.mark.parametrize("i,j", list(itertools.combinations(range(len(PORTS)), 2)))
def test_each_pair_of_ports_swapped_fails_naming_both(i, j):
    got = list(PORTS)
    got[i], got[j] = got[j], got[i]
    why = interface_reasons(NAME, tuple(got), PORTS, WHERE)
    assert len(why) == 1, why
    assert f"ports {PORTS[i]} and {PORTS[j]} swapped (positions {i + 1} and {j + 1})" in why[0], why
    assert why[0].startswith(f"{WHERE}: subcircuit line `.subckt {NAME} {' '.join(got)}`")


def test_a_rotation_names_every_port_moved():
    got = PORTS[1:] + PORTS[:1]
    why = interface_reasons(NAME, got, PORTS, WHERE)
    assert len(why) == 1 and "out of order" in why[0]
    for k, p in enumerate(PORTS):
        assert f"{p} at position {got.index(p) + 1} (the interface's {k + 1})" in why[0]


@pytest.mark.parametrize("k", range(len(PORTS)))
def test_a_port_missing_added_or_repeated_fails_naming_it(k):
    gone = PORTS[:k] + PORTS[k + 1:]
    assert any(f"port(s) {PORTS[k]} missing" in r for r in interface_reasons(NAME, gone, PORTS, WHERE))
    renamed = PORTS[:k] + ("nokit_pin",) + PORTS[k + 1:]
    why = interface_reasons(NAME, renamed, PORTS, WHERE)
    assert any(f"port(s) {PORTS[k]} missing" in r for r in why)
    assert any("port(s) nokit_pin not in the block's interface" in r for r in why)
    twice = PORTS + (PORTS[k],)
    assert any(f"port(s) {PORTS[k]} listed more than once" in r
               for r in interface_reasons(NAME, twice, PORTS, WHERE))


def test_no_ports_names_them_all_missing():
    why = interface_reasons(NAME, (), PORTS, WHERE)
    assert any(f"port(s) {', '.join(PORTS)} missing" in r for r in why), why


def test_the_subcircuit_line_is_read_whole():
    text = (f"* head\n.SUBCKT {NAME.upper()} rfin rfout\n+ en vdd\n+ vss w=1u\nM1 a b c d nmos\n"
            f".ends\n.subckt other a b\n.ends\n")
    assert subckt_ports(text, NAME, WHERE) == PORTS
    assert subckt_ports(f".subckt {NAME} {' '.join(PORTS)} params: k=1\n.ends\n", NAME, WHERE) == PORTS
    assert subckt_ports(f".subckt {NAME}\n.ends\n", NAME, WHERE) == ()


@pytest.mark.parametrize("text", ["", "* nothing\n.subckt other a b\n.ends\n",
                                  f".subckt {NAME} a\n.ends\n.subckt {NAME} b\n.ends\n",
                                  f"subckt {NAME} {' '.join(PORTS)}\n"])
def test_a_missing_or_repeated_subcircuit_line_gives_no_verdict(text):
    with pytest.raises(SignoffError, match=rf"{WHERE}: \d subcircuit lines `.subckt {NAME}"):
        subckt_ports(text, NAME, WHERE)


@dataclass(frozen=True)
class _Block:
    """A stand-in for a block in flow.lvs: its name, interface and ngspice netlist."""
    name: str
    ports: tuple[str, ...]
    spice_ports: tuple[str, ...]

    def spice(self) -> str:
        return f".subckt {self.name} {' '.join(self.spice_ports)}\n.ends {self.name}\n"

    def devices(self) -> tuple:
        return ()


def _kit_says(match: bool):
    def run_lvs(gds, cdl, run_dir, topcell, ports=None):
        return LvsResult(match=match, reasons=[] if match else ["kit: NoMatch"], kit_match=match)
    return run_lvs


def test_flow_lvs_holds_the_ngspice_netlist_to_the_interface(monkeypatch, tmp_path):
    """The benches simulate the ngspice netlist: a swap there fails the LVS record too."""
    monkeypatch.setattr("heron.signoff.run_lvs", _kit_says(True))
    out = tmp_path / "lvs.json"
    good = flow.lvs(_Block(NAME, PORTS, PORTS), tmp_path / "x.gds", tmp_path / "x.cdl", tmp_path, out)
    assert good["match"] and signoff_failure("lvs", json.loads(out.read_text())) is None
    swapped = ("rfout", "rfin") + PORTS[2:]
    bad = flow.lvs(_Block(NAME, PORTS, swapped), tmp_path / "x.gds", tmp_path / "x.cdl", tmp_path, out)
    assert not bad["match"] and bad["kit_match"]
    assert any("ngspice netlist" in r and "ports rfin and rfout swapped" in r for r in bad["reasons"])
    assert "rfin and rfout swapped" in signoff_failure("lvs", json.loads(out.read_text()))


def test_flow_lvs_keeps_the_kits_own_verdict_apart(monkeypatch, tmp_path):
    monkeypatch.setattr("heron.signoff.run_lvs", _kit_says(False))
    rec = flow.lvs(_Block(NAME, PORTS, PORTS), tmp_path / "x.gds", tmp_path / "x.cdl", tmp_path,
                   tmp_path / "lvs.json")
    assert rec["match"] is False and rec["kit_match"] is False and rec["reasons"] == ["kit: NoMatch"]


def test_every_bench_instantiates_the_block_in_its_interfaces_order():
    """The benches write `Xdut rfin rfout en vdd 0 <block>`: position k is the block's port k."""
    from heron.benches import BenchSetup, sp_deck
    s = flow.spec()
    for key in flow.BLOCKS:
        b = flow.block(key)
        deck = sp_deck(BenchSetup(b.name, "schematic", "x.spice", s.corners[0], 50.0), s.band, s.stability)
        line = next(ln for ln in deck.text.splitlines() if ln.startswith("Xdut "))
        nodes = line.split()[1:-1]
        assert line.split()[-1] == b.name
        assert nodes == ["0" if p == "vss" else p for p in b.ports], (line, b.ports)
