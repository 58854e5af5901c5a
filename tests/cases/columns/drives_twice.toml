# A drives list that names P twice
name = "aglet_test_drives_twice"
slices = ["pulse_chain", "pulse_nor", "pulse_nand", "clock_driver_4", "pulse_latch_1 x 2"]

[drives]
clock_driver_4 = ["P", "PB", "P"]
