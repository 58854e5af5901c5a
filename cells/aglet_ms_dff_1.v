// aglet_ms_dff_1: D flip-flop, Q takes D on the rising edge of CLK

module aglet_ms_dff_1 (D, CLK, Q);
  input D, CLK;
  output Q;
  reg Q;

  always @(posedge CLK)
    Q <= D;
endmodule
