* sfg_fill_2: rails, tie strips and wells only
.subckt sfg_fill_2 VDD VSS
.ends sfg_fill_2
