[pair]
finger_width = 3.125
fingers = 32

[tail]
trim_current_ma = "3.7"
