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
     - ``bench/clock_startup.sp`` (transistor start-up of rx_clocks at tt and ss, run by ``tests/test_review_runs.py``). The logic's reset test is not built yet.
   * - DR2
     - A threshold DAC of ±220 mV cannot reach an outer level at ±200 mV with 20 mV of slicer offset.
     - high
     - 9-bit DAC, step 1.3 to 3.0 mV at every corner, range at least ±320 mV.
     - DAC curve of ``elbrx/slicer.py`` at each corner in the lane bench. Unmet so far: the usable range ends near ±280 mV at tt and near code 150 at ss (design note 2.10). The model run with offsets at 4 sigma is not built yet.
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
     - ``bench/slicer_timing.sp`` at ss, run by ``tests/test_review_runs.py``. The decision takes 24.7 ps and the latch sets at 41.9 ps.
   * - DR10
     - A 64-decision majority on transistors costs about 7 CPU hours a corner.
     - high
     - One decision per search step on transistors, and the majority stays in the logic on the model.
     - The CI run's own time, recorded in the README (2290 s on 8 cores).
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
   * - R1
     - One chip resets while its partner keeps sending PAM4. A 100 ohm shunt across loads of about 115 ohm leaves 30% of the signal, and a 64-decision majority then follows the data, not the offset, so trims can be off by more than 10 mV. The ctle shunt has the same fault across the terminated line.
     - high
     - In cml_gain, ``cal`` turns off the gain pair and feeds both loads equal currents from a matched pair of sinks, so the slicer inputs are equal whatever the line carries. The ctle shunt leaves 82 mV of 100 mV on an active line, so the front-end trim must come from the mean of the adapted levels when the line is active. That rule belongs to the logic.
     - ``bench/frontend_ac.py`` (cal null with the pins driven ±0.8 V, 0.02 mV at tt). Training with data present from reset is not built yet.
   * - R2
     - After power-up with discharged 100 nF coupling capacitors, the tap divider (562 ohm Thevenin) charges them with a 112 µs time constant, so a 20 µs training runs with the pins near 0.07 V and stores a meaningless front-end trim.
     - high
     - The chip reset must be held for at least 1 ms after both ends' supplies and common modes are stable (about nine time constants). This is a requirement on the user, stated in the datasheet.
     - Not built yet (a start-up case with discharged capacitors).
   * - R3
     - Squelch calibration steps that read 0, 1, 0, 0, 1, 0 give burst starts 408 ns apart, which spacing mode reports as a reset-class OOB sequence on an idle line.
     - medium
     - The OOB qualifier is held in reset while ``cal_sq`` is set and until the squelch has settled afterwards.
     - Not built yet (a logic case that checks for no OOB report during calibration).
   * - R4
     - CKW is made from CK2G by a transistor divide-by-four and reaches the logic later than CK2G, so a CK2G flip-flop's output can be captured by the wrong CKW edge while a flow that treats the clocks as aligned reports positive hold slack.
     - high
     - CKW is constrained as a clock generated from CK2G, with the divider's simulated minimum and maximum delay at each corner, and the deserialiser's input delays come from the same simulations.
     - Not built yet (the logic's flow).
   * - R5
     - The DAC current enters after the slicer's input pair, so the code for a voltage follows the pair's compression. A midpoint taken in codes between levels of 67 and 200 mV with 5% cubic compression lands 2.4 mV from the true midpoint, which breaks the 6 mV budget.
     - high
     - Thresholds are set from each slicer's simulated code-to-threshold curve at the corner, not from one step. The lane bench already interpolates the measured curve. The model must take the same curve, and the logic must correct the midpoint if the budget with a nonlinearity term does not close.
     - Lane bench (threshold curve at each corner). The model part is not built yet.
