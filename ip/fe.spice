* Pirel front end: matched PMOS source followers on the extended gate and the trim reference
.subckt fe VDD VSS EG REFG IB FE_P FE_N

* reference branch on the 80 nA sink
* Mirror devices are 2u/8u for matching in weak inversion, cascodes 2u/2u.
* The cascode gate is taken from IB, one resistor drop (0.09 to 0.15 V over the corners) below GATE, so the
* mirror devices sit at a low source-drain voltage and the followers keep 0.2 V of headroom at 1.14 V.
XMRM CASC GATE VDD VDD sg13_lv_pmos w=2u l=8u ng=1
XMRC GATE IB CASC VDD sg13_lv_pmos w=2u l=2u ng=1
XRL1 GATE RL1 VSS rhigh w=0.5u l=225u
XRL2 RL1 IB VSS rhigh w=0.5u l=225u

* follower sources, 80 nA each
XMPM SP GATE VDD VDD sg13_lv_pmos w=2u l=8u ng=1
XMPC FE_P IB SP VDD sg13_lv_pmos w=2u l=2u ng=1
XMNM SN GATE VDD VDD sg13_lv_pmos w=2u l=8u ng=1
XMNC FE_N IB SN VDD sg13_lv_pmos w=2u l=2u ng=1

* followers, 8u/2u, each in its own n-well on its source
* The well on the source removes the body effect, so both followers have a gain within about 0.1 % of one.
XMFP VSS EG FE_P FE_P sg13_lv_pmos w=8u l=2u ng=1
XMFN VSS REFG FE_N FE_N sg13_lv_pmos w=8u l=2u ng=1

* routes to the integrator
XWP FE_P VSS cparasitic c=40f
XWN FE_N VSS cparasitic c=40f
.ends fe
