description = "TopMetal2 bar at 45 degrees, 50 um long and 5 um wide, terminals 1 um deep at both ends"
layers = ["TopMetal2"]

# corners at (u, v) along and across the bar, x = (u - v) / sqrt(2),
# y = (u + v) / sqrt(2), rounded to the 1 nm database unit
[[shapes]]
layer = "TopMetal2"
polygon = [[1.768, -1.768], [37.123, 33.588], [33.588, 37.123], [-1.768, 1.768]]

[terminals.a]
layer = "TopMetal2"
polygon = [[1.768, -1.768], [2.475, -1.061], [-1.061, 2.475], [-1.768, 1.768]]

[terminals.b]
layer = "TopMetal2"
polygon = [[36.416, 32.88], [37.123, 33.588], [33.588, 37.123], [32.88, 36.416]]

# hand count
# between the terminals: 50 - 1 - 1 = 48 um of a 5 um track, 48 / 5 = 9.6 squares
[hand]
squares = { TopMetal2 = 9.6 }
