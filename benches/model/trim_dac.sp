Pirel model figures: trim DAC level at every code over temperature

* supply, bias and bench references
VDD vdd 0 {vdd}
IBIAS vdd ibias 100n
XBIAS vdd 0 ibias vcm ib_fe ib_ptat ib_ota 0 bias
XLPT ib_ptat ib_ptat vdd vdd sg13_lv_pmos w=1u l=8u ng=1
XLOTA ib_ota ib_ota vdd vdd sg13_lv_pmos w=2u l=8u ng=1
VRLS vrls 0 0.14
RRL vrls vrl 1k
VRHS vrhs 0 0.26
RRH vrhs vrh 1k

* code pins at the supply or ground through 1 kOhm, decoded from the swept code
VCODE code 0 0
BT0 t0s 0 V=v(vdd)*(floor(v(code)+0.25) - 2*floor((v(code)+0.25)/2))
BT1 t1s 0 V=v(vdd)*(floor((v(code)+0.25)/2) - 2*floor((v(code)+0.25)/4))
BT2 t2s 0 V=v(vdd)*(floor((v(code)+0.25)/4) - 2*floor((v(code)+0.25)/8))
BT3 t3s 0 V=v(vdd)*(floor((v(code)+0.25)/8) - 2*floor((v(code)+0.25)/16))
BT4 t4s 0 V=v(vdd)*(floor((v(code)+0.25)/16) - 2*floor((v(code)+0.25)/32))
BT5 t5s 0 V=v(vdd)*(floor((v(code)+0.25)/32) - 2*floor((v(code)+0.25)/64))
BT6 t6s 0 V=v(vdd)*(floor((v(code)+0.25)/64) - 2*floor((v(code)+0.25)/128))
BT7 t7s 0 V=v(vdd)*(floor((v(code)+0.25)/128) - 2*floor((v(code)+0.25)/256))
RT0 t0s t0 1k
RT1 t1s t1 1k
RT2 t2s t2 1k
RT3 t3s t3 1k
RT4 t4s t4 1k
RT5 t5s t5 1k
RT6 t6s t6 1k
RT7 t7s t7 1k

XDAC vdd 0 vrl vrh t7 t6 t5 t4 t3 t2 t1 t0 refg 0 trim_dac

* the front end as REFG's load, its sensor side at pH 7
XSENSOR eg 0 sensor ph=7 ph0=7 vos=0 slope=55e-3
XFE vdd 0 eg refg ib_fe fe_p fe_n fe
XW5 refg 0 cparasitic c=30f

BTC tc 0 V=temper

* A shunt on every node keeps the first Newton step from a singular matrix around the ladder, which
* otherwise leaves gmin stepping to find the first point and can end on a false one.
.option rshunt=1e12

.control
set num_threads=1
option reltol=1e-6
let supply = @vdd[dc]
let vrl = @vrls[dc]
let vrh = @vrhs[dc]
print supply vrl vrh

* temperature as the inner sweep, so each point starts from its neighbour at the same code
dc temp 0 50 5 vcode 0 255 1
wrdata dac_levels.txt v(tc) v(code) v(refg)
destroy all
option temp=27
dc vcode 0 255 1
wrdata dac_levels_27.txt v(tc) v(code) v(refg)
destroy all

* the codes again from the top down at 25 degC, along another path, against which the runner checks
option temp=25
dc vcode 255 0 -1
wrdata dac_check.txt v(tc) v(code) v(refg)
.endc
.end
