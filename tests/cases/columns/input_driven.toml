# A drives list that names the pulse generator's input
name = "aglet_test_input_driven"
slices = ["tap_end", "pulse_gen", "pulse_latch_1 x 2", "tap_end"]

[drives]
pulse_gen = ["CLK", "P", "PB"]
