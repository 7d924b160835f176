* OTA in its DC loop for the model's gain and offset, shared by ota_start.sp and ota.sp

* supply and bias
VDD vdd 0 {vdd}
IBIAS vdd ibias 100n
XBIAS vdd 0 ibias vcm ib_fe ib_ptat ib_ota 0 bias
XLFE ib_fe ib_fe vdd vdd sg13_lv_pmos w=2u l=8u ng=1
XLPT ib_ptat ib_ptat vdd vdd sg13_lv_pmos w=1u l=8u ng=1

* configuration sweep
* The index cfg steps through the rows of ota_sequence() in pirel/blocks.py, which writes their B sources
* into the run's folder. Each row changes one control (the injection's sign, the input common mode, the
* output level by 50 mV, or the chopper at balance), and the last row is the first one again, so every
* point after the first continues from its neighbour. Rows that changed the chopper at +-100 mV, or
* together with the temperature's return from 50 to 0 degC, needed operating points from scratch, which
* failed for a fifth to a third of the seeded parts at the slow corner. The decks include the sources from
* their run's folder.
VCFG cfg 0 0

* phi1, and the chopper with its complement, through 1 kOhm
* The CMFB's phase moves only its switched capacitors, which are open in DC, so one phase serves.
BP1 p1s 0 V=v(vdd)
RP1 p1s p1 1k
VP2 p2 0 0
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
