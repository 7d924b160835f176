Pirel standby current with PD high, after two cycles of operation

.param tclk={1/32768}
.param tpd={2.5*tclk}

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
* The sequencer also drives these low in power-down, which the logic bench checks.
VSEQ SEQ_SRC 0 0
RINTRST SEQ_SRC INT_RST 1k
RREFSEL SEQ_SRC REF_SEL 1k
RCHOP SEQ_SRC CHOP 1k

* PD rises on a falling clock edge
VPDEN PD_EN 0 PWL(0 0 {tpd} 0 {tpd+1n} 0.1 {tpd+2n} 0.2 {tpd+3n} 0.3 {tpd+4n} 0.4 {tpd+5n} 0.5
+ {tpd+6n} 0.6 {tpd+7n} 0.7 {tpd+8n} 0.8 {tpd+9n} 0.9 {tpd+10n} 1)
BPD PD_SRC 0 V=v(VDD)*v(PD_EN)
RPD PD_SRC PD 1k

XDUT VDD 0 CLK IBIAS VRL VRH EG TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ INT_RST REF_SEL CHOP BS PD pirel_analog

* The supply ramp and the OTA's start need short steps, as in the convert deck.
.options reltol=1e-3 chgtol=3e-16 rshunt=1e12
VPACE PACE 0 PULSE(0 1m 0 0.2u 0.2u 0.2u 0.6u {ceil(2*tclk/0.6u)})
RPACE PACE 0 1meg
.tran 0.1u {6.5*tclk} 0 2u

.control
set num_threads=1
save i(VDD) v(VRH_SRC) v(VRH) v(VRL_SRC) v(VRL) v(PD_SRC) v(PD) v(BS) v(VDD) v(XDUT.VCM)
run
let tclk = 1/32768

* the two cycles from two cycles after PD rises
let t1 = 4.5*tclk
let t2 = 6.5*tclk
meas tran ivdd avg i(VDD) from=$&t1 to=$&t2
let irh = (v(VRH_SRC) - v(VRH))/1k
let irl = (v(VRL_SRC) - v(VRL))/1k
let ipd = (v(PD_SRC) - v(PD))/1k
meas tran ivrh avg irh from=$&t1 to=$&t2
meas tran ivrl avg irl from=$&t1 to=$&t2
meas tran ipin avg ipd from=$&t1 to=$&t2
meas tran bs find v(BS) at=$&t2
meas tran vcm find v(XDUT.VCM) at=$&t2
let vdd_na = abs(ivdd)*1e9
let vrh_na = abs(ivrh)*1e9
let vrl_na = abs(ivrl)*1e9
let pd_na = abs(ipin)*1e9
let standby = vdd_na + vrh_na + vrl_na
let vcm_mv = vcm*1e3
echo "current_na = $&standby"
echo "vdd_na = $&vdd_na"
echo "vrh_na = $&vrh_na"
echo "vrl_na = $&vrl_na"
echo "pd_pin_na = $&pd_na"
echo "bs_v = $&bs"
echo "vcm_mv = $&vcm_mv"
.endc
.end
