description = "TopMetal2 U, 10 um wide, two arms of 100 um joined by a 100 um base, terminals 1 um deep at the arm ends"
layers = ["TopMetal2"]

[[shapes]]
layer = "TopMetal2"
polygon = [
    [0.0, 0.0], [100.0, 0.0], [100.0, 100.0], [90.0, 100.0],
    [90.0, 10.0], [10.0, 10.0], [10.0, 100.0], [0.0, 100.0],
]

[terminals.a]
layer = "TopMetal2"
box = [0.0, 99.0, 10.0, 100.0]

[terminals.b]
layer = "TopMetal2"
box = [90.0, 99.0, 100.0, 100.0]

# hand count
# each arm from its terminal to the corner square: 99 - 10 = 89 um, 8.9 squares
# base between the corner squares: 90 - 10 = 80 um, 8.0 squares
# each right-angle corner square counts 0.559 squares (the usual figure for a
# square bend of equal widths)
# 8.9 + 8.0 + 8.9 + 2 * 0.559 = 26.918 squares
[hand]
squares = { TopMetal2 = 26.918 }
