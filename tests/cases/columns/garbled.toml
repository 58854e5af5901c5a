# A column file cut off inside its slice list
name = "aglet_test_garbled"
slices = ["tap_end", "pulse_latch_1 x 2"
[drives
