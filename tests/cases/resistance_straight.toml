description = "TopMetal2 bar, 100 um long and 10 um wide, terminals 1 um deep at both ends"
layers = ["TopMetal2"]

[[shapes]]
layer = "TopMetal2"
box = [0.0, 0.0, 100.0, 10.0]

[terminals.a]
layer = "TopMetal2"
box = [0.0, 0.0, 1.0, 10.0]

[terminals.b]
layer = "TopMetal2"
box = [99.0, 0.0, 100.0, 10.0]

# hand count
# between the terminals: 100 - 1 - 1 = 98 um of a 10 um track, 98 / 10 = 9.8 squares
[hand]
squares = { TopMetal2 = 9.8 }
