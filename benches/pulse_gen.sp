* pulse_gen: aglet_pulse_gen into eight aglet_pulse_latch_1, width, height and skew at both edges

* supplies and clock, 500 MHz with 18.6 ps edges from 20% to 80%
vdd VDD 0 {vdd}
vss VSS 0 0
vclk CLK 0 pulse(0 {vdd} 0.5n 31p 31p 0.969n 2n)

* generator and its load, the latches holding a steady D
xgen CLK P PB VDD VSS aglet_pulse_gen
xbit0 VSS P PB q0 VDD VSS aglet_pulse_latch_1
xbit1 VSS P PB q1 VDD VSS aglet_pulse_latch_1
xbit2 VSS P PB q2 VDD VSS aglet_pulse_latch_1
xbit3 VSS P PB q3 VDD VSS aglet_pulse_latch_1
xbit4 VSS P PB q4 VDD VSS aglet_pulse_latch_1
xbit5 VSS P PB q5 VDD VSS aglet_pulse_latch_1
xbit6 VSS P PB q6 VDD VSS aglet_pulse_latch_1
xbit7 VSS P PB q7 VDD VSS aglet_pulse_latch_1

.control
set num_threads=1
tran 1p 4.5n

* second clock cycle, after the chain has settled from power-up
meas tran p_rise when v(P)={vdd/2} rise=1 td=2.4n
meas tran p_fall when v(P)={vdd/2} fall=1 td=2.4n
meas tran pb_fall when v(PB)={vdd/2} fall=1 td=2.4n
meas tran pb_rise when v(PB)={vdd/2} rise=1 td=2.4n
meas tran p_peak max v(P) from=2.4n to=4.4n
meas tran pb_dip min v(PB) from=2.4n to=4.4n
meas tran clk_rise when v(CLK)={vdd/2} rise=1 td=2.4n
meas tran supply find v(VDD) at=2.4n

* figures
let width_ps = (p_fall - p_rise) * 1e12
let pb_width_ps = (pb_rise - pb_fall) * 1e12
let delay_ps = (p_rise - clk_rise) * 1e12
let height_p = p_peak / supply * 100
let height_pb = (supply - pb_dip) / supply * 100
let height_pct = height_p
if height_pb < height_p
  let height_pct = height_pb
end
let skew_open_pct = abs(pb_fall - p_rise) / (p_fall - p_rise) * 100
let skew_close_pct = abs(pb_rise - p_fall) / (p_fall - p_rise) * 100
echo "width_ps = $&width_ps"
echo "pb_width_ps = $&pb_width_ps"
echo "delay_ps = $&delay_ps"
echo "height_pct = $&height_pct"
echo "skew_open_pct = $&skew_open_pct"
echo "skew_close_pct = $&skew_close_pct"
.endc
.end
