# A tap row under the generator puts the clock driver in an unflipped row, so its outputs face down
name = "aglet_test_wrong_parity"
slices = [
    "tap_end",
    "pulse_chain",
    "pulse_nor",
    "pulse_nand",
    "clock_driver_4",
    "pulse_latch_1 x 2",
]

[drives]
clock_driver_4 = ["P", "PB"]
