* column_bad_ports: an instance with one net too few

.subckt column_bad_ports CLK D Q0 Q1 VDD VSS
Xbit0 D CLK Q0 VDD VSS latch_cell
.ends column_bad_ports
