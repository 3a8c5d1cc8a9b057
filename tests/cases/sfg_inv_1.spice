* sfg_inv_1: Y = !A
.subckt sfg_inv_1 A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends sfg_inv_1
