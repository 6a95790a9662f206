# Bad-input cases for spec/spec.toml: each case edits the real spec text
# (first occurrence of `find` -> `replace`) and the loader must stop with an
# error that names the row and contains every string in `expect`.

[[case]]
name = "missing binding row"
find = 'name = "nf_db"'
replace = 'name = "nf_db_gone"'
expect = ["nf_db_gone", "unknown row"]

[[case]]
name = "wrong unit on a limit"
find = 'limit = "6 mW"'
replace = 'limit = "6 mA"'
expect = ["pdc_mw", "limit", "current", "power"]

[[case]]
name = "unknown unit"
find = 'limit = "60 ns"'
replace = 'limit = "60 fortnights"'
expect = ["wakeup_ns", "unknown unit"]

[[case]]
name = "unknown MOS corner"
find = 'mos = "mos_ss"'
replace = 'mos = "mos_sss"'
expect = ["ss_hot", "mos_sss", "mos_tt"]

[[case]]
name = "unknown extraction corner"
find = 'extraction = "typ"'
replace = 'extraction = "cmax"'
expect = ["tt", "extraction", "cmax"]

[[case]]
name = "limit moved without a reason"
find = 'limit = "6 mW"'
replace = 'limit = "5 mW"'
expect = ["pdc_mw", "revision_reason"]

[[case]]
name = "limit moved by more than 2x (6 dB)"
find = '''limit = "-10 dB"
binding = true
revision_reason = ""'''
replace = '''limit = "-16.5 dB"
binding = true
revision_reason = "hand analysis says so"'''
expect = ["s11_db", "factor of 2"]

[[case]]
name = "stretch row made binding"
find = '''limit = "1 uA"
binding = false'''
replace = '''limit = "1 uA"
binding = true'''
expect = ["ioff_ua", "stretch"]

[[case]]
name = "band edges swapped"
find = 'f_low = "2.515 GHz"'
replace = 'f_low = "5.5 GHz"'
expect = ["[band]", "f_low"]

[[case]]
name = "typical corner renamed"
find = 'name = "tt"'
replace = 'name = "typ"'
expect = ["tt"]

[[case]]
name = "a point count that is not a count"
find = 'points = 400'
replace = 'points = 0'
expect = ["[stability]", "points"]

# The table is fixed at the first milestone: a limit or a revision reason that
# differs from the [milestone] record stops the run, even with a written reason.
[[case]]
name = "limit moved after the milestone"
find = '''limit = "-10 dB"
binding = true
revision_reason = ""'''
replace = '''limit = "-12 dB"
binding = true
revision_reason = "tighter after layout"'''
expect = ["s11_db", "milestone", "2026-12-16", "restore"]

[[case]]
name = "revision reason edited after the milestone"
find = "Moved by the\nmost a revision may"
replace = "Moved by the\nmost a revision could"
expect = ["s21_db", "revision_reason", "milestone"]

[[case]]
name = "milestone record edited to follow a moved limit"
find = 'limits = { s21_db = "9 dB"'
replace = 'limits = { s21_db = "10 dB"'
expect = ["s21_db", "milestone", "9 dB", "10 dB"]

[[case]]
name = "two-tone IM3 product out of band"
find = 'f1 = "3.69 GHz"'
replace = 'f1 = "2.6 GHz"'
expect = ["[twotone]", "2 f1 - f2", "outside the band"]

[[case]]
name = "two tones off their common grid"
find = 'f1 = "3.69 GHz"'
replace = 'f1 = "3.63 GHz"'
expect = ["[twotone]", "whole multiples of their spacing"]

[[case]]
name = "two-tone at one power only"
find = 'powers = ["-35 dBm", "-30 dBm"]'
replace = 'powers = ["-35 dBm"]'
expect = ["[twotone] powers", "two or more"]

[[case]]
name = "two-tone powers not rising"
find = 'powers = ["-35 dBm", "-30 dBm"]'
replace = 'powers = ["-30 dBm", "-35 dBm"]'
expect = ["[twotone] powers", "rise strictly"]

[[case]]
name = "two-tone power in dB"
find = 'powers = ["-35 dBm", "-30 dBm"]'
replace = 'powers = ["-35 dB", "-30 dBm"]'
expect = ["[twotone] powers", "power_dbm"]

[[case]]
name = "two-tone step that does not divide the window"
find = 't_step = "20 ps"'
replace = 't_step = "3 ps"'
expect = ["[twotone]", "t_step must divide"]

[[case]]
name = "Monte Carlo kind mixing stat and mismatch sections"
find = 'mos = "mos_tt_mismatch"'
replace = 'mos = "mos_tt_stat"'
expect = ["[montecarlo]", "mismatch", "mos_tt_stat", "never mixes"]

[[case]]
name = "Monte Carlo sample count as a string"
find = 'samples = 20'
replace = 'samples = "20"'
expect = ["[montecarlo] samples", "integer"]

[[case]]
name = "Monte Carlo CI kind unknown"
find = 'ci_kinds = ["mismatch", "process"]'
replace = 'ci_kinds = ["local"]'
expect = ["[montecarlo] ci_kinds", "local"]
