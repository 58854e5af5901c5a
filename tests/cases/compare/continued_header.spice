* a flip-flop whose port list goes on over a continuation line
.subckt continued_cell D CLK
+ Q VDD VSS
X0 Q D VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X1 Q D VDD VDD sg13_lv_pmos w=0.74u l=0.13u
.ends continued_cell
