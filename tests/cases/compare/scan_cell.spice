* a port that the benches can't drive
.subckt scan_cell D SE CLK Q VDD VSS
XN1 Q D VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends scan_cell
