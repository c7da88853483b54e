description = "Metal1 bar and Metal2 bar, 4 um wide, overlapping 4 um and joined by 2 x 2 Via1 cuts of 0.19 um at a 0.41 um pitch at the overlap's centre, terminals 1 um deep at the far ends"
layers = ["Metal1", "Via1", "Metal2"]

[[shapes]]
layer = "Metal1"
box = [0.0, 0.0, 24.0, 4.0]

[[shapes]]
layer = "Metal2"
box = [20.0, 0.0, 44.0, 4.0]

# cuts centred on (22, 2)
[[shapes]]
layer = "Via1"
boxes = [
    [21.7, 1.7, 21.89, 1.89],
    [22.11, 1.7, 22.3, 1.89],
    [21.7, 2.11, 21.89, 2.3],
    [22.11, 2.11, 22.3, 2.3],
]

[terminals.a]
layer = "Metal1"
box = [0.0, 0.0, 1.0, 4.0]

[terminals.b]
layer = "Metal2"
box = [43.0, 0.0, 44.0, 4.0]

# hand count
# Metal1 from its terminal to the cuts: 22 - 1 = 21 um, 21 / 4 = 5.25 squares
# Metal2 from the cuts to its terminal: 43 - 22 = 21 um, 5.25 squares
# 4 cuts of 9 ohm in parallel: 9 / 4 = 2.25 ohm
[hand]
squares = { Metal1 = 5.25, Metal2 = 5.25 }
cuts = { Via1 = 4 }
