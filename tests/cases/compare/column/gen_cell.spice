* gen_cell: clk_b, a NAND of CLK and clk_b with a series stack, and two drivers

.subckt gen_cell CLK P PB VDD VSS
XN0 clk_b CLK VSS VSS sg13_lv_nmos w=1u l=1u
XP0 clk_b CLK VDD VDD sg13_lv_pmos w=1u l=1u
XN1 p_n CLK stack VSS sg13_lv_nmos w=1u l=1u
XN2 stack clk_b VSS VSS sg13_lv_nmos w=1u l=1u
XP1 p_n CLK VDD VDD sg13_lv_pmos w=1u l=1u
XP2 p_n clk_b VDD VDD sg13_lv_pmos w=1u l=1u
XN3 P p_n VSS VSS sg13_lv_nmos w=1u l=1u
XP3 P p_n VDD VDD sg13_lv_pmos w=1u l=1u
XN4 PB P VSS VSS sg13_lv_nmos w=1u l=1u
XP4 PB P VDD VDD sg13_lv_pmos w=1u l=1u
.ends gen_cell
