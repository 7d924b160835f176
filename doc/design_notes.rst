Design notes
============

Failures met while building, each with its cause and fix.

Bias mirrors read 30 % high
---------------------------

The first bias block used simple NMOS mirrors at L = 8 µm. The kit's low-voltage NMOS in weak inversion gains about 8 % of drain current per 100 mV of VDS even at that length, so outputs at a few hundred mV above the diode read up to 30 % high. Every output is now cascoded from a stacked diode, which holds each mirror device at the diode's own VDS.

ΔVBE read high with the planned 5.4 nA sink
--------------------------------------------

The plan sized the centre-node sink from the ideality factor alone (0.946 of the array's current). npn13G2's VBIC card also has a reverse Early voltage (VER = 5.3 V), which adds about 0.5 % to ΔVBE, so the chopped ΔVBE still read high. The sink was raised to about 7 nA, so the centre device runs at 0.93 of the array's current, and the error is now centred between 0 and 50 °C (−0.43 % and +0.41 % at tt).

PTAT sink drifted across corners
--------------------------------

The sink's feed device was first scaled by width (0.43 µm against 2 µm units). The narrow-width effect moved the sink from 5.8 to 7.9 nA across the corners and ΔVBE by −0.54 % to +0.29 %. The ratio is now set by length at equal width (29 µm against 8 µm), which holds the sink within 6.94 to 7.05 nA at every corner and temperature.

Comparator decisions lost at 0.5 V common mode
----------------------------------------------

The comparator was first strobed only in the non-overlap gap after φ1. With the integrator outputs near 0.5 V the StrongARM latch could not resolve an input of tens of mV within that gap, the precharge cleared it, and the SR latch kept the old decision for several cycles. The strobe was then run from the end of early φ1 to the next rising clock edge, so that the latch had the whole of φ2 to resolve. That strobe made the race of the next note, and the strobe is now back in the gap. The strobe bench resolves ±100 µV in under 2 ns within the gap at every corner, so the decisions of the first version were not lost for lack of time. Their cause was not isolated then, and the two faults found since (the latch's hysteresis and the latch flipped by a Newton step, both below) fit what was seen.

Comparator decision moved at the sampling edge
----------------------------------------------

The strobe of the fix above ran through the whole of φ2 and ended at the next rising clock edge, where the same signal also started the precharge. By then φ2 had moved the integrator output, often to the other side of zero, and while CKC fell the precharge devices pulled both latch outputs up with the tail still conducting. The side with the now larger input pulled its output down again, the SR latch took that as a decision, and BS flipped within 5 ns after the edge at which the sequencer counts it. At pH 4 and tt this happened in 11 of 128 counted cycles, and a sequencer clocked 6 ns late counted two more.

The comparator now has a strobe and a precharge of its own from clkgen. CKC is high only in the gap after the falling clock edge, from the end of early φ1 to the start of early φ2 (330 ns at the fast corner, 400 ns at tt and 510 ns at the slow corner), while the output still holds the value of the last φ2. PREB (active low) precharges the latch whenever CK, early φ1 or late φ2 is high. The output only moves once late φ2 closes the input-side plates, 140 to 180 ns after early φ2, and the precharge starts at that same edge, long after the tail has turned off. CKC is gated by the released precharge, so the tail cannot turn on before the precharge has let go. A decision now settles within 2 ns after CKC rises (7 to 9 ns after the falling clock edge), and BS then holds until the next falling edge, so it is still for more than 14 µs on either side of the rising edge at which it is counted.

A first version precharged the latch only in early φ1 and left its nodes undriven through φ2. The run at tt had failed Newton solves at every rising edge plus 0.4 µs, where the precharge started, and this version was dropped.

At the slow corner and pH 7 the latch sometimes does not resolve within the strobe, because the integrator output returns to nearly zero in a limit cycle right after reset. Its decision then falls at the end of the strobe, where early φ2 closes the summing-side plates, or when the precharge forces both outputs high at late φ2. Both come before the input-side plates move any charge, so the count is not affected. The convert bench counts the cycles in which BS is not constant from 100 ns before to 1 µs after the sequencer's sampling edge (decision_flips), and its sequencer is clocked from CLK through an adc_bridge 5 ns late, as a flip-flop behind the logic's clock buffer would be.

The strobe bench (benches/strobe.sp) found two more faults in the comparator.

- The NAND set-reset latch hung directly on the StrongARM outputs loaded them by its stored state, so the outputs started each evaluation a few millivolts apart in the direction of the last decision. The comparator repeated its last decision for inputs up to 7 to 8 mV at tt (4 to 6 mV slow, 8 to 10 mV fast). Each output now drives one inverter, and the inverters drive a NOR set-reset latch, which gives equal loads whatever BS holds. The bench's decision_errors went from 2 to 0 at every corner.
- The first whole-circuit runs with the new strobe had decision_flips of 2 at tt and up to 27 on mismatch seed 2, every flip 0.4 µs after a rising edge, where early φ1 rises. A run with the diagnostic OSDI build showed a Newton step of 1.9 ns across that edge throwing P1E's driver to 16 V, then the strobe and CKC nodes to 10 to 16 V and the set-reset latch's nodes to 62 V, from where the solve converged on the latch's other state. No physical path exists there, since CK holds both comparator clocks low. The gates' output nodes held only junction charge, so nothing held them within one step. With 5 fF of estimated wire load on every local net of clkgen, swlogic and the comparator, the same seed ran 16 cycles with no flip against three without the loads, at 6 % more Newton iterations.

The loads did not remove the flip everywhere. The sign-off run of this circuit had one at the slow corner, 0.52 µs after rising edge 64 of the temperature conversion, again where early φ1 rises, with the count unchanged at 79 because the sequencer had sampled BS 5 ns after that edge. Two more settings were run on that conversion outside the sign-off. With 30 fF on the complementary phases (P1B, P2B, P1EB and P2EB) as well, the run stopped at a P2 edge at 1.11 ms. With 10 fF on every local net, the counted cycles were clear and the count was 79 again, but the latch still flipped at the same edge in an idle cycle before the conversion, so that setting only moved the flip and was not taken. The row decision_timing stays open with this record. The same slow temperature conversion at reltol 1e-4 (Conversion time) had no flip and the same count, which supports a numerical cause. It takes twice the CPU time, so it is not a setting for CI.

Whole-circuit run stopped in the solver
---------------------------------------

The transient of the whole circuit stopped with 'timestep too small' near a clock edge, after a number of cycles that moved with every change to the deck. The message named the centre npn13G2 (XQ0), the IBIAS node or no cause. The first round of trials, listed at the end of this note, changed tolerances, solvers, shunts and stand-in blocks, and each only moved the stop.

To see what the solver did, we ran the deck once with a diagnostic build of the kit's PSP and R3 models: a small OSDI library, kept outside the project, that forwards every call to the kit's compiled model and prints the terminal voltages of each Newton iterate that leaves ±5 V, with the number of iterations at each time point. It showed the following.

- Every stop begins with a Newton solve that does not converge within ngspice's 100 iterations. ngspice then cuts the step by 8 and starts the next solve from the last iterate of the failed one. Built-in devices extrapolate their own terminal voltages from the previous time points at that moment, but OSDI devices (PSP and R3) take that iterate as it is. When it holds nodes tens of volts to kilovolts outside the rails, r3_cmc and PSP return NaN, and every later retry starts from NaN until the step reaches its minimum. In the run at the typical corner that stopped at 16 µs, the failed iterate held the OTA and integrator nodes at up to 28 V, and the retry drove the rhigh ladders of the bias divider and the DAC to −13 kV and then NaN. The device that the message names only reports it.
- The failed solves come at four places. With the clock from a dac_bridge, at the clock edges themselves (97 failed solves in the first nine cycles of the run that stopped at 259 µs). While the supply ramps, in the switch logic and the phase generator at 0.5 to 0.6 V of supply. At the start-up of the OTA loop, about 6 µs after the ramp, when the steps had grown to 0.5 µs. In the steady state, at the delayed phase edges 0.2 µs after the rising clock edge and 0.55 µs after the falling one. At the second of these, P2 ramps through the thresholds of the switch-logic gates, and the NAND chain that drives the C_ext short (N6, N7 and SEXHB, gates XG18 to XG20) swings between −1 V and 2.3 V from one iterate to the next, after a step of a few nanoseconds.

So the cause is a failed Newton solve meeting models that have no voltage limiting, which no tolerance removes. What can be removed is the long step into an edge. The convert deck now does three things, and each is right on its own:

- The clock is a PWL source whose 10 ns edges are ten 1 ns segments, repeated every cycle. Each segment is a breakpoint, so the solver crosses the edge in short steps, and the clock stays low until the supply has settled.
- The supply rises in 0.5 µs segments over 10 µs, and the bench's references, bias current and trim levels follow it, so no pin is driven above an unpowered rail.
- The step is held to 0.1 µs, so the phase generator's delayed edges and the OTA's start-up are never met with a long step.

With these, every conversion of the sign-off reaches its end: pH 4, 7 and 10 at tt, temperature at all three corners, and pH 4 on three mismatch seeds and at all three corners. The diagnostic run of pH 7 at tt with these settings still had nine failed solves, all at the P2 edge 0.55 µs after a falling clock edge in four of the 133 cycles, and each recovered on the next try. So the odds are lower but the cause is not gone, and the crossings of the specification's ranges are still to be run. The next step is the P2 edge itself: why the switch-logic NAND chain oscillates between Newton iterates there.

Trials after the diagnosis, each on pH 7 at tt with the diagnostic build:

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - setting
     - result
   * - clock from the dac_bridge, 10 µs supply ramp in one segment, steps up to 2 µs (the old deck)
     - stopped at 259 µs after 97 failed solves
   * - PWL clock, otherwise as the old deck
     - stopped at 16 µs, at the OTA start-up
   * - PWL clock, steps up to 0.2 µs
     - ran to the end in 924 s, count 64, with 36 failed solves at the P2 edge
   * - PWL clock, steps up to 0.1 µs
     - ran to the end in 1001 s, count 64, with 24 failed solves
   * - PWL clock, supply in 0.5 µs segments, steps up to 0.1 µs (kept)
     - ran to the end in 1063 s, count 64, with 9 failed solves at the P2 edge
   * - as kept, with trapezoidal integration
     - ran to the end in 568 s, count 64, but with 28 failed solves, six of them in a row at cycle 15. Gear is kept because it fails fewer solves.
   * - as kept, but with a buffered delay stage in clkgen (two more inverters, so P1 and P2 switch in about 1 ns)
     - 44 failed solves in the first six cycles, against none; with steps up to 2 µs it stopped at cycle 69. The sharp phase edges did not help, so clkgen keeps its slow second stage.
   * - as kept, but with windows of breakpoints every 0.1 µs for 1 µs after each edge and steps up to 2 µs elsewhere
     - failed every solve at 16.3 µs, at the OTA start-up, and was ended by hand
   * - supplies at their final value from t = 0, with an operating point (buffered clkgen)
     - the operating point was not found

The first round of trials, before the diagnosis, each on one pH 7 run and each of which only moved the stop:

- reltol 1e-4 and 1e-3, XSPICE's trtol at 1, 3 and 7, maximum steps of 0.5 µs and 2 µs, itl4 up to 200, gear of order 1 and 2, and trapezoidal integration;
- abstol up to 1e-9, chgtol, vntol, gmin 1e-10 and 1e-11, and node shunts (rshunt) of 1e14, 1e12, 1e11 and 1e10;
- the sequencer's clock taken from a digital oscillator instead of an adc_bridge on the analog CLK, and a run with no XSPICE device at all;
- IBIAS fed with 100 MΩ and 2 pF of pad beside the bench's current source, and the supplies ramped from 0 V;
- an ideal resistor, then a long PMOS in triode, in place of the PTAT core's rhigh cascode bias, and 2 pF reservoirs on VBE1 and VBE24;
- a charge tolerance of 1e-16 C, self-heating switched on in the HBTs, the cap_cmim's 55 mΩ series resistor left out, and `resume` after the stop with a tighter tolerance;
- in turn, a behavioural stand-in for the comparator, the front end, the DAC, the PTAT core and the OTA (for diagnosis only), each of which still stopped;
- the tightest setting together (reltol 1e-4, trtol 1, a charge tolerance of 1e-16 C) with either solver, which stopped between 150 and 370 µs;
- for diagnosis only, every rhigh replaced by an ideal resistor, and a copy of the npn13G2 card with its series resistances set to zero. Both still stopped at the centre HBT.

A run of the clock generator, the switch logic and the comparator alone, with bench sources for everything else, also stopped, at node CK of the clock generator after 40 cycles at reltol 1e-3. It ran through 131 cycles with reltol 1e-4 (394 s) or with a charge tolerance of 1e-16 C (329 s), which puts the cause in the time-step control at the clock edges rather than in one block.

Conversion time
---------------

A 128-cycle conversion takes 21 to 25 minutes of one core in CI, against the 10 minutes set for it, and CI runs twelve of them. Nearly all of it is PSP evaluation. With the diagnostic build timing each call, the kit's PSP model took 55 s of a 53 s run (the timer's own cost included) and the R3 resistors 1.4 s, over 8.6 million PSP calls at about 6.5 µs each. The converter has about 350 MOS devices, and a steady-state cycle takes about 4,100 Newton iterations. Binned by time within the cycle, a quarter of them go to the two clock edges (the first 50 ns), 40 % to the four late-phase edges about 0.2 and 0.55 µs after each clock edge, where P1 and P2 ramp through the switch logic, 15 % to the steps of at most 0.1 µs in the quiet 14 µs of each half cycle, and the rest to the early-phase edges and the settling.

Each trial below ran 15 cycles of pH 7 at tt (12 after the three reset cycles) with the diagnostic build, with CPU seconds against the kept deck's 128 s. The first two ran on the first version of the new strobe (precharge in early φ1 only), whose own run took 142 s, and the others on the strobe as built, before the NOR latch and the wire loads.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - setting
     - result
   * - breakpoints every 0.1 µs for 1.2 µs after each edge and over the first three cycles, steps up to 1 µs elsewhere
     - 124 s, then stopped at cycle 11 at the early-φ1 edge. The breakpoints saved the quiet steps but each restarted the integration at first order with a short step, which cost nearly as many points inside the windows.
   * - the same, with clock edges of five 2 ns segments
     - 146 s, more points than with ten 1 ns segments
   * - clock edges of 1 ns in two segments
     - 137 s, 6 % fewer points but more rejected ones
   * - a pacer (an isolated 1 pF capacitor on a sine that is switched on for 1.2 µs after each edge), steps up to 2 µs elsewhere
     - 132 s, 15 % fewer accepted points but 27 % more rejected ones
   * - the pacer with 1 ns clock edges
     - 121 s, with a run of failed solves at a P2 edge that recovered
   * - charge tolerance 1e-15 C instead of 1e-16 C
     - stopped at cycle 13.5 at tt and at cycle 5.5 at the slow corner
   * - charge tolerance 3e-16 C
     - 141 s
   * - charge tolerance 1e-15 C with 20 fF on the switch drives
     - 109 s and completed, with two failed solves

The kept deck's relative tolerance of 1e-3 was checked against 1e-4, the sign-off's own, on the same inputs with nothing else changed (runs outside CI, run directly in ngspice on the decks that `signoff sim` wrote). pH 4 and pH 7 at tt counted 32 and 64, and the temperature conversion at the slow corner 79, exactly as at 1e-3, with decision_flips 0 in all three. Each took 40 to 43 minutes of one core (2380 to 2558 s), about twice as long as at 1e-3.

Trapezoidal integration halves the time, so it was run again on the present circuit (wire loads, NOR latch, extracted PTAT core) as whole 128-cycle conversions with `signoff sim`, with only the deck's method changed:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - conversion
     - result with trapezoidal integration
   * - pH 7 at tt (diagnostic build)
     - 594 s to the end, count 64 as with gear
   * - pH 7 at tt with xmu = 0.3 (diagnostic build)
     - 579 s, count 65, so the damping moved the count
   * - temperature at slow
     - stopped at 1.328 ms with 'timestep too small' at an array HBT of the extracted core
   * - pH 4 at slow
     - stopped at 1.237 ms at the same HBT
   * - temperature at fast
     - 663 s to the end, count 95 and code_err +0.60 as with gear
   * - pH 4 at fast
     - 609 s, count 34 against 32 with gear (agreement bench), and decision_flips 2

So trapezoidal integration stops at the slow corner and moves the count at the fast one, which makes it neither robust nor accurate enough for the conversion rows. Gear stays.

None of these halves the time, and the ones that gain most lose robustness, which the conversion rows need more. The kept deck is unchanged. Halving the time would take half the PSP devices or half the Newton iterations, and neither the deck's tolerances nor its time steps reach that without runs that stop. The figure stays open in signoff/pending.

Device evaluations of a conversion
----------------------------------

A conversion's cost is the number of PSP evaluations, which is the number of Newton iterations times the number of MOS devices, because every device is evaluated on every iteration. The convert bench prints both from ngspice's own rusage and the netlist (newton_iterations, mos_devices, evaluations_per_cycle over every clock cycle of the run, the supply ramp and the idle cycles included), and the conversion_cost rows hold the figure at 800,000 a cycle. The circuit before this work needed 4,690 iterations a cycle with 356 devices, about 1.67 million, so the work had to halve it.

Each trial below ran pH 7 at tt in the convert deck for 13 or 23 clock cycles (the first three are the ramp and the idle cycles), run directly in ngspice on decks that ``signoff sim`` wrote, and is judged by its iterations a cycle. A Newton solve that fails is retried with a step cut by 8 from its own last iterate, and shows as an accepted step more than ten times shorter than the one before it away from any breakpoint. Those collapses are counted too, since each costs several failed solves of 100 iterations and is where a run can stop.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - trial
     - iterations a cycle, and what it showed
   * - the old circuit and deck (356 devices, steps held to 0.1 µs)
     - 4,494 (13 cycles) and 4,580 (23), with 1,044 accepted and 316 rejected points a cycle and no collapsed step
   * - the same with steps up to 0.5 µs
     - 4,082. The quiet half-cycles then take 21 points instead of 103.
   * - the same with itl4 of 5 or 20
     - exactly as before, because ngspice raises the transient iteration limit to 100 whatever itl4 says
   * - the same with trtol 12 or 3
     - 2,716, and a stop at cycle 1.5, so the step control alone is no lever
   * - first new circuit (307 devices): each late phase one slow inverter behind its early phase, so both fall in one burst, single-NMOS switches where the nodes allow, idle banks on VCM, switch logic of complex gates
     - 3,215 with steps up to 0.5 µs and 3,926 with 0.1 µs, but about one collapsed step a cycle, all 110 to 130 ns after a clock edge. Clock edges of one, two or five segments instead of ten gave 3,267, 3,170 and a stop, and leaving out the count's bridges 3,386.
   * - 281 devices (merged bias devices, NMOS reset and summing switches)
     - stopped at tt at 656.24 µs and at the slow corner at 290.07 µs, each 0.11 to 0.15 µs after a falling clock edge, and at the slow corner at 20.1 µs, while the OTA's loop started under 0.5 µs steps
   * - steps held to 5 ns, for diagnosis
     - 15,007 and no collapsed step, so the failures come from long steps into the delayed phase edges
   * - 50 or 100 fF on the delay outputs, a faster late stage, sharpened delay outputs, two graded stages before the phase NOR gates, or delays slow both ways
     - each still about one collapsed step a cycle at the same edges
   * - the old clock generator with every other new block
     - 4,049 and no collapsed step, which put the cause in the merged edges
   * - late phases that close 100 to 200 ns after their early phases and open within nanoseconds of them (289 devices)
     - 3,511, and 0 to 2 collapsed steps in 12 cycles at tt, slow and fast
   * - the same with a charge tolerance of 3e-16 C or 1e-15 C
     - 2,857 (slow 3,033, fast 2,866) with no stop, or 2,455 with a stop at the slow corner in the second cycle
   * - kept: 269 devices (early phases straight from the NOR pair, single-NMOS switches in the OTA's chopper input and CMFB), 3e-16 C, steps up to 2 µs and a pace source up to the second clock edge
     - 2,791 (slow 2,843, fast 2,640) over 23 cycles. After the pace source ends, the only short steps left are those that land on a clock edge's breakpoint.

So the failures were not in the long steps themselves but in what those steps ran into. The old clock generator closed an island's summing side (early phase) and its input side (late phase) 200 ns apart, each as an edge of its own. Closing both within a few nanoseconds made every island draw its charge through two switches that were both still turning on, and a Newton solve across that, after a step of 15 to 20 ns grown in the quiet gap, failed and was retried from its own wild iterate. The late phase now closes well after its early phase and opens a few nanoseconds after it, which bottom-plate sampling needs, so the opening burst holds no charge transfer.

The whole conversions of the kept circuit, all of them run with ``signoff sim``, count exactly as before this work, with decision_flips 0 in each:

.. list-table::
   :header-rows: 1

   * - conversion
     - count
     - Newton iterations
     - device evaluations a cycle
   * - pH 4, 7 and 10 at tt
     - 32, 64, 96
     - 346,074, 365,379 and 347,188
     - 697,333, 736,232 and 699,577
   * - temperature at tt, slow and fast
     - 88, 79, 95
     - 374,895 at tt
     - 712,698, 743,305 and 689,513

The same four conversions that the review of the built circuit named were run again on the kept circuit at a relative tolerance of 1e-4, ten times tighter than the kept deck's, with nothing else changed (decks that ``signoff sim`` wrote, run directly in ngspice, 20 to 22 minutes each on a loaded machine). The bitstream is BS 10 ns after every rising clock edge of the run.

.. list-table::
   :header-rows: 1

   * - conversion
     - count at 1e-3 and 1e-4
     - Newton iterations at 1e-4
     - bitstream
   * - pH 4 at tt
     - 32 and 32
     - 742,175
     - differs at edges 113 and 114, where the kept run has its 1 one cycle earlier
   * - pH 7 at tt
     - 64 and 64
     - 758,210
     - equal
   * - pH 4 at fast
     - 32 and 32
     - 693,387
     - differs at edges 7 and 9, 37 and 38, and 107 and 110, each a 1 that the kept run takes one to three cycles earlier
   * - temperature at slow
     - 79 and 79
     - 789,134
     - equal

So the counts agree, and two of the four bitstreams do not. Each difference moves a single 1 within a few cycles and leaves the count as it was, which is what a decision on a residue within the solver's tolerance of zero does in a first-order loop. At reltol 1e-3 ngspice converges the integrator's output nodes, which sit near 0.5 V, to about 0.5 mV, so a residue of that size can be decided either way. These runs did not save the integrator's output, so the residue at those edges was not read.

The pH 7 conversion of the kept circuit also reaches its end at the first two crossings of benches/crossings.toml (``signoff sim benches/crossings.toml convert --samples 0 --at ph=7 --at mode=0``). Slow and cold counts 64 with decision_flips 0, 377,485 Newton iterations and 760,625 device evaluations a cycle in 545 s of transient time. Fast and hot at 1.14 V counts 64 with decision_flips 0, 339,735 iterations and 684,560 evaluations a cycle in 489 s.

In the sign-off runs of ``bash .ci/run`` on clean clones, the twelve conversions took 555 to 630 s of transient CPU time each with eight running at once, 117 of the run's 185 core-minutes, and CI took 31.7 minutes on 8 cores (795d164). A second run with the same figures (6d14fbe) took 484 to 564 s a conversion, 103 of 168 core-minutes, and 28.8 minutes. The iteration counts equal those of the runs above, conversion for conversion.

Comparator re-decided in the gap
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first new circuit the comparator kept its strobe through the whole non-overlap gap after the falling edge. Waveforms of four cycles of pH 7 at tt showed it deciding correctly within 2 ns and then, 130 ns later, where the delay output began to move under a step of about 20 ns, its outputs swapping (cycle 8) or settling halfway (cycle 7). In cycle 8 the input was +1.84 mV and BS became 0. The StrongARM latch with its tail on is bistable, and a long step made its other state a solution of the discretised equations, which is the mechanism of the flip at the slow corner recorded above, moved into the comparator. The strobe now ends about 10 to 16 ns after CK falls, while the solver is still taking the short steps of the clock edge, and the latch then sits with its tail off until the precharge. BS is held by a set-reset latch whose set and reset devices drive both nodes and whose keeper is too weak (0.15 µm/12 µm) to turn a node with 40 fF over within tens of nanoseconds, so a long step cannot make the other state a solution either. The strobe bench resolves ±10 µV within 3.8 ns at every corner.

Idle capacitor banks
~~~~~~~~~~~~~~~~~~~~

Every island used to share one summing node, so in pH mode C_ext's summing plates switched with C_in's and C_bg's, and in temperature mode C_in's did. The OTA's offset then reached the integrator through 9 units in both modes. Mode switches now hold the idle bank's summing plates on VCM, so the offset gain is (C_in + C_bg)/C_int = 5/8 in pH mode and (C_bg + C_ext)/C_int = 8/8 in temperature mode, against 9/8 before. The model takes each seeded part's OTA offset in each chopper state from its OTA deck and prints its largest share of full scale in a chop half (offset_share). Over two seeded parts at each corner it read 0.018 to 0.140, and part 2 at tt, whose OTA offset is 8.4 mV, reads 0.136. That part uses about 0.49 + 0.14 = 0.63 of full scale in a chop half at pH 4 or 10. full_scale keeps the signal's share alone, as the specification defines it.

OTA gain over its output swing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ota bench and the model's OTA deck now hold the differential output at −100, −50, 0, +50 and +100 mV about its common mode. At tt and fast the gain moves by 0.1 to 0.5 dB over that range. At the slow corner it falls from about 81 dB at balance to 79.7 dB at ±50 mV and 75.1 dB at +100 mV, where the second NMOS cascode (XMN9, XMN10) keeps about 36 mV of VDS at 0 °C. That is still above the 70 dB of ota_gain, so the cascode's bias was not moved. The seeded parts of the model deck read down to 72.4 dB at the slow corner.

Three failures came up in these benches. At the slow corner φ1 at −50 mV lost its operating point in the ota bench and fell back on a transient operating point at −4.5 mV, which the bench's level check caught. Every point of that bench is solved from scratch, so the swing is taken there in φ2 only, where every point converged, and the model deck covers it in both CMFB phases. In the model deck the chopper first toggled at every other configuration, and each toggle at ±100 mV moved the OTA's inner outputs by 200 mV in one step, which failed the slow sweep. The chopper now changes once, between +100 mV and −100 mV. Some 1 °C steps of that sweep still ran out of ngspice's 50 iterations, and their restart from scratch landed 0.1 dB off its neighbours, so every node had a 1e15 Ω shunt and each point 200 iterations, which agreed with a run at reltol 1e-5 within 0.02 dB.

With the OTA's single-NMOS input chopper and CMFB switches, the model deck's first point, at −100 mV of output, failed from scratch at the slow corner, on the nominal part and on seeded part 2, after every fallback of ngspice ('trouble with node ib_ota'). ngspice's gmin stepping takes its iterations a step from itl2, grows its steps while a step takes under a quarter of them, and ends at the larger of gmin (1e-12 S) and the shunt before it drops to the shunt in one solve, which at 1e15 Ω is a drop of three decades. Transmission gates in the input chopper alone did not change the failure. Part 2 converged with shunts of 1e12, 1e13 and 1e14 Ω, and a gmin factor of 2 rescued the nominal part but not part 2. With the shunt at 1e12 Ω, equal to gmin, five seeded parts at the slow corner converged, but the sign-off run in CI then stopped on tt part 3 and slow part 9 at the same first point, and fast part 6 started on a false point that the runner's smoothness check refused (−3.8 % at 5 °C). A gmin factor of 2 on top still failed tt part 3 and slow part 9, and starting the sweep at balance passed those three. So the trouble is the first point's place, at −100 mV, where a cascode is near triode. The groups of the sweep now start at balance with the chopper low and move the output 50 mV at a time (0, +50, +100 mV, the chopper swapped at −100 mV, up to +100 mV, swapped back at −100 mV, then −50 mV). All 30 seeded parts of that CI run then converged and passed the runner's checks when their decks were rerun with the new order, with the first point the only one from scratch at tt and fast, and one or two more at the slow corner. The shunt stays at 1e12 Ω, which loads the cascodes as in the ota bench and reads the gain 0.34 dB low at tt (81.01 against 81.35 dB), so it only adds leakage to the model.

Failures at the crossings
-------------------------

The first run of the crossings, on the circuit before the comparator's new strobe and the extracted core, failed twice at slow transistors with fast passives. The startup transient stopped at 168 µs, at a clock edge, with 'timestep too small' at node IBIAS. The startup deck had kept ngspice's default charge tolerance, and with the convert deck's 1e-16 C it reaches its end at that crossing (−5.6 mV) and at the three corners (6.5, −7.0 and 16.7 mV). The ota bench's operating point for φ1 at 0.65 V of input common mode fell back to a transient operating point that had not finished when signoff stopped the run at 30 minutes, while 0.60 to 0.64 V converged with margins near 88°. On the present circuit the same bench converged there (88.3°), and the cause of the first failure was not isolated, so it can come back with a later change.

PTAT core cascode bias and reservoirs
-------------------------------------

The first PTAT core set its cascode gates 0.2 V below the mirror gates with 8 MΩ of rhigh. A long PMOS in triode could replace it only with a drop that ran from 0.1 V (fast) to 0.7 V (slow), which starved the cascodes at the slow corner. The core now uses a self-biased cascode: every gate sits on IB, and the cascodes are 32 times stronger than the 2u/8u units, so each unit keeps 84 to 97 mV of VSD at every corner. This moved the sink ratio, so the sink's feed was lengthened from 29 µm to 30 µm, which centres the ΔVBE error at −0.43 % (0 °C) and +0.43 % (50 °C) at tt. The integrator's C_bg also pulled VBE1 down by a quarter of a volt at the start of φ2, which nearly turned the centre HBT off, so each output now has a 2 pF reservoir, which keeps the step under 7 mV.

Failed operating point not caught by the PTAT bench
---------------------------------------------------

After an operating point fails, ngspice still creates a new, empty plot, so a check of the current plot's name did not see the failure and the bench printed empty figures. The bench now treats a missing node voltage after the op as a failed operating point and prints no figure.

DAC bench settled on a false point at the slow corner
-----------------------------------------------------

Three slow-corner mismatch samples of the DAC bench read a DNL of up to 9.6 LSB at a single code. Every operating point of that bench started from a singular matrix around the rhigh ladder nodes, so ngspice fell back on gmin stepping, which in those samples ended on a false point with one unit's internal node stuck (29 nA in, 19 nA out, REFG 4.5 mV low at code 208). A 1 TΩ shunt on every node removes the singular start. The levels then match source-stepped solutions within 1 nV, and the worst DNL over 30 samples is 0.70 LSB at every corner.

Trim search reaches its points only by stepping
-----------------------------------------------

With the bias block's divider beside the DAC, ngspice reaches nearly every operating point of the trim circuit by gmin stepping, which can end on a false point. The trim bench cannot use a shunt or source stepping as its only method, because either puts about 1 pA on EG and moves it by 34 µV through the sensor's 100 MΩ. It therefore solves the codes that set its result a second time with a 100 TΩ shunt and requires agreement within 5 µV, and a third time by source stepping where they differ. No disagreement came up in 90 runs.

OTA gain stuck at 57 dB
-----------------------

The first folded cascode reached only 57 dB. The kit's NMOS in weak inversion has a poor output resistance (g_ds/I_d of about 0.9 V⁻¹ for the folding sink at 0.12 V of VDS), which held the NMOS side of the output near 220 MΩ. A second NMOS cascode was added, biased from a wider diode stacked on the first at no extra current, and the cascodes were lengthened to 2 µm. The lowest gain over the switch configurations is now 81 dB at tt and 73 dB at the fast corner.

Loop-gain bench without an operating point
------------------------------------------

With several copies of the integrator loop in one deck, or with shorted capacitor-plate pairs left floating, Newton produced NaN in the operating point. The ota bench now holds one copy of the loop and changes its switch states with `alter` between AC runs, and it ties each floating plate pair through 1 GΩ to the level that it last sampled.

Common-mode margin read 10° low
-------------------------------

Driving the CMFB node directly gave about 10° too little margin, because the sense capacitors feed the drive forward to the outputs, which acts as a right-half-plane zero. The bench now takes the common-mode loop from three AC runs (the node driven, the node driven with the OTA's outputs held, and a current injected into those outputs), which separates the loop from the feed-forward path.


Block runs of the error model
-----------------------------

The model bench (benches/model.py) runs six decks in benches/model through pirel/blocks.py and keeps their figures in blocks.npz beside the run. Each deck solves its block at 0 to 50 °C in 5 °C steps and at 27 °C, with the corner's process and supply. The runner refuses a table that is short, garbled or not finite, and checks every block against a second solution of the same points.

.. list-table::
   :header-rows: 1

   * - deck
     - what it measures
     - second solution
   * - sc_int
     - the eight capacitors, from the current that a 10 kHz source on each input plate drives into the OTA input on its side, through the block's own switches
     - none, the network is linear
   * - ota
     - lowest DC gain over the chopper, the CMFB phase and input common modes of 0.40 and 0.65 V
     - the gain must follow a smooth line in temperature
   * - ptat
     - ΔVBE with CHOP low and high
     - a continuation sweep in temperature, within 10 µV
   * - fe
     - FE_P over the Nernst source from −0.07 to 0.47 V, FE_N over REFG from 0.13 to 0.27 V
     - operating points at 0.2 V on both gates, within 20 µV
   * - fe_noise
     - output noise of FE_P − FE_N from 1 mHz to 1 GHz, with the DAC at code 128 and one C_in unit on each output
     - plausibility of the operating point
   * - trim_dac
     - REFG at every code, loaded by the front end
     - the codes from the top down at 25 °C, within 1 µV, and a strictly rising staircase

Each deck draws its own mismatch, because the kit draws per instance in netlist order and the decks hold different devices. A seeded part in the model is therefore made of blocks from different draws of the same seed, which has the same statistics, but a block's figures cannot be compared across decks on a seed.

The decks run with reltol 1e-6. At the sign-off's 1e-4 the PTAT core's operating points and its temperature sweep differed by 24 µV, and at 1e-6 by 0.04 µV, at less CPU time. rhigh gives exactly 4kTR in .noise (checked on one unit), so the DAC's ladder noise reaches REFG.

OTA gain without operating points from scratch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first OTA deck took an operating point and an AC run at 0.1 Hz for every configuration and temperature, in the integrator loop of the ota bench. It needed 5.5 minutes of one core for 48 points, and many fell back to transient operating points, some of which gave gains of 624 and 1320 against 15,000. With the OTA alone each operating point still cost 0.2 to 0.4 s, and at the slow corner three transient operating points gave gains of 0.07 to 0.23.

The deck now solves every configuration in one DC sweep, with temperature as the inner sweep, so that only the first point starts from scratch. The gain comes from a 20 mV step of the differential injection, whose output step is within 1/A of 20 mV while the loop holds. Three details matter:

- The injection is split between the two inputs. On one input it moved the input common mode by 10 mV, which under mismatch moves the offset, and seed 2 read gains of −26,000 and +7,000 for one OTA.
- The input difference is read through a bench amplifier of gain 10⁴, so that the solver's convergence test holds it to nanovolts. Without it, steps of a few microvolts were solved to a few percent.
- Injections of ±2 mV scattered by 1 % from the AC gain at balance, and injections of ±20 mV read 1.3 % low at the slow corner, where the gain falls with the output's excursion. The deck's ±10 mV agrees with AC runs at balance within 0.6 % at tt, slow, fast and on seed 2 (25 °C, all eight configurations).

The first sign-off run of the model rows at the slow corner failed on mismatch sample 4, where the runner refused the OTA gain at 27 °C as 3.3 % off the line between 25 and 30 °C. The 27 °C points had been solved in a sweep of their own over the configurations, so each one started from a different switch state, and all eight scattered by 1 to 3 % against their neighbours, while the 5 °C sweep stayed within 0.3 %. The deck now sweeps temperature in 1 °C steps (2 s of CPU) and takes 27 °C from that sweep, and the 30 runs at the three corners then passed the check.

At tt and 27 °C the deck reads 82.5 dB where the ota bench reads 82.0 dB (φ2, chopper low, 0.65 V). That bench's 1 TΩ shunt on every node loads the cascodes and accounts for 0.35 dB of it, since the OTA alone reads 82.2 dB with the shunt. The deck's lowest gain at tt, 81.4 dB, is at 50 °C. The upper input common mode gave the lower gain at every corner and temperature tried.


Drawn PTAT core
---------------

The PTAT core is drawn by layout/ptat_core.py, which places and wires every device of ip/ptat_core.spice with KLayout's Python module and writes build/layout/ptat_core.gds (``make layout``). The 25 npn13G2 are the kit's own cells from sg13g2_pr.gds. They abut at 6.3 µm by 6.71 µm, so their substrate rings merge into one grid, and the 5×5 array with the centre device in its middle is surrounded by a ring of 24 dummies with every terminal on VSS. The MOS devices are the kit's KLayout PCells at the schematic's sizes. The PMOS units and their cascodes stand in two rows in the order A B A B R B A B A, so banks A and B share their centroid with the reference. The sink feed lies under the units, with its cascode at the end of the cascode row, and every IB gate is on one poly net that is contacted at the reference cascode's drain. The chopper switches and the inverter sit above the cascodes in the same well, and the centre sink sits above the well, each of its mirror and cascode pairs on one poly sheet. The two 2 pF reservoirs (cap_cmim PCells) fill the top of the core, with their bottom plates joined on Metal5 and taken down to VSS at the guard ring. A p+ guard ring on VSS surrounds the core, and an n+ tie on VDD runs along three sides of the well.

.. image:: ptat_core_layout.png
   :width: 400

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - place
   * - VDD
     - Metal1
     - well tie
   * - VSS
     - Metal1
     - guard ring
   * - IB
     - Metal3
     - bottom edge
   * - CHOP
     - Metal2
     - right edge
   * - VBE1, VBE24
     - Metal3
     - right edge

signoff/ptat_core.toml judges the core alone. Its ptat bench is benches/ptat.sp, which feeds IB from the bias block as the macro does and includes that block's schematic, since the block is not drawn. signoff/pirel.toml simulates the same extracted core.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - DRC, the kit's KLayout decks
     - no violation
   * - LVS, Magic and netgen
     - 57 devices and 6 ports match (the 24 dummies are dropped as shorted)
   * - extracted wiring
     - 185 fF in all, 27 fF on VBE1 and 69 fF on VBE24
   * - area
     - 9195 µm²
   * - ΔVBE error on the extracted core
     - −0.44 % to +0.44 % over tt, slow and fast at 0 and 50 °C

Magic's netlist does not carry the schematic's selft=0, so its npn13G2 run with the kit's default self-heating. The ptat bench is unaffected (within 0.002 % of the schematic, and the dummies' singular start is resolved by gmin stepping), but the whole-circuit transients are not. In the first sign-off run on the extracted core, eight of the twelve conversions stopped with 'timestep too small' (one completed and three were ended by hand while still running), seven of them at a P2 edge, each naming an array dummy (X56) or the centre device. Rerun to the same times with selft=0 added to every extracted npn13G2, the runs at pH 4 on tt and on mismatch seed 2 went past their stops (382 µs and 61 µs), while copies without it stopped again at exactly those times. We take it that a failed Newton solve at a phase edge, which the deck otherwise survives, is retried from an iterate that puts the devices' thermal nodes far off. The diagnostic build cannot show this, because the HBT model is built into ngspice.

So ``make layout`` takes the netlist that ``signoff extract`` writes and gives every npn13G2 in it the parameters that every npn13G2 of the schematic carries (layout/device_params.py, so selft=0). Both configurations simulate that netlist through their `extracted` key. The extraction itself runs with that key emptied (``-D netlist=``), so that it does not wait for the file that it makes. signoff still compares the netlist with the schematic and runs its own LVS on the GDS.

The kit's deck found nothing in the first layout. Two failures came up around it.

LVS refused the schematic's wire loads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first LVS run stopped because the schematic held ideal elements, the estimated output loads XWV1 and XWV24 (cparasitic, 40 fF each). They were removed, since the extraction now gives the core's own wiring.

The 23-device fault stopped reaching the bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once signoff/pirel.toml gave ptat_core its layout, the ptat bench simulated the extracted core, which still held 24 devices, so the fault that drops XQ24 from the schematic read −0.43 % at 0 °C and was no longer caught. Its patch no longer applied either, because the wire loads that it held as context were gone. The patch now also wires one array device of the layout as a dummy, and the fault rebuilds the layout with ``make layout`` before its run, which brings ΔVBE back to −1.79 % at 0 °C (tt).

Power-down pull-downs that leaked
---------------------------------

The first power-down put 1 µm long NMOS pull-downs on the bias block's common gate and on the OTA's VCMFB, long so that they would leak little in operation. The startup bench then failed at the fast corner with the output common mode 247 mV above VCM, and the first wake bench the same. An operating point of single devices at ff and 50 °C showed why: with its gate on VSS, a 0.15 µm wide NMOS leaks 1.4 nA at 1 µm length and 0.9 nA at 4 µm, against 52 pA for a 0.3 µm one at minimum length, since the kit's halo implants raise the threshold of short devices only. VCMFB is refreshed through 200 fF once a cycle, so 1.4 nA moves it by about 0.2 V. With the pull-down removed the startup bench read 17.7 mV again, and with a minimum-length one 27.7 mV. The OTA now has no power-down device at all, because its sinks and sources are already off with the bias, and VCMFB settles on VBN through its refresh switches. The bias block's pull-down has minimum length too.

In power-down every gate whose input sits at VDD leaks through its oxide, and long devices leak most: the clock generator's delay stage (0.15 µm × 16 µm, 12 nA at the fast corner) and the comparator's keepers (9 nA) lead the standby current there. The PD pin's own gates draw 0.09 nA from the host at the fast corner.

Whole-circuit runs stopped after the power-down
-----------------------------------------------

With every conversion starting in power-down, the first runs stopped where the old ones had not, each after a Newton solve that failed and was retried from NaN (Whole-circuit run stopped in the solver).

- pH 10 at tt stopped 2 cycles after PD fell, 1 µs after a falling clock edge, after steps of 82 to 157 ns. The pace source then gave breakpoints for only 1.5 cycles after PD's fall, and the OTA's folding nodes were still far from their level (X1 at 0.83 V). Rerun to 3.6 cycles with nothing else changed, it stopped at the same point. With the pace over the whole wake-up it ran on, and so did runs with steps up to 0.5 µs or a relative tolerance of 5e-4, while a charge tolerance of 1e-16 C stopped at the same point. The pace now covers the whole wake-up, from PD's fall to START, as it covered the start-up after the supply ramp before. This costs about 1.5 % more Newton iterations.
- The temperature conversion at the slow corner stopped at cycle 58.5, and the agreement bench's pH 4 conversion at the slow corner at cycle 132.5, both 327 to 329 ns after a falling clock edge, after steps of about 6 ns. The strobe bench at the slow corner puts a cluster of edges there: late φ2 crosses VDD/2 at 334 ns, the precharge returns at 337 ns, and the C_bg and C_ext drives switch at 335 to 338 ns. This is the late-φ2 edge where the diagnostic build first saw the switch logic's failed solves. Rerun with the same deck to 57 cycles, the slow temperature conversion took exactly the same time points as the run that stopped, so the stop is deterministic for a given deck. With the pace over the wake-up, the same conversion ran to its end (count 79), while the agreement bench's conversion stopped, in the sign-off run of 6cfb2b3 too. The cause, a failed solve among simultaneous gate transitions in models without voltage limiting, is not removed.

Three settings were run on the agreement bench's slow deck as the sign-off wrote it, one change each, directly in ngspice. Each ran to its end and counted 32, as at tt and fast, but each needed more Newton iterations than the conversion-cost row allows (800,000 device evaluations a cycle, 406,000 iterations for this run's 277 devices and 140.5 cycles):

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - setting
     - result
   * - steps up to 1 µs instead of 2 µs
     - count 32, 413,372 iterations (815,000 evaluations a cycle)
   * - charge tolerance 1e-16 C instead of 3e-16 C
     - count 32, 456,749 iterations (900,000)
   * - relative tolerance 5e-4 instead of 1e-3
     - count 32, 520,478 iterations (1,026,000)
   * - the comparator's precharge returning with early φ2 instead of late φ2 (PREB from P2E), so that it leaves the late-φ2 cluster
     - count 32, 422,752 iterations (833,000)

The pH 7 conversion at the slow and cold crossing (`make crossings` on 6cfb2b3) stopped the same way, at cycle 93.5, 0.3 µs after a falling clock edge. So two of the four conversions at slow transistors and 0 °C stopped, where none of five had before the power-down. Which of the power-down's changes moves these odds was not found.

So the deck sits where each change that lets this run end costs 2 to 28 % more than the row allows, and the slow corner's temperature conversion already uses 787,693 of its 800,000. The circuit and deck stay as they are, and the agreement bench's two rows at the slow corner stay open in signoff/pending with this record. Moving the precharge would also need the strobe bench and every conversion of the sign-off run again.

OTA model deck failed on a third of the parts
---------------------------------------------

`make fullscale` ran the model bench on 100 seeded parts at the slow corner, and 35 of them failed: 32 in the OTA's DC loop deck with 'Transient op failed' and three where the gain left its neighbours by over 1 %. The same deck with the bias block as it was before the power-down failed for 20 of the 100 parts, and the sign-off's samples 3 and 6 were among the failures, so the sign-off's 10 parts had passed by the draw of their seeds. The deck swept temperature inner and the 80 configurations outer, so each new configuration met the temperature's return from 50 to 0 °C and needed an operating point from scratch, which failed in about one case in six at reltol 1e-6.

Trials, each on the 32 failing parts or all 100:

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - setting
     - result
   * - abstol 1e-11, or reltol 1e-5 or 1e-4
     - 28, 23 and 20 of 100 failed
   * - more gmin or source steps, or itl1 500
     - no change on three failing parts
   * - a nodeset on IBIAS and the bias gate
     - 62 of 100 failed
   * - IBIAS with a compliance that falls to zero at VDD
     - 12 of the 32 failing parts still failed
   * - configurations inner (temperature outer), in the old order
     - 99 of 100 failed, at the CMFB phase's swap of every other row
   * - supply and bias ramped from zero over the first indices
     - every part failed at 0.4 to 0.5 V of supply, where the ideal loop asks the OTA for levels it cannot reach
   * - controls interpolated between configurations
     - every part failed where both CMFB phases were half on
   * - one CMFB phase, old order, one temperature
     - continuation held but for the chopper's swap at ±100 mV
   * - chopper swap at balance alone
     - held on all 16 parts tried

The deck now holds φ1, since the CMFB's phase only moves capacitors that are open in DC, and sweeps a cycle of 73 rows per temperature with the configurations inner. Each row changes one control (the injection's sign, the input common mode, the output level by 50 mV, or the chopper at balance), and the last row is the first one again, so the temperature steps at the same configuration. The first point starts from nodesets that a solve at reltol 1e-3 writes (benches/model/ota_start.sp), which converged for all 100 parts. Two parts still needed more than 200 iterations to follow a change of the injection's sign, so the limit is 1000. On parts 1, 2 and 5 the new deck's gains agree with the old within 0.06 dB and its offsets within 0.01 µV.
