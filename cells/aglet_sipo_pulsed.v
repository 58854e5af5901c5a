// aglet_sipo_pulsed: eight-bit shift register, each bit takes the one below it on the rising edge of CLK

module aglet_sipo_pulsed (CLK, D, Q0, Q1, Q2, Q3, Q4, Q5, Q6, Q7);
  input CLK, D;
  output Q0, Q1, Q2, Q3, Q4, Q5, Q6, Q7;
  reg Q0, Q1, Q2, Q3, Q4, Q5, Q6, Q7;

  // The pulse that each rising edge makes opens all eight latches at once.
  always @(posedge CLK) begin
    Q0 <= D;
    Q1 <= Q0;
    Q2 <= Q1;
    Q3 <= Q2;
    Q4 <= Q3;
    Q5 <= Q4;
    Q6 <= Q5;
    Q7 <= Q6;
  end
endmodule
