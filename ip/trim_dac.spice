* Pirel trim DAC: 8-bit voltage-mode R-2R of rhigh between VRL and VRH
.subckt trim_dac VDD VSS VRL VRH TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 REFG PD

* power-down, the ladder opened at its VRH end
* Every bit's high switch hangs on VRHD, so opening this one switch leaves the whole ladder at VRL with no
* current. It carries the ladder's whole code-dependent current, so it is wide: 100 to 170 Ohm over the
* corners, a sixth of the 1 kOhm reference source that the DNL rows already include at most. At minimum
* length it also leaks least when open.
XIPD PDB PD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XINPD PDB PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMPD VRHD PDB VRH VSS sg13_lv_nmos w=8u l=0.13u ng=1

* ladder units
* Each unit is two 1.2 um x 235 um segments, about 550 kOhm and 560 um^2, which keeps the VRH current under
* 0.5 uA at the fast corner and the MSB step inside 0.8 LSB over mismatch.

* termination
XRT0A VRL T0_M VSS rhigh w=1.2u l=235u
XRT0B T0_M T0 VSS rhigh w=1.2u l=235u
XRT1A T0 T1_M VSS rhigh w=1.2u l=235u
XRT1B T1_M L0 VSS rhigh w=1.2u l=235u

* bit 0
XRB0AA S0 B0A_M VSS rhigh w=1.2u l=235u
XRB0AB B0A_M H0 VSS rhigh w=1.2u l=235u
XRB0BA H0 B0B_M VSS rhigh w=1.2u l=235u
XRB0BB B0B_M L0 VSS rhigh w=1.2u l=235u
XMH0 S0 TRIM0 VRHD VSS sg13_lv_nmos w=2u l=0.13u ng=1
XML0 S0 TRIMB0 VRL VSS sg13_lv_nmos w=2u l=0.13u ng=1
XIP0 TRIMB0 TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XIN0 TRIMB0 TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* bit 1
XRB1AA S1 B1A_M VSS rhigh w=1.2u l=235u
XRB1AB B1A_M H1 VSS rhigh w=1.2u l=235u
XRB1BA H1 B1B_M VSS rhigh w=1.2u l=235u
XRB1BB B1B_M L1 VSS rhigh w=1.2u l=235u
XRR1A L0 R1_M VSS rhigh w=1.2u l=235u
XRR1B R1_M L1 VSS rhigh w=1.2u l=235u
XMH1 S1 TRIM1 VRHD VSS sg13_lv_nmos w=2u l=0.13u ng=1
XML1 S1 TRIMB1 VRL VSS sg13_lv_nmos w=2u l=0.13u ng=1
XIP1 TRIMB1 TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XIN1 TRIMB1 TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* bit 2
XRB2AA S2 B2A_M VSS rhigh w=1.2u l=235u
XRB2AB B2A_M H2 VSS rhigh w=1.2u l=235u
XRB2BA H2 B2B_M VSS rhigh w=1.2u l=235u
XRB2BB B2B_M L2 VSS rhigh w=1.2u l=235u
XRR2A L1 R2_M VSS rhigh w=1.2u l=235u
XRR2B R2_M L2 VSS rhigh w=1.2u l=235u
XMH2 S2 TRIM2 VRHD VSS sg13_lv_nmos w=2u l=0.13u ng=1
XML2 S2 TRIMB2 VRL VSS sg13_lv_nmos w=2u l=0.13u ng=1
XIP2 TRIMB2 TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XIN2 TRIMB2 TRIM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* bit 3
XRB3AA S3 B3A_M VSS rhigh w=1.2u l=235u
XRB3AB B3A_M H3 VSS rhigh w=1.2u l=235u
XRB3BA H3 B3B_M VSS rhigh w=1.2u l=235u
XRB3BB B3B_M L3 VSS rhigh w=1.2u l=235u
XRR3A L2 R3_M VSS rhigh w=1.2u l=235u
XRR3B R3_M L3 VSS rhigh w=1.2u l=235u
XMH3 S3 TRIM3 VRHD VSS sg13_lv_nmos w=2u l=0.13u ng=1
XML3 S3 TRIMB3 VRL VSS sg13_lv_nmos w=2u l=0.13u ng=1
XIP3 TRIMB3 TRIM3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XIN3 TRIMB3 TRIM3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* bit 4
XRB4AA S4 B4A_M VSS rhigh w=1.2u l=235u
XRB4AB B4A_M H4 VSS rhigh w=1.2u l=235u
XRB4BA H4 B4B_M VSS rhigh w=1.2u l=235u
XRB4BB B4B_M L4 VSS rhigh w=1.2u l=235u
XRR4A L3 R4_M VSS rhigh w=1.2u l=235u
XRR4B R4_M L4 VSS rhigh w=1.2u l=235u
XMH4 S4 TRIM4 VRHD VSS sg13_lv_nmos w=2u l=0.13u ng=1
XML4 S4 TRIMB4 VRL VSS sg13_lv_nmos w=2u l=0.13u ng=1
XIP4 TRIMB4 TRIM4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XIN4 TRIMB4 TRIM4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* bit 5
XRB5AA S5 B5A_M VSS rhigh w=1.2u l=235u
XRB5AB B5A_M H5 VSS rhigh w=1.2u l=235u
XRB5BA H5 B5B_M VSS rhigh w=1.2u l=235u
XRB5BB B5B_M L5 VSS rhigh w=1.2u l=235u
XRR5A L4 R5_M VSS rhigh w=1.2u l=235u
XRR5B R5_M L5 VSS rhigh w=1.2u l=235u
XMH5 S5 TRIM5 VRHD VSS sg13_lv_nmos w=2u l=0.13u ng=1
XML5 S5 TRIMB5 VRL VSS sg13_lv_nmos w=2u l=0.13u ng=1
XIP5 TRIMB5 TRIM5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XIN5 TRIMB5 TRIM5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* bit 6
XRB6AA S6 B6A_M VSS rhigh w=1.2u l=235u
XRB6AB B6A_M H6 VSS rhigh w=1.2u l=235u
XRB6BA H6 B6B_M VSS rhigh w=1.2u l=235u
XRB6BB B6B_M L6 VSS rhigh w=1.2u l=235u
XRR6A L5 R6_M VSS rhigh w=1.2u l=235u
XRR6B R6_M L6 VSS rhigh w=1.2u l=235u
XMH6 S6 TRIM6 VRHD VSS sg13_lv_nmos w=2u l=0.13u ng=1
XML6 S6 TRIMB6 VRL VSS sg13_lv_nmos w=2u l=0.13u ng=1
XIP6 TRIMB6 TRIM6 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XIN6 TRIMB6 TRIM6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* bit 7
XRB7AA S7 B7A_M VSS rhigh w=1.2u l=235u
XRB7AB B7A_M H7 VSS rhigh w=1.2u l=235u
XRB7BA H7 B7B_M VSS rhigh w=1.2u l=235u
XRB7BB B7B_M REFG VSS rhigh w=1.2u l=235u
XRR7A L6 R7_M VSS rhigh w=1.2u l=235u
XRR7B R7_M REFG VSS rhigh w=1.2u l=235u
XMH7 S7 TRIM7 VRHD VSS sg13_lv_nmos w=2u l=0.13u ng=1
XML7 S7 TRIMB7 VRL VSS sg13_lv_nmos w=2u l=0.13u ng=1
XIP7 TRIMB7 TRIM7 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XIN7 TRIMB7 TRIM7 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends trim_dac
