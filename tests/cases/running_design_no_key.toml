[pair]
finger_width = 3.125
fingers = 32

[tail]
resistor_width = 2.0
