Pirel pH-to-digital macro
=========================

Pirel converts the potential of an extended-gate pH sensor (EGFET) into a count, and it also reports its own temperature. It is a hard macro for an ingestible capsule on IHP SG13G2, built from sg13_lv devices, and it runs from one 1.14 to 1.26 V rail and a 32.768 kHz clock. After a production trim at two bath temperatures it reads pH 4 to 10 over 0 to 50 °C.

The converter is ratiometric against a PTAT voltage. The sensor's Nernst slope is proportional to absolute temperature, and so is ΔVBE of a bipolar pair, so a pH conversion against 4·ΔVBE gives a count whose slope does not move with temperature. A second conversion of ΔVBE against the 120 mV between the bench references VRL and VRH gives the temperature, which the calibration needs for the sensor's offset term.

.. image:: ptat_core_layout.png
   :width: 300

The picture shows the drawn PTAT core (layout/ptat_core.py), 25 npn13G2 as a 5×5 array with the centre device against the other 24, surrounded by dummies and a guard ring.

How it works
------------

The sensor's extended gate drives one PMOS source follower of the front end, and the trim DAC drives a matched reference follower. The difference of the two follower outputs is the converter input V_in. A fully differential switched-capacitor integrator (C_in = 1, C_bg = 4, C_ext = 4 and C_int = 8 units of 100 fF cap_cmim) with a chopped folded-cascode OTA and a StrongARM comparator forms a first-order incremental ΔΣ converter. The sequencer resets the integrator, counts N cycles, swaps the PTAT core's current sources and the OTA's inputs and outputs at mid-conversion, and counts the comparator's ones.

.. list-table::
   :header-rows: 1

   * - mode (MODE)
     - integrated each cycle
     - reference
     - result
   * - pH (0)
     - C_in·V_in
     - ∓C_bg·ΔVBE by the bit
     - μ' = (2M − N)/N = V_in/(4·ΔVBE)
   * - temperature (1)
     - C_bg·ΔVBE
     - −C_ext·Vext when the bit is 1
     - μ_T = M/N = ΔVBE/Vext

A cycle is φ1 while CLK is high and φ2 while it is low. The comparator decides in the non-overlap gap after φ1, on the integrator output that has held since the last φ2, and its latch holds BS for the rest of the cycle. The sequencer samples BS at the next rising edge. A conversion of N cycles takes N + 1 clock periods (cycle 0 resets the integrator), so 3.9 ms for N = 128, 31.3 ms for N = 1024 and 125 ms for N = 4096.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - use
   * - VDD, VSS
     - supply
     - 1.14 to 1.26 V
   * - CLK
     - in
     - 32.768 kHz, a cycle opens at the rising edge
   * - RST_N
     - in
     - sequencer reset, active low
   * - PD
     - in
     - power-down, active high, changed on a falling CLK edge
   * - START
     - in
     - starts a conversion, seen as a level while idle, and ignored for 8 cycles after PD falls or RST_N rises, so it is held until BUSY rises
   * - MODE
     - in
     - 0 pH, 1 temperature, latched at START
   * - LEN[1:0]
     - in
     - 0, 1, 2 and 3 select 128, 1024, 4096 and 4096 cycles
   * - TRIM[7:0]
     - in
     - trim DAC code, REFG = VRL + code·Vext/256
   * - IBIAS
     - in
     - 100 nA, sunk into an NMOS diode
   * - VRL, VRH
     - in
     - Vb − 60 mV and Vb + 60 mV, with Vb = 0.2 V
   * - EG
     - in
     - extended gate of the sensor
   * - COUNT[12:0]
     - out
     - ones of the last conversion, valid while DONE is high and cleared by PD and by the next START
   * - DONE, BUSY
     - out
     - count valid, converting

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - supply VDD
     - 1.14 to 1.26 V
   * - temperature
     - 0 to 50 °C
   * - clock
     - 32.768 kHz
   * - bias current into IBIAS
     - 100 nA
   * - references VRL and VRH
     - 0.14 V and 0.26 V, each from a source of 1 kΩ or less
   * - sensor
     - about 55 mV/pH at 25 °C, pH0 within 7 ± 0.1, offset up to ±40 mV, through a source impedance of 100 MΩ with 1 pF on EG

Calibration
-----------

Each part is trimmed and calibrated once, as a tester would do it, in a pH 7 and a pH 4 buffer at two bath temperatures, T1 = 5 °C and T2 = 45 °C.

1. In pH 7 at T1, the DAC code is searched by successive approximation on the sign of 1024-cycle pH conversions, and the code and its two neighbours are compared on 4096-cycle conversions. The one that reads nearest N/2 is kept. The search nulls the sensor's offset in the trim bath, A·T1·(7 − pH0) + Vos, only while it lies within the DAC's ±60 mV about Vb, less the followers' own offset.
2. At the kept code, three insertions each take a 4096-cycle pH conversion and a 4096-cycle temperature conversion: pH 7 at T1, pH 7 at T2 and pH 4 at T2.
3. The two bath temperatures fit T = a·μ_T + b.
4. With ΔV_i = 4·μ'_i·μ_T,i·Vext, the insertions give ΔV_i = A·T_i·(pH_i − pH0) + Vos, a linear system in A, A·pH0 and Vos.
5. The code, a, b, A, pH0 and Vos are stored as one record.

In use, a pH reading takes a 1024-cycle pH conversion (LEN = 1) and then a 128-cycle temperature conversion (LEN = 0), and

    T = a·μ_T + b,   pH = pH0 + (4·μ'·μ_T·Vext − Vos)/(A·T)

so ΔVBE itself cancels and only the temperature reading enters the pH. The procedure is pirel/calibration.py, and it stops with an error when an insertion is missing.

The short temperature conversion is enough for the pH because μ_T scales both the sensor voltage 4·μ'·μ_T·Vext and the absolute temperature a·μ_T + b, so its error cancels but for b/T (about 4 %) and the small trimmed Vos term. The model bench converts every part's pH with each length of temperature conversion. Over 100 seeded parts at the slow corner (`make fullscale`) the worst pH error is 0.0113 with 128 cycles and 0.0103 with 1024 or 4096. The temperature output itself keeps its 4096-cycle conversion (LEN = 2), whose error is the one in the table below.

Specification
-------------

Each figure names its view. Transistor figures come from the sign-off run of the whole circuit in CI (`signoff run signoff/pirel.toml` in `bash .ci/run` on a clean clone of 6cfb2b3), on the schematic with estimated wire loads and the PTAT core as extracted from its layout. Model figures come from the model bench of the same sign-off run, 10 parts at each corner, where each seed draws the part's mismatch in every block run and the sensor's A, pH0 and Vos, and the procedure above is run on the part before the sweep over pH 4 to 10 and 0 to 50 °C. The model's parameters come from block runs at the corner's process and supply (benches/model/).

.. list-table::
   :header-rows: 1

   * - parameter
     - limit
     - tt
     - slow
     - fast
     - view
   * - temperature error after calibration, 0 to 50 °C
     - ±1.0 °C
     - −0.13 to +0.11 °C
     - −0.14 to +0.13 °C
     - −0.12 to +0.13 °C
     - model, 10 parts
   * - pH error after calibration, pH 4 to 10, 0 to 50 °C, 1024-cycle pH and 128-cycle temperature
     - ±0.1 pH
     - −0.009 to +0.010
     - −0.010 to +0.009
     - −0.009 to +0.010
     - model, 10 parts
   * - pH noise of a 1024-cycle reading (estimate from .noise and kT/C)
     - 0.02 pH rms
     - 0.00083
     - 0.00083
     - 0.00084
     - model, 10 parts
   * - largest share of full scale in a pH conversion
     - 0.6
     - 0.522
     - 0.522
     - 0.522
     - model, 10 parts
   * - residual offset at the converter input after trim
     - ±1 mV
     - within −0.161 to +0.318 mV over the three corners
     -
     -
     - schematic, 30 parts a corner
   * - trim DAC DNL
     - ±0.8 LSB
     - 0.621 and −0.422 LSB worst over the three corners, references through 1 kΩ
     -
     -
     - schematic, 30 parts a corner
   * - trim DAC LSB
     - 0.46 to 0.48 mV
     - 0.4683 to 0.4685 mV over the three corners
     -
     -
     - schematic, 30 parts a corner
   * - chopped ΔVBE against (kT/q)·ln 24, 0 and 50 °C
     - ±1 %
     - −0.441 to +0.445 % over the three corners
     -
     -
     - extracted
   * - 128-cycle pH 4, 7 and 10, count minus ideal
     - ±3 counts
     - +0.33, 0.00, −0.33
     -
     -
     - transistors
   * - 128-cycle pH 4, count minus ideal
     - ±3 counts
     - +0.33
     - none, the run stopped
     - +0.33
     - transistors
   * - 128-cycle temperature, count minus ideal
     - ±3 counts
     - +0.32 (88)
     - −0.79 (79)
     - +0.60 (95)
     - transistors
   * - supply current while converting
     - 5 µA at tt
     - 1.24 µA
     - 1.10 µA
     - 1.45 µA
     - transistors
   * - OTA phase margin, lowest over its switch configurations
     - 60°
     - 79.3° worst over the three corners
     -
     -
     - schematic

The temperature error is mostly the quantization of the 4096-cycle readings, which is 0.11 K a count (see the saw-tooth in the plot below), and the pH error mostly that of the 1024-cycle reading and of the insertions. The transistor counts are the counts themselves, not calibrated readings, and they are held to the ideal count of the sensor voltage against 4·(kT/q)·ln 24. Three mismatch seeds at tt read +0.33, −1.67 and −0.67 counts at pH 4, because the kit's 10 % area spread of npn13G2 moves ΔVBE of each part, which the calibration takes up as a gain error. The ΔVBE row is at the nominal part, since the same spread would move it by several percent and chopping does not remove it.

The model's 128-cycle pH 4 count at each corner is compared with the transistors' in the agreement bench, whose count_diff (model minus transistors) is held within ±1 count. It is 0 at tt and fast, and the slow corner's transistor run stopped in the solver at cycle 132.5, so that corner has no figure in this run. The full-scale row is the signal's share. The OTA's offset adds to it in each chop half, by up to 0.12 of full scale in the sign-off's parts. Over 100 seeded parts at the slow corner (`make fullscale`) the full scale has a mean of 0.507, a σ of 0.0175 and a worst part at 0.543, which puts the limit 5.3 σ from the mean, a yield of 1 − 6·10⁻⁸ for a normal spread. The offset's share reaches 0.18 in one of those parts.

Power-down
----------

A capsule reads every few seconds or minutes and keeps the macro in power-down in between. While PD is high:

- the bias block's NMOS mirrors are off, and with them every current source of the front end, the PTAT core and the OTA;
- the VCM divider is open at VDD, so VCM falls to VSS, and the trim DAC's ladder is open at VRH, so it rests at VRL with no current;
- the clock generator holds φ1 whatever CLK does, with both φ2 phases open, the comparator precharged and its tail off, and BS is reset low;
- the sequencer's registers are cleared at once, without a clock edge, so BUSY, DONE, COUNT and the integrator controls read 0. PD during a conversion aborts it.

The host changes PD on a falling CLK edge, switches its IBIAS source off with PD (if it stays on, its 100 nA flows to VSS through the bias diode), and keeps VRL and VRH driven, which then carry leakage only. CLK may keep running or be stopped. Stopping it saves the sequencer's clock power, and the benches keep it running, which is the worse case for the analog part. After PD falls the sequencer ignores START for 8 cycles (W), the same wait as after RST_N, so the host holds START until BUSY rises. The figures below come from the standby and wake benches of the sign-off run named under Specification.

.. list-table::
   :header-rows: 1

   * - quantity
     - tt
     - slow
     - fast
     - view
   * - current from VDD, VRH and VRL together with PD high
     - 12.5 nA
     - 3.8 nA
     - 78.4 nA
     - schematic (standby bench)
   * - of which VDD
     - 11.9 nA
     - 3.7 nA
     - 76.8 nA
     - schematic
   * - current into the PD pin (the host's)
     - 0.02 nA
     - 0.01 nA
     - 0.09 nA
     - schematic
   * - OTA output common mode against VCM at START, W cycles after PD falls
     - +6.3 mV
     - −6.2 mV
     - +17.2 mV
     - schematic (wake bench)
   * - VCM at START against 8 cycles later
     - −0.008 mV
     - −0.033 mV
     - −0.003 mV
     - schematic
   * - ΔVBE at START against 8 cycles later
     - −0.0007 %
     - −0.008 %
     - −0.0002 %
     - schematic
   * - front end output at START against 8 cycles later
     - 1.29 mV
     - 1.53 mV
     - 0.94 mV
     - schematic

At the fast corner the standby current is mostly gate leakage of long devices whose gates sit at VDD in power-down, led by the clock generator's delay stage and the comparator's keepers. The sequencer is not in these figures, since ngspice does not see it. The flow's power report gives its leakage as 131 nW at its fast library corner (1.32 V, −40 °C) and 231 nW at its slow one (1.08 V, 125 °C), and neither corner lies in 0 to 50 °C. A standby figure of the synthesised logic at 0 to 50 °C is not measured, and a review of the plan estimated about 1.5 nA a flip-flop at tt and 27 °C with the clock running (37 flip-flops).

The front end's output is still moving at START, because the follower's gate charge kicks the sensor's 100 MΩ and 1 pF at wake-up and that settles with about 100 µs. Its remainder at START averages out to under 0.01 count over a 128-cycle conversion and far less over 1024 cycles, so W covers the integrator, VCM and the PTAT core, which settle well within it.

Supply current and energy
-------------------------

The supply current is the mean current from VDD while converting, at 1.2 V: 1.24 µA in pH mode and 1.24 µA in temperature mode at tt (convert bench, figure idd_ua, in the sign-off run named above). The bench's IBIAS (100 nA) and the reference currents come from their own sources and are not in it. The sequencer adds at most 0.31 µW (the flow's power report at its slow library corner), most of it leakage.

A pH reading wakes the macro and takes a 1024-cycle pH conversion and a 128-cycle temperature conversion. From PD falling to the second DONE it takes 8 + (1024 + 2) + (128 + 1) = 1163 clock periods, 35.5 ms, if START is held through both conversions. COUNT holds the pH result only for the one DONE cycle between them, so a host that reads it later lets START fall after the first DONE, which costs about 45 pJ an idle cycle. The energy from VDD (convert bench, figure reading_nj, at each run's supply current) is:

.. list-table::
   :header-rows: 1

   * - corner
     - VDD
     - supply current
     - energy of a reading
   * - tt
     - 1.20 V
     - 1.235 to 1.237 µA (pH 4, 7, 10)
     - 52.6 to 52.7 nJ
   * - slow
     - 1.14 V
     - 1.103 µA (temperature run)
     - 44.6 nJ
   * - fast
     - 1.26 V
     - 1.455 µA (temperature run)
     - 65.1 nJ

The IBIAS source adds 100 nA and the ladder up to 0.29 µA from the references while the macro is awake. A reading of the same 1024-cycle pH and a 4096-cycle temperature conversion would take 5131 periods and about 233 nJ at tt. The temperature output keeps its 4096-cycle conversion, 125 ms and about 190 nJ at tt.

Pin conditions
--------------

.. list-table::
   :header-rows: 1

   * - pin
     - condition
     - tt
     - slow
     - fast
   * - VRL, VRH
     - source impedance at most 1 kΩ, under which the DAC rows hold (every bench drives them through 1 kΩ)
     -
     -
     -
   * - VRH
     - largest current sourced into the ladder over the codes, from 0 at code 0 (VRL sinks the same), dac bench
     - 0.21 µA
     - 0.16 µA
     - 0.29 µA
   * - IBIAS
     - pin voltage at 100 nA while converting
     - 0.37 V
     - 0.48 V
     - 0.26 V

The ladder's current through the references moves with the code, so a reference's source impedance adds DNL: +0.16/−0.12 LSB at 1 kΩ, which the DAC rows include, +0.48 LSB at 3 kΩ and +0.8 LSB at 5 kΩ (a calculation of the ladder). The ladder's own switch to VRH for the power-down adds 100 to 170 Ω over the corners. C_ext also draws its switched charge from VRL and VRH every cycle in temperature mode. The IBIAS voltages leave a host's current source ample headroom.

Curves
------

The curves are made by `make plots` (doc/plots.py), which runs the model bench on the nominal part (slope 55 mV/pH, pH0 = 7, no offset) at each corner and draws from its block figures.

.. image:: count_ph.png

Count of a 1024-cycle pH conversion at the trimmed code, at 0, 27 and 50 °C (model, tt). The three lines lie on each other, since the Nernst slope and ΔVBE are both proportional to absolute temperature.

.. image:: temperature_error.png

Temperature reading after the two-point calibration, minus the bath temperature (model).

.. image:: ph_error.png

pH reading after the procedure, minus the buffer's pH, at 0, 25 and 50 °C (model, tt).

.. image:: dac_dnl.png

DNL of the trim DAC at tt and 27 °C, from the model bench's DAC run of the nominal part (schematic).

.. image:: dvbe.png

Chopped ΔVBE of the extracted PTAT core against (kT/q)·ln 24 (model bench's PTAT runs, nominal part).
