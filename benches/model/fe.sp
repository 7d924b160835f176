Pirel model figures: source followers against their gates over temperature

* supply and bias
VDD vdd 0 {vdd}
IBIAS vdd ibias 100n
XBIAS vdd 0 ibias vcm ib_fe ib_ptat ib_ota 0 bias
XLPT ib_ptat ib_ptat vdd vdd sg13_lv_pmos w=1u l=8u ng=1
XLOTA ib_ota ib_ota vdd vdd sg13_lv_pmos w=2u l=8u ng=1

* sensor through its membrane, with the Nernst source set by the source under it
* The sensor's own source gives 0.2 V at pH0 with no offset, so VNERNST moves the Nernst voltage
* from -0.07 V to 0.47 V, past the range that any seeded part reaches from pH 4 to 10 and 0 to 50 degC.
VNERNST nshift 0 DC 0 AC 1
XSENSOR eg nshift sensor ph=7 ph0=7 vos=0 slope=55e-3

* reference gate from the bench through 1 kOhm
VREFG refgs 0 0.2
RREFG refgs refg 1k

XFE vdd 0 eg refg ib_fe fe_p fe_n fe

* routes between the blocks
XW1 fe_p 0 cparasitic c=40f
XW2 fe_n 0 cparasitic c=40f
XW5 refg 0 cparasitic c=30f

BTC tc 0 V=temper

.control
set num_threads=1
option reltol=1e-6
let supply = @vdd[dc]
print supply

* FE_P over the Nernst voltage and FE_N over REFG, each with the other gate at mid-range
* Temperature is the inner sweep, so every point starts from its neighbour at the same gate voltage.
dc temp 0 50 5 vnernst -0.27 0.27 0.005
let nernst = v(xsensor.nernst)
wrdata fe_p.txt v(tc) nernst v(fe_p) v(fe_n)
destroy all
option temp=27
dc vnernst -0.27 0.27 0.005
let nernst = v(xsensor.nernst)
wrdata fe_p_27.txt v(tc) nernst v(fe_p) v(fe_n)
destroy all
option temp=25
alter vnernst dc=0
dc temp 0 50 5 vrefg 0.13 0.27 0.005
wrdata fe_n.txt v(tc) v(refg) v(fe_n) v(fe_p)
destroy all
option temp=27
dc vrefg 0.13 0.27 0.005
wrdata fe_n_27.txt v(tc) v(refg) v(fe_n) v(fe_p)
destroy all

* both gates at 0.2 V solved afresh at every temperature, against which the runner checks the sweeps
alter vrefg dc=0.2
foreach t 0 5 10 15 20 25 27 30 35 40 45 50
  option temp=$t
  op
  let celsius = v(tc)
  let nernst = v(xsensor.nernst)
  wrdata fe_op.txt celsius nernst v(refg) v(fe_p) v(fe_n)
  set appendwrite
  destroy all
end
.endc
.end
