// aglet_pulse_gen: static function only; P is low and PB high for either level of CLK

module aglet_pulse_gen (CLK, P, PB);
  input CLK;
  output P, PB;

  assign P = 1'b0;
  assign PB = 1'b1;
endmodule
