# An out-of-reach record the tests hold to made-up attempt figures (tests/test_attempts.py):
# S21 marked out of reach for lna_c, three attempts within the power row.
block = "lna_c"
held = ["pdc_mw"]

[[attempt]]
name = "gain"
sizing = "gain.toml"
why = "the most gm the power row allows"

[[attempt]]
name = "nf"
sizing = "nf.toml"
why = "the lowest noise the power row allows"

[[attempt]]
name = "balanced"
sizing = "balanced.toml"
why = "match, stability and wake-up held, then gain"

[[row]]
name = "s21_db"
analysis = """A matched shunt-feedback stage into 50 ohm gives S21 = (gm RF - 1) RL / (RF + RL)
with RF = gm Rs RL: 15 dB needs gm = 132 mS, 6.6 mA of complementary current at gm/ID 10,
which is 7.9 mW at 1.2 V, beyond the 6 mW row."""
best = "9 dB"
best_attempt = "nf"
