* aglet_pulse_nor: PBN = NOR(CLKB, DL) and CLKT = CLK through an always-on transmission gate; DLB passes through

.subckt aglet_pulse_nor CLK CLKB DL DLB CLKT PBN VDD VSS

* transmission gate, always on, gives CLKT the delay of the inverter in front of the NOR
XN0 CLK VDD CLKT VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
XP0 CLK VSS CLKT VDD sg13_lv_pmos w=0.93u l=0.13u ng=1

* PBN = NOR(CLKB, DL): two NMOS fingers per input in parallel
XN1A PBN CLKB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN1B PBN CLKB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN2A PBN DL VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN2B PBN DL VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1

* two series PMOS stacks in parallel, CLKB at VDD and DL at PBN
XP1A stack_a CLKB VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XP2A PBN DL stack_a VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XP1B stack_b CLKB VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XP2B PBN DL stack_b VDD sg13_lv_pmos w=1.24u l=0.13u ng=1

.ends aglet_pulse_nor
