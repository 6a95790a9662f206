# [mn] given the PMOS model: mn is an NMOS slot of lna_c; must stop naming [mn] model and the fix
block = "lna_c"
[mn]
model = "sg13_lv_pmos"
w = "55 um"
l = "0.13 um"
ng = 22
