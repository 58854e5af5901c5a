* a kit-style port order with a reset input
.subckt reset_cell Q CLK D RESET_B VDD VSS
XN1 Q D VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP1 Q D VDD VDD sg13_lv_pmos w=0.74u l=0.13u
.ends reset_cell
