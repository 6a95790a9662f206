# [mn] 0 um wide: must stop with "must be positive", not with a finger-count fix
block = "lna_c"
[mn]
model = "sg13_lv_nmos"
w = "0 um"
l = "0.13 um"
ng = 22
