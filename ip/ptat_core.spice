* Pirel PTAT core, chopped 1:24 bipolar pair
.subckt ptat_core VDD VSS IB CHOP VBE1 VBE24

* reference branch, 25 nA from the bias sink
* Units are 2u/8u, deep in weak inversion and long for matching. The 8 MOhm between the mirror and
* cascode gates holds every mirror device at about 0.2 V of VSD, so the cascodes still have room above
* VBE1 at 1.14 V and 0 degC. A stacked diode would spend a whole VSG there.
XMR XR PG VDD VDD sg13_lv_pmos w=2u l=8u ng=1
XMRC PG IB XR VDD sg13_lv_pmos w=2u l=4u ng=1
XRC1 PG RC1 VSS rhigh w=0.5u l=675u
XRC2 RC1 RC2 VSS rhigh w=0.5u l=675u
XRC3 RC2 RC3 VSS rhigh w=0.5u l=675u
XRC4 RC3 IB VSS rhigh w=0.5u l=675u

* source A, four units of the reference
XMA1 XA PG VDD VDD sg13_lv_pmos w=2u l=8u ng=1
XMA2 XA PG VDD VDD sg13_lv_pmos w=2u l=8u ng=1
XMA3 XA PG VDD VDD sg13_lv_pmos w=2u l=8u ng=1
XMA4 XA PG VDD VDD sg13_lv_pmos w=2u l=8u ng=1
XMAC1 SA IB XA VDD sg13_lv_pmos w=2u l=4u ng=1
XMAC2 SA IB XA VDD sg13_lv_pmos w=2u l=4u ng=1
XMAC3 SA IB XA VDD sg13_lv_pmos w=2u l=4u ng=1
XMAC4 SA IB XA VDD sg13_lv_pmos w=2u l=4u ng=1

* source B, four units of the reference
XMB1 XB PG VDD VDD sg13_lv_pmos w=2u l=8u ng=1
XMB2 XB PG VDD VDD sg13_lv_pmos w=2u l=8u ng=1
XMB3 XB PG VDD VDD sg13_lv_pmos w=2u l=8u ng=1
XMB4 XB PG VDD VDD sg13_lv_pmos w=2u l=8u ng=1
XMBC1 SB IB XB VDD sg13_lv_pmos w=2u l=4u ng=1
XMBC2 SB IB XB VDD sg13_lv_pmos w=2u l=4u ng=1
XMBC3 SB IB XB VDD sg13_lv_pmos w=2u l=4u ng=1
XMBC4 SB IB XB VDD sg13_lv_pmos w=2u l=4u ng=1

* chopper complement, minimum static logic
XMIP CHOPB CHOP VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XMIN CHOPB CHOP VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1

* chopper switches, a few mV of drop at 100 nA
XSA1 VBE1 CHOP SA VDD sg13_lv_pmos w=2u l=0.5u ng=1
XSB24 VBE24 CHOP SB VDD sg13_lv_pmos w=2u l=0.5u ng=1
XSA24 VBE24 CHOPB SA VDD sg13_lv_pmos w=2u l=0.5u ng=1
XSB1 VBE1 CHOPB SB VDD sg13_lv_pmos w=2u l=0.5u ng=1

* centre sink feed, 7 nA
* The ratio to the reference is set by length at equal width (8u against 29u), because narrow units
* drift by tens of percent between the process corners.
XMF XF PG VDD VDD sg13_lv_pmos w=2u l=29u ng=1
XMFC ND IB XF VDD sg13_lv_pmos w=2u l=14.5u ng=1

* centre sink, 1u/16u mirror under a stacked-diode cascode
* The sink takes 7 % of the source on VBE1 in both chopper states, so the centre device runs at 0.93 of the
* array's current. This cancels the 1.9 % (0 degC) to 2.7 % (50 degC) that the HBT model's ideality factor
* and reverse Early term add to delta VBE, leaving delta VBE within 0.45 % of kT/q ln 24 from 0 to 50 degC.
XMNC ND ND NS VSS sg13_lv_nmos w=1u l=4u ng=1
XMNM NS NS VSS VSS sg13_lv_nmos w=1u l=16u ng=1
XMSC VBE1 ND NK VSS sg13_lv_nmos w=1u l=4u ng=1
XMSM NK NS VSS VSS sg13_lv_nmos w=1u l=16u ng=1

* centre device, minimum npn13G2
* Self-heating is under 1 mK at 100 nA, and the thermal node stalls the solver, so selft is off.
XQ0 VBE1 VBE1 VSS VSS npn13G2 selft=0

* array of 24
XQ1 VBE24 VBE24 VSS VSS npn13G2 selft=0
XQ2 VBE24 VBE24 VSS VSS npn13G2 selft=0
XQ3 VBE24 VBE24 VSS VSS npn13G2 selft=0
XQ4 VBE24 VBE24 VSS VSS npn13G2 selft=0
XQ5 VBE24 VBE24 VSS VSS npn13G2 selft=0
XQ6 VBE24 VBE24 VSS VSS npn13G2 selft=0
XQ7 VBE24 VBE24 VSS VSS npn13G2 selft=0
XQ8 VBE24 VBE24 VSS VSS npn13G2 selft=0
XQ9 VBE24 VBE24 VSS VSS npn13G2 selft=0
XQ10 VBE24 VBE24 VSS VSS npn13G2 selft=0
XQ11 VBE24 VBE24 VSS VSS npn13G2 selft=0
XQ12 VBE24 VBE24 VSS VSS npn13G2 selft=0
XQ13 VBE24 VBE24 VSS VSS npn13G2 selft=0
XQ14 VBE24 VBE24 VSS VSS npn13G2 selft=0
XQ15 VBE24 VBE24 VSS VSS npn13G2 selft=0
XQ16 VBE24 VBE24 VSS VSS npn13G2 selft=0
XQ17 VBE24 VBE24 VSS VSS npn13G2 selft=0
XQ18 VBE24 VBE24 VSS VSS npn13G2 selft=0
XQ19 VBE24 VBE24 VSS VSS npn13G2 selft=0
XQ20 VBE24 VBE24 VSS VSS npn13G2 selft=0
XQ21 VBE24 VBE24 VSS VSS npn13G2 selft=0
XQ22 VBE24 VBE24 VSS VSS npn13G2 selft=0
XQ23 VBE24 VBE24 VSS VSS npn13G2 selft=0
XQ24 VBE24 VBE24 VSS VSS npn13G2 selft=0

* output wire loads to the integrator
XWV1 VBE1 VSS cparasitic c=40f
XWV24 VBE24 VSS cparasitic c=40f
.ends ptat_core
