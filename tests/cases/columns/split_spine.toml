# Two latches with a tap row between, so their P and PB spines can't be bridged
name = "aglet_test_split"
slices = ["tap_end", "pulse_latch_1", "tap_end", "pulse_latch_1", "tap_end"]
