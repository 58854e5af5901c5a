* aglet_tap_end: substrate and NWell ties on the rails, no device

.subckt aglet_tap_end VDD VSS
.ends aglet_tap_end
