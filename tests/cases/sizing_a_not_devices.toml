# TOML, but mn1 is a single value, not a table of the device's fields: must stop naming the file,
# mn1 and the fix (write [mn1] and its fields under it)
block = "lna_a"
mn1 = "37.5 um"
