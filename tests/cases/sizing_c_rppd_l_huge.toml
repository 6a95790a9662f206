# [rf] 1e9 um long: must stop naming [rf] l and the kit PCell's maximum
block = "lna_c"
[rf]
model = "rppd"
w = "4 um"
l = "1e9 um"
