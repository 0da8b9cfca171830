.. ===========================================================================
.. link_budget.rst   signal, noise and error-rate budget of the slice
.. ===========================================================================

=====================
elbrx link budget
=====================

The far end launches PAM4 at 0.5 Vppd, so adjacent levels are 166.7 mV apart on a matched line. The route loses 8 dB at 8 GHz, rx_term terminates it at the pins, the ctle and ctle2 peak at the rung that the logic keeps while it trains, and cml_gain brings the levels up to the slicers. What is left of a level step at the slicer inputs is shared by residual inter-symbol interference (ISI), noise, sampling jitter, the offset left after trim and the thresholds' distance from the level midpoints. The budget is given at tt, ss and ff with the wire loads as stated, at the rung kept at each corner.

1 Budget
========

The table below gives every line of the budget at each corner, and says whether the model, the schematic or the model with the logic made it. Model lines come from the Python model that the model bench builds from block simulations at that corner (``elbrx/model/budget.py``), taken at the code pair that the logic kept, which the first two lines give. Schematic lines come from transistor runs of the lane and offset benches, the lane at the codes that the logic kept for its part. Section 3 names the run behind each column.

.. include:: link_budget_table.rst

A level spacing is the main cursor of the pulse response of one launched symbol, times the 333 mV of far-end EMF between adjacent levels. It is taken at each node's own peak, and at the slicer inputs at the model's eye centre for the pair kept, where the lane's clock is placed. The ctle line is the ctle's output at its own code of the pair kept, ahead of ctle2. The worst-pattern ISI puts every other cursor at the outer level against the main one on both sides of an eye. The ISI and compression over the lane's pattern is the slicer-input spacing less the model's noise-free eye, measured over the 127 symbols as the lane measures its own, with cml_gain's compression included. A share at 1e-12 is twice 7.03 sigma, the distance at which a Gaussian tail holds 1e-12, once either side of a threshold.

The logic keeps rung 2 (ctle 0, ctle2 2) at every corner. The route and pins keep about 60% of the launched spacing at tt. At ctle code 0 the ctle's main cursor is 68 to 71% of the pins', and ctle2 and cml_gain raise the spacing to 104 to 121 mV at the slicer inputs. The worst pattern closes 56 to 59 mV of it, and the lane's pattern 24 to 26 mV. On transistors the lane carried its 127 symbols without error at every corner at the same codes, with an eye of 89.1, 94.4 and 74.6 mVppd at tt, ss and ff, which the lane's own agreement figure puts 2.24, 1.06 and 4.77% from the model's.

The slicer's decision noise is most of the noise at every corner, 4.6 to 5.2 mV rms against the front end's 1.4 to 1.5 mV rms. Its share at 1e-12 (69 to 76 mV) leaves 22.0 mV of the model's eye at tt, 20.6 mV at ss and 9.5 mV at ff. The ff eye at the rung kept (78.2 mVppd) is the smallest of the three, because the walk stops on rung 2 there while the best pair is (2, 0), off the ladder (``doc/margins.rst``, section 3).

The sampling jitter is almost entirely the 0.3 ps rms assumed at the far end, and its share at 1e-12 is 0.068 UI (4.2 ps) at every corner. The model's eye keeps at least 0.428 UI after it.

The offset left after trim on transistors and the thresholds' distance from the level midpoints after training are listed beside the eye and are not taken from it. Each moves a threshold towards one of its two levels. The error-rate estimate places every threshold at the midpoint of the model's noise-free levels, so it leaves both out.

2 Error-rate estimate
=====================

The stretch row ``ber_estimate`` (figure ``model.ber_exponent``, minus log10 of the model's estimated bit error rate, at least 12) is an estimate from the model and proves no error rate. It assumes Gaussian noise at the slicer inputs of the front end's and the slicer's rms noise together, from ``.noise`` runs at each corner and code pair, and Gaussian sampling jitter of the clock buffer's rms jitter (from a ``.noise`` run) with 0.3 ps rms assumed at the far end, whose bench source is ideal. The ISI of every cursor of the pulse is convolved out with independent, equally likely levels, and each sample passes through the front end's compression curve before the noise decides it.

At the rung kept the estimate is 1e-16.8 at tt, 1e-17.0 at ss and 1e-12.7 at ff, so the row is met at every corner. The lane checks 127 PAM4 symbols (254 bits) in one transistor run at each corner. That shows that the lane carries data, not any error rate, because ngspice's devices are silent in transient and 254 bits bound nothing near 1e-12.

The bathtub in ``doc/img/bathtub_corners.png`` is the same estimate against the sampling phase, with the thresholds held at the midpoints of the lane eye's levels at the rung kept. Its opening at 1e-12 is 0.160 UI at tt, 0.153 UI at ss and 0.134 UI at ff, and its lowest rate lies within 0.01 UI of each corner's eye centre.

3 Runs
======

Every figure of this document was made on the work tree of commit a9d26c7 with uncommitted changes for the cable, schematic block simulations and the model with the logic. The model, lane and offset columns come from ``signoff sim signoff/elbrx.toml BENCH --corner tt,ss,ff -j 1`` in the folders that the table below names. The bathtub comes from ``bench/plot_bathtub.py`` on the 8 dB parameter sets of the loss sweep of ``doc/margins.rst`` (section 3), whose logic training of mismatch seed 1 it repeats to find the rung kept. The model bench, the lane, the bathtub and the loss sweep each kept rung 2 at every corner. The lane at ss ran in a folder of its own because its first run stopped on a script error in a lane bench that was being edited at the time, and its second run also carried the lane bench's cable deck, which was stopped once the board route's figures were printed, because this document does not use it. The 2x columns of the budget before the second stage were not made again, and ``bench/link_budget.py --wire-scales 1`` leaves them out.

.. include:: link_budget_runs.rst

Both tables are written by ``bench/link_budget.py``, which reads the model, lane and offset logs of every run folder given to it (``spec/BENCH/CORNER/command.log``) and takes a bench's column from ``doc/results`` only where no folder holds its log. It reads the code pair of the model lines from the model bench's comment line on the link budget. A figure or pair that is missing or does not read as a number stops it with the name of the figure and the file. The tables above were made with::

    .venv/bin/python bench/link_budget.py --wire-scales 1 build/records/budget build/records/budget_lane_ss \
        build/records/budget_offset
