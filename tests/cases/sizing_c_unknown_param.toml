# a device parameter the kit's MOS does not take (wf): must stop naming [mn] and wf
block = "lna_c"
[mn]
model = "sg13_lv_nmos"
w = "80 um"
l = "0.13 um"
ng = 32
wf = "2.5 um"
