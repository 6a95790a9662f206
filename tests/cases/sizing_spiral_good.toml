# a 2 nH octagon (3 turns, 10 um TopMetal2, 2 um space) that must load as kind "spiral"
block = "spiral_case"

[l1]
model = "inductor2"
turns = 3
w = "10 um"
s = "2 um"
d_out = "178 um"
