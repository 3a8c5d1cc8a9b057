* a latch whose output never leaves 0, for the constraint search to fail on
.subckt sfg_dlhq_1 D GATE Q VDD VSS
XN Q VDD VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP Q VDD VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XND x D VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNG y GATE VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ends sfg_dlhq_1
