* column_cell: three latches in a shift path under one generator

.subckt column_cell CLK D Q0 Q1 Q2 VDD VSS
Xgen CLK P PB VDD VSS gen_cell
Xbit0 D P PB Q0 VDD VSS latch_cell
Xbit1 Q0 P PB Q1 VDD VSS latch_cell
Xbit2 Q1 P PB Q2 VDD VSS latch_cell
Cspine P PB 1f
.ends column_cell
