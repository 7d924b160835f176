* Pirel bias: cascoded current mirrors and common-mode reference
.subckt bias VDD VSS IBIAS VCM IB_FE IB_PTAT IB_OTA

* input diode stack, four 25 nA units
* The outputs are cascoded from the upper diode because the kit's low-voltage NMOS in weak inversion gains
* about 8 % of current per 100 mV of drain voltage. The stack holds every lower device at the diode's own VDS.
XMD1C IBIAS IBIAS GATE VSS sg13_lv_nmos w=1u l=4u ng=1
XMD2C IBIAS IBIAS GATE VSS sg13_lv_nmos w=1u l=4u ng=1
XMD3C IBIAS IBIAS GATE VSS sg13_lv_nmos w=1u l=4u ng=1
XMD4C IBIAS IBIAS GATE VSS sg13_lv_nmos w=1u l=4u ng=1
XMD1M GATE GATE VSS VSS sg13_lv_nmos w=1u l=8u ng=1
XMD2M GATE GATE VSS VSS sg13_lv_nmos w=1u l=8u ng=1
XMD3M GATE GATE VSS VSS sg13_lv_nmos w=1u l=8u ng=1
XMD4M GATE GATE VSS VSS sg13_lv_nmos w=1u l=8u ng=1

* front end sink, 80 nA
* Narrower units give 0.8 of the diode's unit current, because 80 nA is no whole number of 25 nA units.
XMF1C IB_FE IBIAS NF1 VSS sg13_lv_nmos w=0.8u l=4u ng=1
XMF1M NF1 GATE VSS VSS sg13_lv_nmos w=0.8u l=8u ng=1
XMF2C IB_FE IBIAS NF2 VSS sg13_lv_nmos w=0.8u l=4u ng=1
XMF2M NF2 GATE VSS VSS sg13_lv_nmos w=0.8u l=8u ng=1
XMF3C IB_FE IBIAS NF3 VSS sg13_lv_nmos w=0.8u l=4u ng=1
XMF3M NF3 GATE VSS VSS sg13_lv_nmos w=0.8u l=8u ng=1
XMF4C IB_FE IBIAS NF4 VSS sg13_lv_nmos w=0.8u l=4u ng=1
XMF4M NF4 GATE VSS VSS sg13_lv_nmos w=0.8u l=8u ng=1

* PTAT reference sink, 25 nA
XMP1C IB_PTAT IBIAS NP1 VSS sg13_lv_nmos w=1u l=4u ng=1
XMP1M NP1 GATE VSS VSS sg13_lv_nmos w=1u l=8u ng=1

* OTA sink, 100 nA
XMO1C IB_OTA IBIAS NO1 VSS sg13_lv_nmos w=1u l=4u ng=1
XMO1M NO1 GATE VSS VSS sg13_lv_nmos w=1u l=8u ng=1
XMO2C IB_OTA IBIAS NO2 VSS sg13_lv_nmos w=1u l=4u ng=1
XMO2M NO2 GATE VSS VSS sg13_lv_nmos w=1u l=8u ng=1
XMO3C IB_OTA IBIAS NO3 VSS sg13_lv_nmos w=1u l=4u ng=1
XMO3M NO3 GATE VSS VSS sg13_lv_nmos w=1u l=8u ng=1
XMO4C IB_OTA IBIAS NO4 VSS sg13_lv_nmos w=1u l=4u ng=1
XMO4M NO4 GATE VSS VSS sg13_lv_nmos w=1u l=8u ng=1

* common-mode divider, 5/12 of VDD
* A ratio of equal rhigh units holds VCM over the resistor corners. Twelve units of about 700 kOhm keep the
* divider under 0.2 uA at the fast corner.
XRT1 VDD VT1 VSS rhigh w=0.5u l=237u
XRT2 VT1 VT2 VSS rhigh w=0.5u l=237u
XRT3 VT2 VT3 VSS rhigh w=0.5u l=237u
XRT4 VT3 VT4 VSS rhigh w=0.5u l=237u
XRT5 VT4 VT5 VSS rhigh w=0.5u l=237u
XRT6 VT5 VT6 VSS rhigh w=0.5u l=237u
XRT7 VT6 VCM VSS rhigh w=0.5u l=237u
XRB1 VCM VB1 VSS rhigh w=0.5u l=237u
XRB2 VB1 VB2 VSS rhigh w=0.5u l=237u
XRB3 VB2 VB3 VSS rhigh w=0.5u l=237u
XRB4 VB3 VB4 VSS rhigh w=0.5u l=237u
XRB5 VB4 VSS VSS rhigh w=0.5u l=237u

* VCM decoupling, 4.8 pF
* The divider's 2 MOhm source impedance cannot absorb switched-capacitor charge, so this capacitance holds
* VCM within a few mV through each phase.
XCV1 VCM VSS cap_cmim w=40u l=40u
XCV2 VCM VSS cap_cmim w=40u l=40u
.ends bias
