# A latch under the pulse generator, whose P and PB spines the generator breaks
name = "aglet_test_below_driver"
slices = ["tap_end", "pulse_latch_1", "pulse_gen", "pulse_latch_1 x 2", "tap_end"]

[drives]
pulse_gen = ["P", "PB"]
