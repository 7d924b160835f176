* Device count case: the included cell, with two devices
.subckt cell A VDD VSS
XM1 A A VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XM2 A A VDD VDD sg13_lv_pmos w=1u l=1u ng=1
XR A VSS rhigh w=0.5u l=10u
.ends
