* Chopped folded-cascode OTA with switched-capacitor common-mode feedback
.subckt ota VDD VSS IB INP INN OUTP OUTN VCM P1 P2 CHOP CHOPB VCMFB VBN

* Power-down needs nothing here. With the bias sinks off, IB rises to VDD and turns every PMOS source off,
* and VBN falls to VSS. VCMFB then settles on VBN through its refresh switches, because the clock generator
* holds phi1. A pull-down on VCMFB itself leaked enough in operation to move the output common mode by
* 10 mV at the fast corner, since the node is refreshed only through 200 fF once a cycle.

* bias diode for the 100 nA IB_OTA sink, mirrored in 50 nA halves
XMP0 IB IB VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMP7 VBN IB VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1
XMP8 BB2 IB VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1

* sink reference, a third of the folding sink so VCMFB settles near VBN
XMN5 VBN VBN VSS VSS sg13_lv_nmos w=0.3u l=4u ng=1

* NMOS cascode gates, weak diode under a wider one
* BB near 0.33 V leaves the folding sink about 0.12 V. The upper diode's width
* splits the rest between the two cascodes, with the first one's source near
* 0.38 V at the slow corner and 0.25 V at the fast one.
XMN8 BB2 BB2 BB VSS sg13_lv_nmos w=1.5u l=1u ng=1
XMN6 BB BB VSS VSS sg13_lv_nmos w=0.15u l=12u ng=1

* PMOS cascode gate, weak diode at 50 nA
XMN7 BC VBN VSS VSS sg13_lv_nmos w=0.3u l=4u ng=1
XMP9 BC BC VDD VDD sg13_lv_pmos w=0.15u l=12u ng=1

* input chopper, minimum NMOS into gate loads at VCM
XC1 INP CHOPB CIP VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XC2 INN CHOPB CIN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XC3 INP CHOP CIN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XC4 INN CHOP CIP VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* 200 nA tail, twice the bias diode
XMPT TAIL IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1

* input pair, wide for weak inversion and a low source-gate voltage at 0.65 V in
XMP1 X1 CIP TAIL VDD sg13_lv_pmos w=4u l=1u ng=1
XMP2 X2 CIN TAIL VDD sg13_lv_pmos w=4u l=1u ng=1

* folding sinks, 150 nA each (three times VBN) under common-mode control
XMN1 X1 VCMFB VSS VSS sg13_lv_nmos w=0.9u l=4u ng=1
XMN2 X2 VCMFB VSS VSS sg13_lv_nmos w=0.9u l=4u ng=1


* double NMOS cascode, 2 um long for output resistance
* The kit's NMOS loses most of its output resistance in weak inversion, and a
* single cascode left the gain near 57 dB. The second one brings it near 80 dB.
XMN3 Z1 BB X1 VSS sg13_lv_nmos w=1u l=2u ng=1
XMN4 Z2 BB X2 VSS sg13_lv_nmos w=1u l=2u ng=1
XMN9 OCN BB2 Z1 VSS sg13_lv_nmos w=1u l=2u ng=1
XMN10 OCP BB2 Z2 VSS sg13_lv_nmos w=1u l=2u ng=1

* PMOS cascodes and 50 nA top sources
XMP5 OCN BC Y1 VDD sg13_lv_pmos w=1u l=1u ng=1
XMP6 OCP BC Y2 VDD sg13_lv_pmos w=1u l=1u ng=1
XMP3 Y1 IB VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1
XMP4 Y2 IB VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1

* load compensation, 1 pF a side, for a crossover near 110 kHz in phi2
XCC1 OCP VSS cap_cmim w=25.8u l=25.8u
XCC2 OCN VSS cap_cmim w=25.8u l=25.8u

* output chopper, wide to keep its resistance out of the loop
XC5 OCP OUTP CHOPB CHOP VDD VSS ota_tgw
XC6 OCN OUTN CHOPB CHOP VDD VSS ota_tgw
XC7 OCN OUTP CHOP CHOPB VDD VSS ota_tgw
XC8 OCP OUTN CHOP CHOPB VDD VSS ota_tgw

* common-mode sense capacitors, one unit a side
XCS1 OCP VCMFB cap_cmim w=8.16u l=8.16u
XCS2 OCN VCMFB cap_cmim w=8.16u l=8.16u

* refresh capacitors, on VCM and VBN in phi1 and across the sense pair in phi2
* Every plate here sits at 0.6 V or below, where an NMOS alone conducts.
XCR1 R1T R1B cap_cmim w=8.16u l=8.16u
XCR2 R2T R2B cap_cmim w=8.16u l=8.16u
XS1 R1T P1 VCM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XS2 R1B P1 VBN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XS3 R2T P1 VCM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XS4 R2B P1 VBN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XS5 R1T P2 OCP VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XS6 R1B P2 VCMFB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XS7 R2T P2 OCN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XS8 R2B P2 VCMFB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends

.subckt ota_tgw A B EN ENB VDD VSS
XMN A EN B VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMP A ENB B VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends
