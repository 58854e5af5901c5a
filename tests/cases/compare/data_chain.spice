* two data latches in a shift chain for the column's data energy tests: Q0 of the first is D of the second
.subckt data_chain D P PB Q0 Q1 VDD VSS
xbit0 D P PB Q0 VDD VSS data_latch
xbit1 Q0 P PB Q1 VDD VSS data_latch
.ends data_chain
