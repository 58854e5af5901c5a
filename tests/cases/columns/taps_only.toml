# Tap rows alone, one site wide, with no room for the straps
name = "aglet_test_taps"
slices = ["tap_end x 2"]
