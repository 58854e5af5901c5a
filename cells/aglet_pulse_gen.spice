* aglet_pulse_gen: pulse generator stacked from its rows, P high and PB low for a delay-chain time after CLK rises

.subckt aglet_pulse_gen CLK P PB VDD VSS

* delay chain: CLKB is CLK inverted, DLB and DL are CLK delayed by three and four stages
Xchain CLK CLKB DLB DL VDD VSS aglet_pulse_chain

* PBN = NOR(CLKB, DL), and CLKT is CLK through a matching transmission gate; DLB passes through the row
Xnor CLK CLKB DL DLB CLKT PBN VDD VSS aglet_pulse_nor

* PN = NAND(CLKT, DLB), DLB through a matching transmission gate; PBN passes through the row
Xnand CLKT DLB PBN PN VDD VSS aglet_pulse_nand

* clock driver: P is PN inverted and PB is PBN inverted
Xdriver PN PBN P PB VDD VSS aglet_clock_driver_4

.ends aglet_pulse_gen
