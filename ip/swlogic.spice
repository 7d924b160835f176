* Switch drives of the integrator from the phases, BS, REF_SEL, INT_RST and CHOP
.subckt swlogic VDD VSS P1 P1B P2 BS REF RST CHOP
+ SIN SINB SINS SINSB SBGS SBGSB SBGX SBGXB SBGH SBGHB SEX SEXB SEXH SEXHB
+ RSTD RSTDB CHOPD CHOPDB

* Every gate is a minimum static gate (0.6u PMOS, 0.3u to 0.9u NMOS for equal edges), because each drives
* only a few transmission gates within a 15 us phase.

* inverted inputs
XI1 REF REFB VDD VSS swlogic_inv
XI2 BS BSB VDD VSS swlogic_inv

* input pair on FE in phi1, or always in temperature mode
XG1 P1 REF SINB VDD VSS swlogic_nor2
XG2 SINB SIN VDD VSS swlogic_inv

* input pair shorted in phi2 of pH mode
XG3 P2 REFB SINSB VDD VSS swlogic_nand2
XG4 SINSB SINS VDD VSS swlogic_inv

* bandgap pair straight
XG5 P1 REF N1 VDD VSS swlogic_nand2
XG6 P2 REFB BS N2 VDD VSS swlogic_nand3
XG7 N1 N2 SBGS VDD VSS swlogic_nand2
XG8 SBGS SBGSB VDD VSS swlogic_inv

* bandgap pair crossed
XG9 P2 REFB BSB SBGXB VDD VSS swlogic_nand3
XG10 SBGXB SBGX VDD VSS swlogic_inv

* bandgap pair shorted
XG11 P1 REFB N3 VDD VSS swlogic_nand2
XG12 P2 REF N4 VDD VSS swlogic_nand2
XG13 N3 N4 SBGH VDD VSS swlogic_nand2
XG14 SBGH SBGHB VDD VSS swlogic_inv

* external reference pair on VRH and VRL
XG15 P2 BS N5 VDD VSS swlogic_nand2
XG16 REF N5 SEX VDD VSS swlogic_nand2
XG17 SEX SEXB VDD VSS swlogic_inv

* external reference pair shorted
XG18 P2 BSB N6 VDD VSS swlogic_nand2
XG19 P1B N6 N7 VDD VSS swlogic_nand2
XG20 REF N7 SEXHB VDD VSS swlogic_nand2
XG21 SEXHB SEXH VDD VSS swlogic_inv

* reset and chopper buffers
XG22 RST RSTDB VDD VSS swlogic_inv
XG23 RSTDB RSTD VDD VSS swlogic_inv
XG24 CHOP CHOPDB VDD VSS swlogic_inv
XG25 CHOPDB CHOPD VDD VSS swlogic_inv

* estimated wire loads, local nets between the gates
XW1 REFB VSS cparasitic c=5f
XW2 BSB VSS cparasitic c=5f
XW3 N1 VSS cparasitic c=5f
XW4 N2 VSS cparasitic c=5f
XW5 N3 VSS cparasitic c=5f
XW6 N4 VSS cparasitic c=5f
XW7 N5 VSS cparasitic c=5f
XW8 N6 VSS cparasitic c=5f
XW9 N7 VSS cparasitic c=5f
.ends

.subckt swlogic_inv A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends

.subckt swlogic_nand2 A B Y VDD VSS
XMPA Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMPB Y B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNA Y A X VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMNB X B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends

.subckt swlogic_nand3 A B C Y VDD VSS
XMPA Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMPB Y B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMPC Y C VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNA Y A X1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNB X1 B X2 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNC X2 C VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
.ends

.subckt swlogic_nor2 A B Y VDD VSS
XMPA X A VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMPB Y B X VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMNA Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNB Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends
