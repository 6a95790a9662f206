# [mn] 1e9 um long: must stop naming [mn] l and the longest MOS the kit PCell draws
block = "lna_c"
[mn]
model = "sg13_lv_nmos"
w = "55 um"
l = "1e9 um"
ng = 22
