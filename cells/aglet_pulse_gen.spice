* aglet_pulse_gen: explicit pulse generator, P high and PB low for a delay-chain time after CLK rises

.subckt aglet_pulse_gen CLK P PB VDD VSS

* delay chain: clk_b is CLK inverted, delay_b and delay are CLK delayed by three and four stages; the middle two set the pulse width
XN0 clk_b CLK VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XP0 clk_b CLK VDD VDD sg13_lv_pmos w=1.1u l=0.13u ng=1
XN1 delay_1 clk_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP1 delay_1 clk_b VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XN2 delay_b delay_1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP2 delay_b delay_1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XN3A delay delay_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN3B delay delay_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP3A delay delay_b VDD VDD sg13_lv_pmos w=0.85u l=0.13u ng=1
XP3B delay delay_b VDD VDD sg13_lv_pmos w=0.85u l=0.13u ng=1

* transmission gates, always on, give the NAND's inputs the delay of the inverter before the NOR's
XN10 CLK VDD clk_t VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP10 CLK VSS clk_t VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN11 delay_b VDD delay_t VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP11 delay_b VSS delay_t VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* P side: p_n = NAND(clk_t, delay_t), low while the pulse lasts
XN4 p_n clk_t p_stack VSS sg13_lv_nmos w=0.95u l=0.13u ng=1
XN5 p_stack delay_t VSS VSS sg13_lv_nmos w=0.95u l=0.13u ng=1
XP4 p_n clk_t VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1
XP5 p_n delay_t VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1

* PB side: pb_n = NOR(clk_b, delay), high while the pulse lasts; two series stacks in parallel
XN6A pb_n clk_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN6B pb_n clk_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN7A pb_n delay VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN7B pb_n delay VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP6A pb_stack_a clk_b VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XP7A pb_n delay pb_stack_a VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XP6B pb_stack_b clk_b VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XP7B pb_n delay pb_stack_b VDD sg13_lv_pmos w=1.24u l=0.13u ng=1

* output drivers, two fingers each
XN8A P p_n VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
XN8B P p_n VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
XP8A P p_n VDD VDD sg13_lv_pmos w=1.1u l=0.13u ng=1
XP8B P p_n VDD VDD sg13_lv_pmos w=1.1u l=0.13u ng=1
XN9A PB pb_n VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XN9B PB pb_n VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XP9A PB pb_n VDD VDD sg13_lv_pmos w=1.1u l=0.13u ng=1
XP9B PB pb_n VDD VDD sg13_lv_pmos w=1.1u l=0.13u ng=1

.ends aglet_pulse_gen
