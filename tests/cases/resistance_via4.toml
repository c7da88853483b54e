description = "Metal4 bar and Metal5 bar, 4 um wide, overlapping 4 um and joined by a single Via4 cut of 0.19 um at the overlap's centre, terminals 1 um deep at the far ends"
layers = ["Metal4", "Via4", "Metal5"]

[[shapes]]
layer = "Metal4"
box = [0.0, 0.0, 24.0, 4.0]

[[shapes]]
layer = "Metal5"
box = [20.0, 0.0, 44.0, 4.0]

# the cut centred on (22, 2)
[[shapes]]
layer = "Via4"
box = [21.905, 1.905, 22.095, 2.095]

[terminals.a]
layer = "Metal4"
box = [0.0, 0.0, 1.0, 4.0]

[terminals.b]
layer = "Metal5"
box = [43.0, 0.0, 44.0, 4.0]

# hand count
# Metal4 from its terminal to the cuts: 22 - 1 = 21 um, 21 / 4 = 5.25 squares
# Metal5 from the cuts to its terminal: 43 - 22 = 21 um, 5.25 squares
# 1 cut of 9 ohm: 9 / 1 = 9 ohm
[hand]
squares = { Metal4 = 5.25, Metal5 = 5.25 }
cuts = { Via4 = 1 }
