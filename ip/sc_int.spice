* Fully differential switched-capacitor integrator network
.subckt sc_int VDD VSS FE_P FE_N VBE1 VBE24 VRL VRH VCM INP INN OUTP OUTN
+ SIN SINB SINS SINSB SBGS SBGSB SBGX SBGXB SBGH SBGHB SEX SEXB SEXH SEXHB
+ P1E P1EB P2E P2EB RSTD RSTDB

* input capacitors, one unit a side
* A unit is 100 fF of cap_cmim, 8.16 um square. The kit's 1 %/sqrt(um^2) mismatch gives 0.12 % a unit.
XCINA1 IA SA cap_cmim w=8.16u l=8.16u
XCINB1 IB SB cap_cmim w=8.16u l=8.16u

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
XCEXA1 EA SA cap_cmim w=8.16u l=8.16u
XCEXA2 EA SA cap_cmim w=8.16u l=8.16u
XCEXA3 EA SA cap_cmim w=8.16u l=8.16u
XCEXA4 EA SA cap_cmim w=8.16u l=8.16u
XCEXB1 EB SB cap_cmim w=8.16u l=8.16u
XCEXB2 EB SB cap_cmim w=8.16u l=8.16u
XCEXB3 EB SB cap_cmim w=8.16u l=8.16u
XCEXB4 EB SB cap_cmim w=8.16u l=8.16u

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
XS9 EA VRH SEX SEXB VDD VSS sc_int_tg
XS10 EB VRL SEX SEXB VDD VSS sc_int_tg
XS11 EA EB SEXH SEXHB VDD VSS sc_int_tg

* summing plates on early phases
* These open first, so the bottom plates sample and the switches' charge does not depend on the input.
XS12 SA VCM P1E P1EB VDD VSS sc_int_tg
XS13 SB VCM P1E P1EB VDD VSS sc_int_tg
XS14 SA INN P2E P2EB VDD VSS sc_int_tg
XS15 SB INP P2E P2EB VDD VSS sc_int_tg

* integrator reset
XS16 INN OUTP RSTD RSTDB VDD VSS sc_int_tg
XS17 INP OUTN RSTD RSTDB VDD VSS sc_int_tg

* wiring of the summing nodes
XW1 SA VSS cparasitic c=20f
XW2 SB VSS cparasitic c=20f
.ends

* Minimum transmission gate: 0.3u/0.13u settles 500 fF within 1 us, far inside a 15 us phase, and keeps its
* charge injection to a few fF
.subckt sc_int_tg A B EN ENB VDD VSS
XMN A EN B VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP A ENB B VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends
