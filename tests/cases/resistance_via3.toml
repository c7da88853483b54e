description = "Metal3 bar and Metal4 bar, 4 um wide, overlapping 4 um and joined by one row of 2 Via3 cuts of 0.19 um at a 0.41 um pitch at the overlap's centre, terminals 1 um deep at the far ends"
layers = ["Metal3", "Via3", "Metal4"]

[[shapes]]
layer = "Metal3"
box = [0.0, 0.0, 24.0, 4.0]

[[shapes]]
layer = "Metal4"
box = [20.0, 0.0, 44.0, 4.0]

# cuts centred on (22, 2)
[[shapes]]
layer = "Via3"
boxes = [
    [21.7, 1.905, 21.89, 2.095],
    [22.11, 1.905, 22.3, 2.095],
]

[terminals.a]
layer = "Metal3"
box = [0.0, 0.0, 1.0, 4.0]

[terminals.b]
layer = "Metal4"
box = [43.0, 0.0, 44.0, 4.0]

# hand count
# Metal3 from its terminal to the cuts: 22 - 1 = 21 um, 21 / 4 = 5.25 squares
# Metal4 from the cuts to its terminal: 43 - 22 = 21 um, 5.25 squares
# 2 cuts of 9 ohm in parallel: 9 / 2 = 4.5 ohm
[hand]
squares = { Metal3 = 5.25, Metal4 = 5.25 }
cuts = { Via3 = 2 }
