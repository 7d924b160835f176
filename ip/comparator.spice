* StrongARM latch and NAND set-reset latch holding BS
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

* precharge, low while PREB is low
XM7 OL PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XM8 OR PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XM9 D1 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XM10 D2 PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* set-reset latch, OL low sets BS
* Minimum static gates, and three inverters so BS drives its wire and the switch logic with a sharp edge.
XL1 OL QB Q VDD VSS comparator_nand2
XL2 OR Q QB VDD VSS comparator_nand2
XL3 QB BSI VDD VSS comparator_inv
XL4 BSI BSO VDD VSS comparator_inv
XL5 BSO BS VDD VSS comparator_inv
XL6 Q QD VDD VSS comparator_inv
.ends

.subckt comparator_inv A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends

.subckt comparator_nand2 A B Y VDD VSS
XMPA Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMPB Y B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNA Y A X VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMNB X B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends
