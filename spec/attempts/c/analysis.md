# Block C (lna_c) against the specification's table: five sizing attempts and the analysis

The claim tested: a resistive shunt-feedback stage whose output drives the 50 ohm load
directly and whose input is matched to 50 ohm (Zin ~ 1/gm) cannot reach S21 >= 15 dB within
6 mW at every corner, and probably not NF <= 4 dB either. The figures that count are the
specification's: S21 >= 15 dB (band minimum, 2.515-4.9 GHz), NF <= 4 dB (band maximum),
S11 <= -10 dB, DC power <= 6 mW, wake-up <= 100 ns, K > 1 and |Delta| < 1 over 0.1-20 GHz,
at tt, ss_hot and ff_cold of spec/spec.toml (which carries these limits).

**Verdict.**

- **S21: out of reach.** No sizing of this topology reaches 15 dB within 6 mW, matched or
  not. The best worst-corner S21 of the five attempts is **9.07 dB** (gain.toml, ss_hot),
  and only with the input match given up (S11 -1.1 dB). With S11 <= -10 dB, K > 1 and
  |Delta| < 1 held at every corner, the best is **1.72 dB** (matched_gain.toml, ss_hot;
  balanced.toml reads 0.79 dB). The first wall is the input capacitance, not the current.
  At |Av| = 5.6 the Miller term needs a pair fT of 130-150 GHz. The kit's nmos peaks at
  80 GHz and its pmos at 37 GHz (tt, L = 0.13 um). Even with unlimited current, a matched
  stage gets at most about 8.7 dB by hand at tt (7.3 dB at ss_hot).
- **NF: 4 dB is reachable only without the match.** **nf.toml meets NF <= 4 dB at every
  corner within 6 mW: 2.49 dB at its worst corner (ss_hot), 1.94 dB at tt, 1.41 dB at
  ff_cold, with at most 5.86 mW.** It does so with S11 -1.3 dB and K 0.1, so it fails the
  match and stability rows. With S11 <= -10 dB, K > 1 and |Delta| < 1 held at every corner
  (and power <= 6 mW), NF 4 dB is out of reach at ss_hot:
  - the hand bound is 5.2 dB at 6 mW (6.6 dB at the current this mirror gives ss_hot);
  - the best of the three attempts that hold those rows is **6.71 dB** (matched_nf.toml,
    ss_hot), 0.1 dB over the 6.6 dB hand bound at the current this mirror gives
    ss_hot; balanced.toml reads 7.19 dB and matched_gain.toml 6.72 dB;
  - in the first pass, the best point holding S11 alone, with K left free, was 6.46 dB
    (mn 85 um, mp 120 um, rf 155 ohm: S11 -10.4 dB, K 0.89).
- **Three attempts hold the match and stability rows at every corner**: balanced,
  matched_nf and matched_gain hold S11 <= -10 dB, K > 1, |Delta| < 1, power <= 6 mW and
  wake-up <= 100 ns at tt, ss_hot and ff_cold.
- **None of the five attempts meets the whole table.** Table (e) lists the rows each one
  misses.

## How the attempts were found

The topology and device list are unchanged (heron/blocks/lna_c.py); only sizes change. Scratch
sweep scripts (not committed) wrote sizing files and ran the project's own benches at all three
corners through `heron.simulate.simulate_view` on the schematic view: sp, noise and op for the
sweep, plus wakeup for the finalists. There is no random draw; every limit on work is a count.
At most 4 ngspice runs at once (HERON_JOBS=4), one thread each.

- **Power trim.** For every point, rb was trimmed so that ff_cold (1.26 V, -40 C, the corner
  that draws the most) sat at 5.80-5.90 mW. This took at most 6 runs at ff_cold per point.

First pass (gain.toml, nf.toml, balanced.toml):

- **Swept.** mn width 50-450 um, mp width 35-374 um (2.5 um fingers), the mirror ratio mp:mb
  (20-64), rf 105 ohm - 30 kohm (and its width), the MIM sizes of cin, cout and cc, rbp, and L
  (0.13/0.15 um).
- **Count.** About 265 sized points in ten bounded grids (32, 48, 48, 48, 26, 27, 10, 5, 8 and 4
  points) plus the finalists.

Second pass (matched_nf.toml, matched_gain.toml), every point holding S11, K, |Delta| and power:

- **Edge search.** Near the match the figures improve monotonically with rf until K
  (20 GHz, ff_cold) or S11 (4.9 GHz, ff_cold) fails, so each point's rf was set to the edge:
  the largest rf (drawn l = 0.5 um, width by secant, at most 7-8 tries) with K >= 1.004,
  S11 <= -10.03 dB and |Delta| <= 0.99 at every corner.
- **Grids (points).** Mirror diode L x fingers, 12; one-at-a-time sensitivities around
  balanced.toml, 23; mirror L x fingers with wake-up, 9; grid 1 (mn 4 x mp 3 x rf 3 x cc 2),
  72; grid 2 (antenna diode 4 x rf 4 x mn/mp 3), 48; grid 3 at the K edge (mn 4 x mp 3 x
  cc 2), 24; grid 4 at the K edge (mn 4 x mp 4), 16; ff_cold power 4.0 / 5.0 / 5.85 mW, 3;
  rf length 4, rbp x cc 6, short rbp 3; grid 5 at the K / S11 edge (mb fingers 3 x rbp 2 x
  mn/mp 3), 18; antenna diode 4 x mn 3, 12; grid 6 (mb fingers 3 x cout 3 x mn 2), 18;
  grid 7 (small devices, rf 220-350 ohm, the Rin > 50 ohm side), 18.
- **Coordinate searches.** Six, each a fixed number of passes over fixed steps (mn, mp, mb
  fingers, mb L, rbp width, cc, cout), three with S21 as objective and three with NF,
  started from different points (one nmos-heavy, mn 120 / mp 65 um): 22, 25, 26, 28, 14 and
  15 points.
- **Count.** About 425 sized points. With the rb trims and the edge searches this was 708
  three-corner runs of sp, noise and op, 576 single-corner (ff_cold) runs, and about 60
  runs with the wake-up bench. Finalists: rf width rounded to the 5 nm grid, 7 points.

Observations that hold over the sweeps:

- **Mirror spread.** With ff_cold at 5.8-5.9 mW, the mirror (rb/mb) gives 4.7-4.9 mW at tt
  and only 3.6-3.7 mW at ss_hot. The supply current spread is ff_cold/ss_hot = 1.45-1.5: the
  slow, hot corner has about 3.1-3.4 mA to work with, against the 5.26 mA that 6 mW would
  allow at 1.14 V. ss_hot is the worst corner for S21 and NF in every attempt. Drawing mb
  long (L 0.3-4 um) moved ss_hot's power by at most +4 % (3.59 -> 3.72 mW): the spread is
  the supply's and the diode's, and this device list has nothing that cancels it.
- **S11 vs K.** Raising rf, mn or mp raises S21 and lowers NF until S11 (at 4.9 GHz, ff_cold)
  or K (at 20 GHz, ff_cold) fails. K falls monotonically with frequency (1.43 at 1 GHz,
  1.02 at 20 GHz for balanced.toml at ff_cold) as the input turns capacitive; ss_hot keeps
  K 1.37-1.38 in every matched attempt. So ff_cold's loop gain is pinned by K and S11, and
  ss_hot gets what the corner spread leaves: 3.6-4.1 dB less S21 than ff_cold.
- **What moved the edge.** Every lever traded S21 for K at about 0.1 of K per dB of S21, or
  worse (rf, mn, mp, cc, L of mn or mp), except three:
  - a damping branch on the input: with mp's bias feed rbp cut to ~150 ohm and the mirror
    diode mb drawn long (L 1 um, 4-5 fingers, ~85-105 fF of gate), rbp in series with mb's
    gate capacitance hangs on the input through cc (a short at 20 GHz). Its loss is about
    4.7 mS at 20 GHz but 0.9 mS at 4.9 GHz. With cc and cout re-set it lifted the best
    S21 at the edge by about 0.45 dB (1.28 -> 1.73 dB);
  - rf drawn short (l 0.5 um): 35 % of its R is the contact term, which the res corners
    do not move (its own temperature coefficient, -950 ppm/K, moves it -5.5 / +6.4 % at
    ss_hot / ff_cold, against -9 / +9 % for the body), so rf is 2 % lower at ff_cold for
    the same R at tt; the model also gives the contact term about half the noise per ohm of
    the body. At the edge, l 0.5 against 4 um: 0.14 dB more S21, 0.09 dB less NF;
  - a smaller cout (60 um) moves the S11 edge out by 0.2 dB for 0.01 dB of S21.
  An antenna diode (dant) grown to 10-25 um also damps the input, but costs more S21 than
  the K it buys is worth (0.05-0.6 dB at the S11 edge).
- **Power.** At the edge, 4.0 / 5.0 / 5.85 mW at ff_cold gave 0.76 / 1.08 / 1.28 dB of S21
  (mn 80 / mp 95 um, two-finger mirror). The current helps, but slowly: K and S11 bind, not the power row.
- **S21 and NF are one trade on the matched edge.** The S21 and NF searches, started from
  different points, ended in the same region (mn 80-90 um, mp 87-95 um, mb 4-5 fingers at
  L 1 um, rbp ~150 ohm, rf 160-170 ohm). Along the edge NF falls as S21 rises (0.5-0.7 dB
  of NF per dB of S21): both are set by gm at ss_hot. matched_nf.toml and matched_gain.toml
  differ by 0.02 dB of S21 and 0.01 dB of NF; no matched sizing found trades one for the
  other.
- **Open loop.** Opening the loop (rf of several kohm) buys about 8 dB of S21 at ss_hot and
  takes NF below 3 dB. The price is S11 near -1 dB and K near 0.1.

## The five files (spec/attempts/c/)

| file | mn | mp | mb (L, mp:mb current) | rb | rbp | rf | cin / cout / cc |
|---|---|---|---|---|---|---|---|
| gain.toml | 130 um, 52 f | 140 um, 56 f | 2.5 um, 1 f (0.13 um, 56:1) | 1 x 24.3 um, ~6.3 kohm | 0.5 x 0.9 um, ~0.6 kohm | 0.5 x 23.2 um, ~12 kohm | 75 / 75 / 75 um (8.5 pF each) |
| nf.toml | 220 um, 88 f | 160 um, 64 f | 2.5 um, 1 f (0.13 um, 64:1) | 1 x 30 um, ~7.8 kohm | 0.5 x 0.9 um, ~0.6 kohm | 0.5 x 23.2 um, ~12 kohm | 75 / 75 / 75 um |
| balanced.toml | 70 um, 28 f | 90 um, 36 f | 2.5 um, 1 f (0.13 um, 36:1) | 1 x 12.3 um, ~3.2 kohm | 0.5 x 0.9 um, ~0.6 kohm | 4 x 2.15 um, ~156 ohm | 75 / 75 / 35 um (8.5 / 8.5 / 1.84 pF) |
| matched_nf.toml | 85 um, 34 f | 95 um, 38 f | 10 um, 4 f (1 um, ~53:1) | 1 x 20.34 um, ~5.3 kohm | 1.3 x 0.5 um, ~150 ohm | 1.215 x 0.5 um, ~164 ohm | 75 / 75 / 60 um (8.5 / 8.5 / 5.4 pF) |
| matched_gain.toml | 85 um, 34 f | 95 um, 38 f | 12.5 um, 5 f (1 um, ~42:1) | 1 x 16.27 um, ~4.25 kohm | 1.3 x 0.5 um, ~150 ohm | 1.18 x 0.5 um, ~168 ohm | 75 / 60 / 60 um (8.5 / 5.4 / 5.4 pF) |

(rppd as w x l; mp:mb is the current ratio at tt from the op.) Shared by all five files:

- mn and mp at L = 0.13 um, every MOS in 2.5 um fingers except mpu (1 um) and men (2 um);
- mpu 1 um, men 2 um, dant dpantenna 0.48 x 0.48 um, as in the baseline;
- every MIM at most 5625 um2, every rppd at least 0.5 um wide and long.

Each file loads with `LnaC.from_file`; every field carries a comment giving its reason, and the
header of each says what was traded.

What the two new files trade against balanced.toml: K margin (1.018 -> 1.005-1.006 at ff_cold,
20 GHz), S11 margin (-11.56 -> -10.05 / -10.06 dB at ff_cold, 4.9 GHz) and wake-up margin
(28.6 -> 89.7 / 77.0 ns at ss_hot) for +0.9 dB of S21 and -0.5 dB of NF at ss_hot.
matched_gain.toml adds one more step: a fifth mb finger (more damping) and cout 60 um (S11
margin), for 0.02 dB of S21 over matched_nf.toml at 0.01 dB of NF.

## (a) Gain of a matched shunt-feedback stage into 50 ohm

The stage has feedback RF from gate to drain, transconductance gm and load RL = Rs = 50 ohm:

    Rin = (RF + RL) / (1 + gm RL),    Av = (1 - gm RF) RL / (RF + RL)

- **Match.** Rin = Rs gives RF = Rs^2 gm.
- **Gain.** Then Av = (1 - gm Rs)(1 + gm Rs)/(1 + gm Rs) = 1 - gm Rs. With the input matched,
  S21 = Av, so |S21| = gm Rs - 1.
- **Figures for 15 dB.** |S21| = 15 dB is |Av| = 5.623, which needs **gm = 6.623 / 50 ohm =
  132.5 mS** and **RF = 2500 ohm^2 x gm = 331 ohm**. As a check, Rin = (331 + 50)/(1 + 6.62) =
  50.0 ohm and Av = -5.62.

The device output conductance (gm/gds of 13-19 at L = 0.13 um in the tables) loads RL and only
raises the gm needed.

## (b) The current that gm costs against the current 6 mW allows

In the complementary pair, mn and mp carry one current I, so gm = I x ((gm/ID)n + (gm/ID)p).

| corner | supply | 6 mW allows | stage (40:1 mirror) | (gm/ID)n + (gm/ID)p for 132.5 mS | this mirror's supply current (balanced.toml, ff_cold at 5.89 mW) |
|---|---|---|---|---|---|
| tt | 1.20 V | 5.00 mA | 4.88 mA | 27.2 /V (13.6 each) | 3.91 mA |
| ss_hot | 1.14 V | 5.26 mA | 5.13 mA | 25.8 /V (12.9 each) | 3.15 mA -> 42 /V needed (21 each) |
| ff_cold | 1.26 V | 4.76 mA | 4.65 mA | 28.5 /V (14.3 each) | 4.67 mA |

- **Reachable in gm/ID, but slow.** gm/ID of 13-14 /V each is within the tables' range: the
  peaks are 27.8 (nmos) and 26.5 (pmos) at tt, 25.8 and 24.0 at ss_hot. At that density
  (build/gmid/tables.json, L = 0.13 um, |VDS| = 0.6 V) the devices are slow:
  - tt: fT 13.4 GHz (nmos) and 8.0 GHz (pmos) at 14 /V;
  - ss_hot: 12.1 and 6.5 GHz at 14 /V.
- **Width and capacitance.** The current density is then 6-9 uA/um (nmos) and 3-6 uA/um
  (pmos), so the pair needs about 600-900 um of each device. The best n/p split, searched on
  the tables, gives:
  - tt: Wn 805 um, Wp 809 um, Cgg 1.9 pF, Cgd 0.68 pF;
  - ss_hot: Wn 912 um, Wp 856 um, Cgg 2.0 pF, Cgd 0.72 pF;
  - ff_cold: Wn 585 um, Wp 770 um, Cgg 1.7 pF, Cgd 0.59 pF.
- **Actual current at ss_hot.** With this topology's mirror, ss_hot gets 3.15 mA, not 5.26 mA.
  132.5 mS there needs 21 /V on each device, in moderate-to-weak inversion where fT is 4.4 GHz
  (nmos) and 1.9 GHz (pmos) at ss_hot.

So the current alone just about buys 132 mS at 6 mW, but only at a density where the devices'
capacitance rules out the match (c).

## (c) Input capacitance budget and the fT it demands

- **Budget.** With a 50 ohm real part, Y = (1 + j x)/Rs with x = omega C Rs, and
  |Gamma| = x / sqrt(4 + x^2). S11 = -10 dB (|Gamma|^2 = 0.1) gives x = 0.667, so
  **C <= 0.433 pF at 4.9 GHz**. Letting the real part fall to about 41 ohm (the best
  conductance for a given C is sqrt(1 + x^2)/Rs) stretches this only to about 0.455 pF.
- **Miller.** RF sits in parallel with Cgd, so the input sees Cgd x (1 - Av):
  **Cin = Cgg + |Av| Cgd**.
- **Without Miller.** gm / (2 pi C) = 132.5 mS / (2 pi x 0.433 pF) = **48.7 GHz** is the fT of
  the whole input capacitance that 15 dB demands.
- **With Miller.** The tables give Cgd/Cgg = 0.34-0.38 (nmos) and 0.32-0.34 (pmos) at L = 0.13 um
  (tt and ss_hot, gm/ID 8-14). With |Av| = 5.62, Cgg may be only 0.433 / (1 + 5.62 x 0.30..0.37)
  = 0.16-0.14 pF. The pair must then reach **gm / (2 pi Cgg) >= 131-150 GHz**.
- **The kit's fT** (build/gmid/tables.json, L = 0.13 um, |VDS| = 0.6 V), at the gm/ID the power
  demands (about 14 /V):

  | corner | nmos fT @14 /V | pmos fT @14 /V | nmos peak fT | pmos peak fT |
  |---|---|---|---|---|
  | tt | 13.4 GHz | 8.0 GHz | 80.0 GHz at gm/ID 2.35 | 36.9 GHz at gm/ID 2.35 |
  | ss_hot | 12.1 GHz | 6.5 GHz | 63.4 GHz at gm/ID 2.15 | 31.2 GHz at gm/ID 2.35 |
  | ff_cold | 15.6 GHz | 10.4 GHz | 95.5 GHz at gm/ID 2.47 | 47.2 GHz at gm/ID 2.24 |

  At 6 mW the pair's gm/(2 pi Cgg) is 10.5-12.2 GHz, and its Cin is **5.0-6.1 pF, 12-14 times
  the budget** (best n/p split, every corner).
- **Largest matched gm.** Searching gm/ID of each device (2.5 /V to the peak) and the current,
  with Cin = Cgg + (gm Rs - 1) Cgd <= 0.433 pF, gives the largest gm a matched stage can have:
  - **unlimited current:** 74.5 mS at tt (11.9 mA, i.e. 14 mW), 66 mS at ss_hot, 84.5 mS at
    ff_cold. That is |S21| = gm Rs - 1 = **8.7 / 7.3 / 10.2 dB**;
  - **6 mW at each corner's own supply:** 59.5 / 56.5 / 62 mS, i.e. **5.9 / 5.2 / 6.4 dB**;
  - **the current this mirror gives (ss_hot 3.07 mA stage):** 46 mS at ss_hot, i.e. 2.3 dB.

  These hand figures ignore gds, the cc divider and the DC blocks. The simulated balanced
  attempt sits 1.5 dB under them (0.79 dB at ss_hot, 4.86 dB at ff_cold).

The matched stage is capped by its input capacitance at about 7-10 dB, whatever the current.
At 6 mW it is capped at 5-6 dB. 15 dB is not reachable in this kit with this topology.

## (d) Noise figure: heron/hand.py, nf_shunt_feedback

F = 1 + [(1 + gm Rs)^2 Rs/RF + (1 + Rs/RF)^2 gamma gm Rs] / (gm Rs - Rs/RF)^2. Here it is
evaluated for the matched stage (RF = Rs^2 gm), with the excess noise F - 1 scaled by T/290 K:
358/290 at ss_hot (85 C), 300/290 at tt, 233/290 at ff_cold. gamma comes from the tables: about
0.85 (nmos) and 1.35 (pmos) at gm/ID 12, and 1.1-1.2 weighted by gm at the splits found in (c).

NF (dB) of the matched stage by gm:

| gm (RF) | 40 mS (100) | 60 mS (150) | 80 mS (200) | 100 mS (250) | 132 mS (331) |
|---|---|---|---|---|---|
| ss_hot, gamma 0.85 / 1.1 | 7.46 / 7.91 | 4.34 / 4.69 | 3.04 / 3.33 | 2.34 / 2.58 | 1.70 / 1.88 |
| tt, gamma 0.85 / 1.1 | 6.84 / 7.28 | 3.87 / 4.20 | 2.67 / 2.94 | 2.04 / 2.25 | 1.46 / 1.63 |

- **What NF 4 dB needs.** At ss_hot, NF = 4 dB needs **gm >= 64 mS (gamma 0.85) to 68.5 mS
  (gamma 1.1)**, matched.
- **Power alone is enough.** 6 mW at ss_hot (5.13 mA) at 14 /V each would give about 144 mS,
  and NF about 1.7 dB.
- **With the input-C budget of (c) it is not:**
  - 6 mW at ss_hot's own supply: gm <= 56.5 mS (gamma 1.21) -> **NF >= 5.2 dB**;
  - this mirror's ss_hot current: gm <= 46 mS -> **NF >= 6.6 dB**;
  - unlimited current: 66 mS with gamma 1.53 (strong inversion) -> 4.7 dB.
- **The formula tracks the simulator.** Take the balanced attempt's S21 as gm Rs - 1: that
  gives 42 / 48 / 55 mS at ss_hot / tt / ff_cold. The formula then gives 6.97-7.42 / 5.19-5.58 /
  3.68-4.00 dB (gamma 0.85-1.1). The simulator reads 7.19 / 5.34 / 3.77 dB.
- **Verdict for the matched stage.** NF <= 4 dB at ss_hot is out of reach for a matched stage
  in this topology within 6 mW.
- **Without the match it is reachable.** The stage's NF tends to 1 + gamma/(gm Rs), and
  nf.toml reads 2.49 dB at ss_hot.

## (e) Simulated figures of the five attempts (schematic view, project benches)

Runs: `simulate_view("lna_c", "schematic", ..., which=("sp", "noise", "op", "wakeup"))` on each
committed file, every corner (the benches `heron.attempts` runs for a record). The NF is from the
noise bench, referred to 290 K. Bold marks a miss against the specification's figure.

| attempt | corner | S21 min (dB) | NF max (dB) | S11 max (dB) | P (mW) | wake-up (ns) | K min | abs(Delta) max | S22 max (dB) |
|---|---|---|---|---|---|---|---|---|---|
| gain | tt | **10.09** | 1.96 | **-1.18** | 4.829 | **not settled in 160 ns** (238) | **0.123** | 0.646 | -4.4 |
| gain | ss_hot | **9.07** | 2.58 | **-1.09** | 3.847 | **not settled** (270) | **0.139** | 0.644 | -4.0 |
| gain | ff_cold | **10.95** | 1.40 | **-1.28** | 5.859 | **not settled** (205) | **0.109** | 0.666 | -4.9 |
| nf | tt | **9.15** | 1.94 | **-1.42** | 4.863 | **not settled** (223) | **0.110** | 0.647 | -5.2 |
| nf | ss_hot | **8.40** | 2.49 | **-1.33** | 3.915 | **not settled** (254) | **0.124** | 0.630 | -4.7 |
| nf | ff_cold | **9.78** | 1.41 | **-1.50** | 5.857 | **not settled** (193) | **0.098** | 0.681 | -5.5 |
| balanced | tt | **3.02** | **5.34** | -11.69 | 4.692 | 24.0 | 1.172 | 0.841 | -19.9 |
| balanced | ss_hot | **0.79** | **7.19** | -11.56 | 3.586 | 28.6 | 1.379 | 0.785 | -19.0 |
| balanced | ff_cold | **4.86** | 3.77 | -11.56 | 5.887 | 20.3 | 1.018 | 0.885 | -19.1 |
| matched_nf | tt | **3.76** | **5.05** | -10.33 | 4.867 | 76.3 | 1.160 | 0.858 | -19.9 |
| matched_nf | ss_hot | **1.70** | **6.71** | -10.33 | 3.677 | 89.7 | 1.370 | 0.801 | -19.0 |
| matched_nf | ff_cold | **5.35** | 3.67 | -10.05 | 5.871 | 64.1 | 1.006 | 0.899 | -18.9 |
| matched_gain | tt | **3.78** | **5.08** | -10.27 | 4.827 | 64.1 | 1.164 | 0.894 | -17.8 |
| matched_gain | ss_hot | **1.72** | **6.72** | -10.21 | 3.637 | 77.0 | 1.381 | 0.853 | -17.2 |
| matched_gain | ff_cold | **5.35** | 3.71 | -10.06 | 5.829 | 53.5 | 1.005 | 0.923 | -17.0 |

Worst corner of each attempt:

| attempt | S21 min (dB) | NF max (dB) | S11 max (dB) | P max (mW) | wake-up max (ns) | K min | abs(Delta) max |
|---|---|---|---|---|---|---|---|
| gain | **9.07** (ss_hot) | 2.58 (ss_hot) | **-1.09** | 5.859 | **none in 160 ns** | **0.109** | 0.666 |
| nf | **8.40** (ss_hot) | 2.49 (ss_hot) | **-1.33** | 5.857 | **none in 160 ns** | **0.098** | 0.681 |
| balanced | **0.79** (ss_hot) | **7.19** (ss_hot) | -11.56 | 5.887 | 28.6 | 1.018 | 0.885 |
| matched_nf | **1.70** (ss_hot) | **6.71** (ss_hot) | -10.05 | 5.871 | 89.7 | 1.006 | 0.899 |
| matched_gain | **1.72** (ss_hot) | **6.72** (ss_hot) | -10.06 | 5.829 | 77.0 | 1.005 | 0.923 |

(The figures of gain, nf and balanced are the same as in the first pass, re-simulated.)

Wake-up of gain and nf:

- **Short bench.** The project's wakeup bench (160 ns window) finds no settled gain: its
  figure is None, a miss.
- **Why.** rf's 12 kohm and rb's 6-8 kohm charge 8.5 pF plates, so the bias settles in a few
  hundred ns.
- **Long run.** A scratch copy of the same deck run to 1.2 us gave the times in brackets above
  (193-270 ns). The final envelope over the last 40 ns was flat (no oscillation, 0.000 dB
  peak-to-peak) and the power matched the op bench (5.86 / 4.83 / 3.85 mW for gain).
- **Stability in 50 ohm.** K < 1 here means potential instability only; with 50 ohm at both
  ports the stage settles.

Wake-up of matched_nf and matched_gain:

- **Slower than balanced.** mb drawn long and wide, and cc at 5.4 pF, slow the bias: 64-90 ns
  against balanced.toml's 20-29 ns. ss_hot is the slowest corner.
- **Long run.** At 160 ns matched_nf's ss_hot supply current was still 2.3 % under the op
  bench's, so the bench's final value (mean over 120-160 ns) is not quite final. A scratch copy
  of the deck run to 600 ns gave 92.5 ns at ss_hot (bench 89.7 ns) and 76.8 ns at tt (bench
  76.3 ns) for matched_nf, 77.3 ns at ss_hot (bench 77.0 ns) for matched_gain. In each case the
  envelope over the last 40 ns was flat (0.0005 dB peak-to-peak) and the supply current matched
  the op bench. Both hold 100 ns, matched_nf by 7.5 ns.

S21 across the band at ss_hot (2.515 / 3.7 / 4.9 GHz):

- gain: 10.70 / 9.95 / 9.07 dB;
- nf: 10.90 / 9.68 / 8.40 dB;
- balanced: 0.93 / 0.88 / 0.79 dB;
- matched_nf: 2.01 / 1.88 / 1.70 dB;
- matched_gain: 2.06 / 1.92 / 1.72 dB.

The open-loop attempts fall about 1.6-2.5 dB over the band: the input pole Rs (Cgs + (1 + |Av|) Cgd).

The matched attempts against the hand analysis: taking S21 as gm Rs - 1, matched_nf has
44 / 51 / 57 mS at ss_hot / tt / ff_cold, and (d)'s formula gives NF 6.46-6.89 / 4.84-5.22 /
3.50-3.81 dB (gamma 0.85-1.1); the simulator reads 6.71 / 5.05 / 3.67 dB. Its ss_hot stage
current (3.16 mA, op) is close to the 3.07 mA for which (c) and (d) bound a matched stage at
46 mS, 2.3 dB of S21 and NF >= 6.6 dB: the second pass came within 0.6 dB of the S21 bound and
0.1 dB of the NF bound at that current.

Rows missed:

- **gain.toml:** S21 (all corners, at best 10.95 dB), S11, K, wake-up. It meets NF (2.58 dB
  worst), power (5.859 mW worst) and |Delta|.
- **nf.toml:** S21 (all corners), S11, K, wake-up. It meets **NF <= 4 dB at every corner (2.49
  dB worst)**, power (5.857 mW worst) and |Delta|.
- **balanced.toml:** S21 (all corners) and NF at tt and ss_hot (3.77 dB passes at ff_cold
  only). It meets S11 (-11.56 dB worst), power (5.887 mW worst), wake-up (28.6 ns worst), K
  (1.018 worst, at 20 GHz, ff_cold) and |Delta| (0.885 worst).
- **matched_nf.toml:** S21 (all corners) and NF at tt and ss_hot (3.67 dB passes at ff_cold
  only). It meets S11 (-10.05 dB worst), power (5.871 mW worst), wake-up (89.7 ns worst), K
  (1.006 worst, at 20 GHz, ff_cold) and |Delta| (0.899 worst).
- **matched_gain.toml:** S21 (all corners) and NF at tt and ss_hot (3.71 dB passes at
  ff_cold only). It meets S11 (-10.06 dB worst), power (5.829 mW worst), wake-up (77.0 ns
  worst), K (1.005 worst, at 20 GHz, ff_cold) and |Delta| (0.923 worst).

Best worst-corner value of each over the five attempts:

- **S21: 9.07 dB** (gain.toml, ss_hot), 5.9 dB short of 15 dB. Among the three attempts that
  hold S11, K, |Delta| and power at every corner it is **1.72 dB** (matched_gain.toml, ss_hot),
  13.3 dB short.
- **NF: 2.49 dB** (nf.toml, ss_hot), within 4 dB, but with S11 -1.3 dB and K 0.1. Among the
  three attempts that hold S11, K, |Delta| and power at every corner it is **6.71 dB**
  (matched_nf.toml, ss_hot), 2.7 dB over 4 dB.

## Caveats

- **Schematic view only.** The extracted view of the baseline read 0.4-0.6 dB less S21 and 3 dB
  less S11 margin than its schematic (build/c/figures.json). Layout would make every figure
  here worse, not better. matched_nf and matched_gain hold S11 by 0.05-0.06 dB on the
  schematic: laid out, they would most likely miss S11 unless rf is lowered, which costs S21
  and NF (about 0.07 dB of S21 and 0.04 dB of NF per 1.2 % of rf width at the edge).
- **No gate resistance.** The default MOS model (rfmode=0, the project's decision) carries
  almost none. The wide, open-loop devices of gain.toml and nf.toml would lose some of their
  NF to it.
- **K margin.** balanced.toml's K margin (1.018 at 20 GHz, ff_cold) is thin on the schematic,
  and matched_nf's and matched_gain's (1.006, 1.005) thinner. The baseline's extracted K read
  higher than its schematic K.
- **The damping branch rests on the model.** The K that the matched attempts spend comes from
  mb's gate capacitance in series with rbp; it is as good as the PSP model's capacitance of a
  long pmos and the rppd model of a 150 ohm body, and a layout adds wiring in series with it.
  The op bench's cgg of mb (85 fF for 10 um x 1 um at ff_cold) leaves out the overlap
  capacitance (NOTES), so the loss figures above are estimates; the simulated K is not.
- **K at the window's edge.** K falls monotonically with frequency and its minimum sits at
  20 GHz, the end of the stability window the specification names, in every matched attempt.

## Over the corner box

The record is now held over the corner box (every combination of the kit's MOS, rppd and MIM
corner sections, three temperatures and three supplies; CI searches its 81 vertices on the
schematic, the enable step at the cell its proxy names). Everything above this section was
done at the three named corners tt, ss_hot and ff_cold, each a cell of the box, and stays as
the record of that search.

Over the box every attempt as first sized broke the held power row: its worst power cell is
ff-rbcs-cbcs-85C-1.26V (fast MOS, the low rppd sheet, which raises the mirror's reference
current through rb, hot, the high supply), where they drew 6.9-8.4 mW against the 5.89 mW
they were trimmed to at ff_cold (the high sheet). The three matched attempts also broke S11
at cells with slow MOS and the high sheet (-8.9 dB at ss-rwcs-cbcs-m40C-1.14V for matched_nf
and matched_gain, -9.6 dB at ss-rwcs-cbcs-85C-1.14V for balanced). Re-sized:

- **gain, nf:** rb lengthened until the worst power cell sits under 6 mW (gain rb 24.3 ->
  32.5 um, nf 30 -> 40.5 um; three trims each over the 81 vertices).
- **balanced:** a grid of pair widths (mn 70/95/120 um x mp 90/120/150 um) with rf and rb
  trimmed at each point over all 81 vertices (64 runs of the box); mn 120, mp 90 um kept.
- **matched_nf, matched_gain:** coordinate descent from the earlier matched sizings over rf,
  the pair's widths, the mirror (mb's fingers), rbp, cc and cout, about 500 candidates,
  each on 30 vertices (those that bound a row in any attempt), the chosen ones checked on
  all 81.

Worst over the 81 vertices (schematic; `python -m heron attempts c`):

| attempt | S21 dB | NF dB | S11 dB | power mW | wake-up ns | K | abs(Delta) | holds match and stability |
|---|---|---|---|---|---|---|---|---|
| gain | 7.94 (ss-rwcs-cbcs-85C-1.14V) | 2.86 | -0.94 | 5.90 | not settled | 0.112 | 0.697 | no |
| nf | 7.23 (ss-rwcs-cbcs-85C-1.14V) | 2.83 | -1.18 | 5.87 | not settled | 0.102 | 0.687 | no |
| balanced | 0.26 (ss-rbcs-cbcs-85C-1.14V) | 7.40 | -10.15 | 5.91 | 40.3 | 1.006 | 0.907 | yes |
| matched_nf | 1.64 (ss-rbcs-cbcs-85C-1.14V) | 6.61 | -10.14 | 5.90 | 90.3 | 1.003 | 0.912 | yes |
| matched_gain | 1.62 (ss-rbcs-cbcs-85C-1.14V) | 6.63 | -10.16 | 5.91 | 82.7 | 1.004 | 0.903 | yes |

The best figures moved: S21 from 9.07 dB (gain at ss_hot) to **7.94 dB** (gain at
ss-rwcs-cbcs-85C-1.14V): the 6 mW that ff_cold allowed the open-loop pair is 20 % more
current than the box's worst power cell allows, and the open loop's gain falls at the high
sheet. NF with the match and stability held from 6.71 dB to **6.61 dB** (matched_nf at
ss-rbcs-cbcs-85C-1.14V): the descent over the box found a little more than the earlier
search at the named corners, on the 6.6 dB bound of the row's analysis. `make box` searches
all 405 cells of each attempt too (docs/corner_box.md): every attempt's worst cells are
vertices.
