* aglet_pulse_nand: PN = NAND(CLKT, DLB), DLB through an always-on transmission gate, PBN passing through

.subckt aglet_pulse_nand CLKT DLB PBN PN VDD VSS

* transmission gate, always on, gives dlt the delay of the inverter from DLB to DL in front of the NOR
XN0 DLB VDD dlt VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
XP0 DLB VSS dlt VDD sg13_lv_pmos w=0.93u l=0.13u ng=1

* NAND pull-down: two series stacks in parallel, CLKT at PN and dlt at VSS
XN1A PN CLKT stack_a VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
XN2A stack_a dlt VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
XN1B PN CLKT stack_b VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
XN2B stack_b dlt VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1

* NAND pull-up: two fingers for each input, all in parallel
XP1A PN CLKT VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XP1B PN CLKT VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XP2A PN dlt VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XP2B PN dlt VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1

.ends aglet_pulse_nand
