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
