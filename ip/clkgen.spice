* Two-phase non-overlapping clock with early phases and comparator strobe
.subckt clkgen VDD VSS CLK PD P1 P1B P2 P2B P1E P2E CKC PREB

* input buffer, held in phi1 by power-down
* Minimum gates with 2:1 PMOS for equal edges. Nothing here drives more than 100 fF of phase wiring. PD
* forces CK high, which is a static state: phi1 closed, phi2 open, and the comparator precharged with its tail
* off. CLK may keep running, and only the gate's inner node then follows it.
XB1 PD CLK CKB VDD VSS clkgen_nor2
XB2 CKB CK VDD VSS clkgen_inv

* cross-coupled phase generator, driving the early phases directly
* Each early phase drives only four NMOS gates of summing switches, its late stage and 30 fF of wire.
XN1 CKB P2D P1E VDD VSS clkgen_nor2
XN2 CK P1D P2E VDD VSS clkgen_nor2

* late phases, closing about 100 ns after the early ones and opening a few nanoseconds after them
* Bottom-plate sampling only needs the late phase to open after the early one, so it opens within nanoseconds.
* It closes later, so that the input plates never start to conduct while the summing plates are still
* closing. Switching both sides of every island at once made the solver fail its Newton solves there.
XL1 P1E P1 VDD VSS clkgen_late
XL2 P2E P2 VDD VSS clkgen_late
XL3 P1 P1B VDD VSS clkgen_inv
XL4 P2 P2B VDD VSS clkgen_inv

* non-overlap delays, slow only when the late phase falls
* A rising late phase passes at once, so its feedback moves with the phase itself and adds no edge of its own.
XD1 P1 P1D VDD VSS clkgen_delay
XD2 P2 P2D VDD VSS clkgen_delay

* comparator precharge, then a short strobe after the falling clock edge
* The latch evaluates for about 20 ns after the falling clock edge, while the integrator output still holds
* the value of the last phi2, and then sits with its tail off until the precharge returns with late phi2. A
* latch still evaluating later in the gap, where the solver takes steps of tens of nanoseconds, was thrown
* into its other state by a Newton step at the delayed phase edge. The strobe is gated by the released
* precharge, so the tail cannot turn on before the precharge lets go.
XS1 CK P2 PREB VDD VSS clkgen_nor2
XS2 CK STROBED VDD VSS clkgen_strobe
XS3 STROBED STROBEOK VDD VSS clkgen_inv
XS4 PREB STROBEOK STROBEB VDD VSS clkgen_nand2
XS5 STROBEB CKC VDD VSS clkgen_inv

* estimated wire loads, local nets of the phase generator
* Every gate output gets a few femtofarads of wire. Without them the gates' output nodes hold only junction
* charge, and a Newton step across a phase edge could throw them far outside the rails.
XW1 CK VSS cparasitic c=5f
XW2 CKB VSS cparasitic c=5f
XW5 P1D VSS cparasitic c=5f
XW6 P2D VSS cparasitic c=5f
XW7 STROBEB VSS cparasitic c=5f
XW8 STROBEOK VSS cparasitic c=5f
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

.subckt clkgen_nand2 A B Y VDD VSS
XMPA Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMPB Y B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNA Y A X VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMNB X B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends

* Weak NMOS into 100 fF delays the rise of Y, and a minimum PMOS passes its fall at once. The second stage is
* long, to limit its crowbar current while it sees the slow ramp.
.subckt clkgen_late A Y VDD VSS
XMP S A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN S A VSS VSS sg13_lv_nmos w=0.15u l=16u ng=1
XC S VSS cap_cmim w=8.16u l=8.16u
XMP2 Y S VDD VDD sg13_lv_pmos w=0.6u l=1u ng=1
XMN2 Y S VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
.ends

* Weak PMOS into 100 fF sets the gap when A falls, and a minimum NMOS clears it at once when A rises.
* The second stage is long, to limit its crowbar current while it sees the slow ramp.
.subckt clkgen_delay A Y VDD VSS
XMP S A VDD VDD sg13_lv_pmos w=0.15u l=16u ng=1
XMN S A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XC S VSS cap_cmim w=8.16u l=8.16u
XMP2 Y S VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1
XMN2 Y S VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
.ends

* Weak PMOS into 20 fF ends the strobe about 20 ns after CK falls, and a minimum NMOS resets it when CK rises
.subckt clkgen_strobe A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XC Y VSS cap_cmim w=3.65u l=3.65u
.ends
