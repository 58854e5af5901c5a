# A shift path that the assembler does not draw
name = "aglet_test_unknown_shift"
slices = ["tap_end", "pulse_latch_1 x 2", "tap_end"]
shift = "D->Q"
