* sfg_dlhq_1: hardened latch, Q follows D while GATE is high

* transmission gate, on while GN is high and GP is low
.subckt sfg_dlhq_1_tg A B GN GP VDD VSS
XN A GN B VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP A GP B VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
.ends sfg_dlhq_1_tg

* clocked inverter of the least width
.subckt sfg_dlhq_1_cinvs A Y CK CKB VDD VSS
XPA pm A VDD VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XPC Y CKB pm VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XNA nm A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNC Y CK nm VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ends sfg_dlhq_1_cinvs

* cg-inv2: clocked inverter that drives only in hold (EN high, ENB low) and once the late clock has closed (CK high,
* CKB low, the devices next to Y), so that it never fights TG3 after GATE rises. The hold devices stand between A's
* devices and the late devices, so that the edges that close TG3 (EN rising, ENB falling) move the node next to each
* late device the same way as they move Y
.subckt sfg_dlhq_1_cinvh A Y EN ENB CK CKB VDD VSS
XPA pm1 A VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XPE pm2 ENB pm1 VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XPC Y CKB pm2 VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XNA nm1 A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XNE nm2 EN nm1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XNC Y CK nm2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends sfg_dlhq_1_cinvh

* CE_A: inverting C-element of A and B, which acts as an inverter of A while the late clock is high, because
* devices on CK and CKB bridge those of B
.subckt sfg_dlhq_1_cea A B Y CK CKB VDD VSS
XPA pm A VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XPB Y B pm VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XPX Y CKB pm VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XNA nm A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XNB Y B nm VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XNX Y CK nm VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends sfg_dlhq_1_cea

* CE_B and CE_C: inverting C-element of A and B that drives Y only in hold (EN high, ENB low); A's devices are next to Y
.subckt sfg_dlhq_1_cec A B Y EN ENB VDD VSS
XPK pm1 ENB VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XPB pm2 B pm1 VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XPA Y A pm2 VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XNK nm1 EN VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XNB nm2 B nm1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XNA Y A nm2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends sfg_dlhq_1_cec

* CE_B: as CE_C, and an inverter of B in hold while the late clock is high, because devices on CK and CKB bridge
* those of A
.subckt sfg_dlhq_1_ceb A B Y EN ENB CK CKB VDD VSS
XPK pm1 ENB VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XPB pm2 B pm1 VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XPA Y A pm2 VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XPX Y CKB pm2 VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XNK nm1 EN VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XNB nm2 B nm1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XNA Y A nm2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XNX Y CK nm2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends sfg_dlhq_1_ceb

* inverting C-element of three inputs, least width
.subckt sfg_dlhq_1_c3 A B C Y VDD VSS
XPA pm1 A VDD VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XPB pm2 B pm1 VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XPC Y C pm2 VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XNA nm1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNB nm2 B nm1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNC Y C nm2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ends sfg_dlhq_1_c3

* n3b keeper: inverting C-element of A and B, weak through a long device on each side next to Y, which the late clock
* turns on in hold only (EN high, ENB low); the long devices keep a strike on A or B from reaching Y through the
* stack's inner nodes
.subckt sfg_dlhq_1_keeper A B Y EN ENB VDD VSS
XPA pm1 A VDD VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XPB pm2 B pm1 VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XPL Y ENB pm2 VDD sg13_lv_pmos w=0.46u l=1.0u ng=1 m=1
XNA nm1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNB nm2 B nm1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNL Y EN nm2 VSS sg13_lv_nmos w=0.30u l=1.0u ng=1 m=1
.ends sfg_dlhq_1_keeper

.subckt sfg_dlhq_1 D GATE Q VDD VSS

* branch 1: n1 is written through TG1 while GATE is high and held by CE_B in hold
XDI1N di1 D VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XDI1P di1 D VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XG1BN g1b GATE VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XG1BP g1b GATE VDD VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XTG1 di1 n1 GATE g1b VDD VSS sfg_dlhq_1_tg
XCEB n2b n3 n1 g1b GATE g3a g3ab VDD VSS sfg_dlhq_1_ceb

* branch 2
XDI2N di2 D VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XDI2P di2 D VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XG2BN g2b GATE VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XG2BP g2b GATE VDD VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XTG2 di2 n2 GATE g2b VDD VSS sfg_dlhq_1_tg
XCEC n1b n3 n2 g2b GATE VDD VSS sfg_dlhq_1_cec

* branch 3: TG3, the late clock of cg-inv1 and cg-inv2, cg-inv1 and cg-inv2. The late clock's slow stage pulls g3d up
* at once from g3b and down through a short NMOS on g3e, an inverter of its own, in series with a long NMOS that is
* always on, against an NMOS capacitor; no channel charge of the long device moves at a GATE edge, so g3d stays
* within the rails. Two inverters give g3ab and g3a sharp edges
XDI3N di3 D VSS VSS sg13_lv_nmos w=0.39u l=0.13u ng=1 m=1
XDI3P di3 D VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XG3BN g3b GATE VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XG3BP g3b GATE VDD VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XTG3 di3 qs GATE g3b VDD VSS sfg_dlhq_1_tg
XG3EN g3e GATE VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XG3EP g3e GATE VDD VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XG3DCAP VSS g3d VSS VSS sg13_lv_nmos w=0.30u l=1.5u ng=1 m=1
XG3DN g3dn VDD VSS VSS sg13_lv_nmos w=0.30u l=3.0u ng=1 m=1
XG3DS g3d g3e g3dn VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XG3DP g3d g3b VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XG3ABN g3ab g3d VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XG3ABP g3ab g3d VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XG3AN g3a g3ab VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XG3AP g3a g3ab VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XCGINV1 n3 n3b g3a g3ab VDD VSS sfg_dlhq_1_cinvs
XCGINV2 qb qs g3b GATE g3ab g3a VDD VSS sfg_dlhq_1_cinvh

* resilient cell
XCEA n1 n2 n3 g3a g3ab VDD VSS sfg_dlhq_1_cea
XN1BN n1b n1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XN1BP n1b n1 VDD VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XN2BN n2b n2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XN2BP n2b n2 VDD VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1

* output side
XKEEP n3 qb n3b g3ab g3a VDD VSS sfg_dlhq_1_keeper
XC3 n1 n2 n3b qb VDD VSS sfg_dlhq_1_c3
XQN Q qs VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
XQP Q qs VDD VDD sg13_lv_pmos w=1.52u l=0.13u ng=1 m=1

.ends sfg_dlhq_1
