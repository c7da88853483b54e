[pair]
finger_width = 3.125
fingers = 32
