* column_missing: a column whose latch has no netlist

.subckt column_missing CLK D Q0 Q1 VDD VSS
Xgen CLK P PB VDD VSS gen_cell
Xbit0 D P PB Q0 VDD VSS absent_latch
Xbit1 Q0 P PB Q1 VDD VSS absent_latch
.ends column_missing
