description = "Metal2 bar and Metal3 bar, 4 um wide, overlapping 4 um and joined by one column of 3 Via2 cuts of 0.19 um at a 0.41 um pitch at the overlap's centre, terminals 1 um deep at the far ends"
layers = ["Metal2", "Via2", "Metal3"]

[[shapes]]
layer = "Metal2"
box = [0.0, 0.0, 24.0, 4.0]

[[shapes]]
layer = "Metal3"
box = [20.0, 0.0, 44.0, 4.0]

# cuts centred on (22, 2)
[[shapes]]
layer = "Via2"
boxes = [
    [21.905, 1.495, 22.095, 1.685],
    [21.905, 1.905, 22.095, 2.095],
    [21.905, 2.315, 22.095, 2.505],
]

[terminals.a]
layer = "Metal2"
box = [0.0, 0.0, 1.0, 4.0]

[terminals.b]
layer = "Metal3"
box = [43.0, 0.0, 44.0, 4.0]

# hand count
# Metal2 from its terminal to the cuts: 22 - 1 = 21 um, 21 / 4 = 5.25 squares
# Metal3 from the cuts to its terminal: 43 - 22 = 21 um, 5.25 squares
# 3 cuts of 9 ohm in parallel: 9 / 3 = 3 ohm
[hand]
squares = { Metal2 = 5.25, Metal3 = 5.25 }
cuts = { Via2 = 3 }
