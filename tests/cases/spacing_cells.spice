* small NMOS cells for the node-spacing tests, which draw their layouts

* two devices, drains a and b facing each other between the islands
.subckt spacing_two GA GB VSS
XA a GA VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XB b GB VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends spacing_two

* a on both sides of a b island with a drain at each end
.subckt spacing_three GA GB GC VSS
XA1 a GA VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XB1 b GB VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XB2 b GB VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XA2 a GC VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends spacing_three

* series pair, its middle node inside a subcircuit
.subckt spacing_series A B Y VSS
XNA m A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XNB Y B m VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends spacing_series

.subckt spacing_stack GA GB Y VSS
XS GA GB Y VSS spacing_series
.ends spacing_stack

* two drains that nothing tells apart
.subckt spacing_twin G VSS
XA a G VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XB b G VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends spacing_twin
