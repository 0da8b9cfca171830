.. ===========================================================================
.. design_review.rst   findings against the plan and their coverage
.. ===========================================================================

=======================
elbrx design review
=======================

1 Findings
==========

The plan was read against the specification by reviewers who had no part in it, working by hand arithmetic on concrete cases. A second reading of the plan added cases R1 to R5, and a reading of the first lane against the amended plan added DR13 to DR18. A third reading, of the landed logic, model and parasitics and of runs made outside the project, added DR19 to DR25. A fourth reading, of the flow, the link budget and the datasheet, added DR26 to DR32. A fifth reading, of the front end's AC runs and of model runs with an ideal second stage, added DR33 to DR39, with the second CTLE stage and the longer cable. The table below gives each failing case, its severity, the fix taken into the design and the test or run that covers it. A run named as "not built yet" does not exist in the project yet, and the finding is open until it does.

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
     - ``bench/clock_startup.sp`` (transistor start-up of rx_clocks at tt and ss, run by ``tests/test_review_runs.py``), and the logic's reset test in Icarus (cases ``outputs_known_in_reset_before_clocks``, ``outputs_known_after_release_with_unknown_inputs`` and ``reset_asserts_without_a_clock_edge`` of the ``logic`` bench, which also checks release on the 16th CKW edge).
   * - DR2
     - A threshold DAC of ±220 mV cannot reach an outer level at ±200 mV with 20 mV of slicer offset.
     - high
     - 9-bit DAC, step 1.3 to 3.0 mV at every corner, range at least ±320 mV. The current-steering DAC could not reach it and was replaced by a threshold pair driven from R-2R ladders (design note 2.12).
     - Curve of 19 codes at tt, ss and ff (±418.7, ±397.6 and ±439.7 mV, local steps 1.55 to 1.73 mV a code), ``tests/test_slicer.py`` (the ends beyond ±320 mV with steps in range at tt), the DAC curve in the ``model`` and ``lane`` benches at every corner, cocotb case ``slicer_offsets_4_sigma_train`` and ``top_level_beyond_the_error_slicer_is_flagged``.
   * - DR3
     - The ctle and cml_gain pair offsets (about 30 mV sigma at the slicers) were never trimmed.
     - high
     - 6-bit front-end trim into the cml_gain loads, calibrated against the trimmed middle slicer.
     - Front-end trim range in ``bench/frontend_ac.py``, the ``offset`` bench's front-end residual over 20 seeds at every corner, and cocotb cases ``front_end_offset_3_sigma`` and ``front_end_offset_4_sigma``.
   * - DR4
     - Training on an idle line times out and leaves the thresholds off with no retraining.
     - high
     - Adaptation waits for 1 µs of squelch activity, writes thresholds only for ordered estimates, and re-arms on time-out.
     - cocotb cases ``idle_line_then_data_trains``, ``oob_sequence_then_data_trains`` and ``adaptation_without_convergence_is_flagged``.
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
     - cocotb cases ``levels_30_percent_low_train`` and ``levels_30_percent_high_train``.
   * - DR8
     - The 6 mV threshold budget did not close and the sign-sign loop limit-cycled.
     - high
     - One update per level every 4 CKW, 64-update averages, one rounding, a 1.75 LSB budget.
     - The ``thresholds`` row of the ``model`` bench at every corner (four mismatch seeds, loop latency of two CK2G cycles in the model), and cocotb case ``nominal_training_meets_thresholds``.
   * - DR9
     - A 55 ps decision leaves too little of the 62.5 ps evaluation to set the SR latch at ss.
     - high
     - Decision within 35 ps on 11 mV at ss, and the latch set before precharge.
     - ``bench/slicer_timing.sp`` at ss, run by ``tests/test_review_runs.py``. The decision takes 24.7 ps and the latch sets at 41.9 ps.
   * - DR10
     - A 64-decision majority on transistors costs about 7 CPU hours a corner.
     - high
     - One decision per search step on transistors, and the majority stays in the logic on the model.
     - The ``offset`` bench searches each slicer's threshold on transistors with one decision per step, starting from the model's threshold of the part, 574 to 633 CPU s a corner for 20 parts against a budget of 600 (CI run on commit 4a4709e; design note 9.6). The CI run's own time and each bench's time are recorded in the README.
   * - DR11
     - A calibration that cannot succeed reports success.
     - medium
     - Each search ends with a flip check, and a rail code or no flip sets the fail bit.
     - cocotb case ``calibration_failure_sets_fail_bit``. The squelch bench's trim ends with the flip check.
   * - DR12
     - A burst starting just after a CKW edge is flagged 8 ns late at ss.
     - high
     - The rectifier and comparator cross within 5.5 ns at ss, and each burst runs at four start phases.
     - ``bench/squelch.py`` at every corner.
   * - R1
     - One chip resets while its partner keeps sending PAM4. A 100 ohm shunt across loads of about 115 ohm leaves 30% of the signal, and a 64-decision majority then follows the data, not the offset, so trims can be off by more than 10 mV. The ctle shunt has the same fault across the terminated line.
     - high
     - In cml_gain, ``cal`` turns off the gain pair and feeds both loads equal currents from a matched pair of sinks, so the slicer inputs are equal whatever the line carries. The ctle shunt leaves 82 mV of 100 mV on an active line, so the front-end trim must come from the mean of the adapted levels when the line is active. That rule belongs to the logic.
     - ``bench/frontend_ac.py`` (cal null with the pins driven ±0.8 V, 0.02 mV at tt). On a live line the logic skips the shunt search and takes the front-end trim from the error slicer's 3/8 and 5/8 points: cocotb cases ``front_end_offset_small_positive``, ``front_end_offset_small_negative``, ``front_end_offset_3_sigma`` and ``front_end_offset_4_sigma``, all with data from reset.
   * - R2
     - After power-up with discharged 100 nF coupling capacitors, the tap divider (562 ohm Thevenin) charges them with a 112 µs time constant, so a 20 µs training runs with the pins near 0.07 V and stores a meaningless front-end trim.
     - high
     - The chip reset must be held for at least 1 ms after both ends' supplies and common modes are stable (about nine time constants). This is a requirement on the user, stated in the datasheet.
     - cocotb cases ``power_up_with_reset_held_1_ms_trains`` and ``power_up_with_early_release_is_flagged`` (the model charges the capacitors with the simulated 123 µs time constant at tt).
   * - R3
     - Squelch calibration steps that read 0, 1, 0, 0, 1, 0 give burst starts 408 ns apart, which spacing mode reports as a reset-class OOB sequence on an idle line.
     - medium
     - The OOB qualifier is held in reset while ``cal_sq`` is set and until the squelch has settled afterwards.
     - cocotb case ``no_oob_report_during_calibration``.
   * - R4
     - CKW is made from CK2G by a transistor divide-by-four and reaches the logic later than CK2G, so a CK2G flip-flop's output can be captured by the wrong CKW edge while a flow that treats the clocks as aligned reports positive hold slack.
     - high
     - CKW is constrained as a clock generated from CK2G, with the divider's simulated minimum and maximum delay at each corner, and the deserialiser's input delays come from the same simulations.
     - ``flow/elbrx_logic.sdc`` creates CKW as a clock generated from CK2G with the divider's delay at the logic's pins as its source latency, and gives the deserialiser outputs their input delays, both from ``bench/logic_clocks.sp`` at ss and ff, which ``bench/flow.py`` runs before the flow. Each corner is timed in a session of its own (``flow/timing.tcl``). The hand-off to CKW is a copy on the falling CK2G edge (design note 8.15). The ``flow`` bench runs it in CI (design note 11.4), with the figures of the CI run on commit 812bc45 in ``doc/results/flow.txt``. In a report from CK2G to CKW made on the layout that ``make flow`` routed on commit ec24212 with the set-up of ``flow/timing.tcl``, the paths keep 129.0 ps of hold and 222.1 ps of setup at the slow corner and 163.1 and 249.8 ps at the fast one.
   * - R5
     - The DAC current enters after the slicer's input pair, so the code for a voltage follows the pair's compression. A midpoint taken in codes between levels of 67 and 200 mV with 5% cubic compression lands 2.4 mV from the true midpoint, which breaks the 6 mV budget.
     - high
     - Thresholds are set from each slicer's simulated code-to-threshold curve at the corner, not from one step. The lane bench already interpolates the measured curve. The model must take the same curve, and the logic must correct the midpoint if the budget with a nonlinearity term does not close.
     - The model interpolates each corner's measured curve (monotone cubic), and the logic forms midpoints in voltage through a 33-point curve held in its registers (design note 8.2). The ``thresholds`` row of the ``model`` bench and the ``lane`` bench's printed distance of each transistor threshold from its level midpoint.
   * - DR13
     - No device carries a junction area or perimeter. The kit's cards are bulk FinFET models whose junction capacitance is zero only while ASEJ, ADEJ, PSEJ and PDEJ are zero, so every margin is optimistic by about the size of the wire loads.
     - high
     - Area and perimeter per fin from the kit's design rules, stated once and given to every device.
     - Every device takes its areas by fin count from ``netlist/junction.inc`` (design note 10.1). ``bench/junction_cap.sp`` (``make junction-cap``) shows a 10-fin nmos_lvt drain at 0.35 V at 0.113 fF without them and 0.270 fF with them at tt. Every row of the CI run and of ``doc/margins.rst`` is simulated with them.
   * - DR14
     - The lane lost every word at ss with doubled wire loads. The first demux2 is centred in its window by a clock buffer delay matched to the data path, which leaves about 8 ps of setup at ss against 19 ps.
     - high
     - Decoded symbols and error bits are retimed on the slicer clock before the first demux2, and every deserialiser stage keeps 15% of its window as setup and hold margin.
     - The ``deser_margin`` bench and the rows ``deser_margin_setup`` and ``deser_margin_hold`` (at least 19 ps at every corner) in the project's configuration, and ``make margins`` at doubled wire loads (``doc/margins.rst``). At ss with doubled wire loads the retimer now keeps 32.8 ps of setup and 31.1 ps of hold (design note 10.6).
   * - DR15
     - ``fe_trim`` is sign-magnitude and ``sq_trim`` offset binary with inverted polarity, so a search written for two's complement ends next to code 0 with a residual of about −100 mV on every part with a positive offset.
     - high
     - Each code's encoding and polarity is tabulated, and every search works in its own code's encoding.
     - cocotb cases ``front_end_offset_small_positive``, ``front_end_offset_small_negative``, ``squelch_offset_positive`` and ``squelch_offset_negative``. The planted logic fault drives ``fe_trim`` in two's complement and is caught by the ``logic`` bench.
   * - DR16
     - On a line carrying data from reset, a front-end offset of 3 sigma puts no symbol below the preset lower threshold, so the level pass for level 0 times out on every restart.
     - high
     - The error slicer finds the 3/8 and 5/8 points of the signal's distribution, which land on the inner levels, and ``fe_trim`` is set from their mean before the presets.
     - cocotb cases ``front_end_offset_3_sigma`` and ``front_end_offset_4_sigma``, with data from reset.
   * - DR17
     - With junction areas the slicer's integrating nodes grow from about 0.57 to 0.84 fF, which takes the decision at ss to about 36 ps, past the 35 ps budget.
     - medium
     - The slicer timing run and the lane are repeated with junction areas before any other margin is claimed.
     - ``slicer_timing`` at ss with junction areas and the lane's route from latch to decoder: 32.4 ps on 11 mV and the latch set at 54.0 ps, after the latch and decoder were resized (design note 10.2), run in CI by ``tests/test_review_runs.py``. The lane is rerun with junction areas at every corner in CI.
   * - DR18
     - The CPU table left out the reruns at doubled wire load, the deserialiser margin runs and the threshold curves, about 400 CPU minutes in all.
     - medium
     - Only the locked stretch row runs at twice the wire load in CI, and the full sweep at twice the wire load is a make target with recorded results. Each bench's time is read from the sign-off report.
     - ``make margins`` runs every bench at every corner at doubled wire loads and keeps its figures in ``doc/results``, failures too. CI time and each bench's time are in the README.
   * - DR19
     - Peaking selection placed before the threshold presets ran with every data threshold at its zero code, so the decoder told only levels 0 and 3 apart, the top-level estimate settled between levels 2 and 3, and the first post-cursor count summed to exactly zero at every code, which kept the lowest code.
     - high
     - Selection runs after the first level pass, from that pass's top-level code, and the second pass runs at the code kept.
     - Cases ``peaking_kept_at_the_crossing`` (keeps code 3 with thresholds within 2.62 mV and training in 15.40 µs), ``peaking_kept_at_tt``, ``peaking_kept_at_ss`` and ``peaking_kept_at_ff`` (the code kept gives at least 95% of the widest code's model eye and 40 mVppd, thresholds within 6 mV, no fail flag) of the ``logic`` bench, on the model's parameter sets of ``tb/`` (design note 8.18); all pass in the CI run on commit 7a0b0af, keeping codes 2, 3 and 2 at tt, ss and ff.
   * - DR20
     - Selection placed before the wait for data ran on an idle line at reset or across an OOB burst, and a restart after a time-out at the wait for data never ran it on data.
     - high
     - Selection runs only on data after the first pass. A quiet line or a failed trial ends it with its status bit and the CONTROL code, and the next data reruns the first pass and the selection.
     - Cases ``peaking_after_an_idle_line`` and ``peaking_after_an_oob_sequence`` (the selection begins only after data reaches the line, and does not fail), ``line_quiet_during_selection`` (the line goes quiet in the second trial: the fail flag is set, CONTROL's code is on the pin until the selection runs again, and the part trains on the data that follows with the selection run again) and ``peaking_selection_off_keeps_control_code`` of the ``logic`` bench.
   * - DR21
     - A count with a constant error bit (an estimate not yet converged or pinned at a DAC end code) sums to exactly zero over PRBS7 periods and wins a smallest-magnitude rule, so the first code tried always won, and four trials took about 5.4 µs.
     - high
     - A trial counts only after its estimate has converged (error bits 40% to 60% high, off both end codes), an uninformative count fails the trial, estimates start from the last pass's top-level code, and the search walks from the CONTROL code to the sign change in two or three trials.
     - Case ``pinned_estimate_fails_the_selection`` of the ``logic`` bench (an error-slicer offset that leaves the top level 20 mV beyond the DAC, put on the part in the second trial: the fail flag is set, CONTROL's code is on the pin, and the part is not reported trained), and the ``training_time`` and ``thresholds`` rows at tt, ss and ff on the ``model`` bench with the selection on: at most 16.6 µs and 4.49 mV over four parts a corner (CI run on commit 7a0b0af).
   * - DR22
     - The CPU hold did not add up. The lane took 28 and the squelch 23 CPU minutes a corner against 15 and 3 planned, and the whole came to about 256 CPU minutes, 128 minutes on a two-core machine, past CI's 120.
     - medium, high on a two-core CI machine
     - A CPU table whose holds add to 195 CPU minutes with the flow and every fault, and a hold of 200 on the whole of ``.ci/run``, which measures and prints its own CPU minutes. The squelch bench runs bursts and idles of about 12 ns at a 5 ps step with the 50 mVppd case at one start phase, and the lane is held to 15 CPU minutes a corner.
     - ``.ci/run`` prints its wall time and CPU minutes (user and system time of every process it started) on every exit. The README records them with each bench's CPU seconds, read from the bench's own log in the sign-off run's folder: the CI run on commit c4c12dd printed 2088 s and 153.1 CPU minutes. The squelch bench runs its bursts at a 10 ps largest step and its trim at 5 ps (design note 5.5) and took at most 197 CPU s a corner. The lane took 955 to 1124 CPU s a corner, over its 15 minutes (design note 6.9, open).
   * - DR23
     - At ss with doubled wire loads the slicer decided in 41.3 ps on 11 mV, its latch set at 73.1 ps, after the 62.5 ps precharge edge, and the Gray outputs were valid at 94.8 ps. The retimer kept 10 to 25 ps of setup with one lsb captured late, the slicer's threshold search lost its flip, and the stretch row printed nothing.
     - medium
     - The slicer decides within 35 ps on 11 mV, its latch sets before precharge and its precharge restores its nodes to within 5% of the supply, all at ss with doubled wire loads. If the retimer still lacks 19 ps, the latch outputs and the error bit are retimed straight from the latches and the Gray decoder moves behind the first deserialiser stage.
     - ``slicer_timing`` at ss with doubled wire loads: decision 33.6 ps on 11 mV, latch set at 52.9 ps, precharge 0.40% short of the supply; ``deser_margin`` there: 32.8 ps of setup and 31.1 ps of hold, and at least 22.3 ps of each at every corner and wire scale (design note 10.6, ``doc/margins.rst``). The decoder stayed in front of the retimers. The stretch row ``eye_width_wires_doubled`` prints 0.36 UI (lane at ss with doubled loads, 127 symbols without error, eye 42.3 mVppd; ``signoff sim ... lane --corner ss --at wire_scale=2``).
   * - DR24
     - At ss with resistors 15% low and capacitors 10% low, inside the specification's spreads, the model's eye at the slicer inputs at peaking code 2 is 28.6 mVppd and 0.264 UI, and the transistor lane there gave 28.0 mVppd and 0.328 UI, below the 40 mVppd row, while code 3 gives 49.1 mVppd and 0.408 UI on the model.
     - high
     - The logic chooses the peaking code during training.
     - Rows ``eye_height_ss_passives_low`` and ``eye_width_ss_passives_low`` of ``signoff/elbrx.toml`` on the ``model`` bench at ss with ``res_scale = 0.85`` and ``cap_scale = 0.90``, at the code that the logic kept: code 3 for every part, 49.11 mVppd and 0.408 UI (CI run on commit 7a0b0af); the transistor lane at that crossing in ``make crossed-ss-passives``, recorded in ``doc/results/crossed_ss_passives_low.csv``: 127 symbols without error, 47.64 mVppd and 0.44 UI at code 3 (commit 63bc677, design note 10.4).
   * - DR25
     - One missed squelch decision inside a burst loses the whole OOB sequence. Between 50 and 200 mVppd the squelch's decisions may flicker, so a sequence near the threshold is lost.
     - medium
     - A quiet run of at most ``oob_gap`` CKW (a register, default 2) inside a burst is bridged, and an active run shorter than ``oob_gap`` + 1 CKW during an idle is ignored.
     - Cases ``oob_missed_decision_inside_a_burst`` (one and two quiet CKW inside the third of five bursts, both modes, and the same with ``oob_gap`` at 0, which loses the sequence), ``oob_false_decision_inside_an_idle`` (one and two active CKW inside the second idle, both modes and both classes) and ``oob_gap_plus_one_splits_the_burst`` (``oob_gap`` + 1 quiet CKW at ``oob_gap`` 2 and 4, both modes) of the ``logic`` bench.
   * - DR26
     - The logic's flow did not run in CI, so its six rows stood in the pending list. The stock flow took 161 CPU minutes on six to eight threads and 91 on two, three quarters of it in the detailed router, against the 15 planned.
     - high
     - The flow bench runs in CI on two threads, and the logic is sized by the flow's measured CPU time, at most 45 CPU minutes on two threads.
     - The ``flow`` bench in ``signoff run`` (rows ``flow_violations``, ``flow_derate``, ``setup_slow``, ``hold_slow``, ``setup_fast`` and ``hold_fast``), which prints the flow's CPU by stage (design note 11.4); all six met in the CI run on commit 812bc45. The cells by module come from ``make synth-modules`` (design note 11.4). The flow's size against 45 CPU minutes on two threads is DR31's.
   * - DR27
     - Counting 8 of each phase's 16 symbols a CKW, to save cells, lengthens every majority of 64 decisions, so training takes 14.4 to 15.0 µs and about 20.2 µs with the peaking selection.
     - high
     - Calibration and level estimation keep counting all 16 symbols of each phase every CKW. Counters of stages that never run together are shared, and a complemented bit's count is 16 less the bit's.
     - The shared counters of ``rtl/elbrx_train.sv`` (three a phase, each over all 16 of the phase's symbols every CKW, fed by the stage, with a complemented bit counted as 16 less the bit); the training time row at every corner on the model bench of the CI run named in README section 6; the training time at tt of each size change alone in design note 11.6.
   * - DR28
     - A layout fault that stops the flow at a constraint check is a crash, which signoff counts as no catch, and the derate slip already planted reruns the whole flow.
     - high
     - After the floorplan the flow bench prints the unclocked registers, the unconstrained endpoints and the inputs other than ``rst_n`` without an input delay, with the derate and the clock periods and latencies as written back. When any of the three is above zero it places nothing and ends with exit status 0. The planted layout fault is a constraint slip that these figures show.
     - Rows ``flow_unclocked``, ``flow_unconstrained`` and ``flow_input_delays`` of the project's configuration, and ``[[fault]] layout`` (``tests/faults/word_clock_left_out.patch``, the word clock's generated clock left out), caught by ``flow_unclocked``. The derate slip stays as ``make flow-fault``.
   * - DR29
     - A search controller shared by the searches that keeps only each trial and result runs the majorities one at a time, so the six searches of the first slicer stage would take 702 CKW instead of 117.
     - medium
     - Searches in lockstep share their state, probe and step timing, and each keeps its votes, its count at the lower flip code, its trial, result and fail bit.
     - ``rtl/elbrx_search.sv``: one controller holds the state, probe and step timing, and each of six lanes its votes, its count at the lower flip code, its trial, result and fail bit; the training time row at every corner and every calibration case of the logic bench in the CI run named in README section 6; design note 11.6.
   * - DR30
     - The amended CPU table added to 207 against the hold of 200, and the flow script defaulted to four threads, where its CPU time is higher than on two.
     - medium
     - The faults row holds 13 CPU minutes, so the holds add to 200, and the flow runs on two threads.
     - ``flow/run.sh`` runs ORFS on two threads with sleeping waits. ``.ci/run`` prints its CPU minutes with the flow and four faults: 127.4 in the CI run on commit 812bc45, held to two cores, whose bench CPU the README records (section 6).
   * - DR31
     - The target of 12,000 cells counted on sharing the curve interpolation, already one pipeline, and on counting fewer symbols, which DR27 rules out, so ``elbrx_train`` would still hold about 13,500 cells.
     - medium
     - The logic is sized by the flow's measured CPU, not by a cell count, and each measure is synthesised on its own with its cells and training time recorded.
     - Design note 11.6 gives each measure's cells by module and training time at tt and the flow's CPU by stage before and after, and the flow bench prints its CPU by stage in CI (README section 6). The flow stays above its 45 CPU minutes after the attempts of that note, so the finding stays open in ``signoff/pending`` with its figure.
   * - DR32
     - The datasheet broke out no block's power, so the power budget was never checked block by block, and the routed logic's vectorless power exceeds the receiver's at tt without comment.
     - medium
     - Each block's supply current is measured in the lane deck at tt through its own supply branch and set beside the budget and the logic's routed power.
     - The lane bench's power of each block at tt (``power_*_mw``), in the datasheet's power table with the routed logic's vectorless power from the ``flow`` bench.
   * - DR33
     - At ss the front end boosts 8 GHz by only 4.2 to 5.0 dB against a route of 8 dB and peaks at 5.4 GHz, so the error-rate estimate at ss is 1e-4.6 at the code kept.
     - high
     - A second CTLE stage (ctle2) with at least 12 dB of combined boost at 8 GHz at ss, and a walk that also counts the second post-cursor.
     - ``netlist/ctle2.sp``; the model bench's table of all 16 code pairs at every corner; the stretch row ``ber_estimate`` at ss; the transistor lane at ss at the rung kept; ``make loss-sweep`` (route loss from 8 to 14 dB on the model at the rung kept, the ss eye 82.7 mVppd at 11 dB and 53.3 mVppd at 14 dB, ``doc/margins.rst`` section 3); the link budget and ``doc/img/bathtub_corners.png`` at the rungs kept. The rungs kept in the sweep fall more than 0.5 decades short of the best pair at most losses, which stays open under DR37.
   * - DR34
     - The model's eye alignment searched only 2.6 ns after launch, so the model raised at 11 dB of board route.
     - medium
     - The alignment searches around each pair's own pulse peak, and the pulse window follows the channel's delay.
     - ``tests/test_model_build.py``: ``test_alignment_finds_the_main_cursor_after_the_route_s_own_delay`` at 8 and 11 dB of board route with a known delay, ``test_alignment_finds_the_main_cursor_of_a_pulse_15_ns_late`` for the cable's delay, and ``test_pulse_window_follows_the_channel_s_delay_and_echo``; ``tests/test_model_channel.py`` (``test_leaving_the_delay_out_moves_the_pulse_earlier_by_the_twinax_s_delay``); the model bench's cable rows at every corner.
   * - DR35
     - A ctle2 pair of 20 mV sigma takes the front end's offset to 41 to 42 mV sigma at the slicers, beyond the 6-bit trim's 125 mV at ss, and a trim from one load pulls that output to 0.30 V.
     - high
     - ``fe_trim`` of 7 bits, sign-magnitude, its correction sunk from one cml_gain load and sourced into the other.
     - ``bench/trim_dc.py`` at every corner (±188.9 mV at ss, steps at most 4.56 mV, both outputs within 5 mV of rest at the full code) and ``tests/test_frontend.py``; the logic bench's cases at ±170 mV for the shunted search and for data from reset. The case at +170 mV on data is a listed miss (design note 12.9), so the finding stays open.
   * - DR36
     - A cable lane that simulates the twinax's delay costs 16 to 32 CPU minutes more over three corners, past the CI hold.
     - high
     - The lane's deck leaves the twinax's T line out and shifts its window by the delay.
     - ``tests/test_lane_measure.py`` (``test_the_cable_window_is_shifted_by_the_twinax_delay``, ``test_cable_shift_is_the_twinax_delay``, ``test_decks_place_the_cable_without_its_delay``, ``test_windows_on_the_cable_without_its_delay``); the lane bench's cable rows at tt, ss and ff; the model's eye on the cable with and without the twinax's delay (``cable_delay_effect_mv``, 0.80, 0.61 and −0.18 mV at tt, ss and ff, design note 13.8); the CI run's CPU (README section 6).
   * - DR37
     - A ladder that steps the ctle to 3 before ctle2 stops at the ctle's code 2 at ss, and a start above the sum's minimum was kept without trying below it.
     - high
     - The ladder is chosen from the 16-pair table with one minimum of the summed counts, a first step that raises the sum is followed by one trial on the other side of the start, and a walk stays within four trials.
     - The ``ladder_one_minimum`` rows of the project's configuration; the logic bench's ``peaking_kept_*`` cases (the case at ss keeps a rung with ctle2 above its flat code). The cases at tt, ff and the crossing keep rungs more than 0.5 decades below the best pair and are listed misses (design note 12.11), so the finding stays open. On the cable the row ``cable_ladder_one_minimum`` holds at tt, ss and ff, and the cases ``cable_trains_at_tt``, ``cable_trains_at_ss`` and ``cable_trains_at_ff`` keep pair 7, 0.00, 0.05 and 0.28 decades below the best pair.
   * - DR38
     - A cable fitted with its whole delay taken out puts the near end's reflection before time zero, which a stable fit cannot hold.
     - high
     - The cable is a cascade of end sections fitted alone and a T line for the twinax's delay.
     - ``tests/test_channel.py``: ``test_cable_part_fits_as_well_as_the_board_route`` for each fitted part, ``test_cable_part_spans_under_1_ns``, ``test_joined_cable_fit_is_passive``, ``test_joined_cable_fit_matches_the_whole_chain``, ``test_cable_pulse_matches_inverse_fft`` (ngspice pulse against the whole chain, 0.19% of the peak), ``test_cable_receive_reflection_held_to_the_board_route`` (ngspice SDD22 against the whole chain, 0.0054 at most) and ``test_cable_without_delay_is_the_cable_advanced``.
   * - DR39
     - A combined peak held to 7 to 10 GHz at every corner cannot be met with the passives' spread.
     - medium
     - The peak is held to at least 7 GHz at ss and at most 13 GHz at ff, and the 8 GHz boost rises along the ladder.
     - Rows ``ladder_top_boost``, ``ladder_boost_rise``, ``ladder_peak_slow`` and ``ladder_peak_fast`` of the project's configuration, from the model bench's AC runs. ``ladder_peak_fast`` is unmet at 18.98 GHz and stands in ``signoff/pending`` (design note 12.11).

   * - DR40
     - Trimmed at 0 °C and used at 105 °C, a squelch with 1.6 sigma of replica offset flags 50 mVppd and idle.
     - high
     - The pairs swap places at every chop edge (design notes 5.7 to 5.10).
     - Rows ``squelch_moved_*``, ``squelch`` bench.
