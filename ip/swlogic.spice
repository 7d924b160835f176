* Switch drives of the integrator from the phases, BS, REF_SEL and CHOP
.subckt swlogic VDD VSS P1 P1B P2 P2B BS BSB REF CHOP
+ SBGS SBGSB SBGX SBGXB SBGH SBGHB SEX SEXH REFB CHOPDB

* Each drive is one complex gate and at most one inverter, so that a phase edge reaches every switch through
* two stages. Minimum devices, with series stacks widened for equal edges, because each gate drives only a
* few switches within a 15 us phase. C_in takes the late phases straight from the clock generator.

* mode and chopper complements
XI1 REF REFB VDD VSS swlogic_inv
XI2 CHOP CHOPDB VDD VSS swlogic_inv

* bandgap pair straight, in phi1 of temperature mode and in phi2 of pH mode for BS high
XG1 P1 REF P2 REFB BS SBGSB VDD VSS swlogic_aoi23
XG2 SBGSB SBGS VDD VSS swlogic_inv

* bandgap pair crossed, in phi2 of pH mode for BS low
XG3 P2 REFB BSB SBGXB VDD VSS swlogic_nand3
XG4 SBGXB SBGX VDD VSS swlogic_inv

* bandgap pair shorted, in phi1 of pH mode and phi2 of temperature mode
XG5 P1 REFB P2 REF SBGHB VDD VSS swlogic_aoi22
XG6 SBGHB SBGH VDD VSS swlogic_inv

* external reference pair on VRH and VRL in phi2 for BS high, shorted in phi1 and in phi2 for BS low
XG7 P2B BSB SEX VDD VSS swlogic_nor2
XG8 P1B P2B BS SEXH VDD VSS swlogic_oai21

* estimated wire loads, local nets between the gates
XW1 REFB VSS cparasitic c=5f
XW2 SBGSB VSS cparasitic c=5f
XW3 SBGXB VSS cparasitic c=5f
XW4 SBGHB VSS cparasitic c=5f
.ends

.subckt swlogic_inv A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends

.subckt swlogic_nor2 A B Y VDD VSS
XMPA X A VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMPB Y B X VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMNA Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNB Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends

.subckt swlogic_nand3 A B C Y VDD VSS
XMPA Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMPB Y B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMPC Y C VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNA Y A X1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNB X1 B X2 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNC X2 C VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
.ends

* Y = not (A1 and A2 or B1 and B2)
.subckt swlogic_aoi22 A1 A2 B1 B2 Y VDD VSS
XMPA1 X A1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMPA2 X A2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMPB1 Y B1 X VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMPB2 Y B2 X VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMNA1 Y A1 NA VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMNA2 NA A2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMNB1 Y B1 NB VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMNB2 NB B2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends

* Y = not (A1 and A2 or B1 and B2 and B3)
.subckt swlogic_aoi23 A1 A2 B1 B2 B3 Y VDD VSS
XMPA1 X A1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMPA2 X A2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMPB1 Y B1 X VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMPB2 Y B2 X VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMPB3 Y B3 X VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMNA1 Y A1 NA VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMNA2 NA A2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMNB1 Y B1 NB1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNB2 NB1 B2 NB2 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNB3 NB2 B3 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
.ends

* Y = not (A and (B1 or B2))
.subckt swlogic_oai21 A B1 B2 Y VDD VSS
XMPA Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMPB1 X B1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMPB2 Y B2 X VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMNA Y A N VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMNB1 N B1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMNB2 N B2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends
