// aglet_clock_driver_4: two inverting clock drivers, X from A and XB from AB

module aglet_clock_driver_4 (A, AB, X, XB);
  input A, AB;
  output X, XB;

  assign X = ~A;
  assign XB = ~AB;
endmodule
