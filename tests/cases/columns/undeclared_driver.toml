# The clock driver's outputs with no [drives] entry
name = "aglet_test_undeclared"
slices = ["pulse_chain", "pulse_nor", "pulse_nand", "clock_driver_4", "pulse_latch_1 x 2"]
