Design notes
============

Each entry is a failure met while building the readout, with its cause and the fix that was
kept. The entries under the first four headings were met in the first cut, those under "Third
version of the front end" while moving to correlated double sampling. Figures are from schematic
simulations (``signoff sim`` at the corner named).

OTA
---

Outputs at the rail in the held operating point
   A 1 Tohm hold could not keep the CMFB control node in place, because the off CMFB switches leak
   about 0.3 nA/um. The floating nodes of ``loop`` and ``noise`` are held with a 1e12 H inductor to
   a source at the transient value instead, which is a DC short, open above a microhertz and
   noiseless.

Sinks and top sources in triode
   The first sizing left the folding sinks and the PMOS top sources without saturation margin at
   slow_cold. Longer L, larger W and retuned cascode-bias diodes fixed it.

Mirror ratio off by a factor of two
   Some mirror devices had L = 2 um against a 4 um reference. The lengths now match.

CMFB offset of 24 mV
   Charge injection of 1 um switches into 100 fF. The switches are now 0.3/0.5 um.

Gain stuck near 57 dB
   The kit NMOS has an Early voltage of only 2 to 4 V at 0.2 to 0.35 V of drain-source voltage,
   even at L = 8 um, so a plain NMOS cascode on the folding node gives about 1.4 Mohm. The NMOS
   cascodes are now gain-boosted by small PMOS-input amplifiers with cascoded loads (73.7 dB at
   typical, 71.9 dB at slow_cold, open loop into 0.65 pF). A first booster pair sat only 0.14 V
   above the cascode gate and gave a boost of 9; a narrower pair with more VSG fixed it. The
   booster load needed its own cascode, because even L = 4 um gave an Early voltage of 3.6 V.

Hold values lost in the sixth digit
   Control variables keep six digits, and the OTA gain turns 1 uV at the summing nodes into
   millivolts at the outputs. The held values are passed as millivolt offsets from a round value.

Noise far above its row
   ``noise`` reads 2.11 fF at typical and 3.90 fF at fast_hot against 0.2 fF. About 0.9 fF is
   flicker noise of the OTA, led by the input pair, the booster pairs and loads, the sinks and
   the top sources; the noise gain of 37 leaves little room. Another 1.9 fF comes from the gate
   current of the input pair and the phase-2 switches, whose shot noise the frozen phase-2
   analysis integrates on the summing node from 1 Hz, while the real circuit resets that node
   every microsecond. Both are open: larger devices in the OTA and its boosters, or a reset
   that cancels the OTA's own low-frequency noise, are the next steps.

Held operating point of ``loop`` and ``noise``
   Holding the summing nodes on fixed sources leaves the OTA open loop at DC, and at fast_hot the
   differential output missed the transient by 10 mV. ``noise`` now ties each summing node to the
   opposite output with its transient difference, and ``cmc`` to the output common mode, which
   holds within 0.01 mV. ``loop`` still holds on fixed sources and fails its own check at
   fast_hot. At slow_cold the operating point of the frozen phase 2 does not converge in either
   bench (every node reaches NaN, "trouble with node vref"), so neither prints a figure there.

``.noise`` stored nothing
   ngspice keeps no ``.noise`` data while a ``.save`` is in force. ``noise`` deletes the saves
   before the analysis.

Excitation and array
--------------------

Operating point failed with every phase low
   The sense nodes, mass and replica plates all floated. Benches now ramp the supply and the
   reference from zero (see below).

Steps varied with the code by 0.1 fF
   With 20 pF of decoupling and a 225 ns time constant, ``vcm`` had not recovered by the end of
   phase 1 after a code change, and the unequal sense-node capacitances turned the error into
   differential charge. The decoupling is 10 pF (110 ns), and select lines change 10 ns into
   phase 1.

Summing-node leakage of 0.7 to 1.25 nA at fast_hot
   Gate current of the on NMOS switches, up to 425 pA/um2 at 1.32 V and 85 C. The sense shorts
   were cut to 0.15/0.13 um and the phase-2 switch to 3 um. About 340 pA per summing node remains
   at fast_hot, against the plan's 60 pA. It is equal on both sides and repeats every cycle, so
   the trim removes it; it is an open item for the drift row.

Each selected group added 0.28 fF at fast_hot
   The replica pull-down was much faster than the mass pull-up, so the sense node dipped 170 mV
   while the mass floated, the bottom plates reached -0.15 V and opened the short-channel sense
   shorts. The pull-downs now match the pull-ups (about 0.8 ns) and the NMOS gates move 0.2 ns
   after the PMOS gates. The residue is 0.06 fF per group at fast_hot.

Comparator and phases
---------------------

Dynamic latch resolved before the preamplifier
   The first comparator's latch resolved on its own before the preamplifier had developed a
   signal, and with stronger pull-ups its offset was still above 6 mV. It was replaced by a
   static PMOS preamplifier with rppd loads and a PMOS-input StrongARM latch.

Hysteresis from the output latch
   The set-reset gates loaded the latch differently for each stored state (3.3 mV of
   hysteresis). Two equal inverters now sit in front of the set-reset latch.

Phase gap too small
   One delay cell gave 1.1 ns of non-overlap at typical. Three ``dlygate4sd3`` cells in each
   path give 3.59 ns at slow_cold.

Seventeen transfers in a window
   Gating the resets with phase 1 only released them in phase 2 of the reset cycle, so a window
   integrated 17 transfers and the null sat at c + d/17 while readout averages c + d/16 (up to
   0.5 fF). ``wrst`` now holds both resets through the whole reset cycle.

Strobe glitch
   ``dec`` falls only after the next ``phi1d`` edge, so a strobe taken straight from ``phi1d``
   fired a full-swing glitch at the start of the next cycle. The strobe uses a copy of ``phi1d``
   delayed by two more cells; the glitch is below 1 mV at every corner.

Whole circuit
-------------

Operating point of the whole circuit
   With the supply on at t = 0, the operating point had to resolve the non-overlap latch and the
   comparator, and gmin and source stepping ended in NaN. Every whole-circuit bench now ramps the
   supply and the reference from zero over 1 us, which is also how the part powers up.

Logic lost after a second transient
   The readout and codes decks first ran several transients in one ngspice session, with
   ``alterparam`` and ``reset`` between them. The Icarus co-simulation does not start again: the
   second transient reported 15 of 0 inputs and the array never took its code. Each pass is now
   its own ngspice run, driven by ``benches/runner.py``.

Timestep failures with a loose transient tolerance
   XSPICE cuts ``trtol`` to 1 for the whole circuit when the logic is present. Raising it back
   with ``xtrtol`` halved the run time, but the transient then stopped with a timestep too small
   at clock edges (at 4 in two trim runs near 45 us, at 5 and 7 within the first 10 us), also
   with wider bridge delays and a ``minbreak``. The benches keep ``trtol`` at 1. A repeated
   transient in the same session cannot help, because Icarus refuses to run the logic a second
   time and ngspice then waits for ever, so a run that stops early fails at once.

Timestep failure at the stretched clock
   The readout's stretched phase 2 came from the maximum of the clock pulse and a hold pulse,
   and the hold rose 10 ns before the clock's own phase-2 edge. The kink stopped the transient
   at 20.494 us at typical with Gear. The hold now moves only while the clock is already in
   phase 2.

Simulation time
   The first whole-circuit deck ran at about 23 s of CPU per simulated microsecond with
   ``reltol=1e-4``. About 860 timepoints a cycle came from the clock edges through the standard
   cells and from the 5 ns print step, which also caps the internal step. Default tolerances and
   a 20 ns step bring it to about 13 s of CPU a microsecond with Gear integration, and the
   trapezoidal rule takes a third fewer timepoints again (12 us of the trim run: 5670 against
   8282, with the output equal to 0.02 mV). The trapezoidal rule put a numerical tail on the
   settling of the stretched phase 2, though (0.58% at slow_cold against 0.04% with Gear), so
   the readout passes keep Gear. The status
   outputs of the logic (code, duty, done, out of range) no longer pass through kit buffers,
   since they reach only the testbench.

Third version of the front end
------------------------------

Plate drivers fighting each other
   The NMOS plate drivers took their gates from a chain of three inverters after the phase, so
   they were on in the same phase as the PMOS drivers. The mass reached only 0.16 V in phase 2
   and a unit moved 2.4 fF instead of 9.3 fF. ``steps`` showed it at once (a range of 74 fF at
   typical). The NMOS gates now come one inverter after the PMOS gates, which keeps the rising
   plate first on both edges, and ``steps`` reads 9.31 fF for every step and 289 fF of range.

Coarse steps bent fast and hot
   With the third front end ``steps`` read every step within 9.307 to 9.319 fF at typical, but
   fast and hot each selected group seemed to add 0.38 fF (0.67 fF for a group of 8), so the
   7-to-8 swap read 7.95 fF nominal and 7.51 fF with mismatch. Three changes of the switches did
   not explain it (sense shorts at L = 0.35 um, mass switches at half or twice the width, longer
   mass switches). Scaling the mass switches' width with the group size moved the group-of-8 error
   from -0.86 to +0.65 fF, and a probe of one group of 8 found the cause in the bench: an idle
   group's off NMOS mass switch, with its gate and the mass at 0 V in phase 1, leaks about 8 nA
   from the bottom plate, which the sense short holds at the summing node, into the mass. The
   bench read the phase-1 charge at 450 ns, so the last 50 ns of that leakage (0.43 fC for a
   group of 8) counted as if it were integrated, and it vanishes for a selected group. In the
   circuit the OTA holds the summing node in unity gain through phase 1 and absorbs it. The bench
   now reads the phase-1 charge at 495 ns, where S_u opens, and fast and hot every nominal step
   lies within 8.34 to 8.49 fF (the unit is 8.4 fF at cap bcs); typical reads 9.312 to 9.314 fF.

Clock edges through delay chains
   Each non-overlap delay of the first cut was a chain of delay cells, and every cell added a
   sharp edge of its own to each clock edge. The phase generator now delays each phase with an
   rppd and cap_cmim RC node that drives only the other phase's NOR gate, and the plates follow
   the phases through one or two inverters.

Strobe racing the hold latch
   The hold latch was transparent while ``clk`` was low, and the strobe, which is a late copy
   of ``clk`` gated by the held value, could still be high when the latch opened on a new
   ``hold``. A 30 us run at typical showed one decision flipped by the glitch. The latch is now
   transparent only while both ``clk`` and its late copy are low.

Noise estimate per sample
   The first cut integrated the summing-node gate current on the feedback capacitor from 1 Hz.
   ``noise`` now freezes each phase for its own ``.noise`` run and combines the OTA's
   input-referred spectrum through the sample's transfer with the two sampled variances, folded
   into the band (``benches/noise_estimate.py``). It estimates 0.062 fF at typical, 0.064 fF at
   slow_cold and 0.063 fF at fast_hot, led by the phase-1 sample.

Settling with the whole summing node
   With the stators on the OTA inputs each summing node carries about 2.3 pF. Phase 2 settles
   as one exponential (the error falls 2.8 times every 100 ns and the inputs differ by 5.5 mV at
   most, so the pair does not slew), so settling at 400 ns follows the input pair's gm. With the
   80/1 um pair at 30 uA the time constant was 97 ns fast and hot, where the pair has the least
   gm/ID, and ``readout`` read 1.59% there and 0.69% at typical against 0.5%. The row is set at
   slow_cold, so it gated none of this. The pair is now 160/0.5 um at the same current and gate
   area, deeper in weak inversion, with gm/ID 20.5 in place of 14.6 fast and hot (0.61 mS
   against 0.44 mS). More tail current bought less on a short copy of phase 2 fast and hot:
   0.17% with a 90 uA tail against 0.18% at 60 uA. ``readout`` now reads 0.032% at typical,
   0.019% at slow_cold and 0.155% at fast_hot with 211.5 uA of supply current at typical, and
   0.032, 0.145, 0.195 and 0.074% at the crossings slow_cold_bcs, fast_hot_low, fast_cold_high
   and fast_hot_wcs (``signoff sim`` of ``readout`` at commit 343ee0b, schematic cells with the
   extracted array). At fast_cold_high the figure comes from a slow drift after the exponential
   has settled, which follows the output common mode through the stretched phase 2. The own row
   ``settling_every_corner`` holds typical and fast_hot to the same 0.5%.

Booster margin in phase 1 with the faster pair
   The stronger pair raised the phase-1 unity-gain crossover from 26 to 42 MHz at slow_cold, and
   the boosters' phase-1 margin fell from 48.0 to 42.8 degrees. The booster's NMOS mirror at
   4/2 um put its pole at ``adn`` near the boosters' 60 to 77 MHz crossover. At 2/1 um the
   booster margin is 50.0 to 51.0 degrees with two mismatch samples at the three corners
   (``signoff sim`` of ``loop`` at commit f13776a). More booster current (a 30/2 um tail) made
   it worse, 41.9 degrees, and a 1/0.5 um mirror failed the loop bench's own operating-point
   check.

Whole-circuit transient settings
   Each setting was tried on the whole trim at typical with +200 fF (234 us), or until it
   stopped. Gear integration with the 100 ns step limit stopped with a timestep too small at a
   clock edge at every transient tolerance tried: at 51 us with ``xtrtol`` 7, at 39 us with 3 and
   at 56 us with 1, and also with ``rshunt`` and with KLU. The trapezoidal rule with the 100 ns
   limit stopped at 36 us. The trapezoidal rule at ``xtrtol`` 7 and a 20 ns limit ran through,
   but rang after the edges and ended on code 22 with 5.1 fF left. Gear at ``xtrtol`` 7 with the
   20 ns limit ran through and agreed with the trapezoidal rule at trtol 1 (code 21, duty 7,
   0.136 against 0.134 fF, window 0.469 against 0.456 fF) in 974 s of CPU instead of 1119 s.
   In the whole sign-off run, though, it stopped in two of the twelve trim runs, both at the
   strobe of the second window (41.003 us, typical sample 2 and slow_cold sample 1), and in the
   ``codes`` pair at c = 7 (21.5 us). The trapezoidal rule at trtol 1 ran both failing trim cases
   through (residuals 0.21 and 0.25 fF), so ``trim`` and ``codes`` keep it, at about 4.8 s of CPU
   a simulated microsecond. In the next whole run the trapezoidal rule in turn stopped one of
   the twelve trims (slow_cold, -150 fF, sample 1) at the strobe of 77.004 us, where the hold
   latch's internal nodes rang from one time point to the next. ``xmu`` 0.4 blends a little
   backward Euler into the rule to damp that ringing, and in the whole run through ``.ci/run``
   at commit e583ea1 the case ran through (0.101 fF). The typical and slow_cold trims moved by
   at most 0.01 fF against the run without it (typical +200 fF sample 2: 0.207 to 0.198 fF).
   The same run stopped another trim (slow_cold, -150 fF, sample 2) at 131.5 us, 5 ns after a
   clock edge, naming ``vref``. That stop is not understood yet and is listed in
   ``signoff/pending``. ``readout`` and ``startup`` have no logic and run Gear at the default
   trtol of 7. In ``startup`` that moved the output common-mode error from 7.30 mV (trapezoidal)
   to 10.64 mV at typical, against 9.64 mV from Gear with ``reltol`` 1e-4 and a 2 ns step limit.

Transient tolerance for speed
   Over the first 40 us of the trim at typical with +200 fF, ngspice with the logic's XSPICE
   devices (trtol forced to 1) takes 284 s of CPU. Putting trtol back to 7 (``xtrtol``) with the
   damped trapezoidal rule takes 127 s, and ``chgtol`` 1e-13 on top 98 s, with the differential
   output within 1.3 mV of the trtol-1 run at every sampled instant. Neither held in the twelve
   trim runs with mismatch. With both, four runs stopped with a timestep too small (slow_cold at
   1.55 us, twice, and at 31 us, typical at 23.03 us), and ``chgtol`` 1e-12 stopped already in
   the supply ramp. With ``xtrtol`` 7 alone two runs stopped within the first ten minutes
   (typical +200 fF sample 2 at 53.0 us and -150 fF sample 1 at 77.003 us, both naming ``vref``).
   The 53 us case, run alone to 54 us, stops again; it runs through with an ideal 10 pF in place
   of the cap_cmim decoupling on ``vref``, or with ``xmu`` 0.3, and stops with Gear, so the stop
   hangs on small numerical differences and no cause was found. An ideal capacitor there
   changes neither the time points nor the iterations of a run that does not stop. Worse, the
   whole trim at typical with +200 fF and ``xtrtol`` 7, which ran through in 745 s of CPU
   (3.2 s a simulated microsecond), ended on code 13 with 165 fF left and a scale factor of
   4.3 mV/fF, against code 21, duty 7 and 0.13 fF at trtol 1. So trtol 7 is not only fragile but
   wrong over a whole search. ``trim`` and ``codes`` keep trtol 1, and the CPU aim of 2 s a
   simulated microsecond is not met (4.8 s). The integration setting of both decks now sits in
   one include, ``benches/cosim.inc``.

Second try after a stop
   With the extracted array the ``codes`` pair at c = 3 stopped at 55.504 us with a timestep too
   small (node ``clk``), where the schematic array had run through. Such stops move with any
   small numerical change, so the command benches (``trim``, ``codes``, ``drift``) now run a pass
   that stops once more with ``xmu`` 0.3 in place of 0.4, and print how many passes ran again and
   where each first stopped. A pass that stops twice, or fails in any other way, still fails the
   bench. ``trim`` became a command for this, one ngspice run per case as before.

Cheaper steps
   ``steps`` ran Gear with a 10 ns step limit, 93 s of CPU at typical for 67 cycles. The damped
   trapezoidal rule with a 50 ns limit takes 44 s and reads every figure within 0.01 fF of it
   (typical 9.3119 to 9.3142 fF against 9.3118 to 9.3141 fF, fast_hot 8.337 to 8.500 fF against
   8.336 to 8.493 fF, range 288.71 and 261.62 fF unchanged).

Logic clock on the clock edge
   With Gear and ``xtrtol`` 7 the trim still stopped with a timestep too small at clock edges,
   at slow_cold at 125.5 us (node ``clk``) and at typical with a 100 ns step limit at 39 us.
   ``lclk`` rose within a nanosecond of phase 1, so the co-simulated logic was called and its
   outputs moved among the edge's own time points. Delaying the logic's outputs by 20 ns in the
   model ran the failing case through, while 1 ns bridges did not. ``lclk`` now comes from an RC
   of 90 kohm and 400 fF and two inverters, 27 ns after phase 1 at typical (22 to 34 ns over the
   corners), which is still early in phase 1. The trim then ran through at typical and slow_cold
   with +200 fF and at slow_cold and fast_hot with -150 fF. The 100 ns step limit still stopped
   the transient, during the supply ramp, so the 20 ns limit stays.

Decoupling on ``vref``
   Many of the stopped transients named ``vref``, which was a node of about 10 ps behind the
   50 ohm source. A 10 pF cap_cmim now decouples it inside ``excitation``. It did not cure the
   stops, which follow the 100 ns step limit, but it keeps the 1 mA plate-driver pulses off the
   reference pin.

Signal one cycle early in ``codes``
   The pair runs moved the signal source and the code inputs at the same instant. A code reaches
   the array only at the next ``lclk`` edge, through the logic's register, while the signal acts
   at once, so the average of code c + 1 took in one cycle of the 30 fF step. For the pair at
   c = 3 it sat 1.9 fF away from the line through the duty averages. The signal now moves one
   cycle after the code.

Drawn array
-----------

Bottom plates coupled through the routing
   The first drawing of ``cal_array`` passed DRC, LVS and its own row, but with the extracted
   netlist ``steps`` read steps from -29 to +34 fF at slow_cold. Its bottom-plate tracks ran side
   by side (13.4 fF between bp_n1 and bp_n2, 5.4 fF between bp_n0 and bp_p1) and crossed the other
   side's bus, and the substrate under the array was left floating. In the circuit an idle
   group's bottom plate is shorted to its summing node, so every such coupling from a selected
   group's moving plate lands in a summing node, and how much depends on the code. The array's
   own deck had missed it because it grounded the idle groups' pins. The array is now drawn with
   every bottom-plate net shielded: each Metal5 plate sits in a vss sheet under a top plate that
   covers it, a vss plane on Metal4 runs under the block, the Metal3 tracks run between vss walls,
   and a substrate ring ties the substrate to vss. The extraction finds no capacitance left
   between two bottom-plate nets or to the other side's bus, and the own deck now ties idle
   groups to their summing node as the circuit does.

Unit size with its fringe
   Covering each Metal5 plate with its top plate adds 0.35 fF from the plate's ring to every
   unit, exactly in proportion, so all steps stayed equal but 0.35 fF large (10.555 fF at
   slow_cold, 0.45 fF from the 11 fF limit before mismatch). The unit is now 2.39 um square
   (8.95 fF of MIM), so that with its fringe it is again 9.3 fF. ``steps`` on the extracted array
   then reads 9.365 to 9.368 fF at typical, 10.228 fF at slow_cold and 8.42 to 8.58 fF at
   fast_hot, with ranges of 290, 317 and 264 fF. With the ten mismatch samples of each corner
   (``signoff sim signoff/semicap_trim.toml steps`` with the steps deck of commit 5a1ffcc) every step
   lies within 8.07 fF (fast_hot) and 10.76 fF (slow_cold), and the smaller range is 263.8 fF.

Printed figures lose the steps
   The first readings of the phase-1 charge through ``meas`` quantised the steps of the mismatch
   samples to sixths of a femtofarad fast and hot. The measuring node integrates the summing
   nodes' DC leakage through 1 Tohm from the operating point, over a kilovolt with mismatch, and
   ``meas`` keeps the seven digits that it prints. The deck now reads the charge from the
   linearised vector on a 5 ns grid.

Whole trims on the extracted array
   In the whole run of the working tree at commit b1e1a13 ten of the twelve trims ran through
   with residuals of 0.04 to 0.63 fF (typical 0.04 to 0.14 fF, slow_cold 0.22 and 0.33 fF,
   fast_hot 0.15 to 0.63 fF) and scale factors of 10.8 to 12.9 mV/fF. Both slow_cold runs of
   sample 2 stopped with a timestep too small (+200 fF at 72 us, node ``vref``; -150 fF at
   153 us), and their second tries with ``xmu`` 0.3 both stopped at 77.006 us, the strobe of the
   fourth decision cycle. The two rows stay in ``signoff/pending``.

Drift bench
   ``drift`` trims +200 fF at typical, then holds the code and duty found at 27 C and at 85 C in
   fixed-code mode. In the run through ``.ci/run`` at commit fc1fa03 the trim's first pass
   stopped at the strobe of 185.004 us and its second try with ``xmu`` 0.3 ran through. The held
   residual moved by 0.030 fF from 27 C to 85 C (stretch row offset_drift, at most 2 fF). The
   same run's two failing trims stopped twice each, at 72 and 77.006 us and at 153 and 77.006 us,
   as in the whole run of the working tree. Most stops met so far fall on the strobe of a
   decision cycle (41.003, 77.004, 77.006 and 185.004 us), where the comparator regenerates from
   a nearly balanced input, and the rest on a clock edge (72, 131.5 and 153 us).

Third try with Gear
   The two slow_cold trims of sample 2 were run again from the second-try decks of the CI run at
   fc1fa03, alone, with one setting changed each time. ``rshunt`` 1e12 beside ``xmu`` 0.3 (0.5 pA
   at most into a summing node) took -150 fF through (residual 0.057 fF) but stopped +200 fF at
   160.504 us, 4 ns after a clock edge, naming ``clk``. Gear at trtol 1 and the 20 ns limit, with
   or without ``rshunt``, took both through: +200 fF ends on code 19, duty 13 with 0.002 fF and a
   scale factor of 10.81 mV/fF in 2148 s of CPU, and -150 fF on code 14, duty 15 with -0.062 fF
   in 1476 s. The stops still have no cause that we can show. Every stop so far falls on a clock
   edge or a strobe, where many kit cells switch within a few nanoseconds, and each one moves or
   vanishes with a small numerical change. So a pass that stops twice now runs a third time with
   Gear, and the trim bench may take 150 minutes. A stop on the third try still fails the bench.

Model
-----

Idle bottom plates on the summing nodes
   The first model put the readout offset at a held code about 3 fF from what the steps bench
   and the offset at code 0 gave together (typical, +200 fF, code 21). The extracted array has
   9.6 to 88.8 fF from each bottom-plate net to vss (316 fF on side p, 308 fF on side n), and
   ``sense_p`` carries 20.2 fF more to vss than ``sense_n``. An idle group's bottom plate is
   shorted to its summing node, so its capacitance to vss hangs on that node, while a selected
   group's hangs on the mass. The summing nodes' common mode falls 22.6 mV over phase 2 at
   code 0 (34.5 mV slow_cold, 9.6 mV fast_hot) and rises about 0.28 mV per fF of array selected,
   so each code turns a different common-mode move into differential charge: +1.07 fF at code 0
   and -1.97 fF at code 21 on side n at typical. The steps bench holds both summing nodes still
   and cannot see it. The search trims it out at its own code, so the residual is not at risk,
   but the offset is not linear in the code. The model now reads these capacitances from the
   extracted netlist and the move from its block run.

Agreement fast and hot
   With that term the model agrees with held-code runs of the whole circuit to 0.159 fF at
   typical and 0.025 fF at slow_cold, but misses by 0.558 fF at fast_hot (limit 0.5 fF). Codes
   held from sources there show the gap growing with code and mismatch (0.33 fF at code 22 with
   +200 fF, 0.06 fF at code 16 with +150 fF, within 0.02 fF at codes 7 and 8). The OTA offset
   moving with its input common mode, which correlated double sampling does not remove, explains
   about 0.12 fF. The model takes switch leakage as one figure measured at code 0, so we
   measured the leakage of the array switches against the code: the model's steps block run at
   fast_hot (from the CI run at d5d3935), read over the last 300 ns of each phase 2, drifts by
   0.020 fF per 500 ns at code 22 and 0.030 fF at code 31 of either sign, against 0 at code 0.
   That is ten times too small, so leakage is not the cause. The same block run shows a part of
   the gap: it turns charge into capacitance with the source's 0.6 V, while the mass, behind the
   50 ohm feed and its driver, steps by 599.38 to 599.40 mV at fast_hot at every code. The model's
   array is then 0.1% weak, which moves its residual by about +0.2 fF at +200 fF (code 22, units
   on side n) and -0.16 fF at -150 fF, the direction of the gap (+0.56 and -0.29 fF). Dividing by
   the mass's own step in the block run was the next change. The rest of the gap came from the
   window path, below.

Window loss
   The row held the model's code and duty on transistors and compared readout residuals only, so
   the path that picks the code was never compared. At typical with +200 fF the model's own
   search ended at +0.61 fF while ``make trim`` ended on code 21, duty 2 at -0.20 fF. Window runs
   on transistors showed why: a calibration window loses about 2.8% of its held output in every
   later cycle at typical (2.2 to 2.8% over the corners), ten times what finite gain explains
   (0.25%), and the loss shrinks a little as the output grows. The model read the transfers of
   code c + 1, which come first in a window, too strongly, and its search ended a duty step
   early. It now takes the loss as a share of the held output plus a part in its cube, fitted
   from three windows at code 0 (no mismatch, +8 and -8 fF); the cube part is held beyond the
   largest output measured, since it would run away in the saturated coarse windows. The model
   then ends on code 21, duty 2 at typical, as the transistors do, and the bench runs one window
   on transistors at the model's final code and duty. Where in the feedback cell the loss
   arises was not isolated; the channel charge of S_o on the floating feedback node is a
   candidate that no run has shown.

Moves at the trim codes
   The model took the summing nodes' common-mode move as a line through codes 0 and 8. The bench
   now measures the move on transistors at the two codes of the first search on each side and
   the model uses those. The line was within 0.2 mV there, so it was not the main error, and
   the whole circuit reads about 0.26 mV more than the block runs fast and hot (18.53 against
   18.27 mV, model bench at commit 3820bdb).

Read-back of side p
   Only side n's codes 8 and 7 set the group steps, and side p's are printed as checks (within
   0.017 fF after side n's correction). A charge that follows the move grows with the code much
   as a step error does, so each side's own correction would absorb it, and with it a wrong
   replica such as the planted fault.

Noise terms from the noise deck
   The OTA noise factor and the flicker term were typed in (1.5 and 0.02 fF). The model bench now
   runs the noise deck at the corner and takes them from its ``.noise`` runs: a noise factor of
   1.9 to 2.5 and a flicker term of 0.0015 to 0.0020 fF over the three corners.

Agreement after the window loss
   With the window loss, the moves and the mass's own step, the row reads 0.178 fF at typical
   (commit da63e7d) and 0.492 fF at fast_hot (commit 3820bdb, with the resized input pair;
   0.477 fF before it), the window part 0.006 and 0.304 fF. Fast and hot both the readout and
   the window miss by a charge that follows the summing nodes' capacitance imbalance and grows
   with the code: -0.28 and -0.45 fF at codes 22 and 23 on side n, +0.20 and +0.30 fF at codes 17
   and 18 on side p, against about 0.1 fF at typical. Its cause is not found; the common-mode
   kick of the mass step settling incompletely is a guess that no run has tested. The planted
   replica fault reads 2.38 fF at typical (a copy at commit 17e2886).

Scale factor of a held dithered code
   ``codes_pair.sp`` takes the scale factor from four cycles after the 30 fF step against the
   16-cycle average before it. At a duty other than 0 the four cycles see a different share of
   codes c and c + 1, so the held scale factor of ``drift`` reads 12.35 mV/fF at duty 2 against
   11.87 mV/fF. ``offset_drift`` divides both residuals by their own such figure, so its result
   moves by a few percent of 0.03 fF. The model bench converts its held averages with the scale
   factor of its own block run instead. The ``codes`` bench steps at duty 0 and is not affected.

Comparator offset
   The model's block run finds the comparator's offset by bisection, one fresh transient per
   strobe, because strobes 1 us apart read the previous decision back (the output latch's
   hysteresis). It reads 4.16 mV at typical, -1.09 mV slow_cold and -1.88 mV fast_hot without
   mismatch, so most of it is systematic and above the 3 mV sigma planned. In the search it
   costs about 0.1 fF, because a window integrates 38 mV per fF.

Logic and datasheet
-------------------

Decision cycle guarded twice
   The logic bench runs ``trim_ctrl`` in Icarus under cocotb with the model as comparator, on
   the circuit's timing (``lclk`` 25 ns into phase 1, the strobe 5 ns in). The array is held
   through the decision cycle both by the averaging count and by the select registers, so the
   bench's decision-cycle check fails only when both guards are removed.

Load and start in a decision cycle
   A ``load`` or a rising ``start`` on the ``lclk`` edge that starts a decision cycle took effect
   at once. With a sign decision of 1 and a load of code 5 in cycle 16 of window 1, ``sel_n``
   went from 011000 to 000110 and ``cal`` fell after the phase generator had already skipped
   phase 1. ``trim_ctrl`` now keeps such a request, with its code and duty, and acts on it at
   the next edge, which falls in an ordinary phase 1. In an Icarus comparison over 200000
   random cycles (not committed), none with a load or start on such an edge, the outputs matched
   the previous logic's on every cycle, while with requests allowed on those edges 1822 cycles
   differed. The logic bench now gives the comparator's decision only from its strobe on,
   unknown before the first strobe, and drives ``load`` and ``start`` during a search, three of
   each on the edge that starts a decision cycle. On the previous logic it fails 78 checks.
   At commit 34260f6 the flow routes with no violation, 4.435 ns of setup slack and 0.094 ns of
   hold slack (``signoff sim`` of ``flow``).

Logic mutants
   Two planted faults guard the logic bench beside the range fault: the decision sampled on
   the edge that raises ``hold``, before the strobe (6 failures), and a ``load`` ignored while a
   search runs (32). Hand-made mutants run through the bench at commit c553722, each on a copy:
   a start ignored mid-search, a start or load dropped or acted on at once on the edge that
   starts a decision cycle, a held load read one edge late, the dither count off by one, the
   duty compared with ``<=``, the readout count stepping by 2, ``hold`` a cycle early or two
   cycles long, both decision-cycle guards removed, no guard on the code-31 step (caught by
   ``fixed_code`` alone), ``wrst`` a cycle late, ``done`` kept on start, the sign inverted, a
   start level restarting the search, and the out-of-range flag kept on start or on load were
   all caught. Two are still missed. The waiting flags left out of reset pass, because Icarus
   takes an unknown ``if`` condition as false, although in silicon a random flag could load
   garbage on the first edge after reset. Which of ``load`` and ``start`` wins on one edge is
   not set by the plan, and no test covers it. Taking ``hold`` from the registered ``cal`` and
   removing only one of the two decision-cycle guards behave exactly like the design.

Curves and the readout's exit code
   ``make curves`` takes its corner header from the startup bench, because ``signoff sim``
   exits 1 when a row is missed at a corner that the row does not name, and the readout bench
   at typical read 0.69% settling before the input pair was resized. ngspice resolves an ``.include`` from the folder it runs in,
   not the deck's, so the curve decks include their header and cells by absolute path.

Cost and robustness of the whole-circuit runs
---------------------------------------------

The entries below come from experiments outside the sign-off on the trim deck as ``signoff sim``
writes it (+200 fF, schematic cells with the extracted array), each cycle profiled by pausing the
transient at fixed instants and reading ``rusage`` in between. Seconds are this machine's; the
counts are what compare.

Where the iterations go
   Over cycles 15 to 25 of the trim at typical (the first window, output saturated) a cycle
   takes 1496 Newton iterations: 535 in the 10 ns after the rising clock edge, 524 after the
   falling one, 199 from 10 to 45 ns (the OTA leaving saturation and the ``lclk`` edge), and
   70 and 168 in the settled stretches of phase 1 and phase 2. There are 272 accepted and 85
   rejected time points a cycle, at 4.2 iterations each. Raising ``itl4`` from 10 to 40
   changed no count, so every rejection is a truncation-error rejection, not a Newton failure.
   None of these changed the counts by more than 2%: the booster outputs held at a fixed bias,
   the comparator never strobed, the clock from an ideal source in place of the kit inverter,
   the hold latch held closed, the bias current from an ideal source, cap_cmim without its
   55 mohm plate resistance, KLU against Sparse 1.3, ``xmu`` from 0.1 to 0.5, ``abstol`` 1e-10
   and ``vntol`` 1e-5. The time points follow the charge tolerance: ``chgtol`` 2e-14, 3e-14
   and 5e-14 (default 1e-14) cut the iterations a cycle to 1312, 1235 and 1120. Gear took 1948.
   ``perf`` puts 77% of the CPU in the PSP evaluation (about 350 instances), so the cost of an
   iteration follows the transistor count, and the cost of a trim the iterations.

Decisions flipped at trtol 7
   The trim at typical, +200 fF, with ``xtrtol`` 7 ended on code 13 with 164 fF left. Its
   window outputs read +1042, +841, +987 mV and on, all saturated positive, yet the decision
   of the second window was taken as 0. At the strobe's fall (41.501 us) a single time step of
   485 ps carried ``clk`` from 1.2 to 0.83 V, and the solver settled the StrongARM in the
   opposite state before it was cleared, which reset the output latch. In another run the
   fourth window flipped on the strobe's rise, where one 807 ps step spanned the whole
   regeneration. At trtol 1 the same edges take 20 to 35 ps steps and decide correctly. The
   circuit is not marginal there: the preamplifier outputs sit 0.5 V apart. The trim now gives
   the integrator a breakpoint every 100 ps from 2.5 to 8.5 ns after the rising clock edge and
   from 0 to 3.5 ns after the falling one, in each of the ten decision cycles (a zero-valued
   source in ``benches/runner.py``). With it, trtol 7 took the search at typical, +200 fF,
   sample 1 to code 21 as trtol 1 does, but a duty step lower: its tenth window, at code 21 and
   duty 1, read -0.106 fF against +0.264 fF at trtol 1. trtol 7 stays out.

A looser charge tolerance
   ``chgtol`` raises the floor of the charge that the truncation error is judged against, which
   matters for the small nodes of the kit cells. On the nominal trim at typical with the strobe
   breakpoints, 5e-14 took 247,154 iterations against 328,223 and ended on the same code and
   duty with the residual 0.025 fF and the last window 0.024 fF from the default's; 2e-14 took
   287,607 and moved them by 0.012 and 0.011 fF. Over the twelve sign-off trims, though, 5e-14
   stopped four passes with a timestep too small early in the run (1.563 us twice, 5.505 and
   10.505 us), so the default stays.

Strobe breakpoints at trtol 1
   In the run through ``.ci/run`` at commit c8335c6 the twelve trims ended on the same sign,
   code and duty as in the run at commit d5d3935, with the same residuals to the third decimal
   wherever both took the same integration. The nominal trim at typical (``make trim``), which
   stopped at the tenth strobe (185.004 us), and slow_cold -150 fF sample 2, which stopped at
   153 us and 77.006 us and needed Gear before (-0.062 fF), now run through on their first try
   (-0.059 fF). The breakpoints add about 2% of time points.

A stop at an ordinary clock edge, slow and cold
   slow_cold +200 fF sample 2 stops with a timestep too small at 72.000 us, the clock source's
   breakpoint at the start of an integrating cycle, with or without the strobe breakpoints and
   with the strobe gate's inputs reordered. The run spends about 110,000 iterations there while
   its rejected time points grow by only about 220, and ngspice named ``vref`` once and no node
   in the other runs, so the step collapses with few Newton failures. A pause at 71.99 us,
   ``abstol`` 1e-10 or an ideal 10 pF in place of the ``vref`` decoupling each take the run
   through, and ``abstol`` 1e-11 or ``rshunt`` 1e12 do not, so the stop hangs on small
   numerical changes and
   its cause is not found. The ``codes`` pair at c = 3 stops in the same way at 55.504 us,
   4 ns after a falling clock edge, as it did at commit fc1fa03. The second try of such a pass
   now runs Gear, which has taken every stopped pass through so far; the damped trapezoidal rule
   with ``xmu`` 0.3 stopped the trim again at 81.504 us.

   With the resized input pair (run through ``.ci/run`` at commit b552088) slow_cold +200 fF
   sample 2 ran through on its first try, while slow_cold -150 fF sample 2 stopped at 67.000 us
   and the ``codes`` pair at c = 15, sign 1, at 45.504 us; both ran through with Gear. The
   model's readout block run, a Gear deck, stopped at slow_cold at 27.5046 us, 4.6 ns after a
   clock edge, and stopped again at the same time with Gear. Run alone, the trapezoidal rule and
   Gear with a charge tolerance of 5e-15 each took it through, and Gear with ``reltol`` 5e-4
   too; the trapezoidal rule read the offset 0.25 mV away from Gear's. A deck that already
   integrates with Gear now gets the tighter charge tolerance on its second try.

Logic that never loaded
   ngspice lowercases the path in a d_cosim ``sim_args``, so in a checkout under a folder with
   capitals Icarus could not open the logic, and the trims ran on with dead logic or waited for
   ever. The runner now copies the compiled logic into each run folder and the decks name it
   there, the runner stops a pass as soon as Icarus reports that it cannot open the file, and
   each co-simulated deck pauses at 1.5 us and quits unless the logic's ``alive`` output (held
   high by the co-simulation wrapper) is high.

Gain boosters' own loops
   Each booster's loop is broken at its cascode's gate on a copy of the netlist with a 0 V
   source there (``benches/loop_bench.py``). In phase 2 the margins are 54 to 57 degrees at
   about 60 MHz, and in phase 1, with the OTA in unity gain, 47 to 49 degrees, the least
   47.4 degrees (typical, mismatch sample 1). The row asks for 45.

Drift from a placed code
   ``drift`` spent most of its time on a whole search, whose result the trim rows already
   prove. It now holds codes 20 and 22 at 27 C, places the code and duty where the line through
   their readouts crosses zero, as a part trimmed in production would be, and holds that code at
   27 C and at 85 C: 83 us of whole-circuit transient in place of 294 us.

Shorter averages of undithered codes
   An undithered code puts the same charge into every cycle, so ``codes`` averages codes c and
   c + 1 at duty 0 over 4 cycles and only the dithered settings over 16: 279 us of transient for
   the four pairs in place of 375 us.

CPU of the sign-off
   The run through ``.ci/run`` at commit c8335c6 (8 jobs on 8 cores) took 374 CPU-minutes of
   user and system time and 56 minutes of wall time, against 180 CPU-minutes aimed at. The
   twelve trims took 280 of the 382 minutes that ngspice counted, 19.7 to 23.0 minutes each on
   their first try. With every core busy an iteration took 3.5 to 4.1 ms, against 2.9 ms with the
   machine otherwise idle, so the same run reads lower on a machine whose cores do not share.
   ``make trim`` run alone at the same commit, in a clone under a folder with capitals, took
   1002 s of ngspice CPU, 4.28 s a simulated microsecond against the 2 s aimed at.
