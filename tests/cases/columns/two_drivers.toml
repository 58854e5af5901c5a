# Two drivers onto the one P net
name = "aglet_test_two_drivers"
slices = ["tap_end", "pulse_gen", "pulse_latch_1 x 2", "tap_end"]

[drives]
pulse_gen = ["P", "PB"]
ms_dff_1 = ["P"]
