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

Every block of the plan is on transistors in ip/, with the analog top ip/pirel_analog.spice, and the PTAT core is drawn (layout/ptat_core.py). Every conversion of the sign-off simulates the whole circuit with the sequencer in d_cosim and the PTAT core as extracted from its layout: pH 4, 7 and 10 at the typical corner, temperature at all three corners, pH 4 on three mismatch seeds and pH 4 at all three corners in the agreement bench. Each starts in power-down from the supply ramp and wakes exactly eight cycles before its START, so the rows cover the first conversion after a wake-up. In the sign-off run below, eleven of the twelve ran to their end. The agreement bench's conversion at the slow corner stopped in the solver at cycle 132.5, 329 ns after a falling clock edge, where late φ2, the comparator's precharge and the switch drives all change within a few nanoseconds (Design notes, 'Whole-circuit runs stopped after the power-down'). Its two rows stay open in signoff/pending.

PD powers the macro down between readings. It turns off the bias mirrors and everything that they feed, opens the VCM divider and the trim DAC's ladder at VRH, holds the clock generator in φ1 with the comparator precharged, and resets BS. The sequencer clears its registers at once and waits eight cycles after PD falls before it takes START. The macro then draws 12.5 nA from VDD, VRH and VRL together at tt and 78 nA at the fast corner, where the gate leakage of long devices in the clock generator and the comparator leads. A reading is a 1024-cycle pH conversion followed by a 128-cycle temperature conversion, whose error cancels in the pH, and costs 53 nJ at tt (Datasheet, 'Power-down' and 'Supply current and energy'). The changed plan was reviewed again against the specification (Design review, R33 to R38).

A conversion costs about 750,000 device evaluations a clock cycle (Newton iterations times the 277 MOS devices, over every cycle of the run, power-down and wake-up included), against 1.67 million before the circuit was cut down, and about 9 minutes of one core. Design notes, 'Device evaluations of a conversion', give each trial with its counts.

The comparator evaluates for only 10 to 16 ns after CLK falls, on the held integrator output, and then rests with its tail off until late φ2 restores the precharge. BS is held by a set-reset latch whose set and reset devices drive both nodes past a weak keeper, so a long solver step cannot throw it (Design notes, 'Comparator re-decided in the gap'). The convert bench's sequencer is clocked from CLK through an adc_bridge 5 ns late, and the bench prints decision_flips, the BS changes in any cycle after the first clock edge outside the window from the falling edge to 1 µs after it. The strobe bench (benches/strobe.sp) holds the phase gaps, the strobe and precharge timing and the comparator's decisions at every corner.

In each mode the bank that the mode leaves idle holds its summing plates on VCM, so the OTA's offset reaches the integrator through 5 units in pH mode and 8 in temperature mode instead of 9 (Design notes, 'Idle capacitor banks'). The error model carries each seeded part's OTA offset in each chop half and prints its share of full scale.

Each block's shortest bench and a pH 7 conversion were also run at the crossings that the specification's ranges allow beyond the three corners (slow and cold at typical passives, fast and hot at 1.14 V, and slow and fast transistors against fast and slow passives), on 6cfb2b3's circuit (doc/crossings.rst, written by `make crossings`). Every block row that signoff judged there is met. The conversion at fast and hot counts 64 with decision_flips 0, and the one at slow and cold stopped in the solver at cycle 93.5, 0.3 µs after a falling clock edge, as the agreement bench's slow conversion did, so its eight rows have no figure. The DAC's and the trim search's rows are mismatch rows, which were run there on the nominal part only and are not judged, no conversion was run at the two crossings of passives against transistors, and the standby and wake benches were not run at the crossings.

The whole-circuit transient used to stop in ngspice with 'timestep too small'. Design notes, 'Whole-circuit run stopped in the solver', give the mechanism that a diagnostic build of the device models showed. The convert deck crosses every clock edge in 1 ns segments and ramps the supply in 0.5 µs segments, and a pace source keeps the steps short while the OTA's loop starts. The gates of the logic carry estimated wire loads on their local nets, and the extracted PTAT core keeps the schematic's selft=0 (layout/device_params.py), since each of these stopped runs or flipped a latch in the solver when it was missing.

Figures below come from `signoff run signoff/pirel.toml` in the run of `bash .ci/run` on a clean clone of 6cfb2b3 with nothing beside it, whose circuit and benches this commit keeps. It ended SIGNOFF FAIL for pirel, because the agreement bench's conversion at the slow corner stopped, and SIGNOFF PASS for ptat_core. A second clean-clone run on c84040a, the same code with those two rows and the other open items in signoff/pending, ended SIGNOFF OPEN for pirel with the same figures and SIGNOFF PASS for ptat_core, so CI passes. Each view is the schematic with estimated wire loads, but for the PTAT core, which is extracted. The core is also signed off alone by signoff/ptat_core.toml, where it passes DRC and LVS.

| row | limit | worst figure | over | view |
|---|---|---|---|---|
| trim residual at the converter input | ±1 mV | 0.318 mV (−0.161 to 0.318) | 30 seeded parts at tt, slow and fast | schematic |
| DAC DNL | ±0.8 LSB | 0.621 and −0.422 LSB | 30 mismatch samples at 3 corners, references through 1 kΩ | schematic |
| DAC smallest step | ≥ 0 LSB | 0.578 LSB | same | schematic |
| DAC LSB | 0.46 to 0.48 mV | 0.46831 to 0.46851 mV | same | schematic |
| DAC reference current | ≤ 0.5 µA | 0.293 µA (fast) | same | schematic |
| chopped ΔVBE against (kT/q)·ln 24 | ±1 % | −0.441 % to +0.445 % | 3 corners at 0 and 50 °C | extracted |
| OTA phase margin | ≥ 60° | 79.3° (slow) | φ2 of both modes, φ1 hold, reset, both chopper states, input common mode 0.40 to 0.65 V | schematic |
| CMFB phase margin | ≥ 45° | 88.8° (fast) | same | schematic |
| OTA open-loop gain (project row) | ≥ 70 dB | 73.2 dB (fast), 81.5 dB (tt) | same, and pH φ2 at ±50 and ±100 mV of differential output | schematic |
| output common mode 8 cycles after a VDD ramp | ±50 mV | 17.7 mV (fast) | 3 corners | schematic |
| standby current from VDD, VRH and VRL with PD high (project row) | ≤ 100 nA | 78.4 nA (fast), 12.5 nA (tt), 3.8 nA (slow) | 3 corners, CLK running, IBIAS off | schematic |
| output common mode at START, 8 cycles after PD falls (project row) | ±50 mV | 17.2 mV (fast) | 3 corners | schematic |
| VCM and ΔVBE at START against 8 cycles later (project rows) | ±2 mV, ±0.1 % | −0.033 mV, −0.008 % (slow) | 3 corners | schematic |
| logic bench failures | 0 | 0 of 189314 checks | RTL | RTL in Icarus |
| unknown outputs after reset | 0 | 0 of 702 checks | RTL, PD low and high, clock stopped | RTL in Icarus |
| 128-cycle pH conversions, count minus ideal | ±3 counts | +0.33, 0.00 and −0.33 (counts 32, 64 and 96 for pH 4, 7 and 10) | tt | schematic, PTAT core extracted |
| 128-cycle temperature conversion after pH idle | ±3 counts | −0.79 (slow, count 79), +0.32 (tt, 88), +0.60 (fast, 95) | 3 corners | schematic, PTAT core extracted |
| pH 4 on mismatch seeds | ±3 counts | −1.67 (seed 2, count 30), +0.33 (32) and −0.67 (31) | 3 seeds at tt | schematic, PTAT core extracted |
| pH 4 in the agreement bench | ±3 counts | +0.33 (count 32) at tt and fast, none at slow (the run stopped) | 3 corners | schematic, PTAT core extracted |
| model count minus transistor count | ±1 count | 0 at tt and fast, none at slow | 3 corners | model and transistors |
| supply current while converting | ≤ 5 µA | 1.237 µA | pH 4, 7 and 10 at tt | schematic, PTAT core extracted |
| energy of a pH reading (project row) | ≤ 100 nJ | 52.7 nJ | pH 4, 7 and 10 at tt | schematic, PTAT core extracted |
| non-overlap gap, late phase to the other early phase (project row) | ≥ 100 ns | 133.8 ns (fast) | 3 corners | schematic |
| comparator tail on while precharged (project row) | 0 ns | 0 ns | 3 corners | schematic |
| decision to the end of the strobe (project row) | ≥ 0 ns | 8.0 ns (fast) | inputs of ±10 µV to ±10 mV, 3 corners | schematic |
| comparator decisions against the input's sign (project row) | 0 | 0 | same | schematic |
| BS changes outside the window from each falling clock edge to 1 µs after it (project rows) | 0 | 0 | temperature at 3 corners, pH 4, 7 and 10 at tt | schematic, PTAT core extracted |
| device evaluations a clock cycle, temperature conversion (project row) | ≤ 800,000 | 787,693 (slow), 747,644 (tt), 715,999 (fast) | 3 corners | schematic, PTAT core extracted |
| the same in the pH conversions (project row) | ≤ 800,000 | 765,531 (pH 10), 764,339 (pH 7), 752,758 (pH 4) | tt | schematic, PTAT core extracted |

A conversion's cost is its Newton iterations from ngspice's own count (`rusage`) times the 277 MOS devices of its netlist, over every clock cycle of the run (140.5 cycles, the supply ramp, power-down and wake-up included). The conversions of this run took 2,580 to 2,840 Newton iterations a clock cycle (362,575 to 399,534 in all), and each took 8.6 to 9.5 minutes of transient CPU time with eight running at once (figure transient_seconds). The power-down's eight devices and the wake-up's paced steps cost about 4 % more a cycle than before, and the slow corner's temperature conversion now sits within 1.6 % of the row's limit. The whole of CI took 29.4 minutes on 8 cores and 178 core-minutes of CPU in this run (user and system, from `time bash .ci/run`), and 34.3 minutes and 204 core-minutes in the second run on c84040a, against the specification's aim of 30 minutes, so a machine of 2 cores would need 89 to 102 minutes. The aim stays open in signoff/pending.

The planted faults are caught: a sequencer that never chops fails the logic bench (14104 failures), a PTAT array of 23 devices, in the schematic and the layout, fails the ΔVBE row at 0 °C (down to −1.81 %), a VCM divider left connected in power-down fails standby_current at tt and fast (up to 270 nA, and 97 nA at the slow corner, where the high-resistance passives hold it just inside), and a drawn array device with its emitter left open fails LVS of the core.

The PTAT core draws 0.233 µA from VDD (ptat bench, figure idd_ua, tt). The front end (0.23 to 0.25 µA over the corners) and the OTA (about 0.55 µA) were read in design runs that are not part of the sign-off, and the bias block's current was not measured apart.

The mismatch seeds read within ±1.7 counts because their draws move ΔVBE (77.1 mV for seed 2 against 81.9 mV for the nominal part, convert bench, figure dvbe_mv), and the ideal count is taken from (kT/q)·ln 24. The draws change whenever the netlist's devices change, since the kit draws per instance in netlist order, so the power-down's devices gave new draws. The calibration absorbs this spread as a gain error.

The supply current is the mean current from VDD over a conversion. The bench's IBIAS of 100 nA and the reference currents come from their own sources and are not in it. It is 1.10 µA at the slow corner and 1.45 µA at the fast one (convert bench, temperature conversions, figure idd_ua).

## Error model and calibration

The error model (pirel/model.py) converts cycle by cycle, from figures that the model bench takes from block runs at the corner's process and supply (benches/model, Design notes, 'Block runs of the error model'): the capacitors through their own switches, the OTA's lowest DC gain over ±100 mV of differential output as integrator leakage, the OTA's offset in each chopper state, applied with its sign in each chop half through the active banks, ΔVBE in both chopper states, both follower transfers, REFG at all 256 codes, and the followers' noise from .noise. The production procedure (pirel/calibration.py) trims the DAC at pH 7 and 5 °C, takes the three insertions, fits temperature and solves A, pH0 and Vos, and the bench then reads pH 4 to 10 at 0 to 50 °C. doc/datasheet.rst gives the procedure and the curves.

These figures come from the model bench of the same sign-off run (10 seeded parts at each of tt, slow and fast, model view):

| row | limit | worst figure |
|---|---|---|
| temperature after calibration | ±1.0 °C | −0.138 °C (slow, seed 8), +0.134 (fast) |
| pH after the procedure, 1024-cycle pH and 128-cycle temperature | ±0.1 pH | −0.0104 (slow, seed 7), +0.0102 |
| the same with a 1024 or 4096-cycle temperature (printed, not a row) | none | +0.0099 and +0.0098 |
| pH noise of a 1024-cycle reading, estimate from .noise and kT/C | 0.02 pH | 0.00084 |
| largest share of full scale (the signal's) | 0.6 | 0.522 (tt, seed 5) |
| OTA offset's share of full scale in a chop half (printed, not a row) | none | 0.121 (seed 10) |
| lowest OTA gain over ±100 mV of output, model deck | none | 71.6 dB |
| model count minus transistor count, pH 4, 128 cycles | ±1 count | 0 at tt and fast (32 and 32), none at slow, where the transistor run stopped |

The stretch rows (±0.3 °C and ±0.05 pH) are met as well. A run took 15 to 28 s of one core for its block runs and 5.1 s at most for the procedure and the sweep. The planted fault cbg_two_units (C_bg of 2 units a side) moves the full-scale figure to 0.96 to 1.04, which fails the row in the same run.

`make fullscale` ran the same bench on 100 seeded parts at the slow corner, where the full scale has least margin (outside CI, on 85dc47f, whose blocks and model 6cfb2b3 keeps). The full scale has a mean of 0.507 and a σ of 0.0175, and the worst of the 100 parts is 0.543, so the limit of 0.6 lies 5.3 σ above the mean, a yield of 1 − 6·10⁻⁸ if the spread is normal. The OTA offset's share reaches 0.184 in one of the 100 parts and averages 0.049. Every other model row was met on all 100 parts (temperature within ±0.141 °C, pH within ±0.0113). The model's OTA deck was rebuilt for this run, because it failed for a third of the parts before (Design notes, 'OTA model deck failed on a third of the parts').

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

These figures come from the flow bench of the same sign-off run:

| figure | value | row |
|---|---|---|
| route_violations | 0 | flow_routing, at most 0 |
| setup_slack_ns | 998.9 ns (slow, ref_sel to its output) | flow_setup, at least 0 |
| hold_slack_ns | 0.13 ns (fast, chop's register to itself) | flow_hold, at least 0 |
| power_uw | 0.313 µW (slow) | for the datasheet |
| leakage_nw | 231 nW (slow, 125 °C), 131 nW (fast, −40 °C) | for the datasheet |

The routed block has 37 registers (four of them the wake-up counter), 193 logic gates and 9 inverters, 44 repair buffers and 12 clock-tree cells (from `signoff sim signoff/pirel.toml flow` on the same RTL), on a die 146.4 µm square that includes the platform's power ring. The logic's GDS is not checked for DRC or LVS here, since the flow's `make lvs` fails as installed.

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
| `make crossings` | runs the block benches at the four crossings of benches/crossings.toml and pH 7 at two of them, then writes doc/crossings.rst (about 40 minutes on three cores in the recorded run, outside CI) |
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
