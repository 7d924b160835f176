Device count case: seven MOS devices through two levels and an include
.include devices_cell.spice

.subckt pair A B VDD VSS
XMN A B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP A B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XC A VSS cap_cmim w=8u l=8u
.ends

.subckt top VDD VSS
X1 N1 N2 VDD VSS pair
X2 N2 N3 VDD VSS
+ pair
X3 N3 VDD VSS cell
.ends

XDUT VDD 0 top
XLOAD OUT IN VDD 0 sg13_lv_nmos w=1u l=1u ng=1
.control
* a control block is not a netlist
XNOT a b sg13_lv_nmos
.endc
.end
