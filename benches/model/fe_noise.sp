Pirel model figures: differential noise of the source followers in phi1

* supply and bias
VDD vdd 0 {vdd}
IBIAS vdd ibias 100n
XBIAS vdd 0 ibias vcm ib_fe ib_ptat ib_ota 0 bias
XLPT ib_ptat ib_ptat vdd vdd sg13_lv_pmos w=1u l=8u ng=1
XLOTA ib_ota ib_ota vdd vdd sg13_lv_pmos w=2u l=8u ng=1

* nominal sensor at pH 7 through its membrane
VNERNST nshift 0 DC 0 AC 1
XSENSOR eg nshift sensor ph=7 ph0=7 vos=0 slope=55e-3

* trim DAC at code 128 from the bench references, so that its ladder's noise reaches REFG
VRLS vrls 0 0.14
RRL vrls vrl 1k
VRHS vrhs 0 0.26
RRH vrhs vrh 1k
BT7 t7s 0 V=v(vdd)
RT7 t7s t7 1k
RT6 0 t6 1k
RT5 0 t5 1k
RT4 0 t4 1k
RT3 0 t3 1k
RT2 0 t2 1k
RT1 0 t1 1k
RT0 0 t0 1k
XDAC vdd 0 vrl vrh t7 t6 t5 t4 t3 t2 t1 t0 refg 0 trim_dac

XFE vdd 0 eg refg ib_fe fe_p fe_n fe

* routes, and one C_in unit on each output with its summing-side plate on VCM as in phi1
XW1 fe_p 0 cparasitic c=40f
XW2 fe_n 0 cparasitic c=40f
XW5 refg 0 cparasitic c=30f
XCINA fe_p vcm cap_cmim w=8.16u l=8.16u
XCINB fe_n vcm cap_cmim w=8.16u l=8.16u

BTC tc 0 V=temper

.control
set num_threads=1
option reltol=1e-6
let supply = @vdd[dc]
print supply

* 1 mHz to 1 GHz, from deep in the flicker region to far past the followers' roll-off near 1 MHz
foreach t 0 5 10 15 20 25 27 30 35 40 45 50
  option temp=$t
  op
  let celsius = v(tc)
  let nernst = v(xsensor.nernst)
  wrdata noise_op.txt celsius nernst v(refg) v(fe_p) v(fe_n)
  destroy all
  noise v(fe_p, fe_n) vnernst dec 10 1m 1g
  setplot noise1
  let psd = onoise_spectrum * onoise_spectrum
  wrdata noise_psd.txt psd
  set appendwrite
  destroy all
end
.endc
.end
