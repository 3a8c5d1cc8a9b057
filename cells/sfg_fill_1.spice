* sfg_fill_1: rails, tie strips and wells only
.subckt sfg_fill_1 VDD VSS
.ends sfg_fill_1
