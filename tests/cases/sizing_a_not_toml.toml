# block A's sizing written as YAML, not TOML: must stop naming the file and the fix, never a traceback
block: lna_a
mn1:
  model: sg13_lv_nmos
  w: 37.5 um
  l: 0.13 um
  ng: 15
