* aglet_ms_dff_1: transmission-gate master-slave flip-flop, positive edge, local clock inverters

.subckt aglet_ms_dff_1 D CLK Q VDD VSS

* input inverter
XN0 dn D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP0 dn D VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1

* first local clock inverter in two fingers, cn low while CLK is high
XN1A cn CLK VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1
XN1B cn CLK VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1
XP1A cn CLK VDD VDD sg13_lv_pmos w=0.915u l=0.13u ng=1
XP1B cn CLK VDD VDD sg13_lv_pmos w=0.915u l=0.13u ng=1

* second local clock inverter, cp high while CLK is high
XN2 cp cn VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
XP2 cp cn VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1

* master transmission gate, open while CLK is low
XN3 dn cn m VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP3 dn cp m VDD sg13_lv_pmos w=0.74u l=0.13u ng=1

* master keeper, on while CLK is high
XN4 m cp mkn VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN5 mkn mb VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP4 m cn mkp VDD sg13_lv_pmos w=0.74u l=0.13u ng=1
XP5 mkp mb VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1

* master inverter
XN6 mb m VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1
XP6 mb m VDD VDD sg13_lv_pmos w=1.145u l=0.13u ng=1

* slave transmission gate, open while CLK is high
XN7 mb cp s VSS sg13_lv_nmos w=0.675u l=0.13u ng=1
XP7 mb cn s VDD sg13_lv_pmos w=0.99u l=0.13u ng=1

* slave keeper, on while CLK is low
XN8 s cn skn VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN9 skn sb VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP8 s cp skp VDD sg13_lv_pmos w=0.74u l=0.13u ng=1
XP9 skp sb VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1

* slave inverter in two fingers
XN10A sb s VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XN10B sb s VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XP10A sb s VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1
XP10B sb s VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1

* output inverter in two fingers
XN11A Q sb VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
XN11B Q sb VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
XP11A Q sb VDD VDD sg13_lv_pmos w=1.145u l=0.13u ng=1
XP11B Q sb VDD VDD sg13_lv_pmos w=1.145u l=0.13u ng=1

.ends aglet_ms_dff_1
