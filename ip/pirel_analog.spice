* Pirel analog top
.subckt pirel_analog VDD VSS CLK IBIAS VRL VRH EG
+ TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ INT_RST REF_SEL CHOP BS PD

* bias and references
XBIAS VDD VSS IBIAS VCM IB_FE IB_PTAT IB_OTA PD bias
XDAC VDD VSS VRL VRH TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 REFG PD trim_dac

* sensor front end and PTAT core
XFE VDD VSS EG REFG IB_FE FE_P FE_N fe
XPTAT VDD VSS IB_PTAT CHOP VBE1 VBE24 ptat_core

* clock phases and switch drives
XCLK VDD VSS CLK PD P1 P1B P2 P2B P1E P2E CKC PREB clkgen
XSW VDD VSS P1 P1B P2 P2B BS BSB REF_SEL CHOP
+ SBGS SBGSB SBGX SBGXB SBGH SBGHB SEX SEXH REFB CHOPB swlogic

* integrator, OTA and comparator
XINT VDD VSS FE_P FE_N VBE1 VBE24 VRL VRH VCM OTA_INP OTA_INN OTA_OUTP OTA_OUTN
+ P1 P1B P2 P2B SBGS SBGSB SBGX SBGXB SBGH SBGHB SEX SEXH
+ P1E P2E INT_RST REF_SEL REFB sc_int
XOTA VDD VSS IB_OTA OTA_INP OTA_INN OTA_OUTP OTA_OUTN VCM P1 P2 CHOP CHOPB VCMFB VBN ota
XCMP VDD VSS OTA_OUTP OTA_OUTN CKC PREB BS BSB PD comparator

* estimated wire loads
* The reference and input nets cross from the front end and the PTAT array to the capacitor array, and the
* phases run along the switch row.
XW1 FE_P VSS cparasitic c=40f
XW2 FE_N VSS cparasitic c=40f
XW3 VBE1 VSS cparasitic c=40f
XW4 VBE24 VSS cparasitic c=40f
XW5 REFG VSS cparasitic c=30f
XW6 VCM VSS cparasitic c=40f
XW7 VRL VSS cparasitic c=30f
XW8 VRH VSS cparasitic c=30f
XW9 P1 VSS cparasitic c=30f
XW10 P2 VSS cparasitic c=30f
XW11 P1E VSS cparasitic c=30f
XW12 P2E VSS cparasitic c=30f
XW13 CKC VSS cparasitic c=20f
XW18 PREB VSS cparasitic c=20f
XW14 BS VSS cparasitic c=50f
XW19 BSB VSS cparasitic c=50f
XW20 P1B VSS cparasitic c=30f
XW21 P2B VSS cparasitic c=30f
XW15 OTA_OUTP VSS cparasitic c=20f
XW16 OTA_OUTN VSS cparasitic c=20f
XW17 CHOP VSS cparasitic c=30f
.ends pirel_analog
