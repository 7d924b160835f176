# Pirel

Pirel is a pH-to-digital hard macro for an ingestible capsule, on IHP SG13G2 with sg13_lv devices. An EGFET source follower presents the sensor voltage to a first-order incremental ΔΣ converter, which converts it against 4·ΔVBE of a 5×5 npn13G2 PTAT core. Since the Nernst slope and ΔVBE are both proportional to absolute temperature, the pH count does not move with temperature. A second conversion of ΔVBE against the 120 mV between the bench references gives temperature. An 8-bit R-2R trim DAC on the reference follower's gate nulls the sensor offset at production trim.

```
 EG ──► fe ──FE_P/FE_N──┐
 TRIM[7:0] ─► trim_dac ─REFG─► fe        ┌──────────── sc_int ◄── VCM (bias)
 ptat_core ─VBE1/VBE24────────────────────┤  C_in, C_bg, C_ext, C_int, switches
 VRL, VRH ────────────────────────────────┘        │
                                            ota (chopped, SC CMFB) ─► comparator ─► BS
 CLK ─► clkgen ─► swlogic ◄── INT_RST, REF_SEL, CHOP ◄── sequencer (SystemVerilog) ◄── BS
 IBIAS ─► bias ─► every block                          └─► COUNT[12:0], DONE, BUSY
```

## Status

Every block of the plan is on transistors in ip/, with the analog top ip/pirel_analog.spice, and the PTAT core is drawn (layout/ptat_core.py). Every conversion of the sign-off simulates the whole circuit with the sequencer in d_cosim and the PTAT core as extracted from its layout, and every one reaches its end: pH 4, 7 and 10 at the typical corner, temperature at all three corners, pH 4 on three mismatch seeds and pH 4 at all three corners in the agreement bench.

A conversion now costs about 700,000 device evaluations a clock cycle (Newton iterations times the 269 MOS devices, over every cycle of the run), against 1.67 million before, and 8 to 9 minutes of one core on an idle machine. Design notes, 'Device evaluations of a conversion', give each trial with its counts. The circuit has fewer devices (merged bias devices, single-NMOS switches where the nodes allow, switch logic of complex gates), each late phase closes 100 to 200 ns after its early phase so that no island's two sides close together, and the deck takes steps of up to 2 µs. The same conversions at a relative tolerance ten times tighter count the same. This changed the phases' timing, so the changed plan was reviewed again against the specification (Design review, R28 to R32). Its one open finding is that the power-down will have to stop the clock generator and the strobe, which waits for the power-down itself.

The comparator evaluates for only 10 to 16 ns after CLK falls, on the held integrator output, and then rests with its tail off until late φ2 restores the precharge. BS is held by a set-reset latch whose set and reset devices drive both nodes past a weak keeper, so a long solver step cannot throw it (Design notes, 'Comparator re-decided in the gap'). The convert bench's sequencer is clocked from CLK through an adc_bridge 5 ns late, and the bench prints decision_flips, the BS changes in any cycle after the first clock edge outside the window from the falling edge to 1 µs after it. The strobe bench (benches/strobe.sp) holds the phase gaps, the strobe and precharge timing and the comparator's decisions at every corner.

In each mode the bank that the mode leaves idle holds its summing plates on VCM, so the OTA's offset reaches the integrator through 5 units in pH mode and 8 in temperature mode instead of 9 (Design notes, 'Idle capacitor banks'). The error model carries each seeded part's OTA offset in each chop half and prints its share of full scale.

Each block's shortest bench and a pH 7 conversion were also run at the crossings that the specification's ranges allow beyond the three corners (slow and cold at typical passives, fast and hot at 1.14 V, and slow and fast transistors against fast and slow passives). Every one of the 43 rows that signoff judged there is met, and both conversions count 64 with decision_flips 0 (doc/crossings.rst, written by `make crossings` on this circuit). The DAC's and the trim search's rows are mismatch rows, which were run there on the nominal part only and are not judged, and no conversion was run at the two crossings of passives against transistors.

The whole-circuit transient used to stop in ngspice with 'timestep too small'. Design notes, 'Whole-circuit run stopped in the solver', give the mechanism that a diagnostic build of the device models showed. The convert deck crosses every clock edge in 1 ns segments and ramps the supply in 0.5 µs segments, and a pace source keeps the steps short while the OTA's loop starts. The gates of the logic carry estimated wire loads on their local nets, and the extracted PTAT core keeps the schematic's selft=0 (layout/device_params.py), since each of these stopped runs or flipped a latch in the solver when it was missing.

Figures below come from `signoff run signoff/pirel.toml` the run of `bash .ci/run` on a clean clone of 6d14fbe with nothing beside it, whose circuit and benches this commit keeps. Both configurations ended SIGNOFF PASS, and an earlier run on 795d164, whose only later change is a refactor of the model's table lookup, gave the same figures. Each view is the schematic with estimated wire loads, but for the PTAT core, which is extracted. The core is also signed off alone by signoff/ptat_core.toml, where it passes DRC and LVS.

| row | limit | worst figure | over | view |
|---|---|---|---|---|
| trim residual at the converter input | ±1 mV | 0.335 mV (−0.171 to 0.335) | 30 seeded parts at tt, slow and fast | schematic |
| DAC DNL | ±0.8 LSB | 0.699 and −0.614 LSB | 30 mismatch samples at 3 corners | schematic |
| DAC smallest step | ≥ 0 LSB | 0.386 LSB | same | schematic |
| DAC LSB | 0.46 to 0.48 mV | 0.46835 to 0.46855 mV | same | schematic |
| DAC reference current | ≤ 0.5 µA | 0.293 µA (fast) | same | schematic |
| chopped ΔVBE against (kT/q)·ln 24 | ±1 % | −0.441 % to +0.445 % | 3 corners at 0 and 50 °C | extracted |
| OTA phase margin | ≥ 60° | 79.3° (slow, φ1 at 0.65 V of input common mode) | φ2 of both modes, φ1 hold, reset, both chopper states, input common mode 0.40 to 0.65 V | schematic |
| CMFB phase margin | ≥ 45° | 88.8° (fast) | same | schematic |
| OTA open-loop gain (project row) | ≥ 70 dB | 73.2 dB (fast), 75.1 dB (slow), 81.5 dB (tt) | same, and pH φ2 at ±50 and ±100 mV of differential output | schematic |
| output common mode 8 cycles after a VDD ramp | ±50 mV | 17.6 mV (fast) | 3 corners | schematic |
| logic bench failures | 0 | 0 of 124590 checks | RTL | RTL in Icarus |
| unknown outputs after reset | 0 | 0 of 234 checks | RTL | RTL in Icarus |
| 128-cycle pH conversions, count minus ideal | ±3 counts | +0.33, 0.00 and −0.33 (counts 32, 64 and 96 for pH 4, 7 and 10) | tt | schematic, PTAT core extracted |
| 128-cycle temperature conversion after pH idle | ±3 counts | −0.79 (slow, count 79), +0.32 (tt, 88), +0.60 (fast, 95) | 3 corners | schematic, PTAT core extracted |
| pH 4 on mismatch seeds | ±3 counts | +1.33 (seed 2, count 33), −0.67 (31) and +0.33 (32) | 3 seeds at tt | schematic, PTAT core extracted |
| pH 4 in the agreement bench | ±3 counts | +0.33 (count 32) | 3 corners | schematic, PTAT core extracted |
| supply current while converting | ≤ 5 µA | 1.237 µA | pH 4, 7 and 10 at tt | schematic, PTAT core extracted |
| non-overlap gap, late phase to the other early phase (project row) | ≥ 100 ns | 133.8 ns (fast) | 3 corners | schematic |
| comparator tail on while precharged (project row) | 0 ns | 0 ns | 3 corners | schematic |
| decision to the end of the strobe (project row) | ≥ 0 ns | 8.0 ns (fast) | inputs of ±10 µV to ±10 mV, 3 corners | schematic |
| comparator decisions against the input's sign (project row) | 0 | 0 | same | schematic |
| BS changes outside the window from each falling clock edge to 1 µs after it, temperature conversion (project row) | 0 | 0 | 3 corners | schematic, PTAT core extracted |
| the same in the pH conversions (project row) | 0 | 0 | pH 4, 7 and 10 at tt | schematic, PTAT core extracted |
| device evaluations a clock cycle, temperature conversion (project row) | ≤ 800,000 | 743,305 (slow), 712,698 (tt), 689,513 (fast) | 3 corners | schematic, PTAT core extracted |
| the same in the pH conversions (project row) | ≤ 800,000 | 736,232 (pH 7), 697,333 (pH 4), 699,577 (pH 10) | tt | schematic, PTAT core extracted |

A conversion's cost is its Newton iterations from ngspice's own count (`rusage`) times the 269 MOS devices of its netlist, over every clock cycle of the run, the supply ramp and idle cycles included. The twelve conversions of this run took 2,550 to 2,780 Newton iterations a clock cycle (340,415 to 390,995 in all, against 4,690 a cycle before), and each took 8.1 to 9.4 minutes of transient CPU time with eight running at once, 103 core-minutes in all (figure transient_seconds, and 9.3 to 10.5 minutes and 117 core-minutes in the run on 795d164). On an idle machine a pH 7 conversion took 8.2 to 9.1 minutes (Design notes, 'Device evaluations of a conversion'). The whole of CI took 28.8 minutes on 8 cores and 168 core-minutes of CPU in this run (user and system, from `time bash .ci/run`), and 31.7 minutes and 185 core-minutes in the run on 795d164, against the specification's aim of 30 minutes. Since one of the two runs missed the aim on the same work, it stays open in signoff/pending. A machine of 2 cores would need at least 84 to 93 minutes.

The planted faults are caught: a sequencer that never chops fails the logic bench (10419 failures), a PTAT array of 23 devices, in the schematic and the layout, fails the ΔVBE row at 0 °C (−1.78 % to −1.81 %), and a drawn array device with its emitter left open fails LVS of the core. At 50 °C the 23-device fault reads −0.94 % to −0.98 %, just inside the row.

The PTAT core draws 0.233 µA from VDD (ptat bench, figure idd_ua, tt). The front end (0.23 to 0.25 µA over the corners, three 80 nA branches against the plan's 0.18 µA) and the OTA (about 0.55 µA) were read in design runs that are not part of the sign-off, and the bias block's current was not measured apart.

Seed 2 of the mismatch run reads 1.3 counts high and seed 1 reads 0.7 low because their mismatch draws give a ΔVBE of 85.1 mV and 78.4 mV against 81.9 mV for the nominal part (convert bench, figure dvbe_mv), and the ideal count is taken from (kT/q)·ln 24. The draws change whenever the netlist's devices change, since the kit draws per instance in netlist order. The calibration absorbs this spread as a gain error, so the row holds the transistors to the count that the plan's table gives, not the calibrated reading.

Before the comparator's strobe was shortened, one temperature conversion at the slow corner had a BS change outside its window, a set-reset latch thrown by a Newton step 0.52 µs after a rising edge. No conversion of this run, nor those of the crossings, has one.

The supply current is the mean current from VDD over a conversion. The bench's IBIAS of 100 nA and the reference currents come from their own sources and are not in it. It is 1.10 µA at the slow corner and 1.45 µA at the fast one (convert bench, temperature conversions, figure idd_ua).

## Error model and calibration

The error model (pirel/model.py) converts cycle by cycle, from figures that the model bench takes from block runs at the corner's process and supply (benches/model, Design notes, 'Block runs of the error model'): the capacitors through their own switches, the OTA's lowest DC gain over ±100 mV of differential output as integrator leakage, the OTA's offset in each chopper state, applied with its sign in each chop half through the active banks, ΔVBE in both chopper states, both follower transfers, REFG at all 256 codes, and the followers' noise from .noise. The production procedure (pirel/calibration.py) trims the DAC at pH 7 and 5 °C, takes the three insertions, fits temperature and solves A, pH0 and Vos, and the bench then reads pH 4 to 10 at 0 to 50 °C. doc/datasheet.rst gives the procedure and the curves.

These figures come from the model bench of the same sign-off run (10 seeded parts at each of tt, slow and fast, model view):

| row | limit | worst figure |
|---|---|---|
| temperature after calibration | ±1.0 °C | −0.140 °C (tt, seed 3), −0.137 (fast), +0.120 (slow) |
| pH after the procedure, 1024 cycles | ±0.1 pH | −0.0104 (fast, seed 3), +0.0100 (slow), +0.0085 (tt) |
| pH noise of a 1024-cycle reading, estimate from .noise and kT/C | 0.02 pH | 0.00084 |
| largest share of full scale (the signal's) | 0.6 | 0.539 (slow, seed 5) |
| OTA offset's share of full scale in a chop half (printed, not a row) | none | 0.103 (slow, seed 7, whose OTA offset is 6.3 mV) |
| lowest OTA gain over ±100 mV of output, model deck | none | 73.0 dB (slow and fast) |
| model count minus transistor count, pH 4, 128 cycles | ±1 count | 0 at tt, slow and fast (32 and 32 at each) |

The stretch rows (±0.3 °C and ±0.05 pH) are met as well. A run took 15 to 29 s of one core for its block runs and 6.3 s at most for the procedure and the sweep. The OTA's offset adds to the signal in a chop half, so seed 7 uses up to about 0.5 + 0.1 of full scale there. The planted fault cbg_two_units (C_bg of 2 units a side) moves the full-scale figure to 0.99 to 1.08, which fails the row in the same run.

`make plots` draws the datasheet's curves (doc/plots.py, which needs matplotlib, unlike CI).

## Sequencer

| pin | direction | use |
|---|---|---|
| clk | in | 32.768 kHz, a cycle opens at the rising edge (φ1 while high) |
| rst_n | in | asynchronous reset, active low |
| pd | in | power-down, active high, clears every register at once like rst_n, and released on a falling edge |
| start | in | seen as a level while idle, so a held start converts back to back, and ignored for 8 edges after pd falls or rst_n rises |
| mode | in | 0 pH, 1 temperature, latched at start into ref_sel |
| len[1:0] | in | 0, 1, 2 and 3 select 128, 1024, 4096 and 4096 cycles |
| bs | in | comparator bit, sampled at every rising edge |
| int_rst | out | integrator reset, high for cycle 0 |
| ref_sel | out | reference select, changes only in cycle 0 |
| chop | out | 0 for cycles 1 to N/2, 1 for the rest |
| done, busy | out | count valid, converting |
| count[12:0] | out | ones counted at the edges that open cycles 2 to N+1, cleared by pd and by start |

In ngspice the sequencer runs through d_cosim (`simulation="ivlng"`) from build/rtl/pirel_seq_cosim.vvp, whose wrapper has one input vector {clk, rst_n, pd, start, mode, len[1], len[0], bs} and one output vector {int_rst, ref_sel, chop, done, busy, count[12:0]}.

## Sequencer flow

The sequencer goes from rtl/pirel_seq.sv to a routed GDS through the kit's stock OpenROAD flow (ORFS under $FLOW_HOME, platform ihp-sg13g2), with Yosys reading the SystemVerilog through its slang frontend. The flow's own settings are in flow/: config.mk, the constraints flow/pirel_seq.sdc, our routing tracks and global routing load, and the switching activity for the power report. benches/flow.py runs the whole flow in a fresh folder under the run's folder (build/flow outside signoff) on two threads, and reads its figures from the flow's reports. The figures are the violations left after detailed routing (the router's report, checked against its log), the worst setup and hold slack of the final report, and its total power.

Both corner libraries are loaded together, slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C), so the flow repairs at both and each report_checks section gives the worst path over the two. The SDC derates every cell and net delay by 0.95 early and 1.05 late, and the script fails if the flow's final SDC no longer carries these derates. Note that the final extraction uses the platform's one set of RC rules for both corners.

The clock is 32.768 kHz, and every port delay counts from its rising edge:

| ports | input or output delay | reason |
|---|---|---|
| bs | 17.26 µs late, 1 µs early | the comparator's latch decides in the gap after φ1 ends, half a period after the edge |
| rst_n, start, mode, len | 20 % of the period late, 10 ns early | driven by the capsule's controller from the same clock |
| pd | 20 % of the period late, 10 ns early, from the falling edge | changed on a falling edge, and timed as recovery and removal, since it clears the registers asynchronously |
| int_rst, ref_sel, chop | must settle within 1 µs of the edge | the switch logic acts on them from the start of φ1 |
| count, done, busy | 20 % of the period | read by the controller on the same clock |

The setup slack is therefore set by the 1 µs budget of the switch controls, and the hold slack by the shortest register-to-register path at the fast corner. The power is quoted at the higher of the two corners, with the comparator bit changing in half the cycles, the controls still, and the clock toggling twice a period. Leakage makes up about three quarters of it at the slow corner.

These figures come from `signoff sim signoff/pirel.toml flow` on this commit's RTL and flow settings, which took 78 to 85 s in three runs (81 to 91 s of user CPU, on two threads):

| figure | value | row |
|---|---|---|
| route_violations | 0 | flow_routing, at most 0 |
| setup_slack_ns | 998.9 ns (slow, ref_sel to its output) | flow_setup, at least 0 |
| hold_slack_ns | 0.13 ns (fast, chop's register to itself) | flow_hold, at least 0 |
| power_uw | 0.291 µW (slow), 0.246 µW at the fast corner | for the datasheet |

The routed block has 33 registers, 190 logic gates, 42 port and repair buffers and 16 clock-tree cells, on a die 146.4 µm square that includes the platform's power ring. The logic's GDS is not checked for DRC or LVS here, since the flow's `make lvs` fails as installed.

## Running it

The project needs ngspice 45, Icarus Verilog, Yosys, OpenROAD with its flow scripts (ORFS) under $FLOW_HOME, the IHP SG13G2 kit under $PDK_ROOT, Python 3 with numpy, scipy, pytest and KLayout's module (klayout), and `signoff`, the sign-off tool that judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

| command | what it does |
|---|---|
| `bash .ci/run` | installs what CI uses, draws the PTAT core (`make layout`), builds the RTL, runs the tests (`make test`), runs `signoff run` on each configuration in signoff/ and prints signoff/pending |
| `make layout` | writes the PTAT core's GDS to build/layout/ptat_core.gds |
| `make test` | builds the d_cosim image of the sequencer and runs the unit tests |
| `signoff sim signoff/pirel.toml BENCH --corner tt` | one bench at one corner while designing |
| `signoff sim signoff/pirel.toml flow` | runs the sequencer through the OpenROAD flow and prints its routing, slack and power figures (about 80 s) |
| `make plots` | runs the model bench on the nominal part at tt, slow and fast and draws the datasheet's PNG curves into doc/ (about a minute, needs matplotlib) |
| `make fullscale` | runs the model bench on 100 seeded parts at the slow corner and prints the full scale's mean, σ and implied yield (outside CI) |
| `make crossings` | runs the block benches at the four crossings of benches/crossings.toml and pH 7 at two of them, then writes doc/crossings.rst (38 minutes on three shared cores in the recorded run, outside CI) |
| `python3 benches/crossings.py --report` | rewrites doc/crossings.rst from the runs already in build/crossings, with each row's status as signoff gave it, and runs nothing |

The main job is a pH 7 conversion on transistors at the typical corner, which prints the count and μ':

```
make convert
```

It takes about 9 minutes of one core on an idle machine, and about 10 when eight run at once as in CI. `bash .ci/run` passes the tests and runs the whole sign-off.

## Layout of the tree

| folder | contents |
|---|---|
| ip/ | analog blocks, one SPICE subcircuit each |
| rtl/ | sequencer and its d_cosim wrapper |
| flow/ | the sequencer's OpenROAD flow settings and constraints |
| benches/ | ngspice decks and command benches of the sign-off |
| pirel/ | count-to-ratio code, DNL extraction, log reading, trim search, the converter's error model and the production calibration |
| tests/ | unit tests, logic testbenches, test cases and planted faults |
| signoff/ | configuration, the copy of the locked limits, and the open items |
| layout/ | the PTAT core's layout script and the script of its picture |
| doc/ | design review and design notes |
