semicap-trim datasheet
======================

semicap-trim is a fully differential switched-capacitor capacitance-to-voltage readout for a
differential MEMS accelerometer, on IHP SG13G2 with sg13_lv devices. The proof mass is driven
from 0 V to a 0.6 V reference every clock cycle, and the charge of the electrode difference
C_P - C_N lands on 50 fF feedback capacitors, so the differential output is 12 mV per fF. Up to
240 fF of electrode mismatch is cancelled by time-averaged charge tuning: a sign-plus-5-bit array
of 9.3 fF cap_cmim units adds charge to the smaller electrode, and the logic alternates the array
between codes c and c + 1 with a duty of d/16, so the trim moves in steps of about 0.6 fF. A
calibration search on the part's own comparator finds the sign, code and duty.

Every figure below is from simulation. The whole-circuit benches simulate the extracted
``cal_array`` with the schematics of the other cells, which carry estimated wire loads. The
model's row compares the model with that circuit. Nothing here has been measured on silicon.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Pin
     - Direction
     - Function
   * - ``mass``
     - output
     - Drive of the proof mass, 0 V in phase 1 and ``vref`` in phase 2
   * - ``sense_p``, ``sense_n``
     - analog
     - Stator electrodes, which are the OTA's summing nodes
   * - ``out_p``, ``out_n``
     - output
     - Differential output to the ADC, valid at the end of phase 2
   * - ``vref``
     - input
     - Excitation reference, 0.6 V
   * - ``ibias``
     - input
     - Bias current, 10 uA into the pin
   * - ``clk``
     - input
     - Clock, 1 MHz, high is phase 1
   * - ``rst_n``
     - input
     - Reset of the calibration logic, active low
   * - ``start``
     - input
     - A rising edge starts the calibration search
   * - ``load``
     - input
     - While high, the logic takes its sign, code and duty from ``code_in`` and ``duty_in``
   * - ``code_in5`` .. ``code_in0``
     - input
     - Fixed sign (``code_in5``) and code for a load
   * - ``duty_in3`` .. ``duty_in0``
     - input
     - Fixed duty for a load, in cycles of 16
   * - ``decision``
     - output
     - Comparator decision, the sign of the output at each strobe
   * - ``done``
     - output
     - Asserted when a search has ended
   * - ``out_of_range``
     - output
     - Asserted when the coarse search ended on code 31
   * - ``code5`` .. ``code0``
     - output
     - Sign (``code5``) and code in force
   * - ``duty3`` .. ``duty0``
     - output
     - Duty in force
   * - ``vdd``, ``vss``
     - supply
     - 1.08 to 1.32 V and ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Condition
     - Value
     - Note
   * - Supply
     - 1.08 to 1.32 V
     - 1.2 V typical
   * - Temperature
     - -40 to 85 C
     - corners typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives) and
       fast_hot (ff, 1.32 V, 85 C, bcs passives)
   * - Clock
     - 1 MHz
     - phase 1 while ``clk`` is high, non-overlap made inside
   * - Reference
     - 0.6 V
     - through 50 ohm in the testbenches, decoupled inside by 10 pF
   * - Bias current
     - 10 uA
     - into ``ibias``, from a source with at least 0.2 V of headroom
   * - Sensor
     - 0.5 pF per electrode
     - with 0.5 pF of parasitic at each summing node, mismatch up to 240 fF, signal 30 fF
   * - Load
     - 0.5 pF per output
     - ADC sampling capacitor

Modes
-----

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Mode
     - How it is entered
     - What the circuit does
   * - Readout
     - after reset, after a search, or after a load
     - 50 fF feedback, reset through S_u in every phase 1, array at code c or c + 1 by the
       16-cycle averaging count
   * - Calibration search
     - rising edge on ``start``
     - ten windows of 18 cycles on the 50 fF and 200 fF feedback, each ended by a comparator
       decision, then ``done``
   * - Fixed-code load
     - ``load`` high
     - sign, code and duty taken from ``code_in`` and ``duty_in``, then readout

A calibration window is 18 cycles: one reset cycle, 16 integrating cycles and one decision cycle
in which phase 1 is skipped, so the integrator holds while the comparator is strobed. A trim runs
these windows in order, 180 cycles in all (180 us at 1 MHz):

.. list-table::
   :header-rows: 1
   :widths: 15 25 60

   * - Windows
     - Setting tried
     - Kept when
   * - 1
     - sign, at code 0
     - sign 0 when C_P > C_N, which adds units to ``sense_n``
   * - 5
     - code bits 4 to 0
     - each bit while the residual stays on the side it started from
   * - 4
     - duty bits 3 to 0, between codes c and c + 1
     - each bit likewise; skipped with ``out_of_range`` when the code reached 31

Results
-------

The view column tells which netlist a row was simulated on. Every whole-circuit bench runs the
extracted ``cal_array`` (``make layout``) with the schematics of the other cells, and the
switches bench runs the schematic switches alone. A row that was not measured carries signoff's
reason in brackets. The specification's noise row is an estimate from ``.noise``, because ngspice
has no periodic noise analysis.

The run below ended SIGNOFF PASS on both configurations with the release bars: every row is met
and every planted fault is caught.

.. results begin

.. Generated by scripts/datasheet.py from the report folder; edit the script, not this section.

From the run through .ci/run with the release bars in a fresh clone of commit b552088 with an empty HOME (signoff 1.6c), schematic cells with the extracted cal_array. Verdict SIGNOFF PASS for ``semicap_trim`` (signoff 1.6c). A corner's cell gives its value, or the spread over mismatch samples and signals. The margin is the smallest distance of any value inside its limit, in the row's unit, and is negative outside it.

.. list-table::
   :header-rows: 1
   :widths: 30 12 6 9 9 9 7 12 10

   * - Row
     - Limit
     - Unit
     - typical
     - slow_cold
     - fast_hot
     - Margin
     - View
     - Status
   * - Scale factor, differential output per fF of electrode difference
     - at least 10.2, at most 13.8
     - mV/fF
     - 11.94
     - 10.88
     - 13.14
     - +0.663
     - schematic, extracted cal_array
     - met on the schematic
   * - Settling error 400 ns after a 360 mV output step, 0.5 pF ADC load
     - at most 0.5
     - %
     -
     - 0.01916
     -
     - +0.4808
     - schematic, extracted cal_array
     - met on the schematic
   * - Supply current in readout, from a transient
     - at most 400
     - uA
     - 211.5
     -
     -
     - +188.5
     - schematic, extracted cal_array
     - met on the schematic
   * - Loop phase margin, 50 fF feedback, sensor and ADC load
     - at least 55
     - deg
     - 90.14
     - 90.62
     - 90.2
     - +35.14
     - schematic, extracted cal_array
     - met on the schematic
   * - Loop phase margin, calibration feedback with the 200 fF capacitor, sensor and ADC load
     - at least 55
     - deg
     - 84.15
     - 78.33
     - 85.59
     - +23.33
     - schematic, extracted cal_array
     - met on the schematic
   * - Common-mode feedback loop phase margin
     - at least 45
     - deg
     - 87.45
     - 87.28
     - 87.93
     - +42.28
     - schematic, extracted cal_array
     - met on the schematic
   * - Output common-mode error 10 us after the supply ramp, clock running
     - at most 20
     - mV
     - 9.796
     - 7.738
     - 15.65
     - +4.346
     - schematic, extracted cal_array
     - met on the schematic
   * - Input-referred noise, 1 Hz to 10 kHz, estimated from .noise
     - at most 0.2
     - fF
     - 0.06435
     - 0.06635
     - 0.06545
     - +0.1337
     - schematic, extracted cal_array
     - met on the schematic
   * - Smallest coarse step, equivalent capacitance, with mismatch
     - at least 7.8
     - fF
     - 9.007 to 9.319
     - 9.836 to 10.14
     - 8.071 to 8.388
     - +0.2706
     - schematic, extracted cal_array
     - met on the schematic
   * - Largest coarse step, equivalent capacitance, with mismatch
     - at most 11
     - fF
     - 9.456 to 9.852
     - 10.33 to 10.76
     - 8.572 to 8.889
     - +0.2398
     - schematic, extracted cal_array
     - met on the schematic
   * - Fixed code pairs and duties against the computed charge, averaged over 16 cycles
     - at most 0.25
     - fF
     - 0.0005985
     -
     -
     - +0.2494
     - schematic, extracted cal_array
     - met on the schematic
   * - Residual offset after trim, averaged over 16 cycles, whole circuit with mismatch
     - at most 1.5
     - fF
     - 0.01792 to 0.1544
     - 0.02084 to 0.3411
     - 0.2802 to 0.6548
     - +0.8452
     - schematic, extracted cal_array
     - met on the schematic
   * - Scale factor for the 30 fF step after trim, whole circuit with mismatch
     - at least 10.2, at most 13.8
     - mV/fF
     - 11.91 to 11.97
     - 10.85 to 10.92
     - 12.92 to 12.99
     - +0.6502
     - schematic, extracted cal_array
     - met on the schematic
   * - Trimmed offset shift from 27 C to 85 C without re-trim
     - at most 2
     - fF
     - 0.0423
     -
     -
     - +1.958
     - schematic, extracted cal_array
     - met on the schematic (stretch)
   * - Model residual offset against the transistors
     - at most 0.5
     - fF
     - 0.1785
     - 0.09377
     - 0.492
     - +0.00797
     - model against schematic
     - met on the schematic
   * - Self-checking bench of the calibration logic around the model, failed checks
     - at most 0
     -
     - 0
     -
     -
     - +0
     - RTL in Icarus
     - met
   * - Outputs unknown after reset in Icarus
     - at most 0
     -
     - 0
     -
     -
     - +0
     - RTL in Icarus
     - met
   * - Routing violations of the calibration logic in the kit's OpenROAD flow
     - at most 0
     -
     - 0
     -
     -
     - +0
     - gate level, kit OpenROAD flow
     - met
   * - Worst setup slack at the slow and fast corners, 5% derate
     - at least 0
     - ns
     - 4.435
     -
     -
     - +4.435
     - gate level, kit OpenROAD flow
     - met
   * - Worst hold slack at the slow and fast corners, 5% derate
     - at least 0
     - ns
     - 0.0937
     -
     -
     - +0.0937
     - gate level, kit OpenROAD flow
     - met
   * - Smaller of the two signs' total equivalent capacitance at code 31, with mismatch
     - at least 254
     - fF
     - 289.8 to 290.5
     - 316.5 to 317.1
     - 263.8 to 264.3
     - +9.756
     - schematic, extracted cal_array
     - met on the schematic
   * - Settling error 400 ns after a 360 mV output step, 0.5 pF ADC load, outside slow_cold
     - at most 0.5
     - %
     - 0.0321
     -
     - 0.155
     - +0.345
     - schematic, extracted cal_array
     - met on the schematic
   * - Phase margin of the phase-1 unity-gain loop through S_u, sensor and ADC load
     - at least 45
     - deg
     - 73.43
     - 63.68
     - 75.42
     - +18.68
     - schematic, extracted cal_array
     - met on the schematic
   * - Smallest phase margin of the two gain-boost loops, phases 1 and 2 frozen, with mismatch
     - at least 45
     - deg
     - 50.31 to 50.92
     - 50.01 to 50.98
     - 50.43 to 50.45
     - +5.013
     - schematic, extracted cal_array
     - met on the schematic
   * - Largest on-resistance of S_o from 0.19 to 0.71 V
     - at most 10
     - kohm
     -
     - 3.613
     -
     - +6.387
     - schematic
     - met on the schematic
   * - Largest on-resistance of S_u from 0.19 to 0.71 V
     - at most 5
     - kohm
     -
     - 4.259
     -
     - +0.7408
     - schematic
     - met on the schematic

.. results end

Supply current
--------------

The supply current in readout is taken from a transient of the whole circuit with the clock
running, at typical, where the specification sets it.

.. supply begin

.. Generated by scripts/datasheet.py from the report folder; edit the script, not this section.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply current (uA)
     - Limit
     - View
   * - typical
     - 211.5
     - at most 400
     - schematic, extracted cal_array

.. supply end

Offset before and after trim
----------------------------

Before trim the offset is the electrode mismatch itself, +200 fF and -150 fF in the whole-circuit
runs, which at 12 mV/fF would put the output far beyond its swing. After trim it is the 16-cycle
average of the readout output divided by the scale factor of the same run, with two mismatch
samples at every corner.

.. offsets begin

.. Generated by scripts/datasheet.py from the report folder; edit the script, not this section.

From the run through .ci/run with the release bars in a fresh clone of commit b552088 with an empty HOME (signoff 1.6c), schematic cells with the extracted cal_array. The residual is the 16-cycle average of the readout after the search, signed, and the last window is the residual that the final calibration window integrated. The model column gives the model's residual for the same mismatch at that corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mismatch trimmed (fF)
     - Sample
     - Sign, code, duty
     - Residual after trim (fF)
     - Last window (fF)
     - Trimmed scale factor (mV/fF)
     - Model residual (fF)
   * - typical
     - +200
     - 1
     - 0, 21, 1
     - +0.154
     - +0.295
     - 11.97
     - +0.017
   * - typical
     - +200
     - 2
     - 0, 21, 2
     - +0.018
     - -0.252
     - 11.91
     - +0.017
   * - typical
     - -150
     - 1
     - 1, 16, 1
     - -0.098
     - -0.392
     - 11.97
     - +0.234
   * - typical
     - -150
     - 2
     - 1, 16, 0
     - +0.141
     - +0.362
     - 11.91
     - +0.234
   * - slow_cold
     - +200
     - 1
     - 0, 19, 12
     - +0.225
     - -0.271
     - 10.92
     - +0.014
   * - slow_cold
     - +200
     - 2
     - 0, 19, 13
     - +0.047
     - +0.091
     - 10.85
     - +0.014
   * - slow_cold
     - -150
     - 1
     - 1, 14, 15
     - -0.341
     - -0.447
     - 10.92
     - -0.063
   * - slow_cold
     - -150
     - 2
     - 1, 14, 15
     - -0.021
     - -0.227
     - 10.85
     - -0.063
   * - fast_hot
     - +200
     - 1
     - 0, 22, 8
     - -0.428
     - -0.144
     - 12.99
     - -0.824
   * - fast_hot
     - +200
     - 2
     - 0, 22, 9
     - -0.441
     - +0.394
     - 12.97
     - -0.824
   * - fast_hot
     - -150
     - 1
     - 1, 17, 5
     - +0.280
     - -0.537
     - 12.95
     - +0.308
   * - fast_hot
     - -150
     - 2
     - 1, 17, 4
     - +0.655
     - +0.389
     - 12.92
     - +0.308

.. offsets end

The model runs the same search for 200 mismatch values. Its histogram of the residual is below,
and the count of residuals beyond the 1.5 fF limit follows it.

.. figure:: figures/residual_histogram.png
   :alt: histogram of the model's residual offset

   Residual offset of the model after trim over 200 mismatch values across +/-240 fF, made by
   ``model/histogram.py`` from the ``model`` bench run at typical at commit da63e7d (model, with
   its parameters from block runs on the schematic cells and the extracted array).

.. histogram begin

.. Generated by scripts/datasheet.py from the report folder; edit the script, not this section.

.. list-table::
   :header-rows: 1

   * - Model residuals beyond 1.5 fF
   * - 0 of 200

.. histogram end

The model's own search lands where a trim on transistors lands to within the distances in the
last column below, for a nominal part at +200 and -150 fF at each corner: the same sign and code
everywhere, at most one duty step apart, and at most 0.56 fF apart in residual (typical, -150 fF,
where the two searches end a duty step apart). The record is made by
``make model-trims`` (``scripts/model_trims.py``), outside CI.

.. include:: model_trims.rst
   :start-line: 3

Curves
------

.. curves begin

.. Generated by scripts/curves.py (make curves); edit the script, not this section.

.. figure:: figures/curve_step.png
   :alt: output step and settling

   Output step and settling at typical (+240 fF, sign 0, code 25, a 30 fF step of 370 mV into the 0.5 pF ADC load), 0.0275 % left at 400 ns. The specification sets the settling row at slow_cold, and the own row settling_every_corner holds typical and fast_hot to the same 0.5 %. From scripts/curves.py at commit 8544195, schematic cells with the extracted cal_array.

.. figure:: figures/curve_transfer.png
   :alt: transfer and scale factor against signal

   Differential output at the end of phase 2 against the signal, one level a cycle, and the slope between levels, at typical for the three settings of mismatch and code in the legend. The fit within +/-30 fF gives 11.95, 11.95, 11.95 mV/fF. From scripts/curves.py at commit 8544195, schematic cells with the extracted cal_array.

.. figure:: figures/curve_steps.png
   :alt: coarse steps against code

   Equivalent capacitance of every coarse step of both signs at typical, slow_cold and fast_hot without mismatch, typical 9.365 to 9.368 fF, slow_cold 10.228 fF, fast_hot 8.416 to 8.585 fF. From scripts/curves.py at commit 8544195, the sign-off steps deck with every step printed, schematic switches and excitation with the extracted cal_array.

.. figure:: figures/curve_duty.png
   :alt: duty transfer between codes c and c + 1

   16-cycle averages of the output, in fF from code c toward c + 1, against the duty of code c + 1, and their distance from the line between the two codes (at most 0.6 aF). From the codes bench of the run through .ci/run at commit b552088, schematic cells with the extracted cal_array.

.. curves end

Calibration array
-----------------

The array holds 2 x 31 units in groups of 1, 2, 4, 8, 8 and 8 units, placed as an 8 x 8
checkerboard of the two sides inside a ring of dummies, with every group symmetric about the
centre. Every bottom-plate net is shielded, so no code couples into the other side's bus.

.. figure:: figures/cal_array.png
   :alt: cal_array layout

   Drawn layout of ``cal_array``, plotted by ``layout/cal_array.py --png`` at commit b1e1a13
   (drawn layout).

.. array begin

.. Generated by scripts/datasheet.py from the report folder; edit the script, not this section.

From the run of ``signoff run signoff/cal_array.toml`` beside it, verdict SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 40 45 15

   * - Item
     - Result
     - View
   * - Area
     - 6011 um2
     - drawn layout
   * - DRC
     - pass: no violation
     - drawn layout
   * - LVS
     - pass: 64 devices and 15 ports match
     - drawn layout
   * - Smallest and largest step of both sides, equivalent capacitance of the extracted array
     - 8.5119 to 10.236 fF (at least 7.8, at most 11, met)
     - extracted layout
   * - Difference between the p and n totals at code 31, extracted
     - 0 fF (at most 3, met)
     - extracted layout

.. array end

Sign-off time
-------------

Each bench's CPU time is ngspice's own count for its runs, one thread each. ngspice takes these
times from the clock while it analyses, so with every core busy they read above the process CPU
time.

.. cpu begin

.. Generated by scripts/datasheet.py from the report folder; edit the script, not this section.

From the run through .ci/run with the release bars in a fresh clone of commit b552088 with an empty HOME (signoff 1.6c), schematic cells with the extracted cal_array. The checks of both configurations took 96 minutes by signoff's own count.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU a run (min)
     - CPU in all (min)
   * - codes
     - 1
     - 34.8
     - 34.8
   * - drift
     - 1
     - 8.2
     - 8.2
   * - flow
     - 1
     - no ngspice run
     -
   * - logic
     - 1
     - no ngspice run
     -
   * - loop
     - 9
     - 0.6 to 1.0
     - 6.2
   * - model
     - 3
     - 25.1 to 36.0
     - 87.8
   * - noise
     - 3
     - 0.6 to 0.8
     - 2.0
   * - readout
     - 3
     - 2.6 to 2.9
     - 8.3
   * - startup
     - 3
     - 0.6 to 0.9
     - 2.3
   * - steps
     - 30
     - 0.4 to 0.6
     - 14.5
   * - switches
     - 1
     - 0.0
     - 0.0
   * - trim
     - 12
     - 20.5 to 45.6
     - 300.4
   * - all ngspice runs
     - 66
     -
     - 464.6

.. cpu end
