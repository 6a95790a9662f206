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
find = 'limit = "100 ns"'
replace = 'limit = "100 fortnights"'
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
find = 'limit = "4 dB"'
replace = 'limit = "5 dB"'
expect = ["nf_db", "revision_reason"]

[[case]]
name = "limit moved by more than 2x (6 dB)"
find = '''limit = "15 dB"
binding = true
revision_reason = ""'''
replace = '''limit = "8.9 dB"
binding = true
revision_reason = "hand analysis says so"'''
expect = ["s21_db", "factor of 2"]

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
