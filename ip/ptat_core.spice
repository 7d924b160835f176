* Pirel PTAT core, chopped 1:24 bipolar pair
.subckt ptat_core VDD VSS IB CHOP VBE1 VBE24

* reference branch, 25 nA from the bias sink
* Units are 2u/8u, deep in weak inversion and long for matching. Every gate sits on IB, and the cascodes are
* 32 times stronger than the units, so their smaller VSG leaves each unit about 0.1 V of VSD. This keeps the
* cascodes' room above VBE1 at 1.14 V and 0 degC without a second bias branch.
XMR XR IB VDD VDD sg13_lv_pmos w=2u l=8u ng=1
XMRC IB IB XR VDD sg13_lv_pmos w=8u l=1u ng=1

* source A, four units of the reference
XMA1 XA IB VDD VDD sg13_lv_pmos w=2u l=8u ng=1
XMA2 XA IB VDD VDD sg13_lv_pmos w=2u l=8u ng=1
XMA3 XA IB VDD VDD sg13_lv_pmos w=2u l=8u ng=1
XMA4 XA IB VDD VDD sg13_lv_pmos w=2u l=8u ng=1
XMAC1 SA IB XA VDD sg13_lv_pmos w=8u l=1u ng=1
XMAC2 SA IB XA VDD sg13_lv_pmos w=8u l=1u ng=1
XMAC3 SA IB XA VDD sg13_lv_pmos w=8u l=1u ng=1
XMAC4 SA IB XA VDD sg13_lv_pmos w=8u l=1u ng=1

* source B, four units of the reference
XMB1 XB IB VDD VDD sg13_lv_pmos w=2u l=8u ng=1
XMB2 XB IB VDD VDD sg13_lv_pmos w=2u l=8u ng=1
XMB3 XB IB VDD VDD sg13_lv_pmos w=2u l=8u ng=1
XMB4 XB IB VDD VDD sg13_lv_pmos w=2u l=8u ng=1
XMBC1 SB IB XB VDD sg13_lv_pmos w=8u l=1u ng=1
XMBC2 SB IB XB VDD sg13_lv_pmos w=8u l=1u ng=1
XMBC3 SB IB XB VDD sg13_lv_pmos w=8u l=1u ng=1
XMBC4 SB IB XB VDD sg13_lv_pmos w=8u l=1u ng=1

* chopper complement, minimum static logic
XMIP CHOPB CHOP VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XMIN CHOPB CHOP VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1

* chopper switches, a few mV of drop at 100 nA
XSA1 VBE1 CHOP SA VDD sg13_lv_pmos w=2u l=0.5u ng=1
XSB24 VBE24 CHOP SB VDD sg13_lv_pmos w=2u l=0.5u ng=1
XSA24 VBE24 CHOPB SA VDD sg13_lv_pmos w=2u l=0.5u ng=1
XSB1 VBE1 CHOPB SB VDD sg13_lv_pmos w=2u l=0.5u ng=1

* centre sink feed, 7 nA
* The ratio to the reference is set by length at equal width (8u against 30u), because narrow units
* drift by tens of percent between the process corners.
XMF XF IB VDD VDD sg13_lv_pmos w=2u l=30u ng=1
XMFC ND IB XF VDD sg13_lv_pmos w=8u l=1u ng=1

* centre sink, 1u/16u mirror under a stacked-diode cascode
* The sink takes 7 % of the source on VBE1 in both chopper states, so the centre device runs at 0.93 of the
* array's current. This cancels the 1.9 % (0 degC) to 2.7 % (50 degC) that the HBT model's ideality factor
* and reverse Early term add to delta VBE, leaving delta VBE within 0.45 % of kT/q ln 24 from 0 to 50 degC.
XMNC ND ND NS VSS sg13_lv_nmos w=1u l=4u ng=1
XMNM NS NS VSS VSS sg13_lv_nmos w=1u l=16u ng=1
XMSC VBE1 ND NK VSS sg13_lv_nmos w=1u l=4u ng=1
XMSM NK NS VSS VSS sg13_lv_nmos w=1u l=16u ng=1

* reservoirs, 2 pF a side
* The integrator's C_bg takes its charge from these nodes at the start of each phase. Without a reservoir
* the centre node falls by a quarter of a volt and its HBT nearly turns off. With 2 pF the step is under
* 7 mV and settles in about 0.7 us.
XCR1 VBE1 VSS cap_cmim w=36.5u l=36.5u
XCR24 VBE24 VSS cap_cmim w=36.5u l=36.5u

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
.ends ptat_core
