Pirel model figures: DC open-loop gain and offset of the OTA over temperature and output swing

* supply and bias
VDD vdd 0 {vdd}
IBIAS vdd ibias 100n
XBIAS vdd 0 ibias vcm ib_fe ib_ptat ib_ota 0 bias
XLFE ib_fe ib_fe vdd vdd sg13_lv_pmos w=2u l=8u ng=1
XLPT ib_ptat ib_ptat vdd vdd sg13_lv_pmos w=1u l=8u ng=1

* configuration index, decoded into the injection's sign (bit 0), the CMFB phase (bit 1), the input common
* mode (bit 2), and a group of eight that sets the differential output and the chopper
* The groups run at 0, +50 and +100 mV with the chopper low, -100 to +100 mV with it high, and -100 and
* -50 mV with it low again. The sweep's first point is then at balance, where its operating point from
* scratch is easiest, and the output moves 50 mV at a time. The chopper swaps the OTA's outputs, so it
* changes only between +100 mV and -100 mV, where the inner outputs hold still.
VCFG cfg 0 0
BB0 b0 0 V=floor(v(cfg)+0.25) - 2*floor((v(cfg)+0.25)/2)
BB2 b2 0 V=floor((v(cfg)+0.25)/2) - 2*floor((v(cfg)+0.25)/4)
BB3 b3 0 V=floor((v(cfg)+0.25)/4) - 2*floor((v(cfg)+0.25)/8)
BGRP group 0 V=floor((v(cfg)+0.25)/8) + 2
BOUT out 0 V=0.05*(v(group) - 5*floor(v(group)/5) - 2)
BB1 b1 0 V=floor(v(group)/5) - 2*floor(v(group)/10)

* phases, and the chopper with its complement, through 1 kOhm
BP1 p1s 0 V=v(vdd)*(1-v(b2))
RP1 p1s p1 1k
BP2 p2s 0 V=v(vdd)*v(b2)
RP2 p2s p2 1k
BCH chs 0 V=v(vdd)*v(b1)
RCH chs chop 1k
BCHB chbs 0 V=v(vdd)*(1-v(b1))
RCHB chbs chopb 1k

XOTA vdd 0 ib_ota inp inn outp outn vcm p1 p2 chop chopb vcmfb vbn ota

* output routes
* The integrator's capacitors and the comparator's gates draw no DC current, so they are left out. Their
* floating plates only make the operating point harder to find.
XW15 outp 0 cparasitic c=20f
XW16 outn 0 cparasitic c=20f

* summing nodes at the input common mode plus the differential output, as C_int holds them in DC
* Half the output level on each side moves the balance there. The inductors close this loop at DC only.
EOA oa 0 outp 0 0.5
EOB ocm oa outn 0 0.5
BSHCP shcp 0 V=0.40+0.25*v(b3)+v(out)/2
BSHCN shcn 0 V=0.40+0.25*v(b3)-v(out)/2
ESHP shp outn shcp ocm 1
LSHP shp sump 1e12
ESHN shn outp shcn ocm 1
LSHN shn sumn 1e12

* CMFB node at its switched-capacitor steady state, as in the loop-gain testbench
ECM cms ocm vbn vcm 1
LCM cms vcmfb 1e12

* differential injection of 10 mV either way, split between the sides to hold the input common mode
* A smaller step is lost in the solver's tolerance, and a larger one moves the outputs far enough to lower
* the gain by a percent at the slow corner.
BTP inp sump V=0.005*(2*v(b0)-1)
BTN inn sumn V=-0.005*(2*v(b0)-1)

* input difference, amplified so that the solver's convergence test holds it to a few nanovolts
EPROBE probe 0 inp inn 1e4

BTC tc 0 V=temper

.control
set num_threads=1
option reltol=1e-6

* Without a shunt and with ngspice's 50 iterations a point, some points of the swing did not converge from
* their neighbour and fell back to an operating point from scratch, which failed or ended 0.1 dB apart.
* ngspice's gmin stepping ends at the larger of gmin (1e-12 S) and the shunt, and then drops to the shunt in
* one solve. With a 1e15 Ohm shunt that last drop of three decades failed at the slow corner's first point,
* so the shunt equals gmin. It loads the cascodes and reads the gain about 0.35 dB low, which only adds
* leakage to the model.
option rshunt=1e12 itl2=200

let supply = @vdd[dc]
print supply

* Every configuration runs in one sweep, with temperature as the inner sweep, so that only the first point
* needs an operating point from scratch. Those are fragile in this loop and cost several hundred iterations.
* The sweep steps by 1 degC so that 27 degC lies on it. Solved on its own, each configuration's step at
* 27 degC came out up to 3 % off its neighbours.
dc temp 0 50 1 vcfg 0 79 1
let outcm = (v(outp) + v(outn)) / 2
let incm = (v(inp) + v(inn)) / 2
let vin = v(probe) / 1e4
wrdata ota_steps.txt v(tc) v(cfg) v(b1) v(out) v(outp, outn) vin outcm incm
.endc
.end
