* Two-phase non-overlapping clock with early phases and comparator strobe
.subckt clkgen VDD VSS CLK P1 P1B P2 P2B P1E P1EB P2E P2EB CKC PREB

* input buffer
* Minimum gates with 2:1 PMOS for equal edges. Nothing here drives more than 100 fF of phase wiring.
XB1 CLK CKB VDD VSS clkgen_inv
XB2 CKB CK VDD VSS clkgen_inv

* cross-coupled phase generator
XN1 CKB P2D P1N VDD VSS clkgen_nor2
XN2 CK P1D P2N VDD VSS clkgen_nor2
XE1 P1N P1EB VDD VSS clkgen_inv
XE2 P2N P2EB VDD VSS clkgen_inv
XE3 P1EB P1E VDD VSS clkgen_inv
XE4 P2EB P2E VDD VSS clkgen_inv

* late phases, then the feedback that sets the gap
XD1 P1E P1 VDD VSS clkgen_delay
XD2 P2E P2 VDD VSS clkgen_delay
XD3 P1 P1D VDD VSS clkgen_delay
XD4 P2 P2D VDD VSS clkgen_delay
XL1 P1 P1B VDD VSS clkgen_inv
XL2 P2 P2B VDD VSS clkgen_inv

* comparator precharge, then its strobe in the gap after phi1
* The latch evaluates only while the integrator output still holds the value of the last phi2, from the end of
* early phi1 to the start of early phi2, so a decision never sees the output move. The precharge waits for late
* phi2, so the tail is off well before it starts, and the strobe is gated by the released precharge, so the
* tail cannot turn on before the precharge has let go.
XS1 CK P1E P2 PREB VDD VSS clkgen_nor3
XS2 PREB PRE VDD VSS clkgen_inv
XS3 PRE P2E STROBE VDD VSS clkgen_nor2
XS4 STROBE STROBEB VDD VSS clkgen_inv
XS5 STROBEB CKC VDD VSS clkgen_inv

* estimated wire loads, local nets of the phase generator
* Every gate output gets a few femtofarads of wire. Without them the gates' output nodes hold only junction
* charge, and a Newton step across a phase edge could throw them, and the comparator's latch with them, far
* outside the rails.
XW1 CK VSS cparasitic c=5f
XW2 CKB VSS cparasitic c=5f
XW3 P1N VSS cparasitic c=5f
XW4 P2N VSS cparasitic c=5f
XW5 P1D VSS cparasitic c=5f
XW6 P2D VSS cparasitic c=5f
XW7 PRE VSS cparasitic c=5f
XW8 STROBE VSS cparasitic c=5f
XW9 STROBEB VSS cparasitic c=5f
.ends

.subckt clkgen_inv A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends

.subckt clkgen_nor2 A B Y VDD VSS
XMPA X A VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMPB Y B X VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMNA Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNB Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends

.subckt clkgen_nor3 A B C Y VDD VSS
XMPA X1 A VDD VDD sg13_lv_pmos w=1.8u l=0.13u ng=1
XMPB X2 B X1 VDD sg13_lv_pmos w=1.8u l=0.13u ng=1
XMPC Y C X2 VDD sg13_lv_pmos w=1.8u l=0.13u ng=1
XMNA Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNB Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNC Y C VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends

* Weak long-channel inverter into 100 fF sets the gap. The second stage is
* long too, to limit its crowbar current while it sees the slow ramp.
.subckt clkgen_delay A Y VDD VSS
XMP S A VDD VDD sg13_lv_pmos w=0.15u l=12u ng=1
XMN S A VSS VSS sg13_lv_nmos w=0.15u l=30u ng=1
XC S VSS cap_cmim w=8.16u l=8.16u
XMP2 Y S VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1
XMN2 Y S VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
.ends
