* aglet_pulse_chain: delay chain row of the stacked pulse generator, DLB and DL are CLK delayed by three and four stages

.subckt aglet_pulse_chain CLK CLKB DLB DL VDD VSS

* clock inverter, two fingers
XN0A CLKB CLK VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XN0B CLKB CLK VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XP0A CLKB CLK VDD VDD sg13_lv_pmos w=0.85u l=0.13u ng=1
XP0B CLKB CLK VDD VDD sg13_lv_pmos w=0.85u l=0.13u ng=1

* chain stages at the chain gate length; they set the pulse width
XN1 delay_1 CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP1 delay_1 CLKB VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XN2 DLB delay_1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP2 DLB delay_1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1

* chain end, two fingers
XN3A DL DLB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XN3B DL DLB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XP3A DL DLB VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XP3B DL DLB VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1

.ends aglet_pulse_chain
