.. ===========================================================================
.. design_review.rst   findings against the plan and their coverage
.. ===========================================================================

=======================
elbrx design review
=======================

1 Findings
==========

The plan was read against the specification by reviewers who had no part in it, working by hand arithmetic on concrete cases. A second reading of the plan added cases R1 to R5. The table below gives each failing case, its severity, the fix taken into the design and the test or run that covers it. A run named as "not built yet" does not exist in the project yet, and the finding is open until it does.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR1
     - A divider reset driven from CKW stops CKW and can never be released, so training hangs.
     - high
     - The chip reset is retimed on CK0 in rst_sync and holds the dividers. The logic's reset is released 16 CKW edges later, and training never touches the dividers.
     - ``bench/clock_startup.sp`` (transistor start-up of rx_clocks). The logic's reset test is not built yet.
   * - DR2
     - A threshold DAC of ±220 mV cannot reach an outer level at ±200 mV with 20 mV of slicer offset.
     - high
     - 9-bit DAC, step 1.3 to 3.0 mV at every corner, range at least ±320 mV.
     - DAC curve of ``elbrx/slicer.py`` at each corner in the lane bench. The model run with offsets at 4 sigma is not built yet.
   * - DR3
     - The ctle and cml_gain pair offsets (about 30 mV sigma at the slicers) were never trimmed.
     - high
     - 6-bit front-end trim into the cml_gain loads, calibrated against the trimmed middle slicer.
     - Front-end trim range in ``bench/frontend_ac.sp``. The offset bench and the cocotb case at 4 sigma are not built yet.
   * - DR4
     - Training on an idle line times out and leaves the thresholds off with no retraining.
     - high
     - Adaptation waits for 1 µs of squelch activity, writes thresholds only for ordered estimates, and re-arms on time-out.
     - Not built yet (cocotb cases on the logic).
   * - DR5
     - A squelch trim taken with data on the line trims the data away.
     - high
     - cal ties the squelch inputs together through series switches during the trim.
     - ``bench/squelch.py`` trims with a tone driven on the pins.
   * - DR6
     - A zero-reference trim leaves the replica's offset, which moves the threshold by −2·Vref·Δ.
     - high
     - The replica's reference polarity is chopped, so its offset enters only as Δ².
     - ``bench/squelch.py`` with mismatch seeds at every corner.
   * - DR7
     - With all thresholds at 0 mV after calibration, the inner levels are never decided.
     - high
     - Thresholds are preset to 0 and ±thr_default, and the level pass runs twice.
     - Not built yet (cocotb case with levels 30% off nominal).
   * - DR8
     - The 6 mV threshold budget did not close and the sign-sign loop limit-cycled.
     - high
     - One update per level every 4 CKW, 64-update averages, one rounding, a 1.75 LSB budget.
     - Not built yet (thresholds row on the model with the logic).
   * - DR9
     - A 55 ps decision leaves too little of the 62.5 ps evaluation to set the SR latch at ss.
     - high
     - Decision within 35 ps on 11 mV at ss, and the latch set before precharge.
     - ``bench/slicer_timing.sp`` at ss.
   * - DR10
     - A 64-decision majority on transistors costs about 7 CPU hours a corner.
     - high
     - One decision per search step on transistors, and the majority stays in the logic on the model.
     - The CI run's own time, recorded in the README.
   * - DR11
     - A calibration that cannot succeed reports success.
     - medium
     - Each search ends with a flip check, and a rail code or no flip sets the fail bit.
     - Not built yet (cocotb case where calibration can't succeed). The squelch bench's trim ends with the flip check.
   * - DR12
     - A burst starting just after a CKW edge is flagged 8 ns late at ss.
     - high
     - The rectifier and comparator cross within 5.5 ns at ss, and each burst runs at four start phases.
     - ``bench/squelch.py`` at every corner.
