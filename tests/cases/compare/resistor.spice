* a netlist with a wire resistance, which the hand calculation can't follow
.subckt wired_cell D CLK Q VDD VSS
XN1 cn CLK VSS VSS sg13_lv_nmos w=1u l=1u
XP1 cn CLK VDD VDD sg13_lv_pmos w=1u l=1u
R1 cn cn2 10
.ends wired_cell
