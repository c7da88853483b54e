description = "one TopMetal2 octagonal turn, 200 um across flats outside, 10 um wide, opened by a 10 um gap in the bottom side, terminals 1 um deep at the gap"
layers = ["TopMetal2"]

# outer half-side 100 tan(22.5 deg) = 41.421, inner 90 tan(22.5 deg) = 37.279
[[shapes]]
layer = "TopMetal2"
polygon = [
    [5.0, -100.0], [41.421, -100.0], [100.0, -41.421], [100.0, 41.421],
    [41.421, 100.0], [-41.421, 100.0], [-100.0, 41.421], [-100.0, -41.421],
    [-41.421, -100.0], [-5.0, -100.0], [-5.0, -90.0], [-37.279, -90.0],
    [-90.0, -37.279], [-90.0, 37.279], [-37.279, 90.0], [37.279, 90.0],
    [90.0, 37.279], [90.0, -37.279], [37.279, -90.0], [5.0, -90.0],
]

[terminals.a]
layer = "TopMetal2"
box = [5.0, -100.0, 6.0, -90.0]

[terminals.b]
layer = "TopMetal2"
box = [-6.0, -100.0, -5.0, -90.0]

# hand count
# centreline octagon 190 um across flats: 8 * 190 * tan(22.5 deg) = 629.605 um
# less the 10 um gap and the two 1 um terminals: 617.605 um, 61.7605 squares;
# the eight 45-degree bends are counted along the centreline
[hand]
squares = { TopMetal2 = 61.7605 }
