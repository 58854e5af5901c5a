* latch_cell: input inverter, transmission gate and an output inverter

.subckt latch_cell D P PB Q VDD VSS
XN0 dn D VSS VSS sg13_lv_nmos w=1u l=1u
XP0 dn D VDD VDD sg13_lv_pmos w=1u l=1u
XN1 dn P x VSS sg13_lv_nmos w=1u l=1u
XP1 dn PB x VDD sg13_lv_pmos w=1u l=1u
XN2 Q x VSS VSS sg13_lv_nmos w=1u l=1u
XP2 Q x VDD VDD sg13_lv_pmos w=1u l=1u
.ends latch_cell
