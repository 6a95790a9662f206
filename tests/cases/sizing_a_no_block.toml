# TOML, but not a sizing file (a part of the spec file): no block line, must stop naming the file
# and what a sizing file gives
[band]
f_low = "2.515 GHz"
f_high = "4.9 GHz"
points = 24
