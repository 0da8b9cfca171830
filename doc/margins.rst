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

RESULTS_TEXT

2 Crossed corners
=================

The locked corners put slow transistors with the hot, low-supply end and fast ones with the cold, high-supply end. The four crossings below pair them otherwise, within the specification's ranges of 0.665 to 0.735 V and 0 to 105 °C, and with resistors and capacitors against the transistor corner. Each ran the shortest bench of every block once, outside CI (``make crossed``): return loss for rx_term, the model bench for ctle, cml_gain, slicer, bias and the squelch's block simulations with the logic's training and OOB runs on them, ``slicer_timing`` for slicer, sr_latch and gray_dec, ``clock_startup`` for the clocks, ``deser_margin`` for retime and demux2, and the squelch bench. ``signoff sim`` refuses a resistor or capacitor setting for a plain deck whose own text does not name it, so at the two passive crossings the decks ran through the project's runner (design note 10.3). The files behind the table are ``doc/results/crossed_*.csv``.

.. include:: crossed_table.rst

CROSSED_TEXT

3 Runs
======

RUNS_TEXT
