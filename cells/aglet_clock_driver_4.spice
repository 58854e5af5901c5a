* aglet_clock_driver_4: two inverting clock drivers, X the inverse of A and XB the inverse of AB

.subckt aglet_clock_driver_4 A AB X XB VDD VSS

* XB driver, three fingers
XN0A XB AB VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
XN0B XB AB VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
XN0C XB AB VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
XP0A XB AB VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XP0B XB AB VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XP0C XB AB VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1

* X driver, three fingers
XN1A X A VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
XN1B X A VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
XN1C X A VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
XP1A X A VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XP1B X A VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XP1C X A VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1

.ends aglet_clock_driver_4
