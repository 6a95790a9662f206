# [mp] given the NMOS model: mp is a PMOS slot of lna_c; must stop naming [mp] model and the fix
block = "lna_c"
[mp]
model = "sg13_lv_nmos"
w = "95 um"
l = "0.13 um"
ng = 38
