# [dant] -0.48 um wide: must stop naming [dant] w with "must be positive"
block = "lna_c"
[dant]
model = "dpantenna"
w = "-0.48 um"
l = "0.48 um"
