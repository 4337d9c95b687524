Design review of the plan
=========================

The plan was reviewed before any design work by reviewers who had only the specification and
the plan, and who worked concrete cases through it by hand. Each fault below was shown with a
failing case. The plan was fixed, and the table names the test or run that now covers each
case. Entries marked "not built yet" name a part that is still on ``signoff/pending``.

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
       The make-target run at +240 and -240 fF at fast_hot and slow_cold is not built yet.
   * - F2
     - At fast_hot with +240 fF and a large OTA offset the coarse search ends at code 31 and the
       duty search would wrap to code 0 or clamp.
     - high
     - At code 31 the duty search is skipped (duty 0) and ``out_of_range`` is raised. The code
       never wraps.
     - ``trim_ctrl`` implements the rule. The logic bench case that drives the search to code
       31 and the model's count of out-of-range results are not built yet.
   * - F3
     - Array drivers without a phase input let the bottom plates follow the select lines, which
       change in phase 1, so no array charge reached the summing nodes.
     - high
     - Selected units follow ``mass``, which carries the step. ``trim_ctrl`` is clocked by
       ``phi1d``, so the select lines change inside phase 1.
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
       when they differ by more than 1 mV. Both benches still fail this at some corners (see
       ``signoff/pending``).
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
