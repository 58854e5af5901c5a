# One driver slice placed twice, so P and PB each have two drivers
name = "aglet_test_driver_twice"
slices = ["tap_end", "pulse_gen", "pulse_latch_1 x 2", "pulse_gen", "pulse_latch_1 x 2", "tap_end"]

[drives]
pulse_gen = ["P", "PB"]
