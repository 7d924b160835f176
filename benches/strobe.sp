Clock phases and comparator strobe over nine cycles

.param tclk={1/32768} vcm=0.5
.param input1=-10m input2=10m input3=-10m input4=1m input5=-1m input6=100u input7=-100u input8=10u input9=-10u

VDD VDD 0 {vdd}

* clock, high from the start, falling at tclk/2 and every cycle after
* Each 10 ns edge is drawn as ten 1 ns segments through 1 kOhm, as in the convert deck, so the solver crosses
* it in short steps.
VCLK CLK_SRC 0 PWL(0 {vdd} 1n {0.9*vdd} 2n {0.8*vdd} 3n {0.7*vdd} 4n {0.6*vdd} 5n {0.5*vdd} 6n {0.4*vdd}
+ 7n {0.3*vdd} 8n {0.2*vdd} 9n {0.1*vdd} 10n 0 {tclk/2} 0 {tclk/2+1n} {0.1*vdd} {tclk/2+2n} {0.2*vdd}
+ {tclk/2+3n} {0.3*vdd} {tclk/2+4n} {0.4*vdd} {tclk/2+5n} {0.5*vdd} {tclk/2+6n} {0.6*vdd} {tclk/2+7n} {0.7*vdd}
+ {tclk/2+8n} {0.8*vdd} {tclk/2+9n} {0.9*vdd} {tclk/2+10n} {vdd} {tclk} {vdd}) r=0 td={tclk/2}
RCLK CLK_SRC CLK 1k

* sequencer levels, pH mode without reset or chopping
VLOW LOW_SRC 0 0
RREF LOW_SRC REF_SEL 1k
RRST LOW_SRC INT_RST 1k
RCHOP LOW_SRC CHOP 1k

* integrator output around VCM
* The difference moves only in late phi2, a quarter cycle before the rising edge, as the integrator output
* does. The first decision is a warm-up that sets the set-reset latch, which the operating point leaves
* halfway.
VDIF DIF 0 PWL(0 {input1} {0.75*tclk} {input1} {0.75*tclk+1u} {input2} {1.75*tclk} {input2}
+ {1.75*tclk+1u} {input3} {2.75*tclk} {input3} {2.75*tclk+1u} {input4} {3.75*tclk} {input4}
+ {3.75*tclk+1u} {input5} {4.75*tclk} {input5} {4.75*tclk+1u} {input6} {5.75*tclk} {input6}
+ {5.75*tclk+1u} {input7} {6.75*tclk} {input7} {6.75*tclk+1u} {input8} {7.75*tclk} {input8}
+ {7.75*tclk+1u} {input9})
VCM CM 0 {vcm}
EINP OTA_OUTP CM DIF 0 0.5
EINN OTA_OUTN CM DIF 0 -0.5

* clock generator, switch logic and comparator as in the analog top
XCLK VDD 0 CLK 0 P1 P1B P2 P2B P1E P2E CKC PREB clkgen
XSW VDD 0 P1 P1B P2 P2B BS BSB REF_SEL CHOP
+ SBGS SBGSB SBGX SBGXB SBGH SBGHB SEX SEXH REFB CHOPB swlogic
XCMP VDD 0 OTA_OUTP OTA_OUTN CKC PREB BS BSB 0 comparator

* wire loads of the analog top
* The integrator's and the OTA's phase switches are left out. Their minimum gates add a few fF to each phase,
* beside 30 fF of wire.
XW9 P1 0 cparasitic c=30f
XW10 P2 0 cparasitic c=30f
XW11 P1E 0 cparasitic c=30f
XW12 P2E 0 cparasitic c=30f
XW13 CKC 0 cparasitic c=20f
XW18 PREB 0 cparasitic c=20f
XW14 BS 0 cparasitic c=50f
XW19 BSB 0 cparasitic c=50f
XW20 P1B 0 cparasitic c=30f
XW21 P2B 0 cparasitic c=30f

* The charge tolerance is scaled to the femtocoulomb charges on the phase and latch nodes, which keeps the
* solver steady at the clock edges.
.options chgtol=1e-16

.control
set num_threads=1
save v(vdd) v(dif) v(p1) v(p2) v(p1e) v(p2e) v(ckc) v(preb) v(bs) v(xcmp.ol) v(xcmp.or)

* nine decisions, and the rising edge after the last one
let tclk = 1/32768
let tstop = 9*tclk + 3u
tran 1n $&tstop 0 0.1u

let half = v(vdd)[0]/2
let split = abs(v(xcmp.ol) - v(xcmp.or))
set failed = 0
let gapmin = 1
let windowmin = 1
let strobemin = 1
let marginmin = 1
let overlap = 0
let leadmin = 1
let resolvemax = 0
let slackmin = 1
let errors = 0
let changes = 0
let last = -1
let warmed = -1

* crossings, so that a glitch on CKC, PREB or BS cannot hide between the measured edges
let points = length(time)
let upper = points - 1
let lower = points - 2
set upper = "$&upper"
set lower = "$&lower"
let ckc_rising = (v(ckc)[1,$upper] gt half)*(v(ckc)[0,$lower] le half)
let preb_rising = (v(preb)[1,$upper] gt half)*(v(preb)[0,$lower] le half)
let bs_moving = (v(bs)[1,$upper] gt half) ne (v(bs)[0,$lower] gt half)
* a mean times a length is a count only to within rounding, so the counts are compared to half a count
let ckcrises = mean(ckc_rising)*length(ckc_rising)
let prebrises = mean(preb_rising)*length(preb_rising)
if abs(ckcrises - 9) gt 0.5
  echo ERROR: CKC rose $&ckcrises times, not 9
  set failed = 1
end
if abs(prebrises - 9) gt 0.5
  echo ERROR: PREB rose $&prebrises times, not 9
  set failed = 1
end

foreach k 1 2 3 4 5 6 7 8 9
  * edges after the falling clock edge
  let p1fall = -1
  let p1efall = -1
  let p2erise = -1
  let prebrise = -1
  let prebfall = -1
  let ckcrise = -1
  let ckcfall = -1
  meas tran p1fall when v(p1)=$&half fall=$k
  meas tran p1efall when v(p1e)=$&half fall=$k
  meas tran p2erise when v(p2e)=$&half rise=$k
  meas tran prebrise when v(preb)=$&half rise=$k
  meas tran prebfall when v(preb)=$&half fall=$k
  meas tran ckcrise when v(ckc)=$&half rise=$k
  meas tran ckcfall when v(ckc)=$&half fall=$k

  * edges after the rising clock edge
  let p2fall = -1
  let p1erise = -1
  meas tran p2fall when v(p2)=$&half fall=$k
  meas tran p1erise when v(p1e)=$&half rise=$k

  if p1fall lt 0 or p1efall lt 0 or p2erise lt 0 or prebrise lt 0 or prebfall lt 0 or ckcrise lt 0 or ckcfall lt 0
    echo ERROR: an edge is missing after falling clock edge $k
    set failed = 1
  end
  if p2fall lt 0 or p1erise lt 0
    echo ERROR: a phase edge is missing after rising clock edge $k
    set failed = 1
  end

  let gapfall = p2erise - p1fall
  let gaprise = p1erise - p2fall
  let window = p2erise - p1efall
  let strobe = ckcfall - ckcrise
  let margin = prebfall - ckcfall
  let opening = prebrise - ckcrise
  let gapmin = (gapfall lt gapmin)*gapfall + (gapfall ge gapmin)*gapmin
  let gapmin = (gaprise lt gapmin)*gaprise + (gaprise ge gapmin)*gapmin
  let windowmin = (window lt windowmin)*window + (window ge windowmin)*windowmin
  let strobemin = (strobe lt strobemin)*strobe + (strobe ge strobemin)*strobemin
  let marginmin = (margin lt marginmin)*margin + (margin ge marginmin)*marginmin
  let leadmin = (-opening lt leadmin)*(-opening) + (-opening ge leadmin)*leadmin
  let overlap = (opening gt overlap)*opening + (opening le overlap)*overlap
  let overlap = (-margin gt overlap)*(-margin) + (-margin le overlap)*overlap

  * input at the strobe, and BS as the sequencer samples it at the next rising edge
  let tsample = $k*tclk
  let vin = 1e3
  let bsnow = -1
  meas tran vin find v(dif) at=$&ckcrise
  meas tran bsnow find v(bs) at=$&tsample
  if vin gt 1 or bsnow lt 0
    echo ERROR: the input or BS could not be read in cycle $k
    set failed = 1
  end
  let decision = bsnow gt half
  let wrong = decision ne (vin gt 0)

  * latch split at the end of the strobe
  * A latch still unresolved when its tail turns off is given the start of the precharge as its time, so its
  * slack is negative. Both searches start at the falling clock edge, because a time substituted with $& keeps
  * six digits (1 ns here), and at the fast corner the latch splits 0.3 ns after CKC crosses VDD/2.
  let tfall = tsample - tclk/2
  let splitend = -1
  meas tran splitend find split at=$&ckcfall
  let resolved = prebfall
  if splitend gt half
    meas tran resolved when split=$&half rise=1 from=$&tfall to=$&ckcfall
  end

  * BS settles only where the decision changed, and cycle 1 starts from the operating point
  if $k gt 1
    if decision ne last
      let settled = -1
      let tnext = tsample + tclk/2
      meas tran settled when v(bs)=$&half cross=last from=$&tfall to=$&tnext
      if settled lt 0
        echo ERROR: BS changed in cycle $k but its crossing was not found
        set failed = 1
      end
      let resolved = (settled gt resolved)*settled + (settled le resolved)*resolved
      let changes = changes + 1
    end
  else
    let warmed = ckcfall
  end
  let last = decision
  let resolve = resolved - ckcrise
  let slack = ckcfall - resolved

  * judged from 100 uV up, after the warm-up
  if $k gt 1
    if abs(vin) ge 99e-6
      let errors = errors + wrong
      let resolvemax = (resolve gt resolvemax)*resolve + (resolve le resolvemax)*resolvemax
      let slackmin = (slack lt slackmin)*slack + (slack ge slackmin)*slackmin
    end
  end

  let input_uv = vin*1e6
  let resolve_ns = resolve*1e9
  let strobe_ns = strobe*1e9
  echo cycle $k: input $&input_uv uV, BS $&decision, wrong $&wrong, resolved $&resolve_ns ns after CKC rose, strobe $&strobe_ns ns
end

* every BS edge after the warm-up must be a changed decision
let late = time[1,$upper] gt warmed
let bsedges = mean(bs_moving*late)*length(late)
if abs(bsedges - changes) gt 0.5
  echo ERROR: BS crossed VDD/2 $&bsedges times after the warm-up, for $&changes changed decisions
  set failed = 1
end

if $failed = 0
  let gapns = gapmin*1e9
  let windowns = windowmin*1e9
  let strobens = strobemin*1e9
  let marginns = marginmin*1e9
  let overlapns = overlap*1e9
  let leadns = leadmin*1e9
  let resolvens = resolvemax*1e9
  let slackns = slackmin*1e9
  echo "gap_min_ns = $&gapns"
  echo "window_ns = $&windowns"
  echo "strobe_ns = $&strobens"
  echo "strobe_margin_ns = $&marginns"
  echo "precharge_overlap_ns = $&overlapns"
  echo "precharge_lead_ns = $&leadns"
  echo "resolve_ns = $&resolvens"
  echo "resolve_slack_ns = $&slackns"
  echo "decision_errors = $&errors"
end
.endc
.end
