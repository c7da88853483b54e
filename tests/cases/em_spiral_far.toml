# The first sizes of design/drawn.toml with the spiral at the far end of the sizing's ranges, w 20 um and
# d 200 um at the least spacing of the ranges, whose EM solve is design/spiral_em_far.csv (make em-far).
# Lengths in um.

[pair]
finger_width = 3.125
fingers = 32
length = 0.13

[coarse_unit]
mim_width = 5.8
mim_length = 5.8
switch_finger_width = 3.0
switch_fingers = 8
switch_length = 0.13
pulldown_width = 1.0
pulldown_length = 0.13
pullup_width = 0.15
pullup_length = 2.5
divider_width = 0.15
divider_length = 2.5
divider_segments = 4

[spiral]
turns = 2
width = 20.0
spacing = 2.0
outer_diameter = 200.0
lead_length = 20.0

# The fine bank: each unit is two PMOS capacitors (cap_*), gates on P and on N,
# whose channel side each bit's inverter (pullup_*, pulldown_*) drives between
# the levels HIGH and LOW. The upper and middle legs and the diode make those
# levels from VDD (doc/fine_bank.rst).
[fine_unit]
cap_width = 0.6
cap_length = 0.7
pullup_width = 0.5
pullup_length = 0.13
pulldown_width = 0.5
pulldown_length = 0.13
upper_width = 0.4
upper_length = 0.65
middle_width = 0.4
middle_length = 0.65
diode_width = 2.0
diode_length = 1.0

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

# trim_current_ma is the running supply current that the benches trim the tail code to.
[tail]
resistor_width = 2.0
resistor_length = 15.5
switch_finger_width = 1.5
switch_fingers = 4
switch_length = 0.13
trim_current_ma = 3.7
