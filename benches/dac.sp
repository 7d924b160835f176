Pirel trim DAC over all codes

VDD vdd 0 {vdd}
VRLS vrls 0 0.14
RRL vrls vrl 1k
VRHS vrhs 0 0.26
RRH vrhs vrh 1k

* code inputs
VT7 t7s 0 0
VT6 t6s 0 0
VT5 t5s 0 0
VT4 t4s 0 0
VT3 t3s 0 0
VT2 t2s 0 0
VT1 t1s 0 0
VT0 t0s 0 0
RT7 t7s t7 1k
RT6 t6s t6 1k
RT5 t5s t5 1k
RT4 t4s t4 1k
RT3 t3s t3 1k
RT2 t2s t2 1k
RT1 t1s t1 1k
RT0 t0s t0 1k

XDAC vdd 0 vrl vrh t7 t6 t5 t4 t3 t2 t1 t0 refg 0 trim_dac

* reference gate of the front end, 80 nA into its source follower
IFE vdd fen 80n
XMREF 0 refg fen fen sg13_lv_pmos w=8u l=2u ng=1

* A shunt on every node keeps the first Newton step from a singular matrix.
* Without it ngspice falls into dynamic gmin stepping, which can end on a false point at a single code
* (4.5 mV off at code 208 of one slow sample). 1 TOhm moves no level by more than a microvolt.
.option rshunt=1e12

.control
set num_threads=1
op
let supply = v(vdd)
set high = "$&supply"
set code = 0
repeat 256
  let rest = $code
  let value0 = $high * (rest - 2 * floor(rest / 2))
  let rest = floor(rest / 2)
  let value1 = $high * (rest - 2 * floor(rest / 2))
  let rest = floor(rest / 2)
  let value2 = $high * (rest - 2 * floor(rest / 2))
  let rest = floor(rest / 2)
  let value3 = $high * (rest - 2 * floor(rest / 2))
  let rest = floor(rest / 2)
  let value4 = $high * (rest - 2 * floor(rest / 2))
  let rest = floor(rest / 2)
  let value5 = $high * (rest - 2 * floor(rest / 2))
  let rest = floor(rest / 2)
  let value6 = $high * (rest - 2 * floor(rest / 2))
  let rest = floor(rest / 2)
  let value7 = $high * (rest - 2 * floor(rest / 2))
  alter vt0 dc = value0
  alter vt1 dc = value1
  alter vt2 dc = value2
  alter vt3 dc = value3
  alter vt4 dc = value4
  alter vt5 dc = value5
  alter vt6 dc = value6
  alter vt7 dc = value7
  op
  let codev = $code
  let level = v(refg)
  let current = abs(i(vrhs))
  wrdata dac_levels.txt codev level current
  set appendwrite
  let next = $code + 1
  set code = "$&next"
  destroy all
end
.endc
.end
