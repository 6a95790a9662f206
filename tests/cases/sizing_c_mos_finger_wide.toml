# [mn] 55 um on one finger: must stop naming [mn] and asking for more fingers
block = "lna_c"
[mn]
model = "sg13_lv_nmos"
w = "55 um"
l = "0.13 um"
ng = 1
