* column_gap: outputs Q0 and Q2 without Q1, one output only, and Q beside numbered outputs

.subckt column_gap CLK D Q0 Q2 VDD VSS
.ends column_gap

.subckt column_single CLK D Q0 VDD VSS
.ends column_single

.subckt column_both CLK D Q Q0 Q1 VDD VSS
.ends column_both

.subckt column_pair CLK D Q0 Q1 VDD VSS
.ends column_pair
