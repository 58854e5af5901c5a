* aglet_sipo_pulsed: eight-bit pulsed SIPO column, one pulse generator driving eight latches in a shift path

.subckt aglet_sipo_pulsed CLK D Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS

* pulse generator, P and PB along the column's spines
Xgen CLK P PB VDD VSS aglet_pulse_gen

* latches from the bottom, each Q into the next D
Xbit0 D P PB Q0 VDD VSS aglet_pulse_latch_1
Xbit1 Q0 P PB Q1 VDD VSS aglet_pulse_latch_1
Xbit2 Q1 P PB Q2 VDD VSS aglet_pulse_latch_1
Xbit3 Q2 P PB Q3 VDD VSS aglet_pulse_latch_1
Xbit4 Q3 P PB Q4 VDD VSS aglet_pulse_latch_1
Xbit5 Q4 P PB Q5 VDD VSS aglet_pulse_latch_1
Xbit6 Q5 P PB Q6 VDD VSS aglet_pulse_latch_1
Xbit7 Q6 P PB Q7 VDD VSS aglet_pulse_latch_1

.ends aglet_sipo_pulsed
