Pirel wake-up from power-down, idle in pH mode as the sequencer holds it

.param tclk={1/32768}
.param wake=8
.param twake={1.5*tclk}

.include $ROOT/ip/pirel_analog.spice
.include $ROOT/benches/sensor.spice

* supply and bench references, as in the convert deck
VDD VDD 0 PWL(0 0 10u {vdd})
BIBIAS VDD IBIAS I=100n*v(VDD)/{vdd}*(1-v(PD_EN))
CIBIAS IBIAS 0 2p
BVRL VRL_SRC 0 V=0.14*v(VDD)/{vdd}
RVRL VRL_SRC VRL 1k
BVRH VRH_SRC 0 V=0.26*v(VDD)/{vdd}
RVRH VRH_SRC VRH 1k
XSENSOR EG 0 sensor ph=7 ph0=7 vos=0

* clock, running through power-down
VCLK CLK_SRC 0 PWL(0 0 1n {0.1*vdd} 2n {0.2*vdd} 3n {0.3*vdd} 4n {0.4*vdd} 5n {0.5*vdd} 6n {0.6*vdd}
+ 7n {0.7*vdd} 8n {0.8*vdd} 9n {0.9*vdd} 10n {vdd} {tclk/2} {vdd} {tclk/2+1n} {0.9*vdd} {tclk/2+2n} {0.8*vdd}
+ {tclk/2+3n} {0.7*vdd} {tclk/2+4n} {0.6*vdd} {tclk/2+5n} {0.5*vdd} {tclk/2+6n} {0.4*vdd} {tclk/2+7n} {0.3*vdd}
+ {tclk/2+8n} {0.2*vdd} {tclk/2+9n} {0.1*vdd} {tclk/2+10n} 0 {tclk} 0) r=0 td={tclk}
RCLK CLK_SRC CLK 1k

* trim code 128
BT7 T7_SRC 0 V=v(VDD)
RT7 T7_SRC TRIM7 1k
VT0 T0_SRC 0 0
RT6 T0_SRC TRIM6 1k
RT5 T0_SRC TRIM5 1k
RT4 T0_SRC TRIM4 1k
RT3 T0_SRC TRIM3 1k
RT2 T0_SRC TRIM2 1k
RT1 T0_SRC TRIM1 1k
RT0 T0_SRC TRIM0 1k

* sequencer outputs, idle in pH mode
VSEQ SEQ_SRC 0 0
RINTRST SEQ_SRC INT_RST 1k
RREFSEL SEQ_SRC REF_SEL 1k
RCHOP SEQ_SRC CHOP 1k

* power-down from the supply ramp, falling on a falling clock edge as in the convert deck
VPDEN PD_EN 0 PWL(0 1 {twake} 1 {twake+1n} 0.9 {twake+2n} 0.8 {twake+3n} 0.7 {twake+4n} 0.6 {twake+5n} 0.5
+ {twake+6n} 0.4 {twake+7n} 0.3 {twake+8n} 0.2 {twake+9n} 0.1 {twake+10n} 0)
BPD PD_SRC 0 V=v(VDD)*v(PD_EN)
RPD PD_SRC PD 1k

XDUT VDD 0 CLK IBIAS VRL VRH EG TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ INT_RST REF_SEL CHOP BS PD pirel_analog

* solver settings and pacing as in the convert deck
.options reltol=1e-3 chgtol=3e-16 rshunt=1e12
VPACE PACE 0 PULSE(0 1m 0 0.2u 0.2u 0.2u 0.6u {ceil(12u/0.6u)})
VPACEW PACEW 0 PULSE(0 1m {twake} 0.2u 0.2u 0.2u 0.6u {ceil((wake+0.5)*tclk/0.6u)})
RPACE PACE 0 1meg
RPACEW PACEW 0 1meg
.tran 0.1u {2*wake*tclk+3*tclk} 0 2u

.control
set num_threads=1
save v(VDD) v(XDUT.VCM) v(XDUT.OTA_OUTP) v(XDUT.OTA_OUTN) v(XDUT.VBE1) v(XDUT.VBE24) v(XDUT.FE_P) v(XDUT.FE_N)
run
let tclk = 1/32768
let wake = 8

* The first rising edge that samples PD low is at 2 tclk, so START is taken at (2 + wake) tclk. Every level
* is read 100 ns before a rising edge, at the end of phi2, and compared with the same point wake cycles later.
let tstart = (2 + wake)*tclk - 100n
let tlate = tstart + wake*tclk
let ocm = (v(XDUT.OTA_OUTP) + v(XDUT.OTA_OUTN))/2
let dvbe = v(XDUT.VBE1) - v(XDUT.VBE24)
let vin = v(XDUT.FE_P) - v(XDUT.FE_N)
meas tran ocm0 find ocm at=$&tstart
meas tran vcm0 find v(XDUT.VCM) at=$&tstart
meas tran vcm1 find v(XDUT.VCM) at=$&tlate
meas tran dvbe0 find dvbe at=$&tstart
meas tran dvbe1 find dvbe at=$&tlate
meas tran vin0 find vin at=$&tstart
meas tran vin1 find vin at=$&tlate
let cm_err = 1000*(ocm0 - vcm0)
let vcm_err = 1000*(vcm0 - vcm1)
let dvbe_err = 100*(dvbe0 - dvbe1)/dvbe1
let vin_err = 1e6*(vin0 - vin1)
echo "cm_err_mv = $&cm_err"
echo "vcm_err_mv = $&vcm_err"
echo "dvbe_err_pct = $&dvbe_err"
echo "vin_err_uv = $&vin_err"
.endc
.end
