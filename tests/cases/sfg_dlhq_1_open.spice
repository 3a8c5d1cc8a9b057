* a latch that never closes: Q follows D through two inverters whatever GATE does
.subckt sfg_dlhq_1 D GATE Q VDD VSS
XN1 m D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP1 m D VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN2 Q m VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP2 Q m VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XNG y GATE VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ends sfg_dlhq_1
