# heron-reuse

Low-noise amplifiers for a duty-cycled sensor radio on the open IHP SG13G2
130 nm kit, 2.515-4.9 GHz, 1.2 V, 50 ohm. Each block is one typed Python
object that writes its ngspice netlist, its LVS netlist and its GDS (klayout.db
with the kit's SG13_dev PCells), so the views cannot drift. The brief is
`../shared/brief.md`; the specification table is `spec/spec.toml`.

## Two commands on a fresh machine

Run from the repository root, as root, on a machine of this project's kind
(ngspice 45, KLayout and the IHP kit in `$PDK_ROOT/ihp-sg13g2` come with it):

    apt-get update && apt-get install -y make git python3-venv && make all    # main job: build, characterise and sign off every block
    apt-get update && apt-get install -y make git python3-venv && make test   # tests: main job + planted faults + misses-list check + pytest

The first make target builds `.venv` from `requirements.txt`. CI runs
`bash .ci/run`, which is the second command plus the misses list: about 12
minutes on 2 cores (DRC 15 s, LVS 4 s, each extraction about 2 minutes, the
extracted enable-step transients about 1.5 minutes a corner).

Packages: the brief names none by version. klayout-pex needs Python 3.12 or
newer, so the venv is built from `/usr/bin/python3` (3.13) rather than the
`python3` on PATH (3.11); it holds the pip `klayout` module, `klayout-pex`,
`scikit-rf`, `numpy` and `pytest`. Magic is not used for extraction (NOTES.md:
the installed one doubles sidewall coupling).

## What the main job does, step by step (one file each)

| step | file | output in `build/c/` |
|---|---|---|
| spec and sizing files read and checked | `heron/spec.py`, `heron/sizing.py` | |
| block object (devices, nets, ports) | `heron/blocks/lna_c.py`, `heron/devices.py` | `lna_c.spice`, `lna_c.cdl` |
| layout | `heron/layout/lna_c.py` over `heron/layout/pcells.py` | `lna_c.gds` |
| DRC (the kit's main, maximal and antenna decks; no density), LVS (pins paired by name), extraction | `heron/signoff.py` | `drc.json`, `lvs.json`, `lna_c.pex.spice` |
| benches (sp, noise, op, enable step) | `heron/benches.py`, `heron/simulate.py` | `runs/<view>/<corner>/<bench>/` |
| figures | `heron/measure.py`, `heron/figures.py` | `figures.json` |
| pass/fail per block | `heron/check.py`, `heron/flow.py` | printed |
| planted faults (declared in the block file, `PLANTED`) | `heron/planted.py`, `heron/faults.py` | `faults/`, `faults.json` |
| misses list over every block and deliverable | `heron/deliverables.py` over `spec/deliverables.toml`, `heron/misses.py` | `MISSES.md` (`make misses`) |

Before the blocks, two steps take no block (outputs in `build/gmid/` and `build/hand/`):

| step | file | output |
|---|---|---|
| gm/ID tables of sg13_lv_nmos/pmos (L 0.13/0.26/0.52 um, VDS 0.3/0.6 V, every corner) | `heron/gmid.py` | `build/gmid/tables.json` |
| spiral inductance by the three closed forms, series R, stated Q | `heron/spiral.py` | (library) |
| equation sizing of A, B and C and their estimated figures | `heron/equations.py` over `heron/smallsignal.py` | |
| the first milestone's decision, report and sizing files | `heron/milestone.py` | `build/hand/` (`make milestone` copies to `docs/`, `spec/`) |

Every run folder holds its deck, the netlist it includes, the kit's
`.spiceinit` pinned to one thread and a `conditions.json`; a designer can `cd`
there and run `PDK=ihp-sg13g2 ngspice deck.sp`. `HERON_JOBS` sets how many
ngspice runs go at once (default: the machine's cores).

## The first milestone: hand analysis, and the table fixed

`python -m heron hand` (part of `make all`) sizes A, B and C from the spec file
and the gm/ID tables, estimates every row at every corner with a small-signal
nodal model (noise included), and decides each binding row once; the report is
`docs/hand_analysis.md` and the sizing files `spec/sizing_a.toml` and
`spec/sizing_b.toml`. The model reads C's simulated figures within 0.4 dB
(S21, NF, S11) and 5 % (power); a test holds it there. The decision, fixed on
2026-12-16 and recorded in `spec/spec.toml` `[milestone]` (the loader stops on
any later change of a limit or a revision reason):

| row | brief | limit in force | why (short) |
|---|---|---|---|
| S21 | 15 dB | 9 dB | none of A, B, C reaches 15 dB at ss_hot within 6 mW; A, the best, 7.9 dB (10.7 dB at tt); moved by the most a revision may |
| NF | 4 dB | 7.5 dB | none holds 4 dB at ss_hot (85 C); A's design point has the lowest receiver NF behind a 9 dB rear stage: 7.45 dB |
| wake-up | 100 ns | 60 ns | tightened: every estimate at most 27 ns, twice that is 53 ns |
| S11, power, K, Delta | | as the brief | held at the worst corner |

Inductance is only compared against the closed forms of Mohan et al. (JSSC
1999: modified Wheeler, current sheet, monomial; no field solver). Their
series resistance comes from the kit's TopMetal2/TopMetal1 sheet resistance
(`libs.tech/parasitics/itf/sg13g2_typ.itf`) with a skin-effect correction.
Q is stated at 10 at 4 GHz for every coil (lower where the metal alone limits
it): a measured SG13G2 TopMetal2 coil reached 16 near 5 GHz, a simulated 3.9 nH
coil about 6, and the metal-only bound leaves out substrate loss; the report
also gives A at Q = 6.

## Specification and the misses list

`spec/spec.toml` carries every row of the brief's table: the brief's figure,
the limit in force and a revision field (a limit may move once, with a written
reason, by a factor of 2 / 6 dB at most; three moved at the first milestone,
above). Corners: `tt`
(typical, 27 C, 1.2 V), `ss_hot` (mos_ss, res_bcs, cap_wcs, 85 C, 1.14 V: worst
gain and noise) and `ff_cold` (mos_ff, res_wcs, cap_bcs, -40 C, 1.26 V: worst
power, match and stability); the file gives the reasons. klayout-pex has one
typical SG13G2 stack, so every device corner pairs with extraction corner `typ`.

`MISSES.md` is the one list of what stands between the build and the brief:
every binding figure measured and not met (with its value), and every
deliverable of `spec/deliverables.toml` not built yet (with the output that
will show it). The inventory names each deliverable of the brief (the table
for A, B and C in both views at every corner, post-layout re-simulation, the
IIP3 and Monte Carlo benches, DRC, LVS, LEF, Verilog-A model and datasheet of
each block, the brief's planted faults, the comparison table, and under a
heading of its own the next release's OTA), its flow output and the file of
the check that holds it. `make misses` writes the list from the whole build;
`python -m heron misses --check` (part of `make test`) fails when the
committed list is out of date either way, when something built is broken (a
planted fault not caught, a check file missing), and when a listed figure is
worse than its recorded value by more than 0.05 dB (dB rows) or 1 % (the
others); figures that improved are printed for `make misses` to record.
Stretch rows are printed beside their limits and gate nothing.

## Block C: resistive-feedback complementary common-source stage

Schematic and reasons: `heron/blocks/lna_c.py` and `spec/sizing_c.toml`.
mn and mp share one current (current reuse); mn is self-biased through the
feedback rppd, mp is AC-coupled to the input and takes its current from a
mirror, so the stage current is set by a reference resistor instead of the
inverter's trip point (which moved the power 4x over corners in the first
sizing). The enable pin gates the reference; en low pulls mp's gate to vdd.
MIM DC blocks let the ports sit at 0 V.

Sizing choice: into a 50 ohm load this stage cannot reach 15 dB at 6 mW
(gm x 50 ohm || RF stays below 3 at 4 mA), so it trades as the brief expects
(F = 1 + 4/Av + gamma): the feedback resistor is chosen for the match, so S11,
K, Delta, power and wake-up hold at every corner, and S21 and NF stand in the
misses list. A variant sized for NF held NF but lost S11 and K (K < 1 above
3 GHz): it held fewer rows.

Decisions:
- Transistor model `rfmode=0` (the kit's default): `rfmode=1` adds about 40 ohm
  of gate resistance that does not scale with fingers. The omitted gate
  resistance of the strapped fingers is bounded by hand (`heron/hand.py`,
  7 ohm/sq silicided poly): 0.75 ohm for mn || mp, under 0.07 dB of NF; a test
  holds it below 1 ohm.
- NF is referred to 290 K: `noise` gives F at the circuit temperature, and the
  added noise is rescaled (`heron/measure.py`, `nf_to_290k`).
- Wake-up: a -40 dBm tone at 3.7 GHz rides through the enable edge; the gain
  envelope comes from a sliding one-bin DFT over whole RF cycles; wake-up is the
  time from en at half supply until the envelope stays within 1 dB of its final
  value. If the enable does not raise the gain by more than that 1 dB band,
  the block did not wake and the row has no figure (it fails): a dead block
  would otherwise read as "settled" at once.
- Extraction: klayout-pex 2.5D RC with its TICER reduction, then
  `heron/pex_reduce.py` merges nodes joined by less than 0.1 ohm and sums
  parallel elements (1,100 nodes to about 330; S-parameters and NF move under
  0.1 dB, held by a test), because the 160 ns enable-step transient on the
  full network took over 20 minutes a corner. kpex writes every gate finger as
  a device of its own, which the kit's PSP model gives about a third more gate
  capacitance than the one ng-finger schematic device: with the plates' own
  substrate capacitance this is most of the 3 dB that S11 loses from schematic
  to extracted. The extraction is kept as the kit gives it, and the stage is
  sized (55/95 um, not 80/136 um) so that S11 holds after it.
- Antenna protection: the gate net joins mn's 7.15 um2 of gate to about
  6,150 um2 of MIM top plates (cin, cc), which the kit's antenna deck (run with
  DRC) refuses without a diode (Ant.b, ratio 200). A kit `dpantenna` of the
  PCell's minimum, 0.48 x 0.48 um (0.23 um2 against Ant.g's 0.16), sits right
  of mn's gate stack in the left end of mp's NWell, its p+ anode joined to the
  gate at Metal1, its cathode the NWell (vdd through mp's ntaps); it is a
  device of the block (netlist, LVS with its area and perimeter, extraction)
  and costs about 0.2 fF, reverse-biased by 0.5 V on and 1.2 V off (0.1 % of
  the gate node's capacitance, left out of the hand analysis). Not `dantenna`
  to vss: the kit's ngspice model of it steps its current 160x at -78 mV (its
  very soft breakdown fit), and with the block off C's gate sits at 78 mV:
  no DC solution for the wake-up bench. `dpantenna` never comes near that
  point, so the kit's models are used as they are (tests/test_diode.py).
  The feedback rppd to the drains does not count as protection: the deck
  does not connect through its body (PolyRes, not GatPoly). Layout fault
  `ant_unprotected` (the same layout without the diode) must fail Ant.b.
- Planted fault "feedback rppd at a third of its size": drawn at a third of its
  width, i.e. about three times its resistance; S11 and K catch it.
