Design review
=============

The plan was reviewed against the specification before any design work, and the first whole circuit was reviewed again once it was built. Each finding below was shown with a failing case. R1 to R9 were fixed in the plan, and R10 to R14 come from the review of the first whole circuit. The last column names the test or run that covers each one, and says so plainly where that run is not built or not met yet.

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
     - Comes with the error model.
   * - R7
     - The budget left out the quantization of the calibration insertions.
     - costs margin
     - 4096-cycle insertions at 5 °C and 45 °C.
     - Comes with the error model.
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
     - Every conversion row of the sign-off runs to its end at every corner and seed that it names, and is met. A diagnostic run of pH 7 at tt still had nine failed solves at the P2 edge, each of which recovered, so the cause is narrowed but not removed, and the crossings are still to be run.
   * - R11
     - The comparator's decision can flip within 5 ns after the edge at which the sequencer samples BS, and the count moved by 2 with 6 ns of clock delay.
     - blocks a row, verification gap
     - Not fixed yet. The comparator's timing is to be redesigned so that BS is still from well before to well after the sampling edge, and the bench's sequencer is to be clocked from CLK with a real delay.
     - Not built yet. The convert bench's decision_flips figure and its project row come with the comparator's redesign.
   * - R12
     - One 128-cycle conversion took 17 to 18 minutes of one core, against 10.
     - misses a budget
     - Not met yet. The runs with the settings of R10 take 16 to 20 minutes of one core each (README). Most of it is device evaluation: about 1.6 ms a Newton iteration, about 4 iterations an accepted point and some 900 accepted points a cycle, and the matrix load took 88 % of a diagnostic run.
     - The README's measured figure, and CI's own time (37 minutes on 8 cores, against 30).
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
