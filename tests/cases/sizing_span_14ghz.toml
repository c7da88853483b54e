# design/sizing.toml with a span of 9.0 to 14.0 GHz, which no choice covers, and coarse ranges so that the
# search is short; `ovaltank size` must exit non-zero and name the conflict (tests/test_sizing.py)

# coverage_low and coverage_high at every corner, with the closed-form and the EM L
[coverage]
low_ghz = 9.0
high_ghz = 14.0
margin_pct = 1.5

# coarse_overlap, in percent of the narrower band; the margin is in points of percent
[overlap]
coarse_pct = 25.0
margin_pct = 1.0

# kvco in the highest band, from the varactor's first-harmonic capacitance at the corner's amplitude
[gain]
max_mhz_per_v = 200.0
margin_pct = 10.0

# core_current at every corner and band, the plan's running budget at fast_cold, and the top code's static
# current over the trimmed code's at the slow process, room to re-trim a pair that draws 15 % less
[current]
core_ma = 5.0
running_ma = 4.5
headroom_ratio = 1.25

# startup at the lowest supported code, slow_hot, lowest band; the bench's kick and supply ramp, and the
# least settled differential peak there
[startup]
max_ns = 30.0
margin_pct = 50.0
kick_fc = 0.1
ramp_ns = 1.0
min_amplitude_v = 0.25

# every device on the tank at fast_cold in the highest band, the top of VTUNEN's range, and the fine cell's LOW
# level at fast_cold (doc/fine_bank.rst, make fine-ac)
[voltage]
max_v = 1.52
vtunen_max_v = 1.0
fine_low_v = 0.419

# The bench's load of 20 fF on each output, the core's feed lines as a capacitance, and the planned feed
# resistance of each group to the pair (ohm at 27 C by layer, both lines of the loop). The noise factor and
# the carrier are those of the plan's phase-noise budget.
[tank]
load_ff_per_side = 20.0
feed_ff = 10.0
noise_factor = 4.0
offset_mhz = 1.0
carrier_ghz = 10.0

[tank.feeds]
inductor = { TopMetal2 = 0.05 }
pair = {}
coarse = { TopMetal2 = 0.3 }
fine = { Metal5 = 1.0 }
varactor = { Metal5 = 1.5 }

# the coarse bank's feed in the fault coarse_feed_metal1, and what the plan asks of it at slow_hot at the
# 10 GHz setting
[faults]
metal1_length_um = 300.0
metal1_width_um = 1.5
faulted_loop_gain = 1.15
phase_noise_dbc = -100.0

# how far the calibration ratio at the chosen design's own tank may move from the one the search used
[calibration]
max_move_pct = 3.0

# [first, last, step]; the interpolated choices must lie between the two drawn sizes of design/drawn.toml, and
# the spiral is drawn with two turns only
[ranges]
pair_finger_width_um = [1.56, 3.11, 0.775]
coarse_mim_um = [5.8, 7.0, 1.2]
coarse_switch_scale = [0.5, 1.0, 0.5]
fine_cap_width_um = [0.6, 1.0, 0.4]
varactor_fingers = [2, 4, 2]
spiral_turns = [2, 2, 0]
spiral_width_um = [6.0, 12.0, 1.0]
spiral_spacing_um = [2.0, 4.0, 1.0]
spiral_outer_diameter_um = [80.0, 200.0, 40.0]
tail_resistor_length_um = [15.5, 15.5, 0]
trim_current_ma = [3.0, 4.4, 0.1]

# each attempt at start-up at slow_hot and what it changed; an earlier attempt keeps its figures in loop_gain,
# t90_ns and amplitude_v, and doc/sizing.rst gives the last one's from this run
[[attempt]]
change = "loop gain (gm - gds) R/2 calibrated by transient, search by the weakest corner's loop gain, one trim with band offsets"
