* aglet_sipo_pulsed: eight-bit pulsed SIPO column, the pulse generator's rows driving eight latches in a shift path

.subckt aglet_sipo_pulsed CLK D Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS

* pulse generator rows, bottom to top, and the clock driver onto the P and PB spines
Xchain CLK CLKB DLB DL VDD VSS aglet_pulse_chain
Xnor CLK CLKB DL DLB CLKT PBN VDD VSS aglet_pulse_nor
Xnand CLKT DLB PBN PN VDD VSS aglet_pulse_nand
Xdriver PN PBN P PB VDD VSS aglet_clock_driver_4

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
