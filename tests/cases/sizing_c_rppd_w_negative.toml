# [rf] -4 um wide: must stop naming [rf] w with "must be positive"
block = "lna_c"
[rf]
model = "rppd"
w = "-4 um"
l = "1.5 um"
