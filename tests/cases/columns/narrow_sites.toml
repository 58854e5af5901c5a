# A width in sites under the latch's nine
name = "aglet_test_narrow_sites"
slices = ["tap_end", "pulse_latch_1 x 2", "tap_end"]
sites = 8
