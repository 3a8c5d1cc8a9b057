* soa_kick: an off NMOS whose drain Q is kicked through 10 fF from A, with 10 fF to VSS
.subckt soa_kick A Q VDD VSS
XN Q VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
CK A Q 10f
CQ Q VSS 10f
.ends soa_kick
