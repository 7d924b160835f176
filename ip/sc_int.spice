* Fully differential switched-capacitor integrator network
.subckt sc_int VDD VSS FE_P FE_N VBE1 VBE24 VRL VRH VCM INP INN OUTP OUTN
+ SIN SINB SINS SINSB SBGS SBGSB SBGX SBGXB SBGH SBGHB SEX SEXH
+ P1E P2E RSTD REF REFB

* input capacitors, one unit a side
* A unit is 100 fF of cap_cmim, 8.16 um square. The kit's 1 %/sqrt(um^2) mismatch gives 0.12 % a unit.
XCINA1 IA NA cap_cmim w=8.16u l=8.16u
XCINB1 IB NB cap_cmim w=8.16u l=8.16u

* bandgap capacitors, four units a side
XCBGA1 GA SA cap_cmim w=8.16u l=8.16u
XCBGA2 GA SA cap_cmim w=8.16u l=8.16u
XCBGA3 GA SA cap_cmim w=8.16u l=8.16u
XCBGA4 GA SA cap_cmim w=8.16u l=8.16u
XCBGB1 GB SB cap_cmim w=8.16u l=8.16u
XCBGB2 GB SB cap_cmim w=8.16u l=8.16u
XCBGB3 GB SB cap_cmim w=8.16u l=8.16u
XCBGB4 GB SB cap_cmim w=8.16u l=8.16u

* external reference capacitors, four units a side
XCEXA1 EA XA cap_cmim w=8.16u l=8.16u
XCEXA2 EA XA cap_cmim w=8.16u l=8.16u
XCEXA3 EA XA cap_cmim w=8.16u l=8.16u
XCEXA4 EA XA cap_cmim w=8.16u l=8.16u
XCEXB1 EB XB cap_cmim w=8.16u l=8.16u
XCEXB2 EB XB cap_cmim w=8.16u l=8.16u
XCEXB3 EB XB cap_cmim w=8.16u l=8.16u
XCEXB4 EB XB cap_cmim w=8.16u l=8.16u

* integrating capacitors, eight units a side
XCINTA1 INN OUTP cap_cmim w=8.16u l=8.16u
XCINTA2 INN OUTP cap_cmim w=8.16u l=8.16u
XCINTA3 INN OUTP cap_cmim w=8.16u l=8.16u
XCINTA4 INN OUTP cap_cmim w=8.16u l=8.16u
XCINTA5 INN OUTP cap_cmim w=8.16u l=8.16u
XCINTA6 INN OUTP cap_cmim w=8.16u l=8.16u
XCINTA7 INN OUTP cap_cmim w=8.16u l=8.16u
XCINTA8 INN OUTP cap_cmim w=8.16u l=8.16u
XCINTB1 INP OUTN cap_cmim w=8.16u l=8.16u
XCINTB2 INP OUTN cap_cmim w=8.16u l=8.16u
XCINTB3 INP OUTN cap_cmim w=8.16u l=8.16u
XCINTB4 INP OUTN cap_cmim w=8.16u l=8.16u
XCINTB5 INP OUTN cap_cmim w=8.16u l=8.16u
XCINTB6 INP OUTN cap_cmim w=8.16u l=8.16u
XCINTB7 INP OUTN cap_cmim w=8.16u l=8.16u
XCINTB8 INP OUTN cap_cmim w=8.16u l=8.16u

* input plates
XS1 IA FE_P SIN SINB VDD VSS sc_int_tg
XS2 IB FE_N SIN SINB VDD VSS sc_int_tg
XS3 IA IB SINS SINSB VDD VSS sc_int_tg
XS4 GA VBE1 SBGS SBGSB VDD VSS sc_int_tg
XS5 GB VBE24 SBGS SBGSB VDD VSS sc_int_tg
XS6 GA VBE24 SBGX SBGXB VDD VSS sc_int_tg
XS7 GB VBE1 SBGX SBGXB VDD VSS sc_int_tg
XS8 GA GB SBGH SBGHB VDD VSS sc_int_tg
* The reference taps lie near 0.2 V, where an NMOS alone conducts well.
XS9 EA SEX VRH VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XS10 EB SEX VRL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XS11 EA SEXH EB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* summing plates of the bank that the mode leaves idle, on VCM
* An idle bank whose summing plates still switched would add its capacitance to the OTA's offset and noise
* gain, even with its input plates still. The mode switches stay put through a conversion, so the active
* banks share the early-phase switches below, and the idle bank's input plates may keep switching.
XMIA NA REFB SA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMIB NB REFB SB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMIVA NA REF VCM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMIVB NB REF VCM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMXA XA REF SA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMXB XB REF SB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMXVA XA REFB VCM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMXVB XB REFB VCM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* summing plates on early phases
* These open first, so the bottom plates sample and the switches' charge does not depend on the input. The
* summing side sits at VCM, about 0.5 V, where a PMOS beside the NMOS would hardly conduct.
XS12 SA P1E VCM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XS13 SB P1E VCM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XS14 SA P2E INN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XS15 SB P2E INP VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* integrator reset
XS16 INN RSTD OUTP VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XS17 INP RSTD OUTN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* wiring of the summing nodes
XW1 SA VSS cparasitic c=20f
XW2 SB VSS cparasitic c=20f
XW3 NA VSS cparasitic c=5f
XW4 NB VSS cparasitic c=5f
XW5 XA VSS cparasitic c=5f
XW6 XB VSS cparasitic c=5f
.ends

* Minimum transmission gate: 0.3u/0.13u settles 500 fF within 1 us, far inside a 15 us phase, and keeps its
* charge injection to a few fF
.subckt sc_int_tg A B EN ENB VDD VSS
XMN A EN B VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP A ENB B VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends
