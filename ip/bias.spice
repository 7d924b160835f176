.subckt bias VDD VSS IBIAS VCM
XM1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XR1 VDD VCM VSS rhigh w=0.5u l=20u
XM2 VCM IBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1
.ends
