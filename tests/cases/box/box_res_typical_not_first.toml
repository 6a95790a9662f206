# heron-reuse: the specification's table and the benches' conditions.
#
# Every row carries the specification's figure as its limit, for good: no row is
# ever eased. heron/spec.py holds each row to the specification's table (its
# figure, its kind, the window it is taken over, its strictness) and refuses a
# file that differs, naming the row and the figure. A stretch row the
# specification names without a figure carries our `target` instead, printed and
# gating nothing. Values are strings with a unit ("15 dB", "2.515 GHz"); a wrong
# unit stops the run with the file, the row and the fix.

[band]
# Binding band of every S-parameter and noise row.
f_low = "2.515 GHz"
f_high = "4.9 GHz"
points = 24            # count of linear points in the band (both edges included)

[stability]
# K > 1 and |Delta| < 1 must hold at every point of this window.
f_low = "0.1 GHz"
f_high = "20 GHz"
points = 400

[ports]
z0 = "50 ohm"

[supply]
vdd = "1.2 V"

[wakeup]
# Enable-step bench: a small tone rides through the step; wake-up is the time
# from enable crossing half the supply until S21 stays within `settle` of its
# final value.
tone = "3.7 GHz"       # band centre on a 100 MHz grid
tone_power = "-40 dBm" # small signal: keeps the envelope a gain measurement
t_enable = "10 ns"     # enable edge start
t_rise = "0.1 ns"
t_stop = "160 ns"      # enable at 10 ns + 100 ns (the limit) + the 40 ns final window + 10 ns
# NOTES.md: 5 ps gave the same result as 1 ps; 10 ps gave the same wake-up as 5 ps,
# within 0.01 ns, at each of lna_c's seven verification cells of the box (schematic)
# and at ss_hot extracted (30.80 ns both), and the envelope's level within 0.002 dB
# (heron/measure.py resamples it by 6-point Lagrange), at half the cost of the
# extracted run
t_step = "10 ps"
settle = "1 dB"
final_window = "40 ns" # the final value is the mean envelope over the last 40 ns

[twotone]
# Two-tone IIP3 bench: two tones of equal available power in series behind the
# 50 ohm source, one run per power. Both tones sit on a grid of their spacing,
# so one period of it holds whole periods of the tones and of both IM3 products
# (3.68 and 3.71 GHz, in band): the spectrum is taken over that window after
# t_settle, and every line falls on a bin.
# The spacing's period sets the run's length, but a wide spacing reads a false
# IIP3: the beat between the tones modulates the bias (rf and the mirror have
# time constants of a few ns) only when it is slow enough. lna_c's schematic at
# ff_cold read 6.52, 6.62, 6.88, 8.20 and 9.74 dBm at 5, 10, 20, 50 and 100 MHz;
# P1dB + 9.6 dB of a single-tone sweep says 6.69 dBm. 10 MHz is within 0.15 dB of
# 5 MHz at every corner, and its 100 ns window costs about 50 s a run extracted.
f1 = "3.69 GHz"
f2 = "3.7 GHz"
# Weakly nonlinear: about 40 dB below the IIP3 C reaches, 25 dB below the
# specification's -10 dBm; the bench refuses its figure unless IM3 rises 3 +- 0.5
# and the tones 1 +- 0.2 dB/dB between the powers (heron/check.py)
powers = ["-35 dBm", "-30 dBm"]
t_settle = "10 ns"     # on lna_c the IIP3 read after 10, 20 and 40 ns agreed within 0.07 dB
t_step = "20 ps"       # IIP3 within 0.02 dB of 10 and 5 ps runs (schematic and extracted, ff_cold)

[montecarlo]
# Fixed-seed Monte Carlo at the typical corner (tt: 27 C, 1.2 V): sample i of a
# kind runs sp, noise and op with `.option seed = seed_base + i`, each in a
# folder of its own. CI runs `samples` of the kinds in ci_kinds on both views
# and holds every sample against the binding rows like a corner; `make mc` runs
# MC_N (default 60) of every kind. Both kinds run in CI: the process kind found
# lna_c's S11 beyond the span of the named corners (README, Monte Carlo).
seed_base = 1
samples = 20
ci_kinds = ["mismatch", "process"]

[[montecarlo.kind]]
name = "mismatch"
sort = "mismatch"
mos = "mos_tt_mismatch"
res = "res_typ_mismatch"
cap = "cap_typ_mismatch"
why = """Local variation: each device instance draws its own threshold, mobility,
width and length (MOS), sheet and geometry (rppd) and area capacitance (MIM)
around the typical process; what matching does to a block. The corners do not
cover it: they move every device of a kind together."""

[[montecarlo.kind]]
name = "process"
sort = "stat"
mos = "mos_tt_stat"
res = "res_typ_stat"
cap = "cap_typ_stat"
why = """Global variation: one draw of the process for the whole die (every device
of a kind moves together), the spread the corner sections are meant to bound.
It checks that the named corners hold the distribution's tails; where they do
not (lna_c: S11, S22, the off current), its samples are held like corners."""

# ---- the corner box ------------------------------------------------------------
# The binding check: every block is held at every cell of this box, each its own
# ngspice run (the section names sit in the deck). MOS, rppd and MIM corners are
# independent process variations, so no pairing of them is assumed: a block whose
# bias is referenced to an rppd has its worst power and stability at fast MOS with
# a LOW rppd sheet, the opposite of C's gain. 5 x 3 x 3 x 3 x 3 = 405 cells, the
# typical (mos_tt, res_typ, cap_typ, 27 C, 1.2 V) at the centre; each cell is named
# from its coordinates, e.g. ss-rbcs-cwcs-85C-1.14V.
# The search (heron/box.py) runs sp and op at each cell on the schematic: per block
# and row the worst cell (the enable step's by its proxy, the slowest bias charge),
# its value and the count of failing cells, in build/<block>/box.json. Every bench
# of both views then runs at the union of the rows' worst cells and the typical
# cell (heron/simulate.py); those are the cells the misses list holds.
# search: the cells CI's search runs: "vertices" (the centre and every cell with
# each coordinate at an extreme, 81; every MOS section counts as an extreme) or
# "all". `make box` runs all 405 and writes the report that shows every block's
# worst cells are vertices (docs/corner_box.md).
[box]
mos = ["mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"]
res = ["res_bcs", "res_typ", "res_wcs"]       # rppd sheet: typical, 9.7 % low, 9.7 % high
cap = ["cap_typ", "cap_bcs", "cap_wcs"]       # MIM: typical, 10 % low, 10 % high
temp = ["-40 degC", "27 degC", "85 degC"]     # the industrial range of a sensor node
vdd = ["1.14 V", "1.2 V", "1.26 V"]           # the LNA's regulated rail, +-5 %
extraction = "typ"    # klayout-pex has one typical interconnect stack for SG13G2
search = "vertices"

# ---- named corners --------------------------------------------------------------
# Names kept for reports: each is a cell of the box (tt is its centre); the binding
# check is the box, not these three. klayout-pex has one typical interconnect stack
# for SG13G2, so every cell is paired with extraction corner "typ".

[[corner]]
name = "tt"
mos = "mos_tt"
res = "res_typ"
cap = "cap_typ"
temp = "27 degC"
vdd = "1.2 V"
extraction = "typ"
why = "Typical process, room temperature, nominal supply."

[[corner]]
name = "ss_hot"
mos = "mos_ss"
res = "res_bcs"
cap = "cap_wcs"
temp = "85 degC"
vdd = "1.14 V"
extraction = "typ"
why = """Slow, hot and low: slow MOS and 85 C (industrial range of a sensor node)
lower gm; the low rppd sheet (res_bcs) lowers C's feedback resistor, which
lowers its gain; cap_wcs adds 10 % MIM C; the supply is the LDO's -5 % edge (the
LNA rail of a duty-cycled radio is regulated). C's worst gain cell when the
corners were chosen; the box now finds each block's worst cells."""

[[corner]]
name = "ff_cold"
mos = "mos_ff"
res = "res_wcs"
cap = "cap_bcs"
temp = "-40 degC"
vdd = "1.26 V"
extraction = "typ"
why = """Fast, cold and high: fast MOS, -40 C and the +5 % supply edge draw the most
current from C's self-biased stage; the high rppd sheet (res_wcs) raises its loop
gain. Not the worst power cell of a block biased from an rppd (a low sheet raises
its current): the box finds each block's worst cells."""

# ---- rows --------------------------------------------------------------------
# kind: min  -> the figure must be >= limit (or > with strict = true)
#       max  -> the figure must be <= limit (or < with strict = true)
#       window_min / window_max -> the curve must hold the limit at every point
#             of the window named by `over`; the figure is its worst point
#       zero -> a count that must be 0
# over: band | stability | dc | step | layout (the figure code takes each
#       windowed figure over the window its row names)
# binding rows gate; stretch rows are measured and printed and gate nothing.

[[row]]
name = "s21_db"
what = "S21, band minimum"
kind = "window_min"
over = "band"
limit = "15 dB"
binding = true

[[row]]
name = "nf_db"
what = "Noise figure (referred to 290 K), band maximum"
kind = "window_max"
over = "band"
limit = "4 dB"
binding = true

[[row]]
name = "s11_db"
what = "S11, band maximum"
kind = "window_max"
over = "band"
limit = "-10 dB"
binding = true

[[row]]
name = "pdc_mw"
what = "DC power from the supply, enabled"
kind = "max"
over = "dc"
limit = "6 mW"
binding = true

[[row]]
name = "wakeup_ns"
what = "Time from enable at half supply until S21 stays within 1 dB of final"
kind = "max"
over = "step"
limit = "100 ns"
binding = true

[[row]]
name = "k_min"
what = "Rollett K, minimum over 0.1-20 GHz"
kind = "window_min"
over = "stability"
strict = true
limit = "1"
binding = true

[[row]]
name = "delta_max"
what = "|Delta| = |S11 S22 - S12 S21|, maximum over 0.1-20 GHz"
kind = "window_max"
over = "stability"
strict = true
limit = "1"
binding = true

# Stretch rows: measured and printed, gating nothing. IIP3 carries the
# specification's figure; the others it names without one, and carry our target.

[[row]]
name = "iip3_dbm"
what = "Input IP3, two tones in band, the worse of the two IM3 products"
kind = "min"
over = "band"
limit = "-10 dBm"
binding = false

[[row]]
name = "s22_db"
what = "S22, band maximum"
kind = "window_max"
over = "band"
target = "-10 dB"
binding = false

[[row]]
name = "s12_db"
what = "S12 (reverse isolation), band maximum"
kind = "window_max"
over = "band"
target = "-20 dB"
binding = false

[[row]]
name = "ioff_ua"
what = "Supply current with enable low"
kind = "max"
over = "dc"
target = "1 uA"
binding = false

[[row]]
name = "area_mm2"
what = "Layout bounding-box area"
kind = "max"
over = "layout"
target = "0.1 mm2"
binding = false
