# The pulse generator's outputs with no [drives] entry
name = "aglet_test_undeclared"
slices = ["tap_end", "pulse_gen", "pulse_latch_1 x 2", "tap_end"]
