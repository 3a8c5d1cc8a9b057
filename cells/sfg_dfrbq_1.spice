* sfg_dfrbq_1: hardened flip-flop, Q takes D at the rising CLK edge, Q = 0 while RESET_B is low

* transmission gate, on while GN is high and GP is low
.subckt sfg_dfrbq_1_tg A B GN GP VDD VSS
XN A GN B VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP A GP B VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
.ends sfg_dfrbq_1_tg

* master TG3: a transmission gate whose devices each have a series device on the pin's clock next to B, so that it is
* on only while CLK is low (CKN = cb3 high, CKP = CLK low) as well as while GN is high and GP is low
.subckt sfg_dfrbq_1_tgc A B GN GP CKN CKP VDD VSS
XN A GN nx VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XNC nx CKN B VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP A GP px VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XPC px CKP B VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
.ends sfg_dfrbq_1_tgc

* slave TG3: a transmission gate whose PMOS has a series PMOS on EB next to B, so that its PMOS conducts only while
* EB is low as well as GP
.subckt sfg_dfrbq_1_tgp A B GN GP EB VDD VSS
XN A GN B VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP A GP px VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XPE px EB B VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
.ends sfg_dfrbq_1_tgp

* master input: NAND of D and the branch's reset, so that the open master writes a 0 while RESET_B is low
.subckt sfg_dfrbq_1_nand A RB Y VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XPR Y RB VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XNR nm RB VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XNA Y A nm VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends sfg_dfrbq_1_nand

* slave input filter: inverting C-element of the three master copies, which floats while any two disagree; C is at
* the rails and A next to Y. Its three series devices on each side are twice the TG's widths, so that a short CLK-high
* pulse still writes the slave
.subckt sfg_dfrbq_1_filter A B C Y VDD VSS
XPC pm1 C VDD VDD sg13_lv_pmos w=1.52u l=0.13u ng=1 m=1
XPB pm2 B pm1 VDD sg13_lv_pmos w=1.52u l=0.13u ng=1 m=1
XPA Y A pm2 VDD sg13_lv_pmos w=1.52u l=0.13u ng=1 m=1
XNC nm1 C VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
XNB nm2 B nm1 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
XNA Y A nm2 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
.ends sfg_dfrbq_1_filter

* clocked inverter of the least width
.subckt sfg_dfrbq_1_cinvs A Y CK CKB VDD VSS
XPA pm A VDD VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XPC Y CKB pm VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XNA nm A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNC Y CK nm VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ends sfg_dfrbq_1_cinvs

* cg-inv2: clocked inverter that drives only in hold (EN high, ENB low, the devices at the rails) and once the late
* clock has closed (CK high, CKB low, the devices next to Y)
.subckt sfg_dfrbq_1_cinvh A Y EN ENB CK CKB VDD VSS
XPE pm1 ENB VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XPA pm2 A pm1 VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XPC Y CKB pm2 VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XNE nm1 EN VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XNA nm2 A nm1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XNC Y CK nm2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends sfg_dfrbq_1_cinvh

* CE_A: inverting C-element of A and B, an inverter of A while the late clock is high (CK and CKB bridge B)
.subckt sfg_dfrbq_1_cea A B Y CK CKB VDD VSS
XPA pm A VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XPB Y B pm VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XPX Y CKB pm VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XNA nm A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XNB Y B nm VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XNX Y CK nm VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends sfg_dfrbq_1_cea

* CE_C: inverting C-element of A and B that drives Y only in hold (EN high, ENB low); A's devices are next to Y
.subckt sfg_dfrbq_1_cec A B Y EN ENB VDD VSS
XPK pm1 ENB VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XPB pm2 B pm1 VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XPA Y A pm2 VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XNK nm1 EN VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XNB nm2 B nm1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XNA Y A nm2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends sfg_dfrbq_1_cec

* CE_B: as CE_C, and an inverter of B in hold while the late clock is high (CK and CKB bridge A)
.subckt sfg_dfrbq_1_ceb A B Y EN ENB CK CKB VDD VSS
XPK pm1 ENB VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XPB pm2 B pm1 VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XPA Y A pm2 VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XPX Y CKB pm2 VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XNK nm1 EN VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XNB nm2 B nm1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XNA Y A nm2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XNX Y CK nm2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends sfg_dfrbq_1_ceb

* C3: inverting C-element of three inputs, least width
.subckt sfg_dfrbq_1_c3 A B C Y VDD VSS
XPA pm1 A VDD VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XPB pm2 B pm1 VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XPC Y C pm2 VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XNA nm1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNB nm2 B nm1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNC Y C nm2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ends sfg_dfrbq_1_c3

* n3b keeper: inverting C-element of A and B behind a long device on each side next to Y, on in hold only
.subckt sfg_dfrbq_1_keeper A B Y EN ENB VDD VSS
XPA pm1 A VDD VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XPB pm2 B pm1 VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XPL Y ENB pm2 VDD sg13_lv_pmos w=0.46u l=1.0u ng=1 m=1
XNA nm1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNB nm2 B nm1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNL Y EN nm2 VSS sg13_lv_nmos w=0.30u l=1.0u ng=1 m=1
.ends sfg_dfrbq_1_keeper

.subckt sfg_dfrbq_1 CLK D RESET_B Q VDD VSS

* branch clocks: cbk = !CLK serves master and slave of branch k. In branch 3, cb3 clocks slave TG3, master TG3's
* series NMOS and the hold devices of both cg-inv2, and an inverter of its own, ck3 = !CLK, starts c3 and c3m for
* master TG3 (so that it opens only once slave TG3 has closed) and both late clocks, so that no one net both opens a
* TG3 and re-arms a late clock. Master TG3 and the master's late-clock PMOS also have a series device on CLK or cb3,
* so that a strike on ck3, c3 or c3m while CLK is high can neither open master TG3 nor re-arm the master's late clock
XCB1N cb1 CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XCB1P cb1 CLK VDD VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XCB2N cb2 CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XCB2P cb2 CLK VDD VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XCB3N cb3 CLK VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XCB3P cb3 CLK VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XCK3N ck3 CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XCK3P ck3 CLK VDD VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XC3N c3 ck3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XC3P c3 ck3 VDD VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XC3MN c3m c3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XC3MP c3m c3 VDD VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1

* branch resets: rk = !RESET_B and rbk = !rk; branch 1 forces n1 and qb, branch 2 n2, branch 3 n3, n3b and qs
XR1N r1 RESET_B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XR1P r1 RESET_B VDD VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XRB1N rb1 r1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XRB1P rb1 r1 VDD VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XR2N r2 RESET_B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XR2P r2 RESET_B VDD VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XRB2N rb2 r2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XRB2P rb2 r2 VDD VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XR3N r3 RESET_B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XR3P r3 RESET_B VDD VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XRB3N rb3 r3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XRB3P rb3 r3 VDD VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1

* master, open while CLK is low: mdik = !(D & rbk) through TGk into n1, n2 and qs
XMDI1 D rb1 mdi1 VDD VSS sfg_dfrbq_1_nand
XMDI2 D rb2 mdi2 VDD VSS sfg_dfrbq_1_nand
XMDI3 D rb3 mdi3 VDD VSS sfg_dfrbq_1_nand
XMTG1 mdi1 m_n1 cb1 CLK VDD VSS sfg_dfrbq_1_tg
XMTG2 mdi2 m_n2 cb2 CLK VDD VSS sfg_dfrbq_1_tg
XMTG3 mdi3 m_qs c3m c3 cb3 CLK VDD VSS sfg_dfrbq_1_tgc
XMCEB m_n2b m_n3 m_n1 CLK cb1 mg3a mg3ab VDD VSS sfg_dfrbq_1_ceb
XMCEC m_n1b m_n3 m_n2 CLK cb2 VDD VSS sfg_dfrbq_1_cec
XMCEA m_n1 m_n2 m_n3 mg3a mg3ab VDD VSS sfg_dfrbq_1_cea
XMN1BN m_n1b m_n1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMN1BP m_n1b m_n1 VDD VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XMN2BN m_n2b m_n2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMN2BP m_n2b m_n2 VDD VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XMCGINV1 m_n3 m_n3b mg3a mg3ab VDD VSS sfg_dfrbq_1_cinvs
XMKEEP m_n3 m_qb m_n3b mg3ab mg3a VDD VSS sfg_dfrbq_1_keeper
XMC3 m_n1 m_n2 m_n3b m_qb VDD VSS sfg_dfrbq_1_c3
XMCGINV2 m_qb m_qs CLK cb3 mg3ab mg3a VDD VSS sfg_dfrbq_1_cinvh

* master late clock: mg3d rises at once through a PMOS on c3 in series with one on CLK, and falls late through a short
* NMOS on me = !ck3 in series with a long NMOS that is always on, against an NMOS capacitor, as in the latch
XMEN me ck3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMEP me ck3 VDD VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XMG3DCAP VSS mg3d VSS VSS sg13_lv_nmos w=0.50u l=0.90u ng=1 m=1
XMG3DN mg3dn VDD VSS VSS sg13_lv_nmos w=0.30u l=3.0u ng=1 m=1
XMG3DS mg3d me mg3dn VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMG3DC mg3dp CLK VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XMG3DP mg3d c3 mg3dp VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XMG3ABN mg3ab mg3d VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMG3ABP mg3ab mg3d VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XMG3AN mg3a mg3ab VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMG3AP mg3a mg3ab VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1

* master reset: n1, n2, n3b and qs to 1, n3 and qb to 0
XMRN1 m_n1 rb1 VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XMRN2 m_n2 rb2 VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XMRN3 m_n3 r3 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMRN3B m_n3b rb3 VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XMRQB m_qb r1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMRQS m_qs rb3 VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1

* slave, open while CLK is high: branches 1 and 2 through filters of master (n1, n2, qs), so that no master pair
* passes them, branch 3 through an inverter of master qs
XSDI1 m_n1 m_n2 m_qs sdi1 VDD VSS sfg_dfrbq_1_filter
XSDI2 m_n2 m_n1 m_qs sdi2 VDD VSS sfg_dfrbq_1_filter
XSDI3N sdi3 m_qs VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XSDI3P sdi3 m_qs VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XSTG1 sdi1 s_n1 CLK cb1 VDD VSS sfg_dfrbq_1_tg
XSTG2 sdi2 s_n2 CLK cb2 VDD VSS sfg_dfrbq_1_tg
XSTG3 sdi3 s_qs CLK cb3 se VDD VSS sfg_dfrbq_1_tgp
XSCEB s_n2b s_n3 s_n1 cb1 CLK sg3a sg3ab VDD VSS sfg_dfrbq_1_ceb
XSCEC s_n1b s_n3 s_n2 cb2 CLK VDD VSS sfg_dfrbq_1_cec
XSCEA s_n1 s_n2 s_n3 sg3a sg3ab VDD VSS sfg_dfrbq_1_cea
XSN1BN s_n1b s_n1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XSN1BP s_n1b s_n1 VDD VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XSN2BN s_n2b s_n2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XSN2BP s_n2b s_n2 VDD VDD sg13_lv_pmos w=0.46u l=0.13u ng=1 m=1
XSCGINV1 s_n3 s_n3b sg3a sg3ab VDD VSS sfg_dfrbq_1_cinvs
XSKEEP s_n3 s_qb s_n3b sg3ab sg3a VDD VSS sfg_dfrbq_1_keeper
XSC3 s_n1 s_n2 s_n3b s_qb VDD VSS sfg_dfrbq_1_c3
XSCGINV2 s_qb s_qs se CLK sg3ab sg3a VDD VSS sfg_dfrbq_1_cinvh

* slave late clock: sg3d rises at once through a PMOS on ck3 and falls late through a short NMOS on se = !CLK in series
* with a long NMOS that is always on, against an NMOS capacitor. se also
* holds slave TG3's PMOS off while CLK is low and turns slave cg-inv2's hold NMOS off when CLK rises, so its inverter
* is wide enough that a rising qs does not wait for it
XSEN se CLK VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
XSEP se CLK VDD VDD sg13_lv_pmos w=1.52u l=0.13u ng=1 m=1
XSG3DCAP VSS sg3d VSS VSS sg13_lv_nmos w=0.50u l=0.90u ng=1 m=1
XSG3DN sg3dn VDD VSS VSS sg13_lv_nmos w=0.30u l=3.0u ng=1 m=1
XSG3DS sg3d se sg3dn VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XSG3DP sg3d ck3 VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XSG3ABN sg3ab sg3d VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XSG3ABP sg3ab sg3d VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XSG3AN sg3a sg3ab VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XSG3AP sg3a sg3ab VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1

* slave reset: n1, n2, n3b and qs to 0, n3 and qb to 1
XSRN1 s_n1 r1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XSRN2 s_n2 r2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XSRN3 s_n3 rb3 VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XSRN3B s_n3b r3 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XSRQB s_qb rb1 VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XSRQS s_qs r3 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1

* output: the slave holds D's level on qs, so Q is qs through two inverters. A rising qs comes later than a falling
* one (slave TG3's PMOS waits for cb3 and se), so qo's NMOS is wide and its PMOS narrow, and Q's NMOS is narrower
* than the kit's ratio, which brings CLK to Q rise and fall together
XQON qo s_qs VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
XQOP qo s_qs VDD VDD sg13_lv_pmos w=0.38u l=0.13u ng=1 m=1
XQN Q qo VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XQP Q qo VDD VDD sg13_lv_pmos w=1.52u l=0.13u ng=1 m=1

.ends sfg_dfrbq_1
