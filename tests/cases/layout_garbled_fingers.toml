# design/vco10g.toml with a word for [pair] fingers

[pair]
finger_width = 5.0
fingers = "twenty"
length = 0.13

[coarse_unit]
mim_width = 5.8
mim_length = 5.8
switch_finger_width = 3.0
switch_fingers = 8
switch_length = 0.13
pulldown_width = 1.0
pulldown_length = 0.13
pullup_width = 0.5
pullup_length = 1.0
divider_width = 0.15
divider_length = 2.5
divider_segments = 4

[tail]
resistor_width = 2.0
resistor_length = 15.5
switch_finger_width = 1.5
switch_fingers = 4
switch_length = 0.13
