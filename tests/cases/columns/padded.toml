# A master-slave flip-flop under two pulsed latches, so the narrower rows are padded

name = "aglet_test_padded"
slices = ["tap_end", "ms_dff_1", "pulse_latch_1 x 2", "tap_end"]
shift = "Q->D"
