# A drives list that names P twice
name = "aglet_test_drives_twice"
slices = ["tap_end", "pulse_gen", "pulse_latch_1 x 2", "tap_end"]

[drives]
pulse_gen = ["P", "PB", "P"]
