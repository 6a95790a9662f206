# a width given in GHz: must stop naming [mn] w
block = "lna_c"
[mn]
model = "sg13_lv_nmos"
w = "80 GHz"
l = "0.13 um"
ng = 32
