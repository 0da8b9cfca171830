.. ===========================================================================
.. margins.rst   every margin at stated and doubled wire loads
.. ===========================================================================

=====================
elbrx margins
=====================

On ASAP7 no analog block is drawn, so the schematic stands in for the layout. Every device carries its junction area and perimeter (``netlist/junction.inc``), every net carries its stated wire load, and each margin below is given with the wire loads as stated (1x) and with every one of them doubled (``wire_scale = 2``, 2x). The crossings of the specification's ranges that the locked corners leave out follow in section 2, and the model's eye against route loss in section 3.

1 Margins at the locked corners
===============================

The table below gives each margin at tt, ss and ff at both wire scales. The 1x figures of the lane, return loss, offset, model and deserialiser benches come from the CI run of ``signoff run signoff/elbrx.toml`` named in section 4, and those of the two timing decks, which ``signoff run`` does not run, from ``make margins``. Every 2x figure comes from ``make margins``. The squelch rows at both wire scales come from runs of the squelch bench alone on the swapped pairs (section 4); the four rows marked "moved" hold a part trimmed at 0 °C and burst at 105 °C, and trimmed at 105 °C and burst at 0 °C, at the column's process, supply, passives and wire loads. All are schematic simulations except the rows marked "model", which come from the model with the logic. "failed" marks a run that printed no figure, and "not run" a figure that no run made. The files behind the table are ``doc/results/wires_stated*.csv`` and ``doc/results/wires_doubled*.csv``, and ``bench/margins_table.py`` writes the table from them.

.. include:: margins_table.rst

With the stated wire loads every row of the specification that the schematic and the model judge holds at every corner, except the stretch row of the estimated error rate at ss (README section 2), and the lane carries all 127 symbols at each. The smallest eye at ss is 58.0 mVppd and 0.400 UI at peaking code 2, against the design goals of 60 mVppd and 0.35 UI, so the height goal is missed by 2.0 mV and the width goal is met. The table's runs predate the peaking selection and ran at code 2 at every corner; the logic now keeps code 3 at ss, where the lane's eye is 57.3 mVppd and 0.392 UI with the stated loads and 40.34 mVppd and 0.360 UI with every load doubled (CI run on commit 7a0b0af, README section 2). Energy at tt is 0.184 pJ/bit against the goal of 0.2. The deserialiser keeps at least 22.3 ps of setup and hold at every corner (the retimer's hold at ff is the smallest), and the slicer decides on 11 mV within 27.7 ps at ss with its latch set at 41.5 ps.

With every wire load doubled every figure of the table holds its limit, and the lane carries all 127 symbols at every corner. At ss its eye is 42.3 mVppd and 0.360 UI, which the stretch row ``eye_width_wires_doubled`` reports, with 9.5% between model and transistors. The slicer decides on 11 mV in 33.6 ps there and its latch sets at 52.9 ps, within the 35 ps and the 62.5 ps precharge edge that the plan asks of the doubled loads, and its precharge leaves its nodes within 0.40% of the supply (design note 10.6). The deserialiser keeps 32.8 ps of setup and 31.1 ps of hold at ss, and at least 28.4 ps of both at every corner. The model's training holds its thresholds within 3.9 mV in 12.0 µs at ss, after the front-end trim's search was mended to stop where a one-code move would undo the one before (design note 8.11). The offset bench at ff made one second threshold run at a finer step after ngspice's time step collapsed (design note 10.8). Section 4 lists the runs behind each column.

2 Crossed corners
=================

The locked corners put slow transistors with the hot, low-supply end and fast ones with the cold, high-supply end. The four crossings below pair them otherwise, within the specification's ranges of 0.665 to 0.735 V and 0 to 105 °C, and with resistors and capacitors against the transistor corner. Each ran the shortest bench of every block once, outside CI (``make crossed``): return loss for rx_term, the model bench for ctle, cml_gain, slicer, bias and the squelch's block simulations with the logic's training and OOB runs on them, ``slicer_timing`` for slicer, sr_latch and gray_dec, ``clock_startup`` for the clocks, ``deser_margin`` for retime and demux2, and the squelch bench. ``signoff sim`` refuses a resistor or capacitor setting for a plain deck whose own text does not name it, so at the two passive crossings the decks ran through the project's runner (design note 10.3). The files behind the table are ``doc/results/crossed_*.csv``.

.. include:: crossed_table.rst

Every crossing holds every figure that was simulated. Slow transistors with resistors 15% low and capacitors 10% low closed the model's eye to 28.6 mVppd and 0.264 UI at peaking code 2 (design note 10.4): the front end's gain falls with its load resistors while its bandwidth does not rise enough to make up. The logic now chooses the peaking code while it trains, and keeps code 3 there: the model's eye is 49.11 mVppd and 0.408 UI, and the transistor lane (mismatch seed 1, the logic's codes and code 3, CK0 at the model's eye centre for code 3) carried its 127 symbols without error with an eye of 47.64 mVppd and 0.44 UI, 40.92 mVppd and 0.408 UI with every wire load doubled. A row of the project's configuration holds the model's eye there in CI. Return loss is lowest with fast transistors and high passives (9.67 dB), still above 8 dB, and the deserialiser's hold there (24.5 ps) is the smallest of the crossings.

The decks at the two passive crossings ran through the project's runner (design note 10.3), which lets through the measures that the bench's ``may_fail`` lists, as signoff does. The squelch rows of every crossing come from the squelch bench alone on the swapped pairs (section 4). At ff with high passives its worst on and off delays, 2.93 and 4.43 ns, are the longest of the crossings, within the 8 ns of the specification.

3 Route loss
============

The board route was swept from 8 to 14 dB of loss at 8 GHz in steps of 1 dB on the model at tt, ss and ff (``make loss-sweep``). The block simulations run once a corner, and each loss gets its own parameter set from the same raw results with the route length that loses that much (0.2838 m at 8 dB to 0.5071 m at 14 dB). At each loss the logic trains the lane's part (mismatch seed 1) on that parameter set, and the rung it keeps is judged by the model's noise-free eye, measured over the lane's pattern as the lane measures its own, and by the error-rate estimate with the noise and jitter of the link budget. Beside them stands the best of the 16 code pairs by the error-rate estimate, the taller eye taking a tie. Every figure is the model's. The table below is written by ``bench/loss_sweep.py`` from ``doc/results/loss_sweep.csv``, whose first line names the run.

.. include:: margins_loss_table.rst

The ss eye at the rung kept stays above 40 mVppd over the whole sweep, so the loss at which it falls to 40 mVppd lies beyond 14 dB. It is 82.7 mVppd at 11 dB and 53.3 mVppd and 0.304 UI at 14 dB, which meets the goal of 40 mVppd up to 11 dB of route. Every part trained, in at most 18.21 µs (ss at 13 dB).

The walk climbs the ladder as the loss grows. It keeps rung 2 (ctle 0, ctle2 2) up to 10 dB at tt and ss and up to 9 dB at ff, rung 3 (0, 3) above that, and rung 4 (3, 1) from 13 dB at ss and ff. Between two moves the eye at the rung kept falls by up to 20 mV a dB, and it recovers at the move. The error-rate estimate at the rung kept reaches 1e-12 at ss only at 8 and 9 dB.

At 17 of the 21 points the rung kept is more than 0.5 decades short of the best pair. At tt and 10 dB it gives 1e-9.1 against 1e-20.6 at (0, 3), the next rung up, and at ff and 9 dB 1e-7.7 against 1e-21.2 at (2, 0), which is no rung of the ladder. This is the shortfall of the walk that design note 12.11 lists at tt and ff on the board route's 8 dB, and the sweep shows that it holds over the whole range of loss and at ss above 8 dB as well.

The cable was swept in the same way from 10 to 20 dB at 8 GHz in steps of 1 dB (``make loss-sweep CHANNEL=cable``), its twinax length set for each loss, with the parts starting from the cable's first rung 4 as firmware writes it. The ss eye at the rung kept falls to 40 mVppd at 16.76 dB of cable (51.66 mVppd at 16 dB, 36.24 mVppd at 17 dB), short of the goal of 40 mVppd up to 18 dB. At 14 dB the rung kept is pair 7 at every corner, 64.98, 65.23 and 56.16 mVppd at tt, ss and ff, within 0.5 decades of the best pair. From 17 dB at ss the walk keeps a rung below the best pair (pair 7 at 17 dB with 36.24 mVppd against 46.39 at pair 14), and at tt below 13 dB it keeps pair 12 where pairs 2 and 3, which are no rungs of the ladder, are estimated 3 to 4 decades better.

4 Runs
======

The 1x figures of the lane, return loss, offset, model, deserialiser and logic benches come from the CI run of ``signoff run signoff/elbrx.toml`` on a fresh clone of commit d86bb71 (``doc/results/wires_stated.csv``, collected with ``bench/sweep.py --from-run`` in that clone). Its logic carries the changes of design notes 8.12 to 8.16, which the 2x runs below predate, so the 2x training time and thresholds are those of the logic before them. The two timing decks at 1x come from ``make margins`` (``wires_stated_decks.csv``), and every 2x figure from the same ``make margins`` (``wires_doubled.csv``), both on commit dbc5c2d, schematic. The sweep that ran them stopped on reading the offset bench's failed line at ff, which the sweep's parser then mended to keep (commit c4c12dd); its figures were collected from the finished runs' logs with ``bench/sweep.py --from-run``, and the offset bench ran again at every corner with doubled loads with the second run of design note 10.8 (``--merge``, recorded in the file). The "-dirty" in the first lines of ``wires_doubled.csv`` and ``wires_stated_decks.csv`` marks the uncommitted edits to the scripts and documents of commit c4c12dd; no netlist or bench deck differed from dbc5c2d.

The route-loss sweep of section 3 comes from ``bench/loss_sweep.py --channel board`` on the work tree of commit a9d26c7 with uncommitted changes for the cable, model with the logic. Its block simulations ran once a corner through ``elbrx.model.blocks.run_all`` on that tree, 149, 136 and 176 CPU s at tt, ss and ff on one ngspice run, and the sweep took them with ``--reuse-blocks``, as the first line of ``doc/results/loss_sweep.csv`` records. The 21 trainings and the eyes of every pair took 99 to 114 CPU s a corner. The cable's sweep came from ``bench/loss_sweep.py --channel cable --reuse-blocks --workers 1`` on the work tree of commit ebee7ce with uncommitted documents, on the same block results copied to its folders (as the first line of ``doc/results/loss_sweep_cable.csv`` records), model with the logic, about 260 CPU s a corner.

The crossings come from ``make crossed`` on commit dbc5c2d (``crossed_*.csv``), with the same "-dirty" edits, except the squelch rows at the two ff crossings, which were run again once its second run existed, and the crossing of ss with low passives, whose every bench, the transistor lane at 1x and 2x included, ran again with the peaking selection (``make crossed-ss-passives`` on commit 63bc677, its "-dirty" edits in documents alone). The other three crossings were not run again with the peaking selection, so their training times are those of the logic before it.

The squelch rows of every column of both tables, at both wire scales and at the four crossings, come from ``bench/sweep.py NAME squelch ... --merge`` on commit faf465a, each in a clone of its own, as the comment line in each results file records (schematic). They replace the rows of the squelch before its pairs swapped (design notes 5.7 and 5.8).
