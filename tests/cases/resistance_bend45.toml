description = "TopMetal2 track, 10 um wide, 100 um along x then 100 um at 45 degrees, mitred join, terminals 1 um deep at both ends"
layers = ["TopMetal2"]

# centreline (0, 5) to (100, 5) to (170.711, 75.711); the outer edge meets
# the bend at x = 100 + 5 tan(22.5 deg) = 102.071, the inner at 97.929
[[shapes]]
layer = "TopMetal2"
polygon = [
    [0.0, 0.0], [102.071, 0.0], [174.246, 72.175],
    [167.175, 79.246], [97.929, 10.0], [0.0, 10.0],
]

[terminals.a]
layer = "TopMetal2"
box = [0.0, 0.0, 1.0, 10.0]

# the end 1 um deep, moved back along the track by (0.707, 0.707)
[terminals.b]
layer = "TopMetal2"
polygon = [[174.246, 72.175], [167.175, 79.246], [166.468, 78.539], [173.539, 71.468]]

# hand count
# along the centreline: 100 - 1 = 99 um on x and 100 - 1 = 99 um at 45 degrees
# (99 + 99) / 10 = 19.8 squares; the inner and outer edges of the mitre average
# to the centreline, and the bend's own correction is left out
[hand]
squares = { TopMetal2 = 19.8 }
