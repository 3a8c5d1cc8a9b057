* sfg_dfrbq_1 that never captures: Q is held low, whatever CLK, D and RESET_B do
.subckt sfg_dfrbq_1 CLK D RESET_B Q VDD VSS
XN Q VDD VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP Q VDD VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends sfg_dfrbq_1
