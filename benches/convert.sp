Pirel whole-circuit conversion, sequencer in d_cosim
.param ph=7 mode=0
.param tclk={1/32768}
.param wake=8
.param tconv={(2+wake)*tclk}
.param twake={tconv-(wake+0.5)*tclk}
.param tseq=5n

.include $ROOT/ip/pirel_analog.spice
.include $ROOT/benches/sensor.spice

* supply and bench references
BTEMP TEMP_C 0 V=temper
BMODE MODE_PAR 0 V={mode}
BWAKE WAKE_PAR 0 V={wake}
BPH PH_PAR 0 V={ph}
* The supply ramps up over 10 us in 0.5 us segments, so that the solver takes short steps while the logic
* passes through its low-supply states. The bench's other sources follow it.
VDD VDD 0 PWL(0 0 0.5u {0.05*vdd} 1u {0.1*vdd} 1.5u {0.15*vdd} 2u {0.2*vdd} 2.5u {0.25*vdd} 3u {0.3*vdd}
+ 3.5u {0.35*vdd} 4u {0.4*vdd} 4.5u {0.45*vdd} 5u {0.5*vdd} 5.5u {0.55*vdd} 6u {0.6*vdd} 6.5u {0.65*vdd}
+ 7u {0.7*vdd} 7.5u {0.75*vdd} 8u {0.8*vdd} 8.5u {0.85*vdd} 9u {0.9*vdd} 9.5u {0.95*vdd} 10u {vdd})
BBENCH VB 0 V=v(VDD)
BIBIAS VB IBIAS I=100n*v(VDD)/{vdd}*(1-v(PD_EN))
RIBIAS VB IBIAS 100meg
CIBIAS IBIAS 0 2p
BVRL VRL_SRC 0 V=0.14*v(VDD)/{vdd}
RVRL VRL_SRC VRL 1k
BVRH VRH_SRC 0 V=0.26*v(VDD)/{vdd}
RVRH VRH_SRC VRH 1k

* sensor at the nominal part
XSENSOR EG 0 sensor ph={ph} ph0=7 vos=0

* clock, rising at whole cycles from the first one, 10 ns edges through 1 kOhm
* Each edge is drawn as ten 1 ns segments, so every segment is a breakpoint and the solver crosses the edge in
* steps well under a nanosecond. The clock stays low until the supply has settled.
VCLK CLK_SRC 0 PWL(0 0 1n {0.1*vdd} 2n {0.2*vdd} 3n {0.3*vdd} 4n {0.4*vdd} 5n {0.5*vdd} 6n {0.6*vdd}
+ 7n {0.7*vdd} 8n {0.8*vdd} 9n {0.9*vdd} 10n {vdd} {tclk/2} {vdd} {tclk/2+1n} {0.9*vdd} {tclk/2+2n} {0.8*vdd}
+ {tclk/2+3n} {0.7*vdd} {tclk/2+4n} {0.6*vdd} {tclk/2+5n} {0.5*vdd} {tclk/2+6n} {0.4*vdd} {tclk/2+7n} {0.3*vdd}
+ {tclk/2+8n} {0.2*vdd} {tclk/2+9n} {0.1*vdd} {tclk/2+10n} 0 {tclk} 0) r=0 td={tclk}
RCLK CLK_SRC CLK 1k

* sequencer clock from CLK, 5 ns late as behind the logic's clock buffer
ABRIDGE_CLK [CLK] [clk_d] bridge_clock
.model bridge_clock adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={tseq} fall_delay={tseq}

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

* power-down from the supply ramp until exactly wake cycles before START
* The host turns IBIAS off with PD and keeps CLK, VRL and VRH running. PD falls on a falling clock edge in
* 1 ns segments, like the clock, because its edge moves the phases.
VPDEN PD_EN 0 PWL(0 1 {twake} 1 {twake+1n} 0.9 {twake+2n} 0.8 {twake+3n} 0.7 {twake+4n} 0.6 {twake+5n} 0.5
+ {twake+6n} 0.4 {twake+7n} 0.3 {twake+8n} 0.2 {twake+9n} 0.1 {twake+10n} 0)
BPD PD_SRC 0 V=v(VDD)*v(PD_EN)
RPD PD_SRC PD 1k

* sequencer inputs change on falling clock edges
* Reset is released after one and a half cycles, and START is high for one cycle around the edge that
* opens cycle 0.
VRSTN RST_N 0 PWL(0 0 {1.5*tclk} 0 {1.5*tclk+10n} {vdd})
VSTART START 0 PWL(0 0 {tconv-tclk/2} 0 {tconv-tclk/2+10n} {vdd} {tconv+tclk/2} {vdd} {tconv+tclk/2+10n} 0)
VMODE MODE 0 PWL(0 0 {tconv-tclk/2} 0 {tconv-tclk/2+10n} {mode*vdd})
VLEN1 LEN1 0 0
VLEN0 LEN0 0 0

* sequencer
ABRIDGE_IN [RST_N PD START MODE LEN1 LEN0 BS] [rst_n_d pd_d start_d mode_d len1_d len0_d bs_d] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2}
ASEQ [clk_d rst_n_d pd_d start_d mode_d len1_d len0_d bs_d]
+ [int_rst_d ref_sel_d chop_d done_d busy_d c12_d c11_d c10_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pirel_seq_cosim.vvp"]
ABRIDGE_OUT [int_rst_d ref_sel_d chop_d done_d busy_d c12_d c11_d c10_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d]
+ [INT_RST_SEQ REF_SEL_SEQ CHOP_SEQ DONE BUSY C12 C11 C10 C9 C8 C7 C6 C5 C4 C3 C2 C1 C0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=5n t_fall=5n

* the sequencer's outputs reach the macro's pins through its output drive
RINTRST INT_RST_SEQ INT_RST 1k
RREFSEL REF_SEL_SEQ REF_SEL 1k
RCHOP CHOP_SEQ CHOP 1k

XDUT VDD 0 CLK IBIAS VRL VRH EG TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ INT_RST REF_SEL CHOP BS PD pirel_analog

* A relative tolerance of 1e-3 halves the run time against the project's 1e-4, and the charge tolerance is
* scaled to the circuit's femtocoulomb charges. The 1 TOhm shunt gives the nearly floating PSP noise and rhigh
* thermal nodes a path, and moves EG by 0.01 % through the sensor's 100 MOhm.
* PSP and r3_cmc have no voltage limiting in ngspice, and a Newton solve that fails after a long step is
* retried from its own last iterate, where these models can return NaN. The pace source therefore puts a
* breakpoint every 0.2 us over the supply ramp and over the whole wake-up from PD's fall to START, so that the
* OTA's loop starts under short steps. A pace of only 1.5 cycles after PD's fall let a pH 10 run stop two
* cycles later, after a step of 157 ns, while the OTA's folding nodes were still far from their level.
* After START every phase edge follows a clock edge within a microsecond, so the steps are short there
* anyway.
.options reltol=1e-3 chgtol=3e-16 rshunt=1e12
VPACE PACE 0 PULSE(0 1m 0 0.2u 0.2u 0.2u 0.6u {ceil(12u/0.6u)})
VPACEW PACEW 0 PULSE(0 1m {twake} 0.2u 0.2u 0.2u 0.6u {ceil((wake+0.5)*tclk/0.6u)})
RPACE PACE 0 1meg
RPACEW PACEW 0 1meg
.param tstop={tconv + 130.5*tclk}
.tran 0.1u {tstop} 0 2u
.control
set num_threads=1
* XSPICE drops trtol to 1 when A devices are present. This restores ngspice's own default of 7.
set xtrtol=7
save v(TEMP_C) v(MODE_PAR) v(WAKE_PAR) v(PH_PAR) v(IBIAS) v(VDD) v(CLK) v(BS) v(DONE) v(XDUT.FE_P) v(XDUT.FE_N) v(XDUT.VBE1) v(XDUT.VBE24) i(VDD)
+ v(C12) v(C11) v(C10) v(C9) v(C8) v(C7) v(C6) v(C5) v(C4) v(C3) v(C2) v(C1) v(C0)
run
rusage traniter
rusage tranpoints
rusage accept
rusage rejected
rusage trantime
let tclk = 1/32768
* the supply ramps from 0 V, so take its settled value
let vsup = vecmax(v(VDD))
let mode = v(MODE_PAR)[0]
let ph = v(PH_PAR)[0]
let wake = v(WAKE_PAR)[0]
let tc = (2 + wake)*tclk
let te = tc + 129.5*tclk
let tdone = -1
let half = vsup/2
meas tran tdone when v(DONE)=$&half rise=1
let tm = tc + 129*tclk
meas tran iavg avg i(VDD) from=$&tc to=$&tm
let vin_t = v(XDUT.FE_P)-v(XDUT.FE_N)
let dvbe_t = v(XDUT.VBE1)-v(XDUT.VBE24)
meas tran vinavg avg vin_t from=$&tc to=$&tm
meas tran dvbeavg avg dvbe_t from=$&tc to=$&tm
meas tran ibiasavg avg v(IBIAS) from=$&tc to=$&tm
meas tran b12 find v(C12) at=$&te
meas tran b11 find v(C11) at=$&te
meas tran b10 find v(C10) at=$&te
meas tran b9 find v(C9) at=$&te
meas tran b8 find v(C8) at=$&te
meas tran b7 find v(C7) at=$&te
meas tran b6 find v(C6) at=$&te
meas tran b5 find v(C5) at=$&te
meas tran b4 find v(C4) at=$&te
meas tran b3 find v(C3) at=$&te
meas tran b2 find v(C2) at=$&te
meas tran b1 find v(C1) at=$&te
meas tran b0 find v(C0) at=$&te
let count = 4096*(b12 gt half)+2048*(b11 gt half)+1024*(b10 gt half)+512*(b9 gt half)+256*(b8 gt half)+128*(b7 gt half)+64*(b6 gt half)+32*(b5 gt half)+16*(b4 gt half)+8*(b3 gt half)+4*(b2 gt half)+2*(b1 gt half)+(b0 gt half)
meas tran tdeg find v(TEMP_C) at=$&te
let tempk = tdeg + 273.15
let dvbe_ideal = 86.17343e-6*tempk*ln(24)
let vsensor = 55e-3/298.15*tempk*(ph-7)
let ideal_ph = 128*(1+vsensor/(4*dvbe_ideal))/2
let ideal_t = 128*dvbe_ideal/0.12
let ideal = ideal_ph*(1-mode) + ideal_t*mode
let code_err = count - ideal
let mu = (2*count/128 - 1)*(1-mode) + count/128*mode
let idd = -iavg*1e6
let vin = vinavg*1e3
let dvbe = dvbeavg*1e3

* BS over every cycle from the first clock edge, and the run's length, for the post script
let last = length(time) - 1
let runcycles = time[last]/tclk
wrdata decision.txt v(CLK) v(BS)
echo "$&tclk $&tclk $&runcycles $&vsup" > sampling.txt
if tdone > 0
  echo "code_err = $&code_err"
  echo "idd_ua = $&idd"
  echo "vin_mv = $&vin"
  echo "dvbe_mv = $&dvbe"
  echo "ibias_v = $&ibiasavg"
  echo "vdd_v = $&vsup"
  echo "wake_cycles = $&wake"
  echo "count = $&count"
  echo "mu = $&mu"
else
  echo "convert: DONE never rose"
end
.endc
.end
