# A width of no sites
name = "aglet_test_zero_sites"
slices = ["tap_end", "pulse_latch_1 x 2", "tap_end"]
sites = 0
