Pirel model figures: chopped delta VBE of the PTAT core over temperature

* supply and bias
VDD vdd 0 {vdd}
IBIAS vdd ibias 100n
XBIAS vdd 0 ibias vcm ib_fe ib_ptat ib_ota 0 bias

* the other sinks into PMOS diodes as in their own blocks
XLFE ib_fe ib_fe vdd vdd sg13_lv_pmos w=2u l=8u ng=1
XLOTA ib_ota ib_ota vdd vdd sg13_lv_pmos w=2u l=8u ng=1

* chopper state through 1 kOhm
VCHS chops 0 0
RCH chops chop 1k

XPTAT vdd 0 ib_ptat chop vbe1 vbe24 ptat_core

* routes to the integrator, whose capacitors draw no DC current
XW3 vbe1 0 cparasitic c=40f
XW4 vbe24 0 cparasitic c=40f

BTC tc 0 V=temper

.control
set num_threads=1
option reltol=1e-6
let supply = @vdd[dc]
print supply

* one operating point per temperature and chopper state
foreach t 0 5 10 15 20 25 27 30 35 40 45 50
  option temp=$t
  foreach level 0 1
    alter vchs dc = $level * supply
    op
    let celsius = v(tc)
    let chop = $level
    let dvbe = v(vbe1) - v(vbe24)
    let vbe = v(vbe1)
    wrdata ptat_op.txt celsius chop dvbe vbe
    set appendwrite
    destroy all
  end
end

* the same by continuation in temperature, against which the runner checks the points above
unset appendwrite
foreach level 0 1
  alter vchs dc = $level * supply
  dc temp 0 50 5
  let chop = 0 * v(tc) + $level
  let dvbe = v(vbe1) - v(vbe24)
  wrdata ptat_sweep.txt v(tc) chop dvbe
  set appendwrite
  destroy all
end
.endc
.end
