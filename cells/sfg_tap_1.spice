* sfg_tap_1: well and substrate ties only
.subckt sfg_tap_1 VDD VSS
.ends sfg_tap_1
