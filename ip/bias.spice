* Pirel bias: cascoded current mirrors and common-mode reference
.subckt bias VDD VSS IBIAS VCM IB_FE IB_PTAT IB_OTA PD

* input diode stack, 100 nA
* The outputs are cascoded from the upper diode because the kit's low-voltage NMOS in weak inversion gains
* about 8 % of current per 100 mV of drain voltage. The stack holds every lower device at the diode's own VDS.
* Each ratio is set by width at equal length, with every device at least 1 um wide, where the narrow-width
* effect is small. Merged devices instead of parallel units keep the device count of the whole-circuit runs
* down, at the same area and so the same mismatch.
XMDC IBIAS IBIAS GATE VSS sg13_lv_nmos w=4u l=4u ng=1
XMDM GATE GATE VSS VSS sg13_lv_nmos w=4u l=8u ng=1

* power-down
* Pulling the common gate to VSS turns every NMOS mirror off, and with them the PMOS sources that they feed
* in the front end, the PTAT core and the OTA. The pull-down has minimum length, because the kit's NMOS
* leaks least there: at the fast corner a 1 um long device leaks over 1 nA with its gate on VSS, and a
* minimum one about 30 pA, under 0.1 % of the diode's current.
XMPD GATE PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* front end sink, 80 nA
XMFC IB_FE IBIAS NF VSS sg13_lv_nmos w=3.2u l=4u ng=1
XMFM NF GATE VSS VSS sg13_lv_nmos w=3.2u l=8u ng=1

* PTAT reference sink, 25 nA
XMP1C IB_PTAT IBIAS NP1 VSS sg13_lv_nmos w=1u l=4u ng=1
XMP1M NP1 GATE VSS VSS sg13_lv_nmos w=1u l=8u ng=1

* OTA sink, 100 nA
XMOC IB_OTA IBIAS NO VSS sg13_lv_nmos w=4u l=4u ng=1
XMOM NO GATE VSS VSS sg13_lv_nmos w=4u l=8u ng=1

* common-mode divider, 5/12 of VDD
* A ratio of equal rhigh units holds VCM over the resistor corners. Twelve units of about 700 kOhm keep the
* divider under 0.2 uA at the fast corner. The PMOS at the top opens it in power-down, so VCM falls to VSS.
* Its 20 kOhm or so is 0.2 % of the string and moves VCM by under 0.1 %.
XMVD VT0 PD VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XRT1 VT0 VT1 VSS rhigh w=0.5u l=237u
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
