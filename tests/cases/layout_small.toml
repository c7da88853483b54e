# Sizes unlike design/drawn.toml, to show that the drawn cells follow the design file.
# Lengths in um.

[pair]
finger_width = 2.0
fingers = 8
length = 0.15

[coarse_unit]
mim_width = 4.0
mim_length = 5.0
switch_finger_width = 2.0
switch_fingers = 4
switch_length = 0.15
pulldown_width = 1.5
pulldown_length = 0.2
pullup_width = 0.6
pullup_length = 0.8
divider_width = 0.3
divider_length = 3.0
divider_segments = 2

[spiral]
turns = 2
width = 6.0
spacing = 2.5
outer_diameter = 90.0
lead_length = 15.0

[fine_unit]
cap_width = 0.8
cap_length = 0.5
pullup_width = 0.6
pullup_length = 0.15
pulldown_width = 0.4
pulldown_length = 0.15
upper_width = 0.45
upper_length = 0.8
middle_width = 0.45
middle_length = 0.6
diode_width = 1.5
diode_length = 1.2

[varactor]
a_finger_width = 0.5
a_fingers = 2
a_length = 0.4
b_finger_width = 1.0
b_fingers = 2
b_length = 0.5
mim_width = 7.0
mim_length = 7.0
resistor_width = 0.5
resistor_length = 20.0

[tail]
resistor_width = 2.0
resistor_length = 15.5
switch_finger_width = 1.5
switch_fingers = 4
switch_length = 0.13
