# Eight pulsed latches in a shift path with P and PB as column pins, no pulse generator

name = "aglet_test_latches"
slices = ["tap_end", "pulse_latch_1 x 8", "tap_end"]
shift = "Q->D"
