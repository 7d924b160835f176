* clkgen: clock buffer and non-overlapping phases
.subckt clkgen VDD VSS CLK P1 P1B P2 P2B P1E P1EB P2E P2EB

.subckt inv A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends

.subckt nor2 A B Y VDD VSS
XMPA X A VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMPB Y B X VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMNA Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNB Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends

* Slow stage sets the non-overlap gap: weak long devices into 100 fF
.subckt delay A Y VDD VSS
XMP S A VDD VDD sg13_lv_pmos w=0.15u l=6u ng=1
XMN S A VSS VSS sg13_lv_nmos w=0.15u l=12u ng=1
XC S VSS cap_cmim w=8.16u l=8.16u
XI1 S Y1 VDD VSS inv
XI2 Y1 Y VDD VSS inv
.ends

* input buffer
XB1 CLK CKB VDD VSS inv
XB2 CKB CK VDD VSS inv

* cross-coupled phase generator
XN1 CKB P2D P1EB0 VDD VSS nor2
XN2 CK P1D P2EB0 VDD VSS nor2
XE1 P1EB0 P1EBI VDD VSS inv
XE2 P2EB0 P2EBI VDD VSS inv
XE3 P1EBI P1E VDD VSS inv
XE4 P2EBI P2E VDD VSS inv
XE5 P1E P1EB VDD VSS inv
XE6 P2E P2EB VDD VSS inv

* late phases and feedback delays
XD1 P1E P1 VDD VSS delay
XD2 P2E P2 VDD VSS delay
XD3 P1 P1D VDD VSS delay
XD4 P2 P2D VDD VSS delay
XL1 P1 P1B VDD VSS inv
XL2 P2 P2B VDD VSS inv
.ends
