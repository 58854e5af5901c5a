// aglet_pulse_nand: PN = NAND(CLKT, DLB); PBN passes through the row unused

module aglet_pulse_nand (CLKT, DLB, PBN, PN);
  input CLKT, DLB, PBN;
  output PN;

  assign PN = ~(CLKT & DLB);
endmodule
