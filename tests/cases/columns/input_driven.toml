# A drives list that names the delay chain's CLK input
name = "aglet_test_input_driven"
slices = ["pulse_chain", "pulse_nor", "pulse_nand", "clock_driver_4", "pulse_latch_1 x 2"]

[drives]
clock_driver_4 = ["P", "PB"]
pulse_chain = ["CLK"]
