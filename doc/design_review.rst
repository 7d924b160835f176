Design review
=============

The plan was reviewed against the specification before any design work, and the first whole circuit was reviewed again once it was built. Each finding below was shown with a failing case. R1 to R9 were fixed in the plan, R10 to R14 come from the review of the first whole circuit, R15 to R20 from the review of the comparator's new strobe and precharge, which was given only the specification and the changed plan, and R21 to R27 from the review of the built specification. The work on R21 to R24 changed the clock phases, the comparator and the switch network, and that changed plan was reviewed again in the same way (R28 to R32). The power-down, the wake-up wait and the reading plan were reviewed the same way, given only the specification and the changed plan (R33 to R38). That review also worked the phase order, the strobe against the earliest φ2 edge, the keeper's hold through the precharge, the C_bg drives in every state, the idle bank's charge on VCM, switch resistance at the slow corner, reset, mode and chopper changes, and the merged bias, and showed no fault there. The last column names the test or run that covers each one, and says so plainly where that run is not built or not met yet.

.. list-table::
   :header-rows: 1
   :widths: 6 40 14 30 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The temperature-mode reference added to the input instead of subtracting, so the output ran to a rail and M = N at every temperature.
     - blocks the specification
     - Signs are stated as the change of VOUT_P − VOUT_N, and with BS = 1 the reference pulls against the input in both modes.
     - conversion_temperature row of the convert bench (built, met at all three corners, +0.21 to +0.60 counts).
   * - R2
     - Temperature mode and the change from pH mode never ran on transistors, so a swapped BS polarity on C_ext would pass.
     - verification gap
     - The temperature run idles in pH mode and then converts temperature. The sequencer changes REF_SEL only at the edge that opens cycle 0, which the logic bench checks.
     - logic bench (built, met) and the conversion_temperature row, whose deck idles 8 cycles in pH mode first (built, met).
   * - R3
     - A DAC search on 128-cycle conversions stops up to 2.9 mV from null, because such a conversion reads M = 64 for any input within ±2.5 mV.
     - the procedure misses the specification
     - Decisions on 1024-cycle conversions and a final choice among the code and its neighbours on 4096-cycle ones.
     - tests/test_trim.py (built, passes: a part with its null at code 137.3 is found at 137, where a 128-cycle search stops at 132), and the trim_residual row over 30 seeds at 3 corners (built, met).
   * - R4
     - At equal currents npn13G2's NF(T) makes ΔVBE read 1.4 % to 2.2 % high, so the ΔVBE row failed the sound core and passed a 23-device array.
     - blocks a row, verification gap
     - An unchopped sink on the centre node. The plan's 5.4 nA left out the model's reverse Early term, so the built core sinks about 7 nA and runs the centre device at 0.93 of the array's current.
     - dvbe row at 3 corners and 0 and 50 °C (built, met, schematic) and the 23-device fault ptat_23_devices (built, caught at 0 °C, where it reads −1.8 %. At 50 °C it reads −0.95 % to −0.98 %, inside the row).
   * - R5
     - Stability was shown only in φ2. In φ1 hold and in reset the feedback factor rises and the margin fell to 24° to 31°.
     - verification gap, costs margin
     - The ota bench breaks the loop in φ2 of both modes, in φ1 hold and in reset.
     - ota_stability and cmfb_stability rows at every corner (built, met).
   * - R6
     - An OTA cascode slip could not fail a model row, because the fits absorb finite gain.
     - verification gap
     - The model's fault is C_bg wired with 2 units instead of 4, and a project row holds the OTA gain at 70 dB.
     - Fault cbg_two_units on the full_scale row (built; a patched copy read 0.99 against 0.6 at tt), which works because the model bench measures the capacitors through the block's own switches, and the ota_gain row (built, met).
   * - R7
     - The budget left out the quantization of the calibration insertions.
     - costs margin
     - 4096-cycle insertions at 5 °C and 45 °C.
     - pirel/calibration.py and tests/test_calibration.py (the recovery bound carries one count on each 4096-cycle insertion through the fit), and the model rows over 10 seeded parts at 3 corners (built, met, −0.14 °C and −0.010 pH worst).
   * - R8
     - No transistor run had an offset, so a stuck OTA chopper gave the same counts as a working one.
     - verification gap
     - A short fixed-seed mismatch run of the whole circuit, and a sequencer fault that never chops.
     - Fault seq_no_chop on the logic bench (built, caught), and the conversion_mismatch row on 3 seeds (built, met, −2.67 to +0.33 counts).
   * - R9
     - The integrator's input common mode left a PMOS pair 0.12 V for its tail at 1.14 V.
     - costs margin
     - One VCM of about 0.5 V is both the input common mode and the CMFB target, and every plate is on a driven node in each phase.
     - ota bench over input common modes of 0.40 to 0.65 V and the startup row (built, met), and every convert run (built, met).
   * - R10
     - The whole-circuit transient stopped with 'timestep too small' at a clock edge, after a number of cycles that moved with every change, so no conversion row had a count.
     - blocks every conversion row
     - The mechanism was found with a diagnostic build of the PSP and R3 models (Design notes, 'Whole-circuit run stopped in the solver'): a Newton solve that fails after a long step into an edge is retried from its own last iterate, where these models return NaN. The convert deck now crosses every clock edge in 1 ns segments, ramps the supply in 0.5 µs segments and holds the step to 0.1 µs.
     - Every conversion row of the sign-off runs to its end at every corner and seed that it names on the extracted PTAT core (all twelve in the run of this circuit), and so do the conversions at the first two crossings (Crossings). The cause is narrowed but not removed: a variant with 30 fF more on the complementary phases stopped at a P2 edge (Design notes, 'Comparator decision moved at the sampling edge'), and the extracted core stopped eight of twelve runs until its selft=0 was restored (Design notes, 'Drawn PTAT core').
   * - R11
     - The comparator's decision can flip within 5 ns after the edge at which the sequencer samples BS, and the count moved by 2 with 6 ns of clock delay.
     - blocks a row, verification gap
     - The comparator has its own strobe and precharge from clkgen. CKC is high only in the gap from the end of early φ1 to the start of early φ2, while the output holds, and the precharge starts at late φ2, after the tail is off (Design notes, 'Comparator decision moved at the sampling edge'). The convert bench clocks the sequencer from CLK through an adc_bridge 5 ns late.
     - decision_timing (temperature conversion at all three corners) and decision_timing_ph (pH 4, 7 and 10 at tt), each holding the convert bench's decision_flips at 0, with tests/test_timing.py on synthetic BS waveforms. The strobe has since been shortened (R22), and both rows are met.
   * - R12
     - One 128-cycle conversion took 17 to 18 minutes of one core, against 10.
     - misses a budget
     - Not met. Nearly all of the time is PSP evaluation, about 350 devices at some 4,100 Newton iterations a cycle. Eight deck settings were tried (Design notes, 'Conversion time'), and those that gained most made runs stop, so the deck is unchanged.
     - Superseded by R21: the conversion_cost rows, the README's measured CPU time of one conversion, and CI's own time.
   * - R13
     - After a stopped run ngspice segfaulted as the agreement bench quit the cosimulation, so CI showed the exit code instead of the solver's message.
     - hides a cause
     - The bench reads the log before the exit code and reports the solver's message.
     - tests/test_logs.py (a log with 'Timestep too small' and exit code −11 must raise with the solver's message).
   * - R14
     - The bench's clock was at 1.2 V from t = 0 while VDD ramped from 0 V.
     - bench hazard
     - The clock stays low until the supply has settled, and the references, bias current and trim levels follow the supply as it ramps.
     - The convert deck as read.
   * - R15
     - An input within the comparator's resolution leaves both latch outputs partly low when the tail turns off, so the set-reset latch sits with both outputs low and BS settles only when the precharge pulls both inputs back at late φ2.
     - hazard
     - BS gates only late-φ2 switches on the input-side plates (swlogic), so the charge follows the final BS, and decision_flips ties that final BS to the counted bit. The design notes give this behaviour instead of a latch that simply keeps its old state.
     - decision_timing and decision_timing_ph, and every conversion row.
   * - R16
     - decision_flips looks only at the rising edge, so it misses late settling within φ2 and an overlap of the strobe and the precharge.
     - verification gap
     - The strobe bench measures the overlap, the decision time and the slack to the end of the strobe at every corner.
     - strobe_timing (precharge_overlap_ns at most 0) and strobe_resolve (resolve_slack_ns at least 0).
   * - R17
     - No bench measured the non-overlap gaps, the strobe window or the comparator's decision, so the plan's gap of 100 ns at the fast corner was held nowhere, and the crossings had no shortest bench for clkgen and the comparator.
     - verification gap
     - benches/strobe.sp runs clkgen, the switch logic and the comparator alone over nine cycles with inputs of ±10 µV to ±10 mV at 0.5 V common mode.
     - phase_gap (gap_min_ns at least 100) and strobe_decisions (decision_errors at most 0) at every corner, and the strobe bench at the crossings.
   * - R18
     - At the opening of the strobe, PREB rising through a three-input NOR and CKC rising through its own gates raced, so the tail could turn on while the precharge still held.
     - hazard
     - CKC is made from the released precharge (NOR of NOT PREB and P2E, then two inverters), so it cannot rise before PREB.
     - strobe_timing, and the strobe bench's precharge_lead_ns (0.2 to 0.4 ns).
   * - R19
     - decision_flips had no tests of its own.
     - verification gap
     - Synthetic BS waveforms with flips inside and outside the window, a glitch, the window's limits, a missing waveform and a short run.
     - tests/test_timing.py.
   * - R20
     - CHOP and the release of INT_RST reach the macro about 5 ns after CLK rises, while late φ2 is still closed, not in φ1. If early φ2 is also still closed, the change costs at most 2·(C_in + C_bg)·Vos of charge, about 0.05 count in pH mode and 0.1 count in temperature mode with 3 mV of offset.
     - costs margin
     - None. The error is a tenth of a count at most and the next decision comes 15 µs later.
     - The conversion rows, which hold with it.
   * - R21
     - A 128-cycle conversion took 21 to 25 core-minutes at reltol 1e-3, about 4,690 Newton iterations a cycle times 356 MOS devices (1.67 million device evaluations a cycle), and CI took 341 core-minutes, so a 2-core machine would need about 170 minutes.
     - blocks landings on smaller machines, misses the CI aim
     - Design notes, 'Device evaluations of a conversion': 269 devices (merged bias devices, single-NMOS switches where the nodes allow, switch logic of complex gates, early phases straight from the phase generator), late phases that close well after their early phases, a short comparator strobe, a charge tolerance of 3e-16 C, steps up to 2 µs and a pace source over the OTA's start-up.
     - conversion_cost (temperature conversion at all three corners) and conversion_cost_ph (pH 4, 7 and 10 at tt), at most 800,000: 686,000 to 743,000 in the runs of the design notes. The four conversions rerun at reltol 1e-4 count the same, and two of their bitstreams differ by a decision moved a few cycles.
   * - R22
     - At the slow corner the set-reset latch holding BS flipped 0.52 µs after a rising edge, a latch thrown by a Newton step, and decision_flips saw only counted cycles.
     - a row missed by the simulation's accuracy
     - decision_flips counts every BS change after the first clock edge outside the window from a falling clock edge to 1 µs after it. The latch's keeper is too weak to turn its 40 fF nodes over within a long step, and the StrongARM's strobe ends 10 to 16 ns after the falling edge, because the first new circuit showed the StrongARM itself re-deciding 130 ns into a long strobe (Design notes, 'Comparator re-decided in the gap').
     - decision_timing and decision_timing_ph, 0 at every corner, tests/test_timing.py with a flip in an idle cycle, and the agreement bench, which prints the figure too.
   * - R23
     - The idle bank's summing plates switched in both modes, so the OTA's offset and noise reached the integrator through 9 units instead of 5 (pH) or 8 (temperature).
     - costs margin
     - Static mode switches hold the idle bank's summing plates on VCM, and the model carries each seeded part's OTA offset in each chop half and prints offset_share.
     - The model bench's offset_share (0.018 to 0.140 over two seeded parts a corner, Design notes, 'Idle capacitor banks'), and the agreement and mismatch conversions.
   * - R24
     - ota_gain and the model's leakage took the OTA's gain at balance, while the slow corner's outputs swing −85 to +39 mV.
     - verification gap
     - The ota bench and the model deck hold the output at up to ±100 mV. The lowest gain is 75.1 dB at the slow corner, so the cascode bias stays.
     - ota_gain over ±100 mV at every corner (81.5, 75.1 and 73.2 dB at tt, slow and fast), and the model's leakage.
   * - R25
     - The ladder's code-dependent current through VRL and VRH adds DNL that grows with the references' source impedance, which the datasheet does not bound.
     - hidden operating condition
     - The datasheet bounds each reference's source impedance at 1 kΩ, the impedance through which every bench drives them, and gives the current that VRH sources and VRL sinks over the codes. The ladder's own switch to VRH for the power-down is 8 µm wide, so it adds a tenth of that impedance.
     - The DAC rows (dac bench, 30 seeds at three corners, sources of 1 kΩ), whose figures are therefore the DNL at the stated limit, and the convert runs.
   * - R26
     - A reading of a 1024-cycle pH and a 4096-cycle temperature conversion costs 257 nJ at tt.
     - costs energy
     - A reading takes its T from a 128-cycle temperature conversion. An error in μ_T scales both 4·μ'·μ_T·Vext and the absolute temperature, so it cancels in pH but for the small trimmed Vos term. The model bench prints the pH error with 128, 1024 and 4096-cycle temperatures for every part, and the 128-cycle one gives up less than 0.001 pH. A reading is then 1163 cycles from PD falling, about 53 nJ at tt.
     - ph_error over 10 seeded parts at three corners (with the 128-cycle temperature), the printed ph_err_t1024 and ph_err_t4096, and the project row reading_energy (convert bench, at most 100 nJ at tt).
   * - R27
     - The worst full scale, 0.546 over 10 seeded parts a corner, has no stated σ or yield.
     - margin unstated
     - `make fullscale` runs the model bench on 100 seeded parts at the slow corner, where full scale has the least margin, and benches/fullscale.py gives the mean, σ, worst and the yield that a normal fit implies. The datasheet records them.
     - make fullscale (outside CI), recorded in the datasheet. Its first run found the OTA model deck failing for a third of the parts (R37).
   * - R28
     - The changed plan gave C_ext's short drive as OAI21(P1B, P2B, BS), which reads as NOT BS. Built that way, C_ext's input plates float in φ1 whenever BS = 1, the reference charge of a temperature conversion sums to at most one step, and a behavioural run of 128 cycles counts 127 against 87.7.
     - breaks a row if built as written
     - The gate takes P1B as its single input, so SEXH = NOT(P1B·(P2B + BS)) = P1 + P2·BSB, as the comment beside the gate in the switch logic states it. tests/test_swlogic.py solves the switch logic at the slow corner, 0 °C and 1.14 V in φ1, the gap and φ2 for both BS, both modes and both chopper states, and checks every drive and complement against the phase table. A copy with the gate's inputs in the order of the plan's text failed it (run once, not kept as a fault).
     - tests/test_swlogic.py, and the temperature conversions (88, 79 and 95 at tt, slow and fast).
   * - R29
     - INT_RST drives the reset switches with no buffer in the macro, so in the convert bench their gates follow the sequencer's bridge and not the chip's supply, which could also hold a gate high while VDD ramps.
     - bench hazard
     - No change. The sequencer holds INT_RST, REF_SEL and CHOP low while RST_N is low, which covers the supply ramp, and the bridges' high level is the corner's supply. The pin loads the sequencer's output cell with two minimum NMOS gates and their wiring only.
     - The convert deck as read, and the startup bench, whose INT_RST ramps with the supply.
   * - R30
     - decision_flips ignores every BS change up to 1 µs after the falling edge, so it cannot see BS move when late φ2 restores the precharge and the keeper alone holds the latch (234 to 436 ns after the edge).
     - verification gap
     - No change to the window, because an input within the comparator's resolution can still resolve after the strobe (R15). The strobe bench reads BS at the next rising edge, after the precharge, and fails on any BS edge that is not a changed decision, so a flip at the handover is a decision error there.
     - strobe_decisions (decision_errors 0 at every corner, inputs of ±10 µV to ±10 mV), and the strobe bench at the crossings.
   * - R31
     - With PD asserted the clock generator, switch logic and strobe keep toggling, since no phase equation has a PD term, and the summing plates switch onto an undriven VCM.
     - the plan's power-down not met
     - The clock generator's input is NOR(PD, CLK), so PD holds CK high: φ1 and early φ1 closed, both φ2 phases open, the precharge on and the strobe low, whatever CLK does. An NMOS resets the comparator's latch, so BS is low. VCM goes to VSS with its divider open, and the summing plates hold it statically.
     - standby_current at three corners, with BS printed low, and the wake bench, whose runs start in power-down with CLK running.
   * - R32
     - conversion_cost holds device evaluations, not the CPU time of a conversion, and about 6 µs an evaluation is what 10 minutes allows.
     - verification gap
     - The row stays on counts, because seconds on a shared machine vary from run to run. The convert and agreement benches now print transient_seconds, ngspice's own CPU time of the transient, beside the counts, and the README gives it.
     - tests/test_logs.py and tests/test_timing.py, and the run_time row of signoff/pending.
   * - R33
     - The sequencer stays clocked through power-down and leaks, and no row counts it. About 40 flip-flops of the kit draw about 1.5 nA each at tt and 27 °C, clock power included (8.7 nA at ff and 50 °C, from an operating point of one flip-flop), which is comparable with the analog standby. The flow's power report gives leakage only at its library corners (−40 and 125 °C). PD cleared the outputs only at a clock edge, so they stayed undefined until the clock ran.
     - costs margin, verification gap
     - PD now clears the sequencer asynchronously, through the clear that reset uses, so its outputs are zero from the moment PD rises and the host may stop CLK in power-down, which removes the clock power. The flow bench prints the sequencer's leakage at its two library corners (about 131 and 231 nW). A standby figure of the synthesised netlist at 0 to 50 °C is not built.
     - logic bench (PD with the clock stopped), reset test with PD high and no clock, flow bench leakage_nw, and the open row sequencer_standby in signoff/pending.
   * - R34
     - No bench checked the sequencer's power-down. A sequencer that ignored 0 to 7 edges after PD falls runs the convert deck exactly as the right one does.
     - verification gap
     - The logic bench checks START at the eighth and ninth edges after PD falls, PD and START at the same edge, PD in the last cycle of a conversion, RST_N released after PD falls, one-cycle PD pulses, and PD with the clock stopped. Copies with the wait at 7 or 9 edges, and with PD synchronous again, fail it (run once each, not kept as faults).
     - logic bench (0 failures), reset test, tests/test_seq_cosim.py.
   * - R35
     - A START pulse inside the wake-up wait is lost without any sign, so a host that waits for DONE hangs.
     - interface
     - START is a level. The datasheet states that START is ignored for 8 cycles after PD falls or RST_N is released, and that the host holds START until BUSY rises.
     - The datasheet, and the logic bench's START cases.
   * - R36
     - PD clears COUNT and DONE, so a host that raises PD right after DONE, or a back-to-back reading, has one clock period to read a result.
     - interface
     - No change to the logic. The datasheet states that COUNT is valid while DONE is high and is cleared by PD or the next START, and the reading plan reads the pH count before it starts the temperature conversion, which costs idle cycles of about 45 pJ each.
     - The datasheet.
   * - R37
     - Found by the first `make fullscale`: the model's OTA deck failed for 32 of 100 seeded parts at the slow corner (and 20 of 100 with the bias block before the power-down), at operating points from scratch that its sweep needed at each change of configuration. Samples 3 and 6 of the sign-off's own ten failed.
     - blocks a row
     - The deck now sweeps the configurations inner and the temperature outer, in a cycle of 73 rows that changes one control a row and changes the chopper only at balance, so every point but the first continues from its neighbour. The first point starts from nodesets of a solve at reltol 1e-3. Gains agree with the old deck within 0.06 dB and offsets within 0.01 µV on the parts where both ran (Design notes, 'OTA model deck failed on a third of the parts').
     - make fullscale (100 parts at the slow corner) and the model bench in CI.
   * - R38
     - The changed plan gave the ladder's VRH current as up to 0.42 µA, the VRH switch as about 100 Ω, and b as near zero. A solution of the ladder gives at most 0.307 µA, the switch is 98 to 167 Ω, and b is about 12 K with the model's NF(T).
     - document only
     - The datasheet takes its currents from the dac bench (at most 0.29 µA) and states the switch at about 165 Ω at the slow corner. The reading plan's argument uses b/T of about 4 %, which leaves the cancellation within 0.001 pH.
     - dac bench, model bench ph_err_t128 against ph_err_t4096.
   * - R39
     - "pH0 near 7" let a sensor's trim-bath offset exceed the DAC's ±60 mV, where the search ends at code 0 or 255.
     - document only
     - Sensor row: pH0 within 7 ± 0.1; Calibration step 1 states the range.
     - The datasheet.
