# One driver slice placed twice, so P and PB each have two drivers
name = "aglet_test_driver_twice"
slices = ["pulse_chain", "pulse_nor", "pulse_nand", "clock_driver_4", "pulse_latch_1 x 2", "pulse_chain", "pulse_nor", "pulse_nand", "clock_driver_4"]

[drives]
clock_driver_4 = ["P", "PB"]
