* StrongARM latch and NOR set-reset latch holding BS
.subckt comparator VDD VSS INP INN CKC PREB BS

* latch, evaluating while CKC is high
* Input pair 2u/0.5u for a few mV of offset, which the loop shapes away. The cross-coupled devices and
* switches are minimum size, because the latch has the whole non-overlap gap (400 ns at tt) to resolve.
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

* output inverters, then a NOR set-reset latch where OLB high sets BS
* Each latch output sees one inverter whatever BS holds. A NAND latch hung directly on OL and OR loaded them by
* its stored state and gave the comparator 4 to 10 mV of hysteresis.
XL1 OL OLB VDD VSS comparator_inv
XL2 OR ORB VDD VSS comparator_inv
XL3 ORB QB Q VDD VSS comparator_nor2
XL4 OLB Q QB VDD VSS comparator_nor2

* three inverters, so BS drives its wire and the switch logic with a sharp edge
XL5 QB BSI VDD VSS comparator_inv
XL6 BSI BSO VDD VSS comparator_inv
XL7 BSO BS VDD VSS comparator_inv
XL8 Q QD VDD VSS comparator_inv

* estimated wire loads, local nets of the latch
XW1 TL VSS cparasitic c=5f
XW2 D1 VSS cparasitic c=5f
XW3 D2 VSS cparasitic c=5f
XW4 OL VSS cparasitic c=5f
XW5 OR VSS cparasitic c=5f
XW6 OLB VSS cparasitic c=5f
XW7 ORB VSS cparasitic c=5f
XW8 Q VSS cparasitic c=5f
XW9 QB VSS cparasitic c=5f
XW10 BSI VSS cparasitic c=5f
XW11 BSO VSS cparasitic c=5f
.ends

.subckt comparator_inv A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends

.subckt comparator_nor2 A B Y VDD VSS
XMPA X A VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMPB Y B X VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMNA Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNB Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends
