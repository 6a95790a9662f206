# heron-reuse

Low-noise amplifiers for a duty-cycled sensor radio on the open IHP SG13G2
130 nm kit, 2.515-4.9 GHz, 1.2 V, 50 ohm. Each block is one typed Python
object that writes its ngspice netlist, its LVS netlist and its GDS (klayout.db
with the kit's SG13_dev PCells), so the views cannot drift. The specification
is the document "Specification: low-noise amplifiers for a duty-cycled sensor
radio"; its table, and the benches' conditions, are `spec/spec.toml`.

## Two commands on a fresh machine

Run from the repository root, as root, on a machine of this project's kind
(ngspice 45, KLayout and the IHP kit in `$PDK_ROOT/ihp-sg13g2` come with it):

    apt-get update && apt-get install -y make git python3-venv && make all    # main job: build, characterise and sign off every block
    apt-get update && apt-get install -y make git python3-venv && make test   # tests: main job + planted faults + misses-list check + pytest

The first make target builds `.venv` from `requirements.txt`. CI runs
`bash .ci/run`, which is the second command plus the misses list: 19 minutes
on 2 cores (`taskset -c 0,1`, 1114 s on a clean clone of commit 9ba4e6d with an
empty HOME; pytest 952 tests in 224 s of it), and 42 minutes on a slower host
of the same kind (2495 s on a clean clone of commit 2f9f1b5, the same way;
pytest 1107 tests in 586 s of it; there the same three test files took the same
42 s at 814216e as at 570bef7, so the host, not the change, made the difference). The breakdown below is from an
earlier run (commit c5eb218: 1981 s on 2 cores, 1461 s on 6), not timed step by
step since; read it for the shares, not the seconds: the extraction
about 3 minutes; the corner box's search of the 81 vertices 22 s; the benches of
both views at the box's seven verification cells about 11 minutes (the
extracted enable step, at 10 ps steps, about 1 minute a cell, the extracted
two-tone runs about 50 s each); DRC 33 s, LVS 11 s; the Monte Carlo (20 samples
of two kinds on both views) 76 s; C's five out-of-reach attempts over the box's
vertices about 2 minutes; the planted faults about 8 minutes (one more
extraction and enable step); pytest about 5 minutes, of which the single-tone
sweep of the extracted view about 2 and the kit's LVS of the swapped-pin case
11 s. `make
mc` (60 samples of each kind on both views) takes about 5 minutes on 2 cores
once the build is there; `make box` (all 405 cells, the enable step swept over
them, the attempts' 405 cells) about 20 minutes on 2 cores.

Packages: the specification names none by version. klayout-pex needs Python 3.12 or
newer, so the venv is built from `/usr/bin/python3` (3.13) rather than the
`python3` on PATH (3.11); it holds the pip `klayout` module, `klayout-pex`,
`scikit-rf`, `numpy` and `pytest`. Magic is not used for extraction (NOTES.md:
the installed one doubles sidewall coupling).

## What the main job does, step by step (one file each)

| step | file | output in `build/c/` |
|---|---|---|
| spec and sizing files read and checked (ranges: `heron/kit.py` `LIMITS`) | `heron/spec.py`, `heron/sizing.py` | |
| block object (devices, nets, ports) | `heron/blocks/lna_c.py`, `heron/devices.py` | `lna_c.spice`, `lna_c.cdl` |
| layout | `heron/layout/lna_c.py` over `heron/layout/pcells.py` | `lna_c.gds` |
| DRC (the kit's main, maximal and antenna decks; no density), LVS (pins paired by name; the subcircuit line of the LVS and ngspice netlists held to the block's PORTS in order), extraction | `heron/signoff.py` | `drc.json`, `lvs.json`, `lna_c.pex.spice` |
| the corner box searched: sp and op at every cell of its search (schematic), per row the worst cell, its value and the failing count; the enable step's cell by its proxy | `heron/box.py` | `box.json`, `box/<cell>/<bench>/` |
| benches (sp, noise, op, enable step, two-tone) at the box's verification cells | `heron/benches.py`, `heron/simulate.py` | `runs/<view>/<cell>/<bench>/` |
| figures (IIP3 with its two-tone record) | `heron/measure.py`, `heron/figures.py` | `figures.json` |
| fixed-seed Monte Carlo at typical (sp, noise, op a sample) | `heron/montecarlo.py` | `mc.json`, `mc/<kind>/<view>/s<seed>/<bench>/` |
| a block's out-of-reach record: its design attempts at schematic level over the box's search | `heron/attempts.py` over `spec/attempts/c/` | `attempts.json`, `attempts/<attempt>/box/<cell>/<bench>/` |
| pass/fail per block | `heron/check.py`, `heron/flow.py` | printed |
| planted faults (declared in the block file, `PLANTED`; each a deliberate test bug planted in a copy of the tree, below) | `heron/planted.py`, `heron/faults.py`, `tests/cases/faults/` | `faults/<fault>/` (the copy in `tree/`, what it built, the checks' runs), `faults.json` |
| misses list over every block and deliverable | `heron/deliverables.py` over `spec/deliverables.toml`, `heron/misses.py` | `MISSES.md` (`make misses`) |

Before the blocks, two steps take no block (outputs in `build/gmid/` and `build/hand/`):

| step | file | output |
|---|---|---|
| gm/ID tables of sg13_lv_nmos/pmos (L 0.13/0.26/0.52 um, VDS 0.3/0.6 V, every corner) | `heron/gmid.py` | `build/gmid/tables.json` |
| spiral inductance by the three closed forms, series R and oxide C from the kit's stack | `heron/spiral.py` | (library) |
| equation sizing of A, B and C and their estimated figures | `heron/equations.py` over `heron/smallsignal.py` | |
| the first milestone's decision, report and sizing files | `heron/milestone.py` | `build/hand/` (`make milestone` copies to `docs/`, `spec/`) |

The spirals of a design are signed off on their own before that design is laid
out (`make spirals`, part of `make all`; outputs in `build/a/spirals/` and
`build/a/spirals.json`, described under "Spirals" below):

| step | file | output |
|---|---|---|
| the spiral as a device: size and kit limits, SPICE binding (our model), LVS binding | `heron/devices.py` (`SpiralSize`, `Spiral`), `heron/kit.py` | |
| the lumped model: element values, stated L, Q, peak Q, self-resonance | `heron/spiral_model.py` | `heron_spiral_*` subcircuits |
| the coil's drawing | `heron/layout/spiral.py` | |
| the probe (the spirals, a transistor, wiring) and its layout | `heron/blocks/spiral_probe.py`, `heron/layout/spiral_probe.py`, `spec/sizing_spiral_probe.toml` | `lna_a_spirals.{spice,cdl,gds}` |
| our coil check beside the kit's LVS | `heron/coil_check.py` | in `lvs.json` |
| extraction with the coils cut out and the models in their place | `heron/spiral_pex.py` | `lna_a_spirals.pex.spice` |
| benches (the models alone, the probe's two-ports) | `heron/spiral_benches.py` | `runs/model/`, `runs/twoport/` |
| the step, its gates and its summary | `heron/spirals.py` | `spirals.json`, printed |

Every run folder holds its deck, the netlist it includes, the kit's
`.spiceinit` pinned to one thread and a `conditions.json`; a designer can `cd`
there and run `PDK=ihp-sg13g2 ngspice deck.sp`. `HERON_JOBS` sets how many
ngspice runs go at once (default: the machine's cores).

## The first milestone: hand analysis against the specification's table

`python -m heron hand` (part of `make all`) sizes A, B and C from the spec file
and the gm/ID tables, estimates every row at every corner with a small-signal
nodal model (noise included), and reports each binding row as the specification
writes it with each topology's distance to it at typical and at the worst
corner; the report is `docs/hand_analysis.md` and the sizing files
`spec/sizing_a.toml` and `spec/sizing_b.toml`. The model reads C's simulated
schematic figures within 0.5 dB (S21, NF, S11) and 7 % (power) at each named
corner, tt, ss_hot and ff_cold; `tests/test_hand_analysis.py` simulates the
three and holds them there. Its largest differences (`python -m pytest -s
tests/test_hand_analysis.py -k against_simulation`, commit 70fc40d): S11 0.42 dB
at ff_cold (0.40 at tt, 0.32 at ss_hot), S21 0.18 dB, NF 0.11 dB, and the power
6.6 % high at ss_hot (5.0 % at tt, 4.6 % at ff_cold): the model's power runs
high at every corner. The report's table compares the typical corner only.
The report revises nothing: every limit in force is the specification's figure,
for good. Its distances at the worst corner (estimates; + holds, - short by):

| row | specification | A | B | C |
|---|---|---|---|---|
| S21 | >= 15 dB | 7.9 (-7.1), ss_hot | -8.8 (-23.8) | -3.2 (-18.2) |
| NF | <= 4 dB | 7.45 (-3.45), ss_hot | 11.1 (-7.1) | 9.9 (-5.9) |
| S11 | <= -10 dB | -11.2 (+1.2) | -8.7 (-1.3) | -13.1 (+3.1) |
| power | <= 6 mW | 5.61 (+0.39) | 5.74 (+0.26) | 4.38 (+1.62) |
| wake-up | <= 100 ns | 27 (+73) | 22 (+78) | 24 (+76) |

A faster wake-up, 60 ns (twice the worst estimate), stands in the report as a
design target, never as a limit. The hand sizing of A is where A's design
starts, not the design: closing the distance is the design's work, and the
misses list shows what stands.

Each worst value the report is made of is taken at the end the spec file's
row makes the worst, a minimum row's least and a maximum row's greatest
(`heron.check.worst`): each band and stability curve of the model (S21 and K
their minimum; NF, S11, S22, S12 and |Delta| their maximum), a topology's worst
corner, each figure of A's grid over the corners, and the corner power that
A's and B's budgets scale on. The grid then keeps, of the points that hold the rest,
the one with the least worst receiver NF, and the wake-up estimate settles on
the slowest bias time constant. `tests/test_hand_worst.py` holds each of these
on unequal made-up inputs laid out more than one way, the shared case
`c-hand-worst` among them, so that a minimum taken for a maximum fails a test
whatever the committed report holds.

Inductance is only compared against the closed forms of Mohan et al. (JSSC
1999: modified Wheeler, current sheet, monomial; no field solver). Their
series resistance comes from the kit's TopMetal2/TopMetal1 sheet resistance
(`libs.tech/parasitics/itf/sg13g2_typ.itf`) with a skin-effect correction.
The milestone's hand analysis took Q at 4 GHz as the metal bound, capped at 10
(a measured SG13G2 TopMetal2 coil reached 16 near 5 GHz, a simulated 3.9 nH
coil about 6) and also gives A at Q = 6; the lumped model of the spirals (below)
now states each coil's Q from its geometry, between those two.

## Spirals

A's three coils are drawn, modelled and signed off on their own, in a probe
(`make spirals`; CI prints its summary). Figures of the last build:

| coil | turns, w/s/d_out um | area um2: coil / marker | L nH: Wheeler / current sheet / monomial / model | R_dc ohm | Q at 4 GHz: stated / model | peak Q: stated / model | self-resonance GHz: stated / model | milestone's Q |
|---|---|---|---|---|---|---|---|---|
| l1 | 2, 8/2.5/188.5 | 37,500 / 43,300 | 1.387 / 1.394 / 1.415 / 1.398 | 1.79 | 8.2 / 7.8 | 11.5 at 11 GHz / 11.2 at 15 GHz | 35 / 38 | 8.9 |
| l2 | 2, 8/2.5/181 | 34,700 / 40,500 | 1.309 / 1.313 / 1.332 / 1.318 | 1.72 | 8.1 / 7.7 | 11.8 at 12 GHz / 11.6 at 16 GHz | 37 / 40 | 8.8 |
| l3 | 4, 8/2.5/237 | 58,700 / 63,600 | 5.225 / 5.196 / 5.194 / 5.204 | 3.89 | 9.0 / 8.9 | 9.0 at 3.7 GHz / 9.5 at 2.5 GHz | 15 / 16 | 10.0 |

(The coil's area is its bounding box with the underpass's landing; the marker's
is the octagon with the 20 um keep-out, what a layout sets aside. The peak is
broad and not gated: the model's ladder follows the skin formula only up to
12 GHz.)

**Inductance** is only compared against the closed forms: no field solver
runs here. The three forms agree within 2.1 % on A's coils; the model's
low-frequency L is their mean (a test holds it within 2 %).

**The lumped model** (`heron/spiral_model.py`; Yue and Wong's pi network with a
skin-effect ladder): series L; series R from sheet resistance times squares
(turns, underpass, TopVia2 arrays, the leads inside the keep-out; the step
counts them again on the drawn polygons, a test by hand from the ITF) plus an
R || L ladder that follows the
skin-effect formula at 4 and 12 GHz; the underpass-to-turn C; at each end half
the oxide C and the silicon's R || C to the substrate node. The oxide C is the
band of turns as one line over the silicon by Sakurai and Tamaru's formula
(the fringe is 60 % of it); kpex's 2.5D extraction of the same coils drawn as
wiring reads 318 fF against the model's 305 fF. The silicon is the kit's
electromagnetic stack-up (IHP-Open-PDK's openEMS testcase: 2 S/m, 50 ohm cm,
epsilon 11.9) as the footprint's disc on a half-space: spreading resistance
1/(4 sigma r), C = eps/(sigma R).

**The Q we state** is this model's Q by Yue and Wong's closed form, one end
grounded, with the series R of the skin formula at 4 GHz: 8.2, 8.1 and 9.0 for
l1, l2, l3, a little under the milestone's 8.9, 8.8, 10 (which left out the
substrate) and above its pessimistic 6. ngspice reads the model's subcircuit
within 10 % of the stated Q and self-resonance (7.8 against 8.2: the ladder
lowers L by a few per cent at 4 GHz). Why this Q and how far to trust it:
against the kit's own openEMS result for its 2-turn, 12 um, 254 um octagon
(tests/fixtures), the same model's subcircuit in ngspice, driven across its two
leads as the field solver's one port is, the substrate grounded, reads L 8 %
high (1.8 against 1.68 nH at 1 GHz; read on the sweep's grid), Q at 4 GHz 29 % low (11.6 against 16.4:
the skin formula assumes current on one face, 2.4x the DC resistance at 4 GHz
where the field solution shows 1.65x) and peak Q 15 against 21. Driven with one
end grounded, as the table's model Q is taken, it reads 10.7 at 4 GHz (35 %
low); the closed form states 11.1 (`tests/test_spiral_model.py` runs both
drives and holds these figures; commit 70fc40d). So the stated Q is
conservative for gain and noise. The self-resonance is
not: the field solution's reactance rises much faster towards 20 GHz (about 4x
the model's capacitance across the coil at 15 GHz), so the stated
self-resonances are probably 30-50 % high; for l3 (15 GHz stated) that means
10-11 GHz, as the measured 5 nH SG13G2 coil of NOTES.md (11 GHz). To trust Q and
self-resonance more we would need a field solution of our own coils (the kit's
openEMS flow on our GDS, which is not installed here) or measured coils, and
then the model's skin ladder (two-face current, proximity in the inner turns)
and substrate (the surface layer, the ties) fitted to them.

**The drawing** (`heron/layout/spiral.py`): octagonal turns on TopMetal2, each
octagon drawn from its half-width and diagonal constant so every edge is at
0/45/90 degrees on the 5 nm grid and no width or space falls below w or s;
45-degree steps join the turns on the bottom side; the inner end drops through
a TopVia2 array onto a TopMetal1 underpass to a landing beside the outer lead.
Each coil sits in a cell of its own named after its netlist device. The IND
marker (27/0), its pins (27/2) with the labels LA and LB (27/25) where the leads
cross its edge, and the text inductor2 (63/0) are what the kit's LVS reads.
Design decisions: a **keep-out** of 20 um inside the marker (nothing but the
coil there; the kit's own cells keep about 30 um), covered by PWell:block and
the fill-blocking layers as the kit's cells do, so that no p-well implant or fill
sits under or beside the turns (the model assumes the wafer's resistivity).
Coupling between two coils 40 um apart (two keep-outs) is not modelled. **No
patterned ground shield**: it would raise Q at 4 GHz by at most the substrate's
share (l1: 8.2 stated against the metal bound 8.9) while putting the whole
oxide C on each end: l3's self-resonance would fall from 15 to about 8 GHz,
next to the band.

**LVS** (the kit's deck, `run_lvs.py`): a coil extracts as an `inductor` with
w, s, d and nr_r. On our drawing d is the core's extent less 2 (k - 1) s + 2 k w
with k the count of separate TopMetal2 polygons (2 from two turns on), and nr_r
is k: the compare held nr_r too (a netlist with the turn count there failed),
so the netlist writes what the extractor counts (`lvs_d_um`, `tm2_pieces`) and
the turns are held by our own check. LVS runs in the kit's deep (hierarchical)
mode: in flat mode the LA/LB labels rename the nets on a coil's leads ("LA,p1")
and the strict port check fails (lna_c matches in deep mode as before, its
planted faults caught as before). Inside a marker the kit's LVS sees no
connectivity: a TopMetal1 bridge across a coil's leads there still reads
"Netlists match". So `heron/coil_check.py` holds every drawn coil to its
netlist entry: its TopMetal1/2 and TopVia2 inside the marker, from every level
of the hierarchy, equal to the generator's (exclusive-or area zero), its turns
counted on the drawing, and no stray marker; LVS passes only with both.

**Extraction** (`heron/spiral_pex.py`): klayout-pex has no inductance and stops
at the kit's inductor device; a coil without its marker extracts as wiring R
and C beside the model, which would count its oxide C twice. So the layout is
extracted from a flattened copy with every coil's metal inside its marker cut
out and the markers removed, each lead's end outside the marker labelled with
the net the netlist gives it (those become ports of the extraction); a wrapper
with the block's name puts one lumped model per spiral between those nets.
Evidence in `spirals.json` and `tests/test_spiral_signoff.py`: no coil metal in
the extracted copy (0 um2, so no parasitic R or C on a coil's metal; a sanity
check of the cut), no inductor element in kpex's output, one model instance per
spiral and none inside the extraction. The telling figure: the coils' nets
carry 6.7 fF (their wiring) in the cut extraction and 324 fF when the same copy
keeps the coils as wiring, 318 fF more, about the 305 fF the models' oxide C
already holds: left in, the coils would be counted twice.

**The probe** (`heron/blocks/spiral_probe.py`): p1 - l1 - n - l2 - p2 with an
off transistor's drain on n, and p3 - l3 - p4. l1 and l2 face each other across
the transistor (a few um of wire at n); three octagons cannot all bring their
leads within a few um of one point, and l3's 80 um of wire on a port turned S22
by 8 degrees at 20 GHz, so l3 has a section of its own. The transistor is off
so that what extraction adds to it (gate, contact and diffusion resistance, which
the schematic's model leaves out) sits behind its junction, not in the signal
path, and its drain diffusion protects n on the antenna rules. Extracted
against schematic, 0.1-20 GHz: 0.40 dB and 2.1 degrees (p1/p2), 0.006 dB and
0.5 degrees (p3/p4), limits 0.5 dB and 5 degrees. What remains is the wiring's
C, which the schematic cannot know: on the earlier probe with all three coils
on one node, adding the extraction's 4 fF on n and 10 fF on p2 to the
schematic brought the two views within 0.03 dB and 0.5 degrees. Planted faults,
each a patch in `tests/cases/faults/spiral_probe/` applied to a copy of the tree
and acting on the first spiral whatever its name: l1's leads bridged on
TopMetal1 inside its marker (the kit's LVS passes it, the coil check fails it),
l1 drawn 10 % wider (LVS: w 8.8 against 8).

## Specification and the misses list

`spec/spec.toml` carries every row of the specification's table, each at the
specification's figure: S21 >= 15 dB, NF <= 4 dB, S11 <= -10 dB, power <= 6 mW,
wake-up <= 100 ns, K > 1 and |Delta| < 1 (0.1-20 GHz); IIP3 >= -10 dBm as a
stretch row. A limit never changes. `heron/spec.py` holds the file to the table
written once in code (`SPECIFICATION`, which a test holds to the specification's
words): a row whose limit, kind (a minimum stays a minimum), window (`over`,
which the figure code also uses to take each figure) or strictness differs is
refused, naming the row and the specification's figure; so is a band, stability
window, supply or port impedance other than the specification's. The benches'
conditions that the specification fixes are held the same way, each refused
naming the field and the figure: a wake-up settle band other than 1 dB ("S21
within 1 dB of final"); a wake-up bench that ends before the enable's
half-supply crossing (t_enable + t_rise / 2) plus 100 ns plus its final window,
where the final value is taken (150.05 ns in today's file, which runs to 160);
a CI Monte Carlo count outside 20 to 60 (`samples`; `heron mc --samples N`
into mc.json is refused the same way, and `make mc` writes more to
mc_full.json); a CI Monte Carlo with no mismatch kind ("where matching
matters"); and fewer than two named corners with every coordinate at an end of
the box's axes ("at typical and at least two extreme corners"). The case
`../shared/cases/c-spec-conditions/` (settle 2 dB, 5 samples, t_stop 60 ns) is
run by `tests/test_spec.py`, beside each field just past and just inside its
figure. What the file still sets freely: the wake-up tone (in band, small
signal), its time step and final window, the two-tone bench, the Monte Carlo's
seed, the point counts of the band and the stability window, and the box's
temperatures and supplies (within the kit's ratings); the specification gives
no figure for them. Stretch rows the
specification names without a figure (S22, S12, off-state current, area) carry
our `target`, printed as a target and gating nothing. `tests/cases/` holds one
mutated spec file per way (S21 at 14.9 dB, NF at 4.1 dB, NF as a minimum, S11
over the stability window, K not strict, strict written as a string), each
refused. The binding check is the corner box (`[box]`, below); three named
corners stay as names for reports, the gm/ID tables and the hand analysis: `tt`
(the box's centre), `ss_hot` (mos_ss, res_bcs, cap_wcs, 85 C, 1.14 V) and
`ff_cold` (mos_ff, res_wcs, cap_bcs, -40 C, 1.26 V), each a cell of the box.
klayout-pex has one typical SG13G2 stack, so every cell pairs with extraction
corner `typ`.

Every physical value read from the spec and sizing files is held to a range
(`LIMITS` in `heron/kit.py`, each limit with its source): supply 1.08 to 1.32 V
(1.2 V +-10 %, [supply] and every corner), temperature -40 to 125 degC (the range
the kit's temperature behaviour is fitted over), z0 1 to 1000 ohm, the band and
the stability window within 1 MHz to 100 GHz, the wake-up tone inside the band,
bench tones -100 to -20 dBm, bench times positive; MOS L 0.13 to 10 um, finger
width 0.15 to 10 um, at most 100 fingers and 1000 um in all, rppd w and l 0.5 to
1000 um, MIM sides from 1.14 um and at most 5625 um2, protection diodes 0.48 to
1000 um. A zero or negative size is refused as such. Each block's `DEVICE_KINDS`
names its MOS slots `nmos` or `pmos`, and a model of the other polarity is
refused. An empty file, a file that is not TOML and a TOML file that is not a
table of devices are refused too; every refusal names the file, the table or
device and the fix (`tests/test_inputs.py`, cases in `tests/cases/`).

A figure is taken only from a bench output that covers its bench. A band or
stability curve must hold exactly the spec file's linear grid of its window (24
points over 2.515-4.9 GHz, 400 over 0.1-20 GHz), rising, both edges included,
every value finite (`window_coverage` in `heron/check.py`). The enable step's
output must run from 0, in steps no longer than the bench's 10 ps, to the bench's
end (160 ns), and never end before the enable plus the row's 100 ns plus the
40 ns final window (`tran_coverage` in `heron/measure.py`). An output that does
not is refused: its rows get no figure, which fails their gates, and the refusal
names the file and what it lacks (the frequencies, the repeated or out-of-order
row, where the time ends). The sim step writes the refusals into figures.json
(`refused`), the Monte Carlo into mc.json and the box search into box.json; the
check step and the misses list's check fail on each. A cut or garbled row, or an
op file that is not one operating point, stops the run, naming the file.
`tests/test_window_coverage.py` runs the case c-cut-outputs of the shared cases
folder (block C's sp, noise, op and enable-step outputs, whole and cut; CI
copies the folder beside the project) and each side of the coverage gate on
outputs written in the test.

`MISSES.md` is the one list of what stands between the build and the
specification. Each line is in one of three states:

- **miss**: a binding figure measured and not met, with its value and limit;
- **out of reach**: a miss of a row the block's record shows cannot be met
  (below), with its value; the row's best figure is printed under the table;
- **not built**: a deliverable of `spec/deliverables.toml` not built yet, with
  the output that will show it. DRC and LVS count as built only when they pass
  (zero items from every deck; a match), and a record passes only when its
  fields are of their kinds and agree with each other
  (`heron.deliverables.signoff_failure`, the one gate of the check step, the
  misses list and the spirals' sign-off). For DRC:
  - the items counted in `by_rule` equal `violations`, and both are zero;
  - every rule named is the kit's;
  - the three decks ran, each once;
  - `rules_checked` is the kit's full deck, 893 rules without density, and
    `antenna_rules` holds its 31 antenna rules.

  For LVS, `match` and `kit_match` are the boolean true, with no reason listed
  and every coil check holding.

  The kit's LVS pairs pins by name and does not look at their order, so a
  subcircuit line with two ports swapped matches there. Every bench and parent
  instantiates a block by position, so such a line is another block. The LVS step
  (`heron.signoff.run_lvs`) holds the LVS netlist's subcircuit line to the
  PORTS of the block's file, in order, and names the ports that differ;
  `heron.flow.lvs` holds the ngspice netlist's line to the same order.
  `kit_match` is the kit's compare alone; `match` also needs the interface.
  The kit's compare holds MOS W and L to a relative 1e-6 (KLayout's default;
  measured here) and a diode's area and perimeter to 1 %
  (`KitLimits.lvs_*_rel_tol`). `tests/test_lvs_damage.py` damages copies of
  every block's CDL and runs LVS on each against the build's GDS: the first two
  ports swapped, the last two swapped, the first MOS's W and L 1.1 times the
  tolerance off each way, and the first diode's area the same. Each must fail,
  naming the ports or the device, and 0.9 times the tolerance each way must
  match. The same test runs the shared case `c-lvs-ports` and a copy of the
  product whose CDL writer swaps the first two ports (a deliberate test bug,
  `tests/cases/cdl_ports_swapped.patch`, applied to a copy): the kit alone
  matches that copy, and the LVS step and the gate fail it.

  `heron/kit_drc_rules.txt` lists the full deck's rules. CI measures it again
  with the kit's runner alone on a one-box layout
  (`tests/test_kit_drc_deck.py`). A copy of the product whose DRC step switches
  the off-grid and angle groups off (a deliberate test bug, applied to a copy
  by that test) checks fewer rules and fails the gate. The shared case
  `c-signoff-records` (six records that contradict themselves) runs in
  `tests/test_signoff_records.py`.

The inventory names each deliverable of the specification (the table for A, B
and C in both views at every verification cell of the box, the box's search, post-layout re-simulation, the IIP3 and
Monte Carlo benches, DRC, LVS, LEF, Verilog-A model and datasheet of each block,
the specification's planted faults, the comparison table, and under a heading of
its own the next release's OTA), its flow output and the file of the check that
holds it. `make misses` writes the list from the whole build; `python -m heron
misses --check` (part of `make test`) fails when the committed list is out of
date either way, when something built is broken (a planted fault not caught, a
check file missing, an out-of-reach record that does not hold), and when a
listed figure is worse than its recorded value by more than 0.05 dB (dB rows) or
1 % (the others); figures that improved are printed for `make misses` to record.
No release is cut while the list holds a row in any state but "out of reach".

**Planted faults** are never switches in the product. Each design declares its
faults (`PLANTED` in the block file; the probe's in
`heron/blocks/spiral_probe.py`), and `heron/faults.py` plants each in a copy of
the tree: `heron/` and `spec/` copied to `build/<block>/faults/<fault>/tree/`,
then either a patch in `tests/cases/faults/<design>/` applied to it or, for the
swapped pin labels, the copy's built layout edited. A patch's first line says it
is a deliberate test bug, and it puts a `# deliberate test bug:` comment where it
changes the code. The copy's own writers (`python -m heron.faults REF DIR`, run
with the copy on `PYTHONPATH`) write its netlists and layout. This tree's DRC,
LVS, extraction and benches then judge them as sign-off judges a block: a fault
is caught only when every check it names fails (DRC and LVS records through the
sign-off gate). A patch that no longer applies, or leaves a file it names
unchanged, stops the run. Block C's faults:
- Metal1 drawn 0.10 um from a tie: DRC M1.b;
- the enable wire cut: LVS, and the extracted wake-up;
- mn drawn at 0.8 of its W: LVS names mn's W;
- the antenna diode left out: DRC Ant.;
- the rfin and rfout labels swapped: LVS names both pins;
- the sizing file's rf at a third of its width: S11 at typical (netlists only, no
  layout drawn).

`tests/test_faults.py` applies each patch to a copy, also to one inside the work
tree (where a plain `git apply` resolves the paths against the repository and
skips them). It refuses a patch without its first line, one that no longer
applies, one that changes nothing and one that reaches outside `heron/` and
`spec/`. `tests/test_layout_c.py` and `tests/test_spiral_layout.py` hold what each
patch draws.
Each check a fault names gives its own verdict, recorded in `faults.json` under
`checks` in the fault's order; the fault's `caught` is true only when every one of
them caught it. `tests/test_fault_verdict.py` holds the "every": it runs the shared
case `c-fault-verdict` through the fault runner for real (block C's `en_open`
declared with `lvs` and `drc:M1.b` in either order is not caught, as its copy is
DRC-clean, and with `lvs` alone it is; `rf_third` declared with `spec:s11_db` and
`spec:pdc_mw` in either order is not caught, as the copy's power is the healthy
block's, and with `spec:s11_db` and `spec:k_min` it is). On made-up records it
gives every kind of check a copy that all the other checks catch and it alone
misses, with that check first, in the middle and last: each is not caught.
`heron check` prints every figure beside its limit ("met" or "MISS") and closes
with PASS only when sign-off holds and every binding figure is met.

### The corner box: every cell held, the worst cells found

The kit's MOS, rppd and MIM corners are independent process variations, so no
pairing of them is assumed: `[box]` in `spec/spec.toml` is every combination of
MOS {tt, ss, ff, sf, fs}, RES {typ, bcs, wcs}, CAP {typ, bcs, wcs}, temperature
{-40, 27, 85 C} and supply {1.14, 1.2, 1.26 V}, 405 cells with the typical at
the centre, each named from its coordinates (`ss-rbcs-cwcs-85C-1.14V` is
mos_ss, res_bcs, cap_wcs, 85 C, 1.14 V). A fixed pairing was the worst case for
C (its gain falls with a low feedback rppd) but not for a block biased from an
rppd, whose worst power and stability sit at fast MOS with a low sheet.

1. **The search** (`heron/box.py`, `python -m heron box KEY`, part of `make`):
   sp and op at every cell on the schematic, one thread a run. NF comes from
   sp's own noise figure referred to 290 K (sp gives it at the circuit
   temperature). Per row: the worst cell, its value and the count of failing
   cells, in `build/<key>/box.json`, printed by `make` and by `heron check`.
2. **The enable step by a proxy.** A transient at every cell is too dear, so
   its cell is the one with the slowest bias charge: the charge the enable
   puts on the block's capacitors (each MIM's C at the cell's corner times the
   change of the voltage across it between op's off and on states) over the
   supply current that delivers it. `make box` sweeps the enable step itself
   over all 405 cells and shows the proxy names the true worst cell (below).
3. **Full verification at the worst cells.** Every bench of both views (the
   enable step and the two-tone too) runs at the union of the binding rows'
   worst cells and the typical cell: for C, seven cells. The misses list holds
   every binding row at every such cell and follows a worst cell when it
   moves; its ratchet holds a row's worst over the cells as well, so a figure
   may not get worse by moving to another cell. `heron check` also holds the
   search's NF (sp) to the noise bench's at each verification cell, within
   0.01 dB (they agree to 1e-4 dB).
4. **What CI searches.** CI searches the box's 81 vertices (`search =
   "vertices"`: the centre and every cell with each coordinate at an extreme;
   every MOS section counts as one). `make box` searches all 405 cells of every
   block and of the attempts of its out-of-reach record and sweeps the enable
   step over every cell; its report, `docs/corner_box.md` (committed), shows
   that every row's worst over the whole box is reached at a vertex, and
   `tests/test_box_report.py` holds CI's search to the report: the same worst
   value at the same vertex for every row (else the design moved since the
   report: run `make box` and commit it) and the proxy's cell the sweep's
   slowest.

C over the box (schematic search of the vertices; every worst cell is a vertex
of the whole box too):

| row | worst | cell | failing cells of 81 |
|---|---|---|---|
| S21 | -3.46 dB | ss-rbcs-cbcs-85C-1.14V | 81 (out of reach) |
| NF | 10.10 dB | ss-rbcs-cbcs-85C-1.14V | 81 (out of reach) |
| S11 | -11.45 dB | ss-rwcs-cbcs-85C-1.14V | 0 |
| power | 5.02 mW | ff-rbcs-cbcs-85C-1.26V | 0 |
| K | 1.376 | ff-rwcs-cwcs-m40C-1.26V | 0 |
| \|Delta\| | 0.9125 | ff-rbcs-cbcs-m40C-1.26V | 0 |
| wake-up (proxy) | 35.9 ns (the sweep's slowest of 405) | ss-rwcs-cwcs-m40C-1.14V | |

Over the box C's worst S21 is 0.09 dB below its old worst corner (ss_hot,
-3.37 dB), at the low MIM corner instead of the high one, its worst power is
0.84 mW above ff_cold's (hot, with the low rppd sheet feeding the mirror), and
its slowest wake-up 6 ns slower than ss_hot's, at -40 C with the high sheet.
The proxy ranks the 405 cells with a rank correlation of 0.96 against the
sweep.

Cost on 2 cores (`taskset -c 0,1`): C's search of the 81 vertices 22 s (162
runs); of all 405 cells about 110 s; the enable-step sweep over 405 cells about
8 minutes; the attempts' search at the vertices about 20 s each. At the seven
verification cells the extracted view costs about 2.5 minutes a cell (the
enable step, run at 10 ps steps, and the two-tone runs).

### Out of reach: recorded, never assumed

A block may mark a binding row out of reach only with a committed record,
`spec/attempts/<key>/record.toml` (`heron/attempts.py`): the analysis of the
mechanism with its numbers, three or more design attempts (each a sizing file
of the block beside the record, each holding the record's `held` rows at every
cell of the box) and the row's best figure, the best over the attempts of each
one's worst cell. `python -m heron attempts KEY` (part of `make`) re-simulates
every attempt at schematic level over the box's search (sp and op at every cell,
the enable step at the cell its proxy names) into `build/<key>/attempts.json`
and prints their figures; the check fails when a marked row lacks its analysis,
has fewer than three attempts, names a best figure that is not the best of its
attempts, or when an attempt meets the row at every cell (then it is not out of
reach: size the block so).

## Two-tone IIP3, Monte Carlo and the off-state current

### Two-tone IIP3 (every verification cell of both views)

`heron/benches.py` `twotone_deck`, read by `heron/measure.py` `read_twotone`;
the conditions are `spec/spec.toml` `[twotone]`. Two tones of equal available
power, 3.69 and 3.70 GHz, in series behind the 50 ohm source; the IM3
products fall at 3.68 and 3.71 GHz, in band. Both tones sit on a grid of their
spacing, so one period of it (100 ns) holds whole periods of every line: the
spectrum is taken over that window after 10 ns of settling and every line
falls on a bin. The simulator's steps are capped at 20 ps and its output is
put on that grid by 6-point interpolation (ngspice's `linearize`, linear,
takes 0.2 dB off each tone); the decks tighten `reltol` to 1e-4, because at
the default the Newton tolerance moved an IM3 90 dB below its tones by 2 dB.
One run per power, -35 and -30 dBm. IIP3 is the meeting point of lines of
slope 1 and 3 fitted through the tones and the products (the mean over the
powers of Pin + (Pfund - Pim3) / 2), each product with its neighbouring tone,
the worse side reported. The bench checks itself: between every two powers
the tones must rise 1 +- 0.2 dB/dB and the products 3 +- 0.5 dB/dB
(`heron/check.py`), or the figure is refused with the reason printed, and the
misses list keeps the bench unbuilt.

**The spacing is a design decision.** A wide spacing shortens the run (an
extracted transient costs about 50 times its schematic one) but reads a false
IIP3: the beat between the tones modulates the bias of C (its feedback rppd,
mirror and coupling caps have time constants of a few ns) only when it is slow
enough to follow. C's schematic at ff_cold read 6.52, 6.62, 6.88, 8.20 and
9.74 dBm at 5, 10, 20, 50 and 100 MHz; a single-tone sweep gives P1dB + 9.6 dB
= 6.69 dBm. 10 MHz is within 0.15 dB of 5 MHz at every corner; 20 ps steps
are within 0.02 dB of 10 and 5 ps; 10, 20 and 40 ns of settling within 0.07 dB.
An extracted run takes about 50 s.

Checks (`tests/test_iip3.py`): the spectrum and the extrapolation on
waveforms worked in numpy; each slope just past each edge of its window, on one
pair of powers while the others hold, refuses the figure and names the pair;
the real decks on a memoryless cubic amplifier (`tests/cases/cubic_amp.spice`)
read IIP3 1.20 dBm against the closed form's 1.249 and P1dB -8.44 against
-8.386; and C's IIP3 against P1dB + 9.6 dB from a single-tone sweep of the same
view, at every verification cell of the schematic and the typical cell of the
extraction, within 3 dB (a factor of 2 in amplitude, 6 dB, fails; at the named
corners the difference read -0.15 to -0.46 dB). C's IIP3 at the verification
cells:

| cell | IIP3 schematic dBm | IIP3 extracted dBm |
|---|---|---|
| tt-rtyp-ctyp-27C-1.2V (tt) | 5.29 | 5.41 |
| ss-rbcs-cbcs-85C-1.14V | 4.08 | 4.21 |
| ss-rwcs-cbcs-85C-1.14V | 3.76 | 3.93 |
| ff-rbcs-cbcs-85C-1.26V | 7.32 | 7.39 |
| ff-rwcs-cwcs-m40C-1.26V | 6.76 | 6.84 |
| ff-rbcs-cbcs-m40C-1.26V | 7.15 | 7.15 |
| ss-rwcs-cwcs-m40C-1.14V | 3.48 | 3.61 |

`iip3_dbm` is a stretch row (-10 dBm): printed beside its limit, gating nothing.

### Fixed-seed Monte Carlo (typical cell)

`heron/montecarlo.py`; the conditions are `spec/spec.toml` `[montecarlo]`.
A kind replaces the typical corner's model sections with the kit's Monte Carlo
sections, all three of one sort (NOTES.md: a `_stat` and a `_mismatch`
section together silently give the nominal result; the loader refuses it):

- **mismatch** (`mos_tt_mismatch`, `res_typ_mismatch`, `cap_typ_mismatch`):
  local variation. Every device instance draws its own threshold, mobility,
  width and length, rppd sheet and geometry, MIM area capacitance around the
  typical process: what matching does to a block. No corner covers it, since a
  corner moves every device of a kind together.
- **process** (`mos_tt_stat`, `res_typ_stat`, `cap_typ_stat`): global
  variation, one draw for the whole die, the spread the corner sections are
  meant to bound.

Sample i runs sp, noise and op with `.option seed = 1 + i`, each bench in a
folder of its own (`build/c/mc/<kind>/<view>/s<seed>/<bench>/`, its seed and
sections in `conditions.json`), one thread a run; a sample's benches share its
seed, so they see one draw (sp's NF equals the noise bench's within 0.01 dB in
each sample, a test holds it). Each sample is held against the binding rows
like a cell of the box: a binding row that the typical cell of the same view
meets and a sample misses is a miss, listed in `MISSES.md` under the cell
`mc_<kind>` with the worst sample's figure. Per row the summary gives the mean,
sigma, the worst sample (the minimum of a minimum row, the maximum of a maximum
row) with its seed, the count of samples that fail, and the span of the box's
verification cells beside it. The enable step, the two-tone bench and the area are not run
per sample.

A record is tied to its view. Each kind and view names the netlist its samples
ran (the file and the SHA-256 of the text handed to the benches), and the check
step holds the record to the build two ways (`centring_problems` and
`netlist_problems` in `heron/montecarlo.py`):

- the named netlist must be the build's netlist of that view: `lna_c.spice` as
  the netlist step wrote it for the schematic, `lna_c.pex.spice` as extraction
  wrote it for the extracted view;
- on every row, the samples' mean must lie within 3 of the samples' own sigma
  of the view's nominal (its typical cell in figures.json, which the record's
  nominal must equal), since a kind is a variation around the typical process.

On C's healthy record (20 samples of each kind and view, commit 814216e, the
case c-mc-view of the shared cases folder) the largest offset is 0.96 sigma (K,
mismatch, extracted). A record whose extracted samples ran the schematic netlist
sat 24.6 sigma (mismatch) and 6.9 sigma (process) from the extracted nominal on
S11, and the centring term refuses it (that record, of commit 814216e, names
no netlist; this tree's Monte Carlo step would name the schematic netlist in it,
which the netlist term refuses as well). A missing mc.json, kind or view, a record that
names no netlist, and a row that cannot be judged (fewer than two figures, a
nominal without one) fail the check too. `tests/test_mc_view.py` runs the case
and each side of both terms; `tests/test_bench_vs_spec.py` holds that the sim
and Monte Carlo steps give each view its own netlist's text.

CI runs 20 samples of both kinds on both views (`build/c/mc.json`, 76 s on
2 cores); `make mc` runs 60 of every kind (`build/c/mc_full.json`, printed),
`make mc MC_N=200` more. Why both kinds in CI: the binding check is the box plus
mismatch, with the box bounding the global spread. The process kind showed
that C's three named corners did not bound S11: 22 of 60 extracted samples lay
beyond their worst S11 (-10.66 dB), the worst at -10.11 dB (seed 9). C's input
match is 1/gm, so S11 worsens as the current falls (correlation -0.74 over the
samples), and the named corners paired a low current (ss_hot) with the low
rppd, which lowers the input resistance again. The box has the pairing the
named corners lacked, low current with a high sheet, and there C's extracted
S11 reaches -9.18 dB (ss-rwcs-cbcs-85C-1.14V): the box now bounds every
sample of both kinds on every binding row. The process samples stay in CI,
held like the mismatch ones.

C, 60 samples a kind (`make mc`), extracted view:

| row | nominal | mismatch mean / sigma / worst | process mean / sigma / worst | the verification cells' span |
|---|---|---|---|---|
| S21 dB | -1.26 | -1.21 / 0.093 / -1.43 | -1.30 / 0.29 / -1.85 | -3.91 .. 0.84 |
| NF dB | 7.90 | 7.87 / 0.058 / 8.01 | 7.93 / 0.18 / 8.29 | 5.79 .. 10.39 |
| S11 dB | -10.75 | -10.73 / 0.053 / -10.61 | -10.77 / 0.26 / -10.11 | -11.68 .. -9.18 |
| power mW | 3.37 | 3.37 / 0.055 / 3.51 | 3.37 / 0.14 / 3.70 | 2.14 .. 4.94 |
| K | 1.71 | 1.71 / 0.0092 / 1.68 | 1.72 / 0.033 / 1.64 | 1.51 .. 1.99 |
| \|Delta\| | 0.863 | 0.863 / 0.0010 / 0.865 | 0.863 / 0.0089 / 0.892 | 0.812 .. 0.907 |

Measured about the kit's sections along the way: the mismatch sections are
not centred on the nominal everywhere. 300 rppd instances of C's rb read
+0.23 % in the mean (sigma 0.53 %), 300 PMOS of mb's size +0.83 % in drain
current (sigma 3.4 %). The shift is within a sigma of each device and is left
as the kit gives it; over 60 samples C's means sit within 0.06 dB and 0.2 % of
the nominal.

### Off-state current

The op bench runs without `.option rshunt` (the benches of the enabled block
keep its 1 Tohm from each node to ground, which holds a planted open solvable):
on the extracted netlist the shunts added 0.226 nA to the off state at tt
(3.561 nA without, 3.787 nA with), within the bound of its 309 nets at 1.2 V
(0.37 nA). The schematic and the extraction now read the same 3.56 nA; a test
holds both the figure and the bound. The wake-up bench runs without it too: it
starts from the off state, where leakage alone sets the high-impedance nodes.
On the extracted netlist at ss-rwcs-cwcs-m40C-1.14V, the slowest wake-up cell, a
gate net started at 0.081 V with the shunts and 0.122 V without, and the
wake-up read 38.11 ns with them against 37.02 ns without; the other six
verification cells moved under 0.01 ns (both views; commit 70fc40d's build, each
wake-up deck run again with the option line removed). Where the shunts stay they
move nothing: at that cell sp and noise read within 1e-6 dB both ways
(`tests/test_crosscheck_dc_wakeup.py` runs them), and the two-tone run at
-30 dBm read its four lines to 1e-4 dB (run once by hand).

## Block C: resistive-feedback complementary common-source stage

Schematic and reasons: `heron/blocks/lna_c.py` and `spec/sizing_c.toml`.
mn and mp share one current (current reuse); mn is self-biased through the
feedback rppd, mp is AC-coupled to the input and takes its current from a
mirror, so the stage current is set by a reference resistor instead of the
inverter's trip point (which moved the power 4x over corners in the first
sizing). The enable pin gates the reference; en low pulls mp's gate to vdd.
MIM DC blocks let the ports sit at 0 V.

Sizing choice: the feedback resistor is chosen for the match, so S11, K,
Delta, power and wake-up hold at every cell of the box on the schematic, and
K, Delta, power and wake-up after extraction too; S21 and NF stand in the
misses list as out of reach, by record (`spec/attempts/c/record.toml`, at
length in `spec/attempts/c/analysis.md`).

The box found a miss the named corners hid: after extraction S11 reaches
-9.18 dB at ss-rwcs-cbcs-85C-1.14V and -9.68 dB at ss-rwcs-cwcs-m40C-1.14V
(slow MOS with the high rppd sheet: the mirror's reference rb gives the least
current there, gm falls and the input reads 60 - j35 ohm at 3.76 GHz). It
stands in the misses list as a miss. A lower feedback resistor meets it (rf
1.3 um long and rb 10 um: -10.09 dB at the worst cell, on the extracted
netlist with the two resistors edited) but takes 0.7 dB off S21 at its worst
cell, a listed figure, which may not get worse; the choice between the two is
left open, for a design decision on C.


- **S21 >= 15 dB is out of reach.** Matched into 50 ohm the stage gives
  |S21| = gm Rs - 1, so 15 dB needs gm = 132.5 mS (RF = 331 ohm). The match
  allows 0.433 pF at 4.9 GHz; with the Miller term that asks a pair fT of
  131-150 GHz against the kit's 80 GHz (nmos) and 37 GHz (pmos) peaks, and at
  6 mW the pair's input capacitance is 12-14 times the budget. The largest gm a
  matched stage can hold gives 5.9 / 5.2 / 6.4 dB at 6 mW (tt / ss_hot /
  ff_cold). Opening the loop buys about 8 dB and still stops short.
- **NF <= 4 dB with the match held is out of reach.** At 85 C the matched stage
  needs gm >= 64-69 mS for 4 dB; the capacitance budget holds it to 56.5 mS at
  6 mW (NF >= 5.2 dB). Without the match 4 dB is reachable (2.49 dB), with S11
  about -1 dB and K about 0.1: one binding row traded for three.
- **Five attempts**, all within 6 mW at every cell of the box, re-simulated by
  CI at schematic level over the box's vertices (`python -m heron attempts c`;
  the enable step at the cell its proxy names). Re-sized for the box: its worst
  power cell, ff-rbcs-cbcs-85C-1.26V, drew 20-40 % more than the ff_cold the
  attempts were first trimmed at. Worst over the box of each:

| attempt | S21 dB | NF dB | S11 dB (worst) | K (worst) | wake-up ns (worst) | holds match and stability |
|---|---|---|---|---|---|---|
| gain (loop opened) | 7.94 | 2.86 | -0.94 | 0.11 | not settled in 160 ns | no |
| nf (widest pair, loop opened) | 7.23 | 2.83 | -1.18 | 0.10 | not settled | no |
| balanced | 0.26 | 7.40 | -10.15 | 1.006 | 40.3 | yes |
| matched_nf | 1.64 | 6.61 | -10.14 | 1.003 | 90.3 | yes |
| matched_gain | 1.62 | 6.63 | -10.16 | 1.004 | 82.5 | yes |

  Best figures: S21 7.94 dB (gain, ss-rwcs-cbcs-85C-1.14V), NF 6.61 dB among the
  attempts that hold the match and stability (matched_nf, ss-rbcs-cbcs-85C-1.14V);
  at the named corners they were 9.07 and 6.71 dB. The committed design keeps
  more margin than the matched attempts on the schematic (its extracted S11
  costs about 3 dB), so its own S21 and NF read lower than theirs.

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
  parallel elements (808 nodes to 309 in the build of commit 70fc40d, as the
  reduced netlist's first line says; `tests/test_pex_reduce.py` holds this
  sentence to the build's line, and S-parameters and NF of the two within
  0.1 dB), because the enable-step transient on the full network is slow
  (at tt the wake-up deck took 479 s of ngspice on the full network against 59 s
  reduced, the two run at once on one thread each, commit 70fc40d's build). kpex writes every gate finger as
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
  does not connect through its body (PolyRes, not GatPoly). Planted fault
  `ant_unprotected` (a patch that leaves the diode out of a copy's layout) must
  fail Ant.b.
- Planted fault `rf_third`: a patch gives the sizing file's rf a third of its
  width (1.335 um for 4 um), about three times its resistance. Only its netlists
  are written (no layout is drawn or checked for it); the gate holds it to S11
  at the typical corner, schematic view.
