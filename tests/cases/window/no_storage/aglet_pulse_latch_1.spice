* aglet_pulse_latch_1 for the window tests, with its storage node renamed from x to s

.subckt aglet_pulse_latch_1 D P PB Q VDD VSS

* input inverter
XN0 dn D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP0 dn D VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1

* transmission gate onto the storage node s
XN1 dn P s VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP1 dn PB s VDD sg13_lv_pmos w=0.74u l=0.13u ng=1

* clocked keeper, on while P is low and PB is high
XN2 s PB kn VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN3 kn y VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP2 s P kp VDD sg13_lv_pmos w=0.74u l=0.13u ng=1
XP3 kp y VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1

* loop inverter
XN4 y s VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XP4 y s VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1

* output inverter
XN5 Q s VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XP5 Q s VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1

.ends aglet_pulse_latch_1
