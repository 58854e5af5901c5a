* a clock that drives only a transmission gate
.subckt gate_cell D CLK Q VDD VSS
XN1 D CLK Q VSS sg13_lv_nmos w=1u l=1u
XP1 D CLK Q VDD sg13_lv_pmos w=1u l=1u
.ends gate_cell
