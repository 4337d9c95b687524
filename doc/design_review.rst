Design review of the plan
=========================

The plan was reviewed three times. Before any design work, reviewers who had only the
specification and the plan worked concrete cases through it by hand (F1 to F6, R1 and R2). After
the first cut, its netlist was read and its whole-circuit runs were profiled, which gave F7 to
F14 and the third version of the plan with correlated double sampling. After the corners, the
drawn array, the model and the logic were built, the design was read and run again, which gave
F15 to F21, F27 and F28. Each fault below was shown with a failing
case. The table names the test or run that now covers each case. Entries marked "not built yet"
name a part that is still on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Trimming by stepping units on one side only leaves the electrodes unbalanced, so the
       few-mV difference of summing-node common mode between readout and calibration becomes
       0.6 to 2.5 fF of differential charge at 200 to 240 fF of mismatch.
     - high
     - The array balances the electrodes: selected units join the smaller electrode, idle units
       are shorted to their own sense node, and the replica grows to about 0.57 pF.
     - ``trim`` rows residual_offset and trimmed_scale_factor at every corner with mismatch;
       ``trim`` prints the last calibration window's residual next to the readout residual.
       ``make range`` trims +240 and -240 fF at fast_hot and slow_cold and records the result in
       ``doc/range_runs.rst``. At commit fc1fa03 every run ended inside the array (codes 23 and
       26 of 31) with residuals of 0.22 to 0.51 fF.
   * - F2
     - At fast_hot with +240 fF and a large OTA offset the coarse search ends at code 31 and the
       duty search would wrap to code 0 or clamp.
     - high
     - At code 31 the duty search is skipped (duty 0) and ``out_of_range`` is raised. The code
       never wraps.
     - The logic bench (``logic``) drives the search to code 31 at +290, +300 and -300 fF and
       checks duty 0, the flag and no wrap, and loads code 31 with duty 9. ``make histogram``
       counts the model's out-of-range results over 200 parts (none at typical). The planted
       logic fault, which tests the trial code for 31, is caught by that bench.
   * - F3
     - Array drivers without a phase input let the bottom plates follow the select lines, which
       change in phase 1, so no array charge reached the summing nodes.
     - high
     - Selected units follow ``mass``, which carries the step. ``trim_ctrl`` is clocked by
       ``lclk``, which rises about 25 ns into phase 1, so the select lines change inside phase 1.
     - ``steps`` (every code moves the injected charge by one step) and ``codes``
       (duty_transfer).
   * - F4
     - With the switches frozen in phase 2 the summing nodes and the CMFB control node have no
       DC path, so ``.ac`` and ``.noise`` have no valid operating point.
     - high
     - The decks run a short phase-2 transient and hold each floating node at its transient
       value. Off-switch leakage moves a 1 Tohm hold by volts, so the hold is a noiseless
       inductor (1e12 H in ``loop``, 1e15 H in ``noise``) to a source at that value.
     - ``loop`` and ``noise`` print the held node voltages next to the transient values and fail
       when they differ by more than 1 mV. Since F14 both hold within 0.02 mV at every corner.
   * - F5
     - The dither between codes c and c + 1 adds up to one coarse step to the output, which
       leaves the 0.25 to 0.65 V swing of the first plan.
     - medium
     - The swing budget is 0.19 to 0.71 V per side at 1.08 V.
     - ``trim`` prints the largest and smallest output of each side in readout after the
       30 fF step.
   * - F6
     - Fourteen long whole-circuit runs were not counted in the CPU budget.
     - medium
     - The budget counts them. Planted circuit faults aim at single-run rows.
     - Measured CPU time per bench in the README. The twelve trim runs dominate.
   * - R1
     - Every row could pass with an array whose range is below the 254 fF that 240 fF of
       mismatch and a 14 fF OTA offset need (about 2% margin at cap bcs).
     - medium
     - ``steps`` prints the total equivalent capacitance at code 31 for each sign.
     - Own row ``trim_range`` (at least 254 fF, every corner with mismatch) in
       ``signoff/semicap_trim.toml``.
   * - R2
     - Settling measured with a balanced sensor at code 0 misses the extra 120 fF per summing
       node of a trimmed 240 fF part, and at cap wcs a 30 fF signal gives less than 360 mV.
     - medium
     - ``readout`` runs with 240 fF of mismatch at its trim code (corrected in a first pass for
       the corner's unit capacitance) and sets the signal so the settled step is 360 mV.
     - Locked row settling, ``readout`` bench.
   * - F7
     - With the sense nodes reset to ``vcm``, the OTA's flicker noise reaches the output at the
       noise gain of about 40. The first cut measured 0.9 fF of OTA flicker against the 0.2 fF
       row, and no sizing of the input pair brings it below about 0.86 fF.
     - high
     - Correlated double sampling on the sensor capacitance. The stators sit on the OTA inputs,
       S_u puts the OTA in unity gain in phase 1, and the ``fb`` plates of the feedback
       capacitors float in the phase 1 of a window (S_o open). Offset and flicker reach the
       output at gain 1.
     - ``noise`` row at every corner with its parts printed, the ``trim`` rows, and the stretch
       row offset_drift from ``drift`` (trim at 27 C, the code held at 27 C and at 85 C).
   * - F8
     - The frozen phase-2 ``.noise`` integrated the shot noise of the summing-node gate current
       on 50 fF from 1 Hz (1.9 fF of the first cut's 2.11 fF), although the real node is reset
       every cycle, and it left out the noise sampled at the end of phase 1.
     - high
     - Two ``.noise`` runs, phase 1 frozen with S_u at its real on-resistance and phase 2
       frozen. The OTA's input-referred spectrum goes through the sample's transfer from 1 Hz to
       10 kHz, and both sampled variances fold into the band with a share of 1/50. Each part
       is printed and the sum is called an estimate.
     - ``noise`` (``benches/noise_estimate.py``) and ``tests/test_noise_estimate.py`` with white
       and 1/f spectra in both orders of the two parts.
   * - F9
     - With a free-running logic clock the averaging count reaches 0 in the decision cycle, so
       for a duty of 1 or more the array steps from c to c + 1 while the integrator holds. At
       c = 7, 15 or 23 that moves 8 bottom plates onto the held mass, 1.2 to 1.7 fF of error.
     - high
     - ``trim_ctrl`` holds the averaging counter and the select lines through the decision
       cycle, and the phase generator latches ``hold`` at the ``clk`` edge.
     - The whole-circuit ``trim`` runs, whose windows hold through every decision cycle. The
       ``codes`` pair at c = 7 with d = 1 (duty_transfer) runs in readout, where no decision
       cycle occurs, so it shows the dither across the 7-to-8 swap but not the held cycle. The
       logic bench checks on every edge that starts a decision cycle that no select line
       changes.
   * - F10
     - With CDS the OTA offset reaches the output at gain 1 in both modes, while the charge gives
       38.4 mV/fF in a window and 12 mV/fF in readout, so the window's null leaves 0.69 Vos in
       readout (0.057 fF per mV).
     - medium
     - The residual budget carries 0.26 fF for it, with an OTA offset target of sigma at most
       1.5 mV (large-area folding sinks and loads).
     - ``trim`` prints the last window's residual beside the readout residual. The model
       carries the OTA offset with its weights in window and readout and prints the offset of
       its block run; a mismatch run of the OTA's offset alone is not built.
   * - F11
     - The feedback factor was taken from 1.85 pF per summing node, while OTA gates, switches and
       bus make about 2.3 pF. At the old gm floor 400 ns left 0.8 to 1.1% of settling error.
     - medium
     - The budget uses 2.3 pF: beta of 0.021 and 0.098, gm at least 0.48 mS.
     - ``readout`` settling with 240 fF at its trim code, ``loop`` crossovers printed.
   * - F12
     - At slow_cold and 1.08 V both devices of the S_o transmission gate are weak near
       mid-swing, and a 60 kohm S_o would cost about 30 degrees of the calibration loop.
     - medium
     - S_o at most 10 kohm and S_u at most 5 kohm across 0.19 to 0.71 V at slow_cold and 1.08 V.
     - Own rows s_o_resistance and s_u_resistance from the DC sweep of ``switches``, and
       ``loop`` at slow_cold with S_o in the path.
   * - F13
     - The first cut's whole-circuit transient cost 10.5 s of CPU a simulated microsecond, so a
       trim run took more than 40 CPU-minutes and the sign-off more than 700.
     - high
     - Fewer cascaded stages between ``clk`` and the plates (RC delays), fewer instances,
       ``readout`` without co-simulation, and ``steps`` on the damped trapezoidal rule. Raising
       the XSPICE transient tolerance back to 7 ran a trim 2.2 times faster, but it stopped some
       mismatch runs and ended a whole search on the wrong code, so it stays at 1. A trim costs
       4.8 s of CPU a simulated microsecond against the 2 s aimed at, which is not met
       (see F21).
     - ngspice's own counts printed by every whole-circuit bench (``benches/cost.py``), and the
       sign-off's CPU in the README.
   * - F14
     - ``loop`` held the summing nodes on fixed sources, so the OTA had no DC loop. The held point
       missed the transient at fast_hot and did not converge at slow_cold.
     - high
     - Each summing node follows the opposite output and the CMFB control node the output common
       mode, as S_u does in phase 1.
     - The three margin rows and the own row unity_gain_margin at every corner.
   * - F15
     - ``model_agreement`` holds the model's code and duty on transistors and compares readout
       residuals, so the window's integration, the comparator's offset, the OTA offset's weight
       in a window and S_o's charge never meet a transistor figure.
     - high
     - The model bench also runs one calibration window at the model's final code and duty and
       compares its output with the model's. The window runs showed a loss of about 2.8% of the
       held output a cycle that the model lacked; the model now takes it from three windows at
       code 0, and its own search ends where the transistors' does at typical.
     - ``model_agreement`` (the larger of the readout and window differences) at the three
       corners; ``make model-trims`` (``doc/model_trims.rst``) puts the model's search beside
       nominal transistor trims.
   * - F16
     - The model takes the summing nodes' common-mode move as a line through codes 0 and 8, which
       fast and hot says nothing about the trim codes 17 to 22 (0.33 fF at code 22).
     - high
     - Window runs measure the move at the trim codes on each side, and the held runs print it
       beside the model's. The line was within 0.2 mV there; most of the gap was the window
       loss of F15, and the mass's own step is taken from the block run.
     - ``model_agreement`` at fast_hot, with the planted replica fault.
   * - F17
     - The model's flicker and OTA noise terms are typed-in constants, and several model tests
       cannot fail for a model error.
     - medium
     - Noise terms from the noise deck's ``.noise`` runs at the corner, and tests with known
       answers.
     - ``tests/test_model.py``: a dropped kT/C or flicker draw, a doubled droop and finite gain
       taken out of C_f each fail a test.
   * - F18
     - ``readout`` settling is 1.59% at fast_hot and 1.73% fast and hot at 1.08 V against 0.5%;
       the locked row sits at slow_cold.
     - medium
     - Phase 2 settles as one exponential set by the input pair's gm. The pair is 160/0.5 um in
       place of 80/1 um, at the same current and gate area, so its gm/ID fast and hot rises
       from 14.6 to 20.5; the booster mirrors are 2/1 um to keep their phase-1 margin.
     - Own row ``settling_every_corner`` at typical and fast_hot (``readout``), the locked row at
       slow_cold, and ``readout`` at the four crossings in ``doc/crossings.rst``.
   * - F19
     - ``load`` or ``start`` on the edge that starts a decision cycle moves the select lines
       while the integrator holds.
     - low
     - A ``load`` or ``start`` on that edge waits, with its code and duty, for the next edge.
       The logic bench had held ``decision`` for the whole window; it now gives the decision
       from the strobe on. (A decision sampled on the edge before the strobe was caught before
       too, since that edge read the previous window's decision.)
     - The logic bench's tests ``load_mid_search`` and ``start_mid_search``, with the planted
       faults ``trim_ctrl_load_ignored_in_search.patch`` and
       ``trim_ctrl_decision_before_strobe.patch`` on ``logic_bench``.
   * - F20
     - The trim at typical, +200 fF, with the transient tolerance at 7 ended on code 13 with
       165 fF left.
     - high
     - The second window's decision flipped at the strobe's fall, where one 485 ps step crossed
       the StrongARM's clearing with the window output at +841 mV; another run flipped the
       fourth on the strobe's rise. The circuit is not marginal there. The trim gives the
       integrator breakpoints every 100 ps through both strobe edges of each decision cycle.
       With them the tolerance of 7 still read the tenth window 0.37 fF off, so it stays at 1.
     - ``trim`` (every row of it), and the runs recorded in the design notes (decisions flipped
       at trtol 7, strobe breakpoints at trtol 1).
   * - F21
     - The whole-circuit transient takes 4.2 Newton iterations a time point and about 1450 a
       simulated microsecond, and slow_cold trims stop with a timestep too small.
     - high
     - The profile of a cycle (design notes) shows truncation-error rejections at the clock edges
       and no single node or block behind them. Strobe stops are mended by the strobe
       breakpoints; the stop of slow_cold +200 fF sample 2 at an integrating cycle's clock edge
       is not understood and runs through on its second try with Gear. ``drift`` and ``codes``
       simulate less time. The aim of 2 s of CPU a simulated microsecond is not met.
     - Every whole-circuit bench prints ngspice's counts and ``passes_run_again``; the README's
       CPU table. In the run through ``.ci/run`` at commit c8335c6 eleven of the twelve trims ran
       through on their first try and the whole run took 374 CPU-minutes; ``make trim`` run alone
       took 4.28 s of CPU a simulated microsecond. Both aims stay open under the own keys
       ``whole_circuit_cost`` and ``passes_run_again`` in ``signoff/pending``.
   * - F27
     - In a checkout under a folder with capitals ngspice lowercased the d_cosim path, the logic
       never loaded, and the trims ran on to their end or hung.
     - high
     - The runner copies the compiled logic into each run folder and the decks name it there; a
       pass stops when Icarus cannot open it; every co-simulated deck fails at 1.5 us unless the
       logic's ``alive`` node is high.
     - ``tests/test_cosim_path.py`` runs the logic from a run folder with capitals in its path,
       and a missing file and a dead node fail.
   * - F28
     - No row showed the two gain-boost loops stable.
     - medium
     - ``loop`` measures each booster's loop by Tian's method at its cascode's gate, phases 1
       and 2 frozen.
     - Own row ``booster_margin`` (at least 45 degrees) at every corner with the trim rows'
       mismatch samples.
