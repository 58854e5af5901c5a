# A slice that aglet draw does not know
name = "aglet_test_unknown"
slices = [
    "tap_end",
    "pulse_latch_9",
    "tap_end",
]
