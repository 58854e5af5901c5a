* column_flat: a column and its latch in one file, as an extractor may write it

.subckt flat_latch D P PB Q VDD VSS
XN0 Q D VSS VSS sg13_lv_nmos w=1u l=1u
XN1 Q PB VSS VSS sg13_lv_nmos w=1u l=1u
.ends flat_latch

.subckt column_flat CLK D Q0 Q1 VDD VSS
Xbit0 D CLK clk_b Q0 VDD VSS flat_latch
Xbit1 Q0 CLK clk_b Q1 VDD VSS flat_latch
XN0 clk_b CLK VSS VSS sg13_lv_nmos w=1u l=1u
XP0 clk_b CLK VDD VDD sg13_lv_pmos w=1u l=1u
.ends column_flat
