// aglet_pulse_latch_1: latch, transparent while P is high; P and PB switch together

module aglet_pulse_latch_1 (D, P, PB, Q);
  input D, P, PB;
  output Q;
  reg Q;

  always @(*)
    if (P & ~PB) Q = D;
endmodule
