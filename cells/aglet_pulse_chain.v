// aglet_pulse_chain: delay chain of the stacked pulse generator, static function only

module aglet_pulse_chain (CLK, CLKB, DLB, DL);
  input CLK;
  output CLKB, DLB, DL;

  assign CLKB = ~CLK;
  assign DLB = ~CLK;
  assign DL = CLK;
endmodule
