description = "Metal5 bar and TopMetal1 bar, 4 um wide, overlapping 4 um and joined by 2 x 2 TopVia1 cuts of 0.42 um at a 0.84 um pitch at the overlap's centre, terminals 1 um deep at the far ends"
layers = ["Metal5", "TopVia1", "TopMetal1"]

[[shapes]]
layer = "Metal5"
box = [0.0, 0.0, 24.0, 4.0]

[[shapes]]
layer = "TopMetal1"
box = [20.0, 0.0, 44.0, 4.0]

# cuts centred on (22, 2)
[[shapes]]
layer = "TopVia1"
boxes = [
    [21.37, 1.37, 21.79, 1.79],
    [22.21, 1.37, 22.63, 1.79],
    [21.37, 2.21, 21.79, 2.63],
    [22.21, 2.21, 22.63, 2.63],
]

[terminals.a]
layer = "Metal5"
box = [0.0, 0.0, 1.0, 4.0]

[terminals.b]
layer = "TopMetal1"
box = [43.0, 0.0, 44.0, 4.0]

# hand count
# Metal5 from its terminal to the cuts: 22 - 1 = 21 um, 21 / 4 = 5.25 squares
# TopMetal1 from the cuts to its terminal: 43 - 22 = 21 um, 5.25 squares
# 4 cuts of 2.2 ohm in parallel: 2.2 / 4 = 0.55 ohm
[hand]
squares = { Metal5 = 5.25, TopMetal1 = 5.25 }
cuts = { TopVia1 = 4 }
