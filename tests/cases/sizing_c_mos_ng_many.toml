# [mn] on 200 fingers: must stop naming [mn] ng and the kit PCell's 100
block = "lna_c"
[mn]
model = "sg13_lv_nmos"
w = "500 um"
l = "0.13 um"
ng = 200
