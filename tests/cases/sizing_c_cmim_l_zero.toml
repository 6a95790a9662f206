# [cin] 0 um long: must stop naming [cin] l with "must be positive"
block = "lna_c"
[cin]
model = "cap_cmim"
w = "70 um"
l = "0 um"
