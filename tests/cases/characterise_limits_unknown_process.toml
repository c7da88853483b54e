kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
res = "typ"
cap = "typ"

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.14
temp = 125
res = "wcs"
cap = "wcs"

[[corner]]
name = "fast_cold"
process = "xx"
vdd = 1.26
temp = -40
res = "bcs"
cap = "bcs"

