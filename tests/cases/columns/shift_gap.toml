# A tap row between two bits of the shift path
name = "aglet_test_shift_gap"
slices = ["tap_end", "pulse_latch_1", "tap_end", "pulse_latch_1", "tap_end"]
shift = "Q->D"
