// aglet_pulse_nor: PBN is the NOR of CLKB and DL, CLKT follows CLK; DLB passes through unused

module aglet_pulse_nor (CLK, CLKB, DL, DLB, CLKT, PBN);
  input CLK, CLKB, DL, DLB;
  output CLKT, PBN;

  assign CLKT = CLK;
  assign PBN = ~(CLKB | DL);
endmodule
