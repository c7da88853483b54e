description = "TopMetal1 bar and TopMetal2 bar, 10 um wide, overlapping 10 um and joined by 4 x 4 TopVia2 cuts, terminals 1 um deep at the far ends"
layers = ["TopMetal1", "TopVia2", "TopMetal2"]

[[shapes]]
layer = "TopMetal1"
box = [0.0, 0.0, 210.0, 10.0]

[[shapes]]
layer = "TopMetal2"
box = [200.0, 0.0, 410.0, 10.0]

# 0.9 um cuts at a 2.2 um pitch, 1.25 um from the overlap's edges
[[shapes]]
layer = "TopVia2"
boxes = [
    [201.25, 1.25, 202.15, 2.15], [203.45, 1.25, 204.35, 2.15],
    [205.65, 1.25, 206.55, 2.15], [207.85, 1.25, 208.75, 2.15],
    [201.25, 3.45, 202.15, 4.35], [203.45, 3.45, 204.35, 4.35],
    [205.65, 3.45, 206.55, 4.35], [207.85, 3.45, 208.75, 4.35],
    [201.25, 5.65, 202.15, 6.55], [203.45, 5.65, 204.35, 6.55],
    [205.65, 5.65, 206.55, 6.55], [207.85, 5.65, 208.75, 6.55],
    [201.25, 7.85, 202.15, 8.75], [203.45, 7.85, 204.35, 8.75],
    [205.65, 7.85, 206.55, 8.75], [207.85, 7.85, 208.75, 8.75],
]

[terminals.a]
layer = "TopMetal1"
box = [0.0, 0.0, 1.0, 10.0]

[terminals.b]
layer = "TopMetal2"
box = [409.0, 0.0, 410.0, 10.0]

# hand count
# TopMetal1 from its terminal to the overlap: 200 - 1 = 199 um, 19.9 squares
# TopMetal2 from the overlap to its terminal: 409 - 210 = 199 um, 19.9 squares
# inside the 10 um overlap the current moves from one metal to the other, so
# each metal carries it for half of that square on average: 0.5 squares each
# 16 cuts in parallel
[hand]
squares = { TopMetal1 = 20.4, TopMetal2 = 20.4 }
cuts = { TopVia2 = 16 }
