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

The comparator was first strobed only in the non-overlap gap after φ1. With the integrator outputs near 0.5 V the StrongARM latch could not resolve an input of tens of mV within that gap, the precharge cleared it, and the SR latch kept the old decision for several cycles. The strobe now runs from the end of early φ1 to the next rising clock edge, so the latch has the whole of φ2 to resolve.

Solver stalls in the whole-circuit run
--------------------------------------

The first whole-circuit runs stopped with 'timestep too small' at clock edges, at the IBIAS node or with no cause recorded. Three things were changed in the convert bench. IBIAS is fed as a bench current source with 100 MΩ and 2 pF of pad beside it, as it is on the tester. The sequencer takes its clock as a digital oscillator, and the analog CLK pin is driven from it through a bridge with 10 ns edges, because an adc_bridge that samples an analog edge makes the Newton iterations toggle its output. The supplies ramp up at the start of the run, so the operating point is the trivial one at 0 V and the circuit powers up as it does on the bench.

Failed operating point not caught by the PTAT bench
---------------------------------------------------

After an operating point fails, ngspice still creates a new, empty plot, so a check of the current plot's name did not see the failure and the bench printed empty figures. The bench now treats a missing node voltage after the op as a failed operating point and prints no figure.
