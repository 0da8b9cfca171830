.. ===========================================================================
.. margins.rst   every margin at stated and doubled wire loads
.. ===========================================================================

=====================
elbrx margins
=====================

On ASAP7 no analog block is drawn, so the schematic stands in for the layout. Every device carries its junction area and perimeter (``netlist/junction.inc``), every net carries its stated wire load, and each margin below is given with the wire loads as stated (1x) and with every one of them doubled (``wire_scale = 2``, 2x). The crossings of the specification's ranges that the locked corners leave out follow in section 2.

1 Margins at the locked corners
===============================

The table below gives each margin at tt, ss and ff at both wire scales. The 1x figures of the lane, return loss, squelch, offset, model and deserialiser benches come from the CI run of ``signoff run signoff/elbrx.toml`` named in section 3, and those of the two timing decks, which ``signoff run`` does not run, from ``make margins``. Every 2x figure comes from ``make margins``. All are schematic simulations except the rows marked "model", which come from the model with the logic. "failed" marks a run that printed no figure, and "not run" a figure that no run made. The files behind the table are ``doc/results/wires_stated*.csv`` and ``doc/results/wires_doubled*.csv``, and ``bench/margins_table.py`` writes the table from them.

.. include:: margins_table.rst

With the stated wire loads every row of the specification that the schematic and the model judge holds at every corner, and the lane carries all 127 symbols at each. The smallest eye at ss is 58.3 mVppd and 0.408 UI, against the design goals of 60 mVppd and 0.35 UI, so the height goal is missed by 1.7 mV. Energy at tt is 0.179 pJ/bit against the goal of 0.2. The deserialiser keeps at least 23.3 ps of setup and hold at every corner (the retimer's hold at ff is the smallest), and the slicer decides on 11 mV within 32.4 ps at ss with its latch set at 54.0 ps.

With every wire load doubled the figures that were simulated hold their limits except two. At ss the retimer has no setup margin (design note 4.11), and the lane's stretch run at ss stopped in the model's block simulations, where the threshold search of the slicer at code −128 lost its flip between runs ("no flip between −194.34 and −193.36 mV"), so ``eye_width_wires_doubled`` printed no value. The slicer at ss takes 41.3 ps on 11 mV with doubled loads, past the 35 ps that the plan budgets with the stated loads. The model bench at ss with doubled loads stopped in the same search. The lane at tt and ff and the offset bench at doubled loads were started by ``make margins`` and stopped unfinished to free the cores for the final CI run, so they are marked "not run". Section 3 lists the runs behind each column.

2 Crossed corners
=================

The locked corners put slow transistors with the hot, low-supply end and fast ones with the cold, high-supply end. The four crossings below pair them otherwise, within the specification's ranges of 0.665 to 0.735 V and 0 to 105 °C, and with resistors and capacitors against the transistor corner. Each ran the shortest bench of every block once, outside CI (``make crossed``): return loss for rx_term, the model bench for ctle, cml_gain, slicer, bias and the squelch's block simulations with the logic's training and OOB runs on them, ``slicer_timing`` for slicer, sr_latch and gray_dec, ``clock_startup`` for the clocks, ``deser_margin`` for retime and demux2, and the squelch bench. ``signoff sim`` refuses a resistor or capacitor setting for a plain deck whose own text does not name it, so at the two passive crossings the decks ran through the project's runner (design note 10.3). The files behind the table are ``doc/results/crossed_*.csv``.

.. include:: crossed_table.rst

Three of the four crossings hold every figure that was simulated. Slow transistors with resistors 15% low and capacitors 10% low do not: the model's eye at the slicer inputs closes to 28.6 mVppd and 0.264 UI, against 59.8 mVppd and 0.408 UI at the locked ss corner, while training and the thresholds still hold (4.78 mV). The front end's gain falls with its load resistors while its bandwidth does not rise enough to make up, and the peaking code of 2 no longer equalises the route. The lane on transistors was not run at this crossing. The case stays open in ``signoff/pending`` (``crossed-ss-passives-low``). Return loss is lowest with fast transistors and high passives (9.67 dB), still above 8 dB.

The deserialiser bench at the two passive crossings ran through the project's runner, which lets through the measures that the bench's ``may_fail`` lists, as signoff does (design note 10.3). It keeps 43.6 ps of setup and 38.6 ps of hold at ss with low passives and 52.3 and 25.7 ps at ff with high passives (``bench/sweep.py ... deser_margin --own-decks --merge`` on commit 13226aa, whose netlists differ from 6e6a8c3 only by the removal of the slicer's unused bias port and the bias block's branch for it).

The squelch bench was not part of ``make crossed`` here. It ran on the same squelch netlist at three crossings (``signoff sim signoff/elbrx.toml squelch`` on commit 88bbecc, schematic): ss at 0 °C missed no burst and flagged none, with on and off delays of 2.46 and 3.96 ns, ff at 105 °C and 0.665 V gave 1.94 and 3.44 ns, and ff with high passives 2.43 and 3.43 ns. Its calibration deck read full logic levels at all four crossings (design note 6.8). The squelch bench at ss with low passives was not run.

3 Runs
======

The 1x figures of the lane, return loss, squelch, offset, model, deserialiser and logic benches come from the CI run of ``signoff run signoff/elbrx.toml`` on a fresh clone of commit 5d978e3 (``doc/results/wires_stated.csv``, collected with ``bench/sweep.py --from-run``), as does the lane at ss with doubled loads, its stretch row. An earlier CI run on commit 6e6a8c3 gave the same figures for every bench it finished, but the offset bench at ss stopped in its threshold search there (design note 9.7), and that run was stopped. The two timing decks at 1x come from ``make margins`` on commit 6e6a8c3 (``wires_stated_decks.csv``).

The 2x figures come from these runs, all schematic, and every one of them simulates the netlists and benches of commit 6e6a8c3 (later commits changed only scripts, tests and documents, and the threshold search where it loses a flip). The first line of each file names the commit it was written on.

* squelch at every corner: ``bench/sweep.py`` on commit cc4d4c9, whose squelch, rx_term and bias netlists are those of 6e6a8c3 (``wires_doubled_squelch.csv``);
* the deserialiser bench at every corner: ``signoff sim ... deser_margin --at wire_scale=1.0,2.0``, collected later (``wires_doubled_deser.csv``);
* return loss at every corner: the part of a ``make margins`` run that finished (``wires_doubled_return_loss.csv``);
* the timing decks and the model bench at every corner: ``bench/sweep.py`` (``wires_doubled_decks.csv``, ``wires_doubled_model.csv``);
* the lane at ss: the stretch row of the CI run above, which stopped (design note 10.5).

The crossings come from ``make crossed`` on commit 6e6a8c3 (``crossed_*.csv``), except the deserialiser's cells at the two passive crossings, which were run again on commit 13226aa, as a comment line in each file records. A "-dirty" in a file's first line marks script or document edits that were not yet committed when it was written, here the sweep script's parser and the documents; no netlist or bench deck was edited. The model bench at ss with doubled loads stopped in the same slicer threshold search as the lane (design note 10.5).
