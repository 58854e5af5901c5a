# A latch under the clock driver, whose P and PB spines the driver breaks
name = "aglet_test_below_driver"
slices = ["pulse_latch_1", "clock_driver_4", "pulse_latch_1 x 2"]

[drives]
clock_driver_4 = ["P", "PB"]
