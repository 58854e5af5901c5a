# A slice repeated no times
name = "aglet_test_zero"
slices = ["tap_end", "pulse_latch_1 x 0", "tap_end"]
