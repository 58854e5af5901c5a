# A driver that the column does not hold
name = "aglet_test_driver_not_held"
slices = ["tap_end", "pulse_latch_1 x 2", "tap_end"]

[drives]
clock_driver_4 = ["P", "PB"]
