* aglet_pulse_latch_1 for the window tests, the schematic of cells/aglet_pulse_latch_1.spice

.subckt aglet_pulse_latch_1 D P PB Q VDD VSS

* input inverter
XN0 dn D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP0 dn D VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1

* transmission gate onto the storage node x
XN1 dn P x VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP1 dn PB x VDD sg13_lv_pmos w=0.74u l=0.13u ng=1

* clocked keeper, on while P is low and PB is high
XN2 x PB kn VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN3 kn y VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP2 x P kp VDD sg13_lv_pmos w=0.74u l=0.13u ng=1
XP3 kp y VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1

* loop inverter
XN4 y x VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XP4 y x VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1

* output inverter
XN5 Q x VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XP5 Q x VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1

.ends aglet_pulse_latch_1
