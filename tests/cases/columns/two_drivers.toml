# Two drivers onto the one P net
name = "aglet_test_two_drivers"
slices = ["pulse_chain", "pulse_nor", "pulse_nand", "clock_driver_4", "pulse_latch_1 x 2"]

[drives]
clock_driver_4 = ["P", "PB"]
ms_dff_1 = ["P"]
