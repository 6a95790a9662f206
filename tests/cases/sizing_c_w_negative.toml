# [mn] -55 um wide (a sign slip): must stop with "must be positive", not with a finger-count fix
block = "lna_c"
[mn]
model = "sg13_lv_nmos"
w = "-55 um"
l = "0.13 um"
ng = 22
