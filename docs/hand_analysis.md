# First milestone: hand analysis of A, B and C

Written by `python -m heron hand` (heron/milestone.py, heron/equations.py) from spec/spec.toml, the
gm/ID tables of `python -m heron gmid` and the spiral formulas of heron/spiral.py. Do not edit: run
`make milestone`. The table is the specification's (spec/spec.toml holds it, heron/spec.py refuses any other figure).

## The specification's table, and each topology's distance to it

Every binding row stands at the specification's figure, for good. Estimates are band worst (S21 minimum, NF and S11 maximum), typical / worst corner (which); in brackets the distance to the figure, positive where the estimate holds it (dB, mW, ns; K and abs(Delta) as numbers). Closing a negative distance is the design's work; the misses list shows what stands.

| row | specification | A tt / worst | B tt / worst | C tt / worst | held at the worst corner by |
|---|---|---|---|---|---|
| s21_db | >= 15 dB | 10.7 (-4.35) / 7.9 (-7.12) ss_hot | -1.5 (-16.5) / -8.8 (-23.8) ss_hot | -0.6 (-15.6) / -3.2 (-18.2) ss_hot | none |
| nf_db | <= 4 dB | 5.76 (-1.76) / 7.45 (-3.45) ss_hot | 7.08 (-3.08) / 11.06 (-7.06) ss_hot | 7.46 (-3.46) / 9.93 (-5.93) ss_hot | none |
| s11_db | <= -10 dB | -11.8 (+1.82) / -11.2 (+1.17) ss_hot | -14.3 (+4.28) / -8.7 (-1.25) ss_hot | -13.3 (+3.35) / -13.1 (+3.12) ff_cold | lna_a, lna_c |
| pdc_mw | <= 6 mW | 4.62 (+1.38) / 5.61 (+0.386) ff_cold | 2.73 (+3.27) / 5.74 (+0.257) ff_cold | 3.58 (+2.42) / 4.38 (+1.62) ff_cold | lna_a, lna_b, lna_c |
| wakeup_ns | <= 100 ns | 22 (+78.5) / 27 (+73.3) ss_hot | 14 (+85.9) / 22 (+78.2) ss_hot | 19 (+81.5) / 24 (+76) ss_hot | lna_a, lna_b, lna_c |
| k_min | > 1 | 1.69 (+0.69) / 1.05 (+0.0484) ff_cold | 2.18 (+1.18) / 1.97 (+0.965) ss_hot | 1.52 (+0.518) / 1.29 (+0.289) ff_cold | lna_a, lna_b, lna_c |
| delta_max | < 1 | 0.95 (+0.0539) / 0.96 (+0.0425) ff_cold | 0.88 (+0.116) / 0.94 (+0.0555) ff_cold | 0.87 (+0.128) / 0.91 (+0.0936) ff_cold | lna_a, lna_b, lna_c |

Held: the worst-corner estimate holds the figure and the same design holds the power row there.

Wake-up design target (not a limit): 60 ns. The worst estimate of any topology is 27 ns; 2x that (the hand model's error on C), rounded up to 10 ns, is a faster wake the designs aim for, since each wake spends energy before the gain is there. The limit stays the specification's 100 ns.

## Stretch rows (estimated, gating nothing)

| row | A tt / worst | B tt / worst | C tt / worst |
|---|---|---|---|
| s22_db | -1.1 / -1.0 (ss_hot) | -12.0 / -4.4 (ss_hot) | -20.4 / -19.3 (ff_cold) |
| s12_db | -58.4 / -57.7 (ss_hot) | -20.3 / -18.3 (ss_hot) | -10.7 / -9.8 (ss_hot) |

## The cascade: receiver NF behind each LNA (Friis, rear stage 9 dB as in Zhao et al. 2020, section 2.2)

| block | corner | S21 (dB) | NF (dB) | receiver NF (dB) |
|---|---|---|---|---|
| lna_a | tt | 10.7 | 5.76 | 6.40 |
| lna_a | ss_hot | 7.9 | 7.45 | 8.26 |
| lna_a | ff_cold | 12.6 | 4.23 | 4.82 |
| lna_b | tt | -1.5 | 7.08 | 11.75 |
| lna_b | ss_hot | -8.8 | 11.06 | 18.12 |
| lna_b | ff_cold | 2.7 | 4.41 | 8.11 |
| lna_c | tt | -0.6 | 7.46 | 11.31 |
| lna_c | ss_hot | -3.2 | 9.93 | 13.86 |
| lna_c | ff_cold | 1.5 | 5.36 | 9.20 |

With a 9 dB rear stage, 3 dB less LNA gain costs the receiver more than 3 dB more NF would not: a 15 dB LNA with 4 dB NF gives the receiver about 4.4 dB; a 12 dB LNA with the same NF about 4.8 dB.

## Levers tried for gain per milliwatt

- Current reuse inside the first stage: mp1 adds 15.8 mS to mn1's 13.3 mS on the same 1.73 mA (A's first stage, as C's).
- Current reuse across the stages (Liu and Li 2025, section 3: the cascode's current reused by the first stage): stacking the first stage on the cascode gives both stages the whole current, but four devices must then fit the lowest supply, which forces gm/ID 11.5 /V for all of them; the input pair at the whole 3.77 mA has gm1 = 91 mS and, with Miller, C_in1 = 5.06 pF: L1 = z0^2 C_in1 = 12.6 nH, beyond a spiral under 400 um and beyond a match over 2.5-4.9 GHz. Rejected; with a smaller input pair it is the lever the A design can still try.
- A bias that holds gm over the corners: every current of A comes from one enable-gated mirror with an rppd reference (as C), not from a self-biased trip point (C's first sizing moved its power 4x over corners): A's power stays within 3.71-5.61 mW.
- The spirals' Q: A's estimates use the stated Q at 4 GHz (table below); at Q = 6 (the pessimistic value, a simulated 3.9 nH coil) A's ss_hot S21 falls from 7.9 to 7.1 dB and its NF rises from 7.45 to 7.63 dB.
- A's choices were swept over the grid below; the design kept is the one whose worst-corner receiver NF is lowest among those that hold S11, K, |Delta| and the power row at every corner:

| gm1_rs | ft_ratio_n | ft_ratio_p | q_match_out | S21 worst | NF worst | S11 worst | K min | Pdc max | receiver NF worst | holds S11, K, Delta, power |
|---|---|---|---|---|---|---|---|---|---|---|
| 1.5 | 5 | 3 | 1.4 | 10.2 | 6.81 | -9.6 | 1.09 | 5.68 | 7.37 | no |
| 1.5 | 5 | 3 | 2 | 10.7 | 6.80 | -9.6 | 1.05 | 5.68 | 7.31 | no |
| 1.5 | 5 | 4 | 1.4 | 9.1 | 7.13 | -9.3 | 1.29 | 5.72 | 7.79 | no |
| 1.5 | 5 | 4 | 2 | 9.7 | 7.12 | -9.3 | 1.26 | 5.72 | 7.71 | no |
| 1.5 | 8 | 3 | 1.4 | 7.2 | 7.47 | -11.2 | 1.08 | 5.61 | 8.39 | yes |
| 1.5 | 8 | 3 | 2 | 7.9 | 7.45 | -11.2 | 1.05 | 5.61 | 8.26 (chosen) | yes |
| 1.5 | 8 | 4 | 1.4 | 6.3 | 7.92 | -11.7 | 1.43 | 5.75 | 8.93 | yes |
| 1.5 | 8 | 4 | 2 | 6.8 | 7.91 | -11.7 | 1.41 | 5.75 | 8.82 | yes |
| 2 | 5 | 3 | 1.4 | 9.2 | 5.50 | -6.7 | 0.97 | 5.70 | 6.42 | no |
| 2 | 5 | 3 | 2 | 9.8 | 5.50 | -6.7 | 0.92 | 5.70 | 6.31 | no |
| 2 | 5 | 4 | 1.4 | 8.5 | 5.39 | -8.6 | 1.06 | 5.73 | 6.48 | no |
| 2 | 5 | 4 | 2 | 9.1 | 5.38 | -8.6 | 1.02 | 5.73 | 6.34 | no |
| 2 | 8 | 3 | 1.4 | 6.3 | 5.84 | -6.8 | 1.11 | 5.68 | 7.39 | no |
| 2 | 8 | 3 | 2 | 7.0 | 5.84 | -6.8 | 1.06 | 5.68 | 7.18 | no |
| 2 | 8 | 4 | 1.4 | 4.9 | 5.97 | -9.8 | 1.92 | 5.61 | 7.91 | no |
| 2 | 8 | 4 | 2 | 5.6 | 5.95 | -9.8 | 1.86 | 5.61 | 7.65 | no |
| 2.5 | 5 | 3 | 1.4 | 3.5 | 6.81 | -2.6 | 2.26 | 5.68 | 8.96 | no |
| 2.5 | 5 | 3 | 2 | 4.2 | 6.80 | -2.6 | 2.14 | 5.68 | 8.71 | no |
| 2.5 | 5 | 4 | 1.4 | 2.8 | 6.03 | -3.8 | 3.34 | 5.70 | 8.85 | no |
| 2.5 | 5 | 4 | 2 | 3.5 | 6.01 | -3.8 | 3.25 | 5.70 | 8.52 | no |
| 2.5 | 8 | 3 | 1.4 | 0.9 | 6.97 | -3.0 | 3.30 | 5.75 | 10.28 | no |
| 2.5 | 8 | 3 | 2 | 1.6 | 6.95 | -3.0 | 3.17 | 5.75 | 9.90 | no |
| 2.5 | 8 | 4 | 1.4 | -0.5 | 6.37 | -5.0 | 12.67 | 5.78 | 10.87 | no |
| 2.5 | 8 | 4 | 2 | 0.2 | 6.33 | -5.0 | 11.94 | 5.78 | 10.39 | no |

## A: complementary current-reuse CS + series-peaked cascode

- gm/ID from fT: NMOS fT >= 8 f_high -> gm/ID 7.5 /V; PMOS fT >= 3 f_high -> gm/ID 9 /V (typical, L = 0.13 um)
- budget: 4.97 mW at typical, so that ff_cold lands at 95% of the 6 mW row; first stage I1 = gm1_Rs / (z0 (gm/ID_n + gm/ID_p)) = 1.82 mA (gm1 Rs = 1.5), cascode I2 = the rest = 2.24 mA, Iref = I1/20
- stage 1: mn1 37.5 um, mp1 137.5 um: gm1 = 29.1 mS, ro1 = 575 ohm; match (RF + ro1)/(1 + gm1 ro1) = 50 ohm -> RF = 312 ohm; Av1 = (gm1 RF - 1) ro1/(RF + ro1) = A0 (1 - 1/(gm1 Rs)) = 5.23 (14.4 dB)
- input: C_in1 = Cgs + Cgd (1 + Av1) of both = 558 fF; L1 = z0^2 C_in1 = 1.40 nH (constant-k section keeps Zin ~ z0 up to ~2/sqrt(L1 C_in1)); C1: |X| = z0/4 at f_low -> 5.06 pF
- stage 2: m2 = m3 = 47.5 um (m2 at mn1's |VGS| = 0.679 V: I2 = 2.11 mA, gm2 = 16.4 mS); series peaking L2 = R_out1^2 (C_out1 + C_in2)/2 with R_out1 = ro1 || (RF + z0)/(1 + gm1 z0) = 117 ohm, C_out1 = 104 fF, C_in2 = 87 fF -> 1.32 nH (resonance with C_in2 at 14.9 GHz)
- output: L-match of Q 2 at f0 = 3.51 GHz lifts z0 to R_d = z0 (1 + Q^2) = 250 ohm at the drain; shunt L3 = 1/(w0 (Q/R_d + w0 C_d)) with C_d = 32 fF -> 5.21 nH; series C2 = 1/(w0 Q z0) = 0.45 pF; Av2 ~ gm2 R_d sqrt(z0/R_d) = 1.83

| device | size | why |
|---|---|---|
| mn1 | sg13_lv_nmos W 37.5 um, L 0.13 um, 15 fingers | first-stage NMOS at gm/ID 7.5 /V (fT >= 8 f_high), I1 = 1.82 mA |
| mp1 | sg13_lv_pmos W 137.5 um, L 0.13 um, 55 fingers | first-stage PMOS (current reuse with mn1) at gm/ID 9 /V (fT >= 3 f_high) |
| mb | sg13_lv_pmos W 7 um, L 0.13 um, 3 fingers | mirror reference diode: mp1 carries 20x its current |
| mpu | sg13_lv_pmos W 1 um, L 0.13 um, 1 fingers | pulls pb (and mp1's gate) to vdd when en is low: block off |
| men | sg13_lv_nmos W 2 um, L 0.13 um, 1 fingers | reference switch, closed when en is high |
| m2 | sg13_lv_nmos W 47.5 um, L 0.13 um, 19 fingers | cascode input, DC-coupled to out1 through L2: mirrors mn1's current density |
| m3 | sg13_lv_nmos W 47.5 um, L 0.13 um, 19 fingers | cascode device, gate at vdd: x2 settles one |VGS| below vdd |
| rb | rppd 1 x 24.8 um | reference resistor: Iref = (vdd - Vsg) / rb = 93 uA |
| rbp | rppd 0.5 x 0.85 um | mp1's gate bias feed: rbp cc = 1 ns (as C's) so mp1's gate follows the mirror at wake-up |
| rf | rppd 2 x 2.15 um | feedback rppd, 312 ohm: sets the input match with gm1 and ro1 |
| c1 | cmim 58 x 58 um | input series MIM: |X| = z0/4 at the lower band edge |
| cc | cmim 34 x 34 um | couples the input to mp1's gate: 10x mp1's gate capacitance (under 10 % loss) |
| c2 | cmim 17.5 x 17.5 um | output series MIM of the L-match (Q 2 at the band centre) |
| l1 | 2 turns, w 8 um, s 2.5 um, d_out 188.5 um (octagon) | input constant-k inductor, 1.40 nH |
| l2 | 2 turns, w 8 um, s 2.5 um, d_out 181 um (octagon) | series-peaking inductor, 1.32 nH, splits out1's and the cascode's capacitance |
| l3 | 4 turns, w 8 um, s 2.5 um, d_out 237 um (octagon) | output shunt inductor to vdd, 5.21 nH (also the cascode's DC feed) |

| coil | L (nH, mean of the three forms) | Q stated at 4 GHz | reason |
|---|---|---|---|
| l1 | 1.40 | 8.9 | metal bound 8.9 at 4 GHz, below the cap 10 (NOTES.md reports a measured SG13G2 4-turn TopMetal2 coil (5.01 nH) with peak Q 16 near 5 GHz and a simulated 3.9 nH coil with Q about 6 at 2.45 GHz; the metal-only bound leaves out substrate and proximity loss); Q_LOW = 6 for a sensitivity run |
| l2 | 1.32 | 8.8 | metal bound 8.8 at 4 GHz, below the cap 10 (NOTES.md reports a measured SG13G2 4-turn TopMetal2 coil (5.01 nH) with peak Q 16 near 5 GHz and a simulated 3.9 nH coil with Q about 6 at 2.45 GHz; the metal-only bound leaves out substrate and proximity loss); Q_LOW = 6 for a sensitivity run |
| l3 | 5.20 | 10.0 | 10 at 4 GHz: NOTES.md reports a measured SG13G2 4-turn TopMetal2 coil (5.01 nH) with peak Q 16 near 5 GHz and a simulated 3.9 nH coil with Q about 6 at 2.45 GHz; the metal-only bound leaves out substrate and proximity loss, so the design states 10, below the measured peak and the metal bound 14.7; Q_LOW = 6 for a sensitivity run |

| corner | device | W (um) | ID (mA) | gm/ID (1/V) | VGS (V) | VDS (V) | fT (GHz) | gamma |
|---|---|---|---|---|---|---|---|---|
| tt | mn | 37.5 | 1.729 | 7.7 | 0.679 | 0.679 | 41.7 | 0.84 |
| tt | mp | 137.5 | 1.729 | 9.1 | 0.600 | 0.521 | 14.6 | 1.44 |
| tt | m2 | 47.5 | 2.031 | 7.9 | 0.679 | 0.530 | 38.8 | 0.85 |
| tt | m3 | 47.5 | 2.031 | 7.9 | 0.670 | 0.670 | 39.9 | 0.84 |
| tt | mb | 7 | 0.093 | 9.0 | 0.600 | 0.600 | 15.3 | 1.42 |
| ss_hot | mn | 37.5 | 1.496 | 7.5 | 0.693 | 0.693 | 36.7 | 0.86 |
| ss_hot | mp | 137.5 | 1.496 | 8.8 | 0.635 | 0.447 | 12.6 | 1.47 |
| ss_hot | m2 | 47.5 | 1.676 | 7.8 | 0.693 | 0.462 | 32.8 | 0.88 |
| ss_hot | m3 | 47.5 | 1.676 | 7.9 | 0.678 | 0.678 | 34.3 | 0.86 |
| ss_hot | mb | 7 | 0.086 | 8.6 | 0.635 | 0.635 | 14.1 | 1.41 |
| ff_cold | mn | 37.5 | 1.958 | 7.9 | 0.667 | 0.667 | 45.7 | 0.81 |
| ff_cold | mp | 137.5 | 1.958 | 9.8 | 0.569 | 0.593 | 17.0 | 1.43 |
| ff_cold | m2 | 47.5 | 2.400 | 8.0 | 0.667 | 0.597 | 44.1 | 0.81 |
| ff_cold | m3 | 47.5 | 2.400 | 8.0 | 0.663 | 0.663 | 44.8 | 0.81 |
| ff_cold | mb | 7 | 0.098 | 9.9 | 0.569 | 0.569 | 16.7 | 1.43 |

| corner | S21 | NF | S11 | Pdc (mW) | wake-up (ns) | K min | abs(Delta) max | S22 | S12 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10.7 | 5.76 | -11.8 | 4.62 | 22 | 1.69 | 0.95 | -1.1 | -58.4 |
| ss_hot | 7.9 | 7.45 | -11.2 | 3.71 | 27 | 2.76 | 0.93 | -1.0 | -57.7 |
| ff_cold | 12.6 | 4.23 | -12.5 | 5.61 | 19 | 1.05 | 0.96 | -1.2 | -59.4 |

## B: CS with active follower feedback, noise-cancelling CS + follower combiner

- budget: 4.02 mW at typical (ff_cold at 95% of the power row); input device I1 = 20% of it = 0.67 mA
- core: m1 32.5 um at gm/ID 10: gm1 = 6.9 mS, x = Vgs1 = 0.606 V; y must sit at Vgs3 + Vdsat2 + 0.1 V = 1.00 V for the combiner: RL = (vdd - y)/I1 = 300 ohm, Av = gm1 (RL || ro1) = 1.80, i.e. (gm/ID)_1 (vdd - y) at most
- match: Zin = 1/(gm_f (1 - Av)) = z0 -> gm_f = 7.14 mS, follower at gm/ID 10: I_f = 714 uA, sink rppd Rs = x/I_f = 849 ohm; the follower's gate is AC-coupled from y (cfb) and held at the enable level through rg, so x = V(en) - Vgs_f = 0.536 V: the DC follower would put y at x + Vgs_f, at the rail
- noise cancelling: M1's noise reaches x as alpha = gm_f Rs'/(1 + gm_f Rs') = 0.252 of y; the combiner (m2 CS from x, m3 follower from y, one current I2 = 1.97 mA: current reuse) cancels it at gm2/gm3 = 1/alpha = 4.0; with m2 at m1's density gm2 = 20 mS, full cancellation would need gm/ID_3 = 2.6 /V; gm/ID_3 = 8 keeps gain: S21 ~ (gm3 Av + gm2)/(1/z0 + gm3) = 1.36 (2.7 dB), and cancels 32 % of M1's noise
- bias over the corners: x = V(en) - Vgs_f follows the threshold, so m1 carries 0.15-1.28 mA (8.7x) and the power moves 1.22-5.74 mW: B's design needs a replica bias for x before its gain can be judged at the corners

| device | size | why |
|---|---|---|
| m1 | sg13_lv_nmos W 32.5 um, L 0.13 um, 13 fingers | CS input at gm/ID 10 /V; its channel noise is the one cancelled |
| mf | sg13_lv_nmos W 32.5 um, L 0.13 um, 13 fingers | active feedback: source follower from y (through cfb) back to the input x |
| m2 | sg13_lv_nmos W 95 um, L 0.13 um, 38 fingers | combiner CS from x; mirrors m1's current density (same gate), drives the output |
| m3 | sg13_lv_nmos W 47.5 um, L 0.13 um, 19 fingers | combiner follower from y, stacked on m2 (current reuse): output node o |
| rl | rppd 2 x 2.05 um | m1's load, 300 ohm: the drop that leaves y where the combiner needs it |
| rs | rppd 1 x 3 um | current sink of the follower at the input (a resistor: less noise than a transistor) |
| rg | rppd 0.5 x 8.65 um | holds mf's gate at the enable level: en low turns mf off, x and every branch follow; rg cfb = 2 ns |
| cin | cmim 58 x 58 um | input DC block: |X| = z0/4 at the lower band edge |
| cout | cmim 58 x 58 um | output DC block: |X| = z0/4 at the lower band edge |
| cfb | cmim 17 x 17 um | couples y to mf's gate: 10x its gate capacitance |

| corner | device | W (um) | ID (mA) | gm/ID (1/V) | VGS (V) | VDS (V) | fT (GHz) | gamma |
|---|---|---|---|---|---|---|---|---|
| tt | m1 | 32.5 | 0.531 | 10.6 | 0.553 | 1.040 | 22.9 | 0.90 |
| tt | mf | 32.5 | 0.654 | 10.3 | 0.588 | 0.647 | 25.4 | 0.85 |
| tt | m2 | 95 | 1.090 | 12.4 | 0.553 | 0.404 | 17.5 | 0.81 |
| tt | m3 | 47.5 | 1.090 | 9.7 | 0.592 | 0.796 | 28.0 | 0.86 |
| ss_hot | m1 | 32.5 | 0.147 | 15.2 | 0.479 | 1.100 | 10.7 | 0.83 |
| ss_hot | mf | 32.5 | 0.620 | 9.8 | 0.609 | 0.661 | 24.1 | 0.86 |
| ss_hot | m2 | 95 | 0.299 | 17.1 | 0.479 | 0.525 | 7.8 | 0.77 |
| ss_hot | m3 | 47.5 | 0.299 | 13.9 | 0.518 | 0.615 | 12.3 | 0.84 |
| ff_cold | m1 | 32.5 | 1.283 | 8.8 | 0.624 | 0.841 | 40.0 | 0.80 |
| ff_cold | mf | 32.5 | 0.679 | 10.9 | 0.570 | 0.636 | 26.2 | 0.82 |
| ff_cold | m2 | 95 | 2.597 | 9.7 | 0.624 | 0.162 | 28.3 | 0.82 |
| ff_cold | m3 | 47.5 | 2.597 | 7.9 | 0.660 | 1.098 | 49.3 | 0.78 |

| corner | S21 | NF | S11 | Pdc (mW) | wake-up (ns) | K min | abs(Delta) max | S22 | S12 |
|---|---|---|---|---|---|---|---|---|---|
| tt | -1.5 | 7.08 | -14.3 | 2.73 | 14 | 2.18 | 0.88 | -12.0 | -20.3 |
| ss_hot | -8.8 | 11.06 | -8.7 | 1.22 | 22 | 1.97 | 0.78 | -4.4 | -18.3 |
| ff_cold | 2.7 | 4.41 | -13.5 | 5.74 | 12 | 2.34 | 0.94 | -12.8 | -23.5 |

## C: resistive-feedback complementary CS into 50 ohm (as built)

- C as built: gm = gm_n + gm_p = 38.2 mS at 2.82 mA (gm/ID 7.4 / 6.1 /V), RF = 115 ohm, load 50 ohm || ro = 44.3 ohm
- Zin = (RF + RL)/(1 + gm RL) = 59.1 ohm (specification: Zin = 1/gm = 26.2 ohm at RL >> RF)
- Av = (gm RF - 1) RL/(RF + RL) = 0.94 (-0.5 dB): into 50 ohm the gain is bounded by gm RL ~ RL/Zin ~ 1; reaching 15 dB needs gm RL = 5.6, i.e. gm ~ 126 mS and a match lost (Zin ~ 1/gm = 8 ohm)
- F = 1 + 4/Av + gamma with Av = RF/Rs = 2.30, gamma = 1.18: 5.9 dB at low frequency

| device | size | why |
|---|---|---|
| mn | sg13_lv_nmos W 55 um, L 0.13 um, 22 fingers | as built (spec/sizing_c.toml, signed off) |
| mp | sg13_lv_pmos W 95 um, L 0.13 um, 38 fingers | as built (spec/sizing_c.toml, signed off) |
| mb | sg13_lv_pmos W 4.75 um, L 0.13 um, 2 fingers | as built (spec/sizing_c.toml, signed off) |
| mpu | sg13_lv_pmos W 1 um, L 0.13 um, 1 fingers | as built (spec/sizing_c.toml, signed off) |
| men | sg13_lv_nmos W 2 um, L 0.13 um, 1 fingers | as built (spec/sizing_c.toml, signed off) |
| rb | rppd 1 x 11.4 um | as built (spec/sizing_c.toml, signed off) |
| rbp | rppd 0.5 x 1 um | as built (spec/sizing_c.toml, signed off) |
| rf | rppd 4 x 1.5 um | as built (spec/sizing_c.toml, signed off) |
| cin | cmim 70 x 70 um | as built (spec/sizing_c.toml, signed off) |
| cout | cmim 70 x 70 um | as built (spec/sizing_c.toml, signed off) |
| cc | cmim 35 x 35 um | as built (spec/sizing_c.toml, signed off) |
| dant | dpantenna 0.48 x 0.48 um | as built (spec/sizing_c.toml, signed off) |

| corner | device | W (um) | ID (mA) | gm/ID (1/V) | VGS (V) | VDS (V) | fT (GHz) | gamma |
|---|---|---|---|---|---|---|---|---|
| tt | mn | 55 | 2.823 | 7.4 | 0.692 | 0.692 | 44.3 | 0.84 |
| tt | mp | 95 | 2.823 | 6.1 | 0.717 | 0.508 | 22.2 | 1.61 |
| tt | mb | 4.75 | 0.159 | 6.2 | 0.717 | 0.717 | 25.7 | 1.44 |
| ss_hot | mn | 55 | 2.354 | 7.3 | 0.702 | 0.702 | 38.1 | 0.86 |
| ss_hot | mp | 95 | 2.354 | 5.9 | 0.750 | 0.438 | 18.4 | 1.68 |
| ss_hot | mb | 4.75 | 0.141 | 6.0 | 0.750 | 0.750 | 23.2 | 1.41 |
| ff_cold | mn | 55 | 3.299 | 7.5 | 0.684 | 0.684 | 49.7 | 0.80 |
| ff_cold | mp | 95 | 3.299 | 6.6 | 0.682 | 0.576 | 26.8 | 1.53 |
| ff_cold | mb | 4.75 | 0.175 | 6.6 | 0.682 | 0.682 | 28.8 | 1.47 |

| corner | S21 | NF | S11 | Pdc (mW) | wake-up (ns) | K min | abs(Delta) max | S22 | S12 |
|---|---|---|---|---|---|---|---|---|---|
| tt | -0.6 | 7.46 | -13.3 | 3.58 | 19 | 1.52 | 0.87 | -20.4 | -10.7 |
| ss_hot | -3.2 | 9.93 | -13.3 | 2.85 | 24 | 1.85 | 0.83 | -20.0 | -9.8 |
| ff_cold | 1.5 | 5.36 | -13.1 | 4.38 | 14 | 1.29 | 0.91 | -19.3 | -11.5 |

## Hand against simulation: C at typical (schematic view)

| row | hand | simulated | difference |
|---|---|---|---|
| s21_db | -0.6 | -0.7 | +0.14 |
| nf_db | 7.46 | 7.54 | -0.08 |
| s11_db | -13.3 | -13.7 | +0.40 |
| pdc_mw | 3.58 | 3.41 | 1.05x |
| wakeup_ns | 19 | 25 | 0.75x |
| k_min | 1.52 | 1.61 | -0.09 |
| delta_max | 0.87 | 0.87 | +0.00 |

What the hand model leaves out, and where it shows: the MIM plates' and wiring capacitance, induced gate noise and the bias network's noise (NF reads low), the PSP model's non-quasi-static and gate-resistance effects at the upper band edge, and the large-signal path of the wake-up (the model charges each node with a fixed current and adds 3 time constants; the transient charges the DC blocks through devices that turn on gradually).

