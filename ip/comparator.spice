* StrongARM latch and set-reset latch holding BS
.subckt comparator VDD VSS INP INN CKC PREB BS BSB PD

* latch, evaluating while CKC is high
* Input pair 2u/0.5u for a few mV of offset, which the loop shapes away. The cross-coupled devices and
* switches are minimum size, because the latch resolves 100 uV within a few nanoseconds of its 20 ns strobe.
XMT TL CKC VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM1 D1 INP TL VSS sg13_lv_nmos w=2u l=0.5u ng=1
XM2 D2 INN TL VSS sg13_lv_nmos w=2u l=0.5u ng=1
XM3 OL OR D1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XM4 OR OL D2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XM5 OL OR VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM6 OR OL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* precharge, on while PREB is low
XM7 OL PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XM8 OR PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XM9 D1 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XM10 D2 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* output inverters, one on each latch output for equal loads
XL1 OL OLB VDD VSS comparator_inv
XL2 OR ORB VDD VSS comparator_inv

* set-reset latch, OL low sets BS
* The set and reset devices drive both nodes and overpower a weak keeper, which is too weak to turn a node
* over against its 40 fF within tens of nanoseconds. A Newton step at a phase edge once threw a latch of
* minimum gates into its other state, because with a step of a few nanoseconds that state also solved the
* discretised equations.
XMSP Q OL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMSN QB OLB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMRP QB OR VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMRN Q ORB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XKP1 Q QB VDD VDD sg13_lv_pmos w=0.15u l=12u ng=1
XKN1 Q QB VSS VSS sg13_lv_nmos w=0.15u l=12u ng=1
XKP2 QB Q VDD VDD sg13_lv_pmos w=0.15u l=12u ng=1
XKN2 QB Q VSS VSS sg13_lv_nmos w=0.15u l=12u ng=1
* BS low in power-down, against the weak keeper only, since the latch is precharged then
XMPD Q PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XCQ Q VSS cap_cmim w=5.16u l=5.16u
XCQB QB VSS cap_cmim w=5.16u l=5.16u

* drivers of BS and its complement into the switch logic
XL3 QB BS VDD VSS comparator_drv
XL4 Q BSB VDD VSS comparator_drv

* estimated wire loads, local nets of the latch
XW1 TL VSS cparasitic c=5f
XW2 D1 VSS cparasitic c=5f
XW3 D2 VSS cparasitic c=5f
XW4 OL VSS cparasitic c=5f
XW5 OR VSS cparasitic c=5f
XW6 OLB VSS cparasitic c=5f
XW7 ORB VSS cparasitic c=5f
.ends

.subckt comparator_inv A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends

* twice the minimum inverter, for the 50 fF of BS wiring and the switch logic's gates
.subckt comparator_drv A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMN Y A VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends
