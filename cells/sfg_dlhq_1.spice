* sfg_dlhq_1: hardened latch, Q follows D while GATE is high

* transmission gate, on while GN is high and GP is low
.subckt sfg_dlhq_1_tg A B GN GP VDD VSS
XN A GN B VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP A GP B VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
.ends sfg_dlhq_1_tg

* transmission gate of the least width, on while GN is high and GP is low
.subckt sfg_dlhq_1_tgs A B GN GP VDD VSS
XN A GN B VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XP A GP B VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
.ends sfg_dlhq_1_tgs

* clocked inverter, on while CK is high and CKB is low
.subckt sfg_dlhq_1_cinv A Y CK CKB VDD VSS
XPA pm A VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XPC Y CKB pm VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XNA nm A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XNC Y CK nm VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends sfg_dlhq_1_cinv

* inverting C-element of two inputs
.subckt sfg_dlhq_1_c2 A B Y VDD VSS
XPA pm A VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XPB Y B pm VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XNA nm A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XNB Y B nm VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends sfg_dlhq_1_c2

* inverting C-element of two inputs, least width
.subckt sfg_dlhq_1_c2s A B Y VDD VSS
XPA pm A VDD VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XPB Y B pm VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XNA nm A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNB Y B nm VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ends sfg_dlhq_1_c2s

* inverting C-element of three inputs
.subckt sfg_dlhq_1_c3 A B C Y VDD VSS
XPA pm1 A VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XPB pm2 B pm1 VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XPC Y C pm2 VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XNA nm1 A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XNB nm2 B nm1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XNC Y C nm2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends sfg_dlhq_1_c3

* inverter that rises slowly, through four PMOS in series
.subckt sfg_dlhq_1_slowrise A Y VDD VSS
XP1 pm1 A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XP2 pm2 A pm1 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XP3 pm3 A pm2 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XP4 Y A pm3 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XN Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ends sfg_dlhq_1_slowrise

* inverter that falls slowly, through four NMOS in series
.subckt sfg_dlhq_1_slowfall A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XN1 nm1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XN2 nm2 A nm1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XN3 nm3 A nm2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XN4 Y A nm3 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ends sfg_dlhq_1_slowfall

* weak long-channel inverter
.subckt sfg_dlhq_1_keeper A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.30u l=1.0u ng=1 m=1
XN Y A VSS VSS sg13_lv_nmos w=0.30u l=1.0u ng=1 m=1
.ends sfg_dlhq_1_keeper

.subckt sfg_dlhq_1 D GATE Q VDD VSS

* branch 1
XDI1N di1 D VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XDI1P di1 D VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XG1BN g1b GATE VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XG1BP g1b GATE VDD VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XG1N g1 g1b VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XG1P g1 g1b VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XTG1 di1 n1 g1 g1b VDD VSS sfg_dlhq_1_tg
XTG4 n1a n1 g1b g1 VDD VSS sfg_dlhq_1_tgs

* branch 2
XDI2N di2 D VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XDI2P di2 D VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XG2BN g2b GATE VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XG2BP g2b GATE VDD VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XG2N g2 g2b VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XG2P g2 g2b VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XTG2 di2 n2 g2 g2b VDD VSS sfg_dlhq_1_tg
XTG5 n2a n2 g2b g2 VDD VSS sfg_dlhq_1_tgs

* branch 3, TG3 and cg-inv2
XDI3N di3 D VSS VSS sg13_lv_nmos w=0.39u l=0.13u ng=1 m=1
XDI3P di3 D VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XG3BN g3b GATE VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XG3BP g3b GATE VDD VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XG3N g3 g3b VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XG3P g3 g3b VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XTG3 di3 qs g3 g3b VDD VSS sfg_dlhq_1_tg
XCGINV2 qb qs g3b g3 VDD VSS sfg_dlhq_1_cinv

* branch 3, the late clock of cg-inv1
XG3A1 GATE g3a1 VDD VSS sfg_dlhq_1_slowrise
XG3A2 g3a1 g3a2 VDD VSS sfg_dlhq_1_slowfall
XG3ABN g3ab g3a2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XG3ABP g3ab g3a2 VDD VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XG3AN g3a g3ab VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XG3AP g3a g3ab VDD VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XCGINV1 n3 n3b g3a g3ab VDD VSS sfg_dlhq_1_cinv

* resilient cell
XCEA n1 n2 n3 VDD VSS sfg_dlhq_1_c2
XN1BN n1b n1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XN1BP n1b n1 VDD VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XN2BN n2b n2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XN2BP n2b n2 VDD VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XCEB n2b n3 n1a VDD VSS sfg_dlhq_1_c2s
XCEC n1b n3 n2a VDD VSS sfg_dlhq_1_c2s

* output side
XKEEP qb n3b VDD VSS sfg_dlhq_1_keeper
XC3 n1a n2a n3b qb VDD VSS sfg_dlhq_1_c3
XQN1 Q qs VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XQN2 Q qs VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XQP1 Q qs VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XQP2 Q qs VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1

.ends sfg_dlhq_1
