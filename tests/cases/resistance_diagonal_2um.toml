description = "TopMetal2 bar at 45 degrees, 50 um long and 2 um wide, terminals 1 um deep at both ends"
layers = ["TopMetal2"]

# corners at (u, v) along and across the bar, x = (u - v) / sqrt(2),
# y = (u + v) / sqrt(2), rounded to the 1 nm database unit
[[shapes]]
layer = "TopMetal2"
polygon = [[0.707, -0.707], [36.062, 34.648], [34.648, 36.062], [-0.707, 0.707]]

[terminals.a]
layer = "TopMetal2"
polygon = [[0.707, -0.707], [1.414, 0.0], [0.0, 1.414], [-0.707, 0.707]]

[terminals.b]
layer = "TopMetal2"
polygon = [[35.355, 33.941], [36.062, 34.648], [34.648, 36.062], [33.941, 35.355]]

# hand count
# between the terminals: 50 - 1 - 1 = 48 um of a 2 um track, 48 / 2 = 24 squares
[hand]
squares = { TopMetal2 = 24.0 }
