// aglet_tap_end: ties only

module aglet_tap_end ();
endmodule
