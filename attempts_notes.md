# Block C (lna_c) against the brief's table: three sizing attempts and the analysis

The claim tested: a resistive shunt-feedback stage whose output drives the 50 ohm load
directly and whose input is matched to 50 ohm (Zin ~ 1/gm) cannot reach S21 >= 15 dB within
6 mW at every corner, and probably not NF <= 4 dB either. The figures that count are the
brief's: S21 >= 15 dB (band minimum, 2.515-4.9 GHz), NF <= 4 dB (band maximum), S11 <= -10 dB,
DC power <= 6 mW, wake-up <= 100 ns, K > 1 and |Delta| < 1 over 0.1-20 GHz, at tt, ss_hot and
ff_cold of spec/spec.toml. (spec/spec.toml in this worktree still carries the eased limits,
9 dB, 7.5 dB and 60 ns; they are not used here.)

**Verdict.**

- **S21: out of reach.** No sizing of this topology reaches 15 dB within 6 mW, matched or
  not. The best worst-corner S21 of the three attempts is **9.07 dB** (gain.toml, ss_hot),
  and only with the input match given up (S11 -1.1 dB). With S11 <= -10 dB held, the best is
  **0.79 dB** (balanced.toml, ss_hot). The first wall is the input capacitance, not the
  current. At |Av| = 5.6 the Miller term needs a pair fT of 130-150 GHz. The kit's nmos
  peaks at 80 GHz and its pmos at 37 GHz (tt, L = 0.13 um). Even with unlimited current, a
  matched stage gets at most about 8.7 dB by hand at tt (7.3 dB at ss_hot).
- **NF: 4 dB is reachable only without the match.** **nf.toml meets NF <= 4 dB at every
  corner within 6 mW: 2.49 dB at its worst corner (ss_hot), 1.94 dB at tt, 1.41 dB at
  ff_cold, with at most 5.86 mW.** It does so with S11 -1.3 dB and K 0.1, so it fails the
  match and stability rows. With S11 <= -10 dB held, NF 4 dB is out of reach at ss_hot:
  - the hand bound is 5.2 dB at 6 mW (6.6 dB at the current this mirror gives ss_hot);
  - the simulated balanced.toml reads 7.19 dB;
  - the best the sweep found holding S11 alone, with K left free, was 6.46 dB (mn 85 um,
    mp 120 um, rf 155 ohm: S11 -10.4 dB, K 0.89).
- **None of the three attempts meets the whole table.** Table (e) lists the rows each one
  misses.

## How the attempts were found

The topology and device list are unchanged (heron/blocks/lna_c.py); only sizes change. A scratch
sweep script (not committed) wrote sizing files and ran the project's own benches at all three
corners through `heron.simulate.simulate_view` on the schematic view: sp, noise and op for the
sweep, plus wakeup for the finalists.

- **Power trim.** For every point, rb was trimmed so that ff_cold (1.26 V, -40 C, the corner
  that draws the most) sat at 5.85 mW. This took at most 6 op runs at ff_cold per point.
- **Swept.** mn width 50-450 um, mp width 35-374 um (2.5 um fingers), the mirror ratio mp:mb
  (20-64), rf 105 ohm - 30 kohm (and its width), the MIM sizes of cin, cout and cc, rbp, and L
  (0.13/0.15 um).
- **Count.** About 265 sized points in ten bounded grids (32, 48, 48, 48, 26, 27, 10, 5, 8 and 4
  points) plus the finalists. There is no random draw.
- **Threads.** At most 4 ngspice runs at once (HERON_JOBS=4), one thread each.

Observations that hold over the sweep:

- **Mirror spread.** With ff_cold at 5.85-5.89 mW, the mirror (rb/mb) gives 4.7-4.9 mW at tt
  and only 3.6-3.9 mW at ss_hot. The supply current spread is ff_cold/ss_hot = 1.45-1.5: the
  slow, hot corner has about 3.1-3.4 mA to work with, against the 5.26 mA that 6 mW would
  allow at 1.14 V. ss_hot is the worst corner for S21 and NF in every attempt.
- **S11 vs K.** Raising rf, mn or mp raises S21 and lowers NF until S11 (at 4.9 GHz, ff_cold)
  or K (at 20 GHz, ff_cold) fails. Near the match, K fails first (balanced.toml).
- **Open loop.** Opening the loop (rf of several kohm) buys about 8 dB of S21 at ss_hot and
  takes NF below 3 dB. The price is S11 near -1 dB and K near 0.1.

## The three files (spec/attempts/c/)

| file | mn | mp | mb (ratio) | rb | rf | cin / cout / cc |
|---|---|---|---|---|---|---|
| gain.toml | 130 um, 52 f | 140 um, 56 f | 2.5 um (56:1) | 1 x 24.3 um, ~6.3 kohm | 0.5 x 23.2 um, ~12 kohm | 75 / 75 / 75 um (8.5 pF each) |
| nf.toml | 220 um, 88 f | 160 um, 64 f | 2.5 um (64:1) | 1 x 30 um, ~7.8 kohm | 0.5 x 23.2 um, ~12 kohm | 75 / 75 / 75 um |
| balanced.toml | 70 um, 28 f | 90 um, 36 f | 2.5 um (36:1) | 1 x 12.3 um, ~3.2 kohm | 4 x 2.15 um, ~156 ohm | 75 / 75 / 35 um (8.5 / 8.5 / 1.84 pF) |

Shared by all three files:

- every MOS at L = 0.13 um, with 2.5 um fingers;
- mpu 1 um, men 2 um, rbp 0.5 x 0.9 um (~0.6 kohm), dant dpantenna 0.48 x 0.48 um, as in the
  baseline;
- every MIM at most 5625 um2, every rppd at least 0.5 um wide.

Each file loads with `LnaC.from_file`; every field carries a comment giving its reason.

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

## (e) Simulated figures of the three attempts (schematic view, project benches)

Runs: `simulate_view("lna_c", "schematic", ..., which=("sp", "noise", "op", "wakeup"))` on each
committed file. The NF is from the noise bench, referred to 290 K. Bold marks a miss against the
brief's figure.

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

S21 across the band at ss_hot (2.515 / 3.7 / 4.9 GHz):

- gain: 10.70 / 9.95 / 9.07 dB;
- nf: 10.90 / 9.68 / 8.40 dB;
- balanced: 0.93 / 0.88 / 0.79 dB.

The open-loop attempts fall about 1.6-2.5 dB over the band: the input pole Rs (Cgs + (1 + |Av|) Cgd).

Rows missed:

- **gain.toml:** S21 (all corners, at best 10.95 dB), S11, K, wake-up. It meets NF (2.58 dB
  worst), power (5.859 mW worst) and |Delta|.
- **nf.toml:** S21 (all corners), S11, K, wake-up. It meets **NF <= 4 dB at every corner (2.49
  dB worst)**, power (5.857 mW worst) and |Delta|.
- **balanced.toml:** S21 (all corners) and NF at tt and ss_hot (3.77 dB passes at ff_cold
  only). It meets S11 (-11.56 dB worst), power (5.887 mW worst), wake-up (28.6 ns worst), K
  (1.018 worst, at 20 GHz, ff_cold) and |Delta| (0.885 worst).

Best worst-corner value of each over the three attempts:

- **S21: 9.07 dB** (gain.toml, ss_hot), 5.9 dB short of 15 dB. With the match held it is
  0.79 dB (balanced.toml).
- **NF: 2.49 dB** (nf.toml, ss_hot), within 4 dB. With the match held it is 7.19 dB
  (balanced.toml).

## Caveats

- **Schematic view only.** The extracted view of the baseline read 0.4-0.6 dB less S21 and 3 dB
  less S11 margin than its schematic (build/c/figures.json). Layout would make every figure
  here worse, not better.
- **No gate resistance.** The default MOS model (rfmode=0, the project's decision) carries
  almost none. The wide, open-loop devices of gain.toml and nf.toml would lose some of their
  NF to it.
- **K margin.** balanced.toml's K margin (1.018 at 20 GHz, ff_cold) is thin on the schematic.
  The baseline's extracted K read higher than its schematic K.
