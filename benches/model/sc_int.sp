Pirel model figures: integrator capacitors through their own switches

* supply, and VCM from the bias block
VDD vdd 0 {vdd}
IBIAS vdd ibias 100n
XBIAS vdd 0 ibias vcm ib_fe ib_ptat ib_ota 0 bias
XLFE ib_fe ib_fe vdd vdd sg13_lv_pmos w=2u l=8u ng=1
XLPT ib_ptat ib_ptat vdd vdd sg13_lv_pmos w=1u l=8u ng=1
XLOTA ib_ota ib_ota vdd vdd sg13_lv_pmos w=2u l=8u ng=1

* switch drive and its complement through 1 kOhm
.subckt tb_level Y YB params: on=0
VY YS 0 {on*vdd}
RY YS Y 1k
VYB YBS 0 {(1-on)*vdd}
RYB YBS YB 1k
.ends

* Every input plate is on its source and every summing plate on its OTA input, so one state connects each
* capacitor between the node that drives it and the node that collects its charge.
XDIN sin sinb tb_level on=1
XDINS sins sinsb tb_level on=0
XDBGS sbgs sbgsb tb_level on=1
XDBGX sbgx sbgxb tb_level on=0
XDBGH sbgh sbghb tb_level on=0
XDEX sex sexnot tb_level on=1
XDEXH sexh sexhnot tb_level on=0
XDP1E p1e p1eb tb_level on=0
XDP2E p2e p2eb tb_level on=1
XDRST rstd rstdb tb_level on=0

* mode, pH first, so that C_in is on the summing node and C_ext on VCM
VREF refs 0 DC 0
RREF refs ref 1k
VREFB refbs 0 DC {vdd}
RREFB refbs refb 1k

* plate sources at their working levels through 1 kOhm
VFEP feps 0 DC 0.5 AC 0
VFEN fens 0 DC 0.5 AC 0
RFEP feps fe_p 1k
RFEN fens fe_n 1k
VQ1 vbe1s 0 DC 0.74 AC 0
VQ24 vbe24s 0 DC 0.66 AC 0
RQ1 vbe1s vbe1 1k
RQ24 vbe24s vbe24 1k
VRLS vrls 0 DC 0.14 AC 0
VRHS vrhs 0 DC 0.26 AC 0
RRL vrls vrl 1k
RRH vrhs vrh 1k
VOP outps 0 DC 0.5 AC 0
VON outns 0 DC 0.5 AC 0
ROP outps outp 1k
RON outns outn 1k

* OTA inputs held at VCM, each through an ammeter for the charge it collects
BSUM sum 0 V=v(vcm)
VINN sum inn 0
VINP sum inp 0

XINT vdd 0 fe_p fe_n vbe1 vbe24 vrl vrh vcm inp inn outp outn sin sinb sins sinsb sbgs sbgsb sbgx sbgxb
+ sbgh sbghb sex sexh p1e p2e rstd ref refb sc_int

.control
set num_threads=1
option temp=27
let supply = @vdd[dc]
print supply

* Each pair of sources is driven in turn, so each capacitor's current is read alone at the summing node
* on its side. The A side of the block samples FE_P and integrates onto OUTP, so it is the P side.
let omega = 2 * pi * 10e3
alter vfep acmag = 1
alter vfen acmag = 1
ac lin 1 10k 10k
let c_in_p = imag(-i(vinn) / v(fe_p)) / omega
let c_in_n = imag(-i(vinp) / v(fe_n)) / omega
print c_in_p
print c_in_n
destroy all
alter vfep acmag = 0
alter vfen acmag = 0

alter vq1 acmag = 1
alter vq24 acmag = 1
ac lin 1 10k 10k
let c_bg_p = imag(-i(vinn) / v(vbe1)) / omega
let c_bg_n = imag(-i(vinp) / v(vbe24)) / omega
print c_bg_p
print c_bg_n
destroy all
alter vq1 acmag = 0
alter vq24 acmag = 0

* C_ext joins the summing node in temperature mode only
alter vref dc = $&supply
alter vrefb dc = 0
alter vrhs acmag = 1
alter vrls acmag = 1
ac lin 1 10k 10k
let c_ext_p = imag(-i(vinn) / v(vrh)) / omega
let c_ext_n = imag(-i(vinp) / v(vrl)) / omega
print c_ext_p
print c_ext_n
destroy all
alter vrhs acmag = 0
alter vrls acmag = 0

alter vop acmag = 1
alter von acmag = 1
ac lin 1 10k 10k
let c_int_p = imag(-i(vinn) / v(outp)) / omega
let c_int_n = imag(-i(vinp) / v(outn)) / omega
print c_int_p
print c_int_n
.endc
.end
