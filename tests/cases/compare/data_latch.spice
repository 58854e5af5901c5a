* a pulsed latch for the data energy tests: D into dn, through the transmission gate into x, and on to y and Q
.subckt data_latch D P PB Q VDD VSS
XN0 dn D VSS VSS sg13_lv_nmos w=1u l=1u ad=1p pd=4u as=1p ps=4u
XP0 dn D VDD VDD sg13_lv_pmos w=1u l=1u ad=1p pd=4u as=1p ps=4u
XN1 dn P x VSS sg13_lv_nmos w=1u l=1u ad=1p pd=4u as=1p ps=4u
XP1 x PB dn VDD sg13_lv_pmos w=1u l=1u ad=1p pd=4u as=1p ps=4u
XN2 x PB kn VSS sg13_lv_nmos w=1u l=1u ad=1p pd=4u as=1p ps=4u
XN3 kn y VSS VSS sg13_lv_nmos w=1u l=1u ad=1p pd=4u as=1p ps=4u
XP2 x P kp VDD sg13_lv_pmos w=1u l=1u ad=1p pd=4u as=1p ps=4u
XP3 kp y VDD VDD sg13_lv_pmos w=1u l=1u ad=1p pd=4u as=1p ps=4u
XN4 y x VSS VSS sg13_lv_nmos w=1u l=1u ad=1p pd=4u as=1p ps=4u
XP4 y x VDD VDD sg13_lv_pmos w=1u l=1u ad=1p pd=4u as=1p ps=4u
XN5 VSS x Q VSS sg13_lv_nmos w=1u l=1u ad=1p pd=4u as=1p ps=4u
XP5 Q x VDD VDD sg13_lv_pmos w=1u l=1u ad=1p pd=4u as=1p ps=4u
XN6 pn P VSS VSS sg13_lv_nmos w=1u l=1u ad=1p pd=4u as=1p ps=4u
XP6 pn P VDD VDD sg13_lv_pmos w=1u l=1u ad=1p pd=4u as=1p ps=4u
Cw0 D VSS 5f
Cw1 dn VSS 1f
Cw2 x VSS 2f
Cw3 y VSS 3f
Cw4 Q VSS 4f
Cw5 kn VSS 6f
Cw6 P pn 7f
Cw7 x y 0.5f
.ends data_latch
