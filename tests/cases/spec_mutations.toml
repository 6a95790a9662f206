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
find = '''vdd = "1.2 V"
extraction = "typ"'''
replace = '''vdd = "1.2 V"
extraction = "cmax"'''
expect = ["(tt) extraction", "cmax", "typ"]

[[case]]
name = "unknown extraction corner of the box"
find = 'extraction = "typ"    #'
replace = 'extraction = "cmax"    #'
expect = ["[box] extraction", "cmax", "typ"]

[[case]]
name = "limit tightened"
find = 'limit = "6 mW"'
replace = 'limit = "5 mW"'
expect = ["pdc_mw", "differs from the specification's figure 6 mW", "restore"]

[[case]]
name = "stretch row made binding"
find = '''target = "1 uA"
binding = false'''
replace = '''target = "1 uA"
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

# A limit never changes, whatever reason is written beside it.
[[case]]
name = "limit eased with a reason"
find = '''limit = "-10 dB"
binding = true'''
replace = '''limit = "-8 dB"
binding = true
revision_reason = "layout parasitics"'''
expect = ["s11_db", "revision_reason"]

[[case]]
name = "a row with a figure given a target"
find = 'limit = "-10 dBm"'
replace = 'target = "-12 dBm"'
expect = ["iip3_dbm", "target", "-10 dBm"]

[[case]]
name = "a row named without a figure given a limit"
find = 'target = "-20 dB"'
replace = 'limit = "-20 dB"'
expect = ["s12_db", "without a figure", "target"]

[[case]]
name = "K a minimum turned into a maximum"
find = '''kind = "window_min"
over = "stability"'''
replace = '''kind = "window_max"
over = "stability"'''
expect = ["k_min", "kind", "the specification's k_min > 1"]

[[case]]
name = "power held over the band"
find = '''kind = "max"
over = "dc"
limit = "6 mW"'''
replace = '''kind = "max"
over = "band"
limit = "6 mW"'''
expect = ["pdc_mw", "over", "dc"]

[[case]]
name = "band narrowed"
find = 'f_high = "4.9 GHz"'
replace = 'f_high = "4.5 GHz"'
expect = ["[band]", "specification's 2.515-4.9 GHz"]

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

# Ranges (heron/kit.py LIMITS): a condition outside what the kit's devices and models
# are rated and fitted for, or no plausible value at all, stops the run.
[[case]]
name = "corner supply ten times the rating (a decimal slip)"
find = 'vdd = "1.14 V"'
replace = 'vdd = "11.4 V"'
expect = ["[[corner]]", "ss_hot", "vdd", "11.4 V", "1.08 .. 1.32 V", "give the supply in V"]

[[case]]
name = "corner supply negative (a sign slip)"
find = 'vdd = "1.14 V"'
replace = 'vdd = "-1.14 V"'
expect = ["[[corner]]", "ss_hot", "vdd", "-1.14 V", "1.08 .. 1.32 V", "give the supply in V"]

[[case]]
name = "nominal supply ten times the rating"
find = 'vdd = "1.2 V"'
replace = 'vdd = "12 V"'
expect = ["[supply] vdd", "12 V", "1.08 .. 1.32 V", "give the supply in V"]

[[case]]
name = "corner at 1000 degC"
find = 'temp = "85 degC"'
replace = 'temp = "1000 degC"'
expect = ["[[corner]]", "ss_hot", "temp", "1000 degC", "-40 .. 125 degC", "give it in degC"]

[[case]]
name = "port impedance zero"
find = 'z0 = "50 ohm"'
replace = 'z0 = "0 ohm"'
expect = ["[ports] z0", "0 ohm", "1 .. 1000 ohm", "give a positive impedance"]

[[case]]
name = "port impedance negative"
find = 'z0 = "50 ohm"'
replace = 'z0 = "-50 ohm"'
expect = ["[ports] z0", "-50 ohm", "1 .. 1000 ohm", "give a positive impedance"]

[[case]]
name = "wake-up tone outside the band"
find = 'tone = "3.7 GHz"'
replace = 'tone = "7.4 GHz"'
expect = ["[wakeup] tone", "7.4 GHz", "outside the band", "move the tone into the band"]

[[case]]
name = "wake-up tone no small signal"
find = 'tone_power = "-40 dBm"'
replace = 'tone_power = "0 dBm"'
expect = ["[wakeup] tone_power", "0 dBm", "-100 .. -20 dBm", "small-signal"]

[[case]]
name = "wake-up time step zero"
find = 't_step = "10 ps"'
replace = 't_step = "0 ps"'
expect = ["[wakeup] t_step", "must be positive", "with its unit"]

[[case]]
name = "two-tone powers no small signal"
find = 'powers = ["-35 dBm", "-30 dBm"]'
replace = 'powers = ["-5 dBm", "0 dBm"]'
expect = ["[twotone] powers", "-5 dBm", "-100 .. -20 dBm"]

[[case]]
name = "band edge in Hz instead of GHz"
find = 'f_low = "2.515 GHz"'
replace = 'f_low = "2.515 Hz"'
expect = ["[band] f_low", "0.001 .. 100 GHz", "check the unit"]

[[case]]
name = "stability window past 100 GHz"
find = 'f_high = "20 GHz"'
replace = 'f_high = "200 GHz"'
expect = ["[stability] f_high", "200 GHz", "0.001 .. 100 GHz", "check the unit"]
