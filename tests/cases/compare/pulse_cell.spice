* a pulsed latch's ports for the deck tests
.subckt pulse_cell D P PB Q VDD VSS
XN1 x P D VSS sg13_lv_nmos w=0.42u l=0.13u
XP1 x PB D VDD sg13_lv_pmos w=0.74u l=0.13u
XN2 Q x VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP2 Q x VDD VDD sg13_lv_pmos w=0.74u l=0.13u
.ends pulse_cell
