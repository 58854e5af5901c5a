* column_open: a subcircuit without its end

.subckt column_open CLK D Q0 Q1 VDD VSS
XN0 Q0 D VSS VSS sg13_lv_nmos w=1u l=1u
