* a flip-flop front end for the hand calculation tests, CLK into cn into cp
.subckt chain_cell D CLK Q VDD VSS
XN1 cn CLK VSS VSS sg13_lv_nmos w=1u l=1u ad=1p pd=4u as=1p ps=4u
XP1 cn CLK VDD VDD sg13_lv_pmos w=1u l=1u ad=1p pd=4u as=1p ps=4u
XN2 VSS cn cp VSS sg13_lv_nmos w=1u l=1u ad=1p pd=4u as=1p ps=4u
XP2 cp cn VDD VDD sg13_lv_pmos w=1u l=1u
XN3 D cn m VSS sg13_lv_nmos w=1u l=1u ad=1p pd=4u as=1p ps=4u
XP3 D cp m VDD sg13_lv_pmos w=1u l=1u ad=1p pd=4u as=1p ps=4u
XN4 Q m VSS VSS sg13_lv_nmos w=1u l=1u ad=1p pd=4u as=1p ps=4u
XP4 Q m VDD VDD sg13_lv_pmos w=1u l=1u ad=1p pd=4u as=1p ps=4u
Cw0 cn VSS 1f
Cw1 cn cp 1f
Cw2 cp CLK 1f
Cw3 CLK VDD 5f
.ends chain_cell
