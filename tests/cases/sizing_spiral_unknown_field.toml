# a spiral parameter the loader does not take (d_in: the inner diameter follows from the
# others): must stop naming the file, [l1] and d_in
block = "spiral_case"

[l1]
model = "inductor2"
turns = 3
w = "10 um"
s = "2 um"
d_out = "178 um"
d_in = "110 um"
