# [mn] 1e9 um wide (a width given in nm, or a slip of the exponent): must stop naming [mn] w
# and the widest device the layout draws
block = "lna_c"
[mn]
model = "sg13_lv_nmos"
w = "1e9 um"
l = "0.13 um"
ng = 22
