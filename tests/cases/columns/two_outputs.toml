# Two delay chains stacked, so both drive CLKB, DL and DLB into one another
name = "aglet_test_two_outputs"
slices = ["pulse_chain", "pulse_chain"]
