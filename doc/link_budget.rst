.. ===========================================================================
.. link_budget.rst   signal, noise and error-rate budget of the slice
.. ===========================================================================

=====================
elbrx link budget
=====================

The far end launches PAM4 at 0.5 Vppd, so adjacent levels are 166.7 mV apart on a matched line. The route loses 8 dB at 8 GHz, rx_term terminates it at the pins, the ctle peaks near 8 GHz at code 2 and cml_gain brings the levels up to the slicers. What is left of a level step at the slicer inputs is shared by residual inter-symbol interference (ISI), noise, sampling jitter, the offset left after trim and the thresholds' distance from the level midpoints. The budget is given at tt, ss and ff with the wire loads as stated (1x) and with every wire load doubled (``wire_scale = 2``, 2x).

1 Budget
========

The table below gives every line of the budget at each corner and wire scale, and says whether the model, the schematic or the model with the logic made it. Model lines come from the Python model that the model bench builds from block simulations at that corner (``elbrx/model/budget.py``). Schematic lines come from transistor runs of the lane and offset benches. Section 3 names the run behind each column.

.. include:: link_budget_table.rst

A level spacing is the main cursor of the pulse response of one launched symbol, times the 333 mV of far-end EMF between adjacent levels. It is taken at each node's own peak, and at the slicer inputs at the model's eye centre, where the lane's clock is placed. The worst-pattern ISI puts every other cursor at the outer level against the main one on both sides of an eye. The ISI and compression over the lane's pattern is the slicer-input spacing less the model's noise-free eye, measured over the 127 symbols as the lane measures its own, with cml_gain's compression included. A share at 1e-12 is twice 7.03 sigma, the distance at which a Gaussian tail holds 1e-12, once either side of a threshold.

The route and pins keep about 60% of the launched spacing at tt. rx_term's series route to the ctle changes it by less than 0.1 mV, and the ctle's main cursor lies within 6% of the pins' at every corner. cml_gain raises the spacing to 134 to 148 mV at the slicer inputs. At ss the lane's pattern closes 80.2 mV of the 140.1 mV spacing, of which the compression at the outer levels is part (design note 3.2). The worst pattern closes 129.4 mV at ss and 141.1 mV at ss with doubled loads, more than that corner's spacing of 135.9 mV. The lane's PRBS7 pattern does not hold that pattern, and the error-rate estimate weighs it by its probability.

With the stated loads the model's noise-free eye keeps 43.2 mV at tt and 46.9 mV at ff after the noise share at 1e-12. At ss it is 59.8 mV against a noise share of 74.8 mV, which leaves −15.0 mV. The slicer's decision noise is most of the noise at every corner (design note 2.16). With doubled loads the slicer's integrating nodes carry more capacitance, which lengthens its integration window from 12.1 to 16.5 ps at ss (``model_params.toml`` of the two ss runs of section 3) and lowers its decision noise from 5.22 to 4.47 mV rms, but the eye shrinks more, to 45.1 mV on the model.

The sampling jitter is almost entirely the 0.3 ps rms assumed at the far end, and its share at 1e-12 is 0.068 UI (4.2 ps) at every corner. The model's eye keeps at least 0.308 UI after it.

The offset left after trim on transistors and the thresholds' distance from the level midpoints after training are listed beside the eye and are not taken from it. Each moves a threshold towards one of its two levels. The error-rate estimate places every threshold at the midpoint of the model's noise-free levels, so it leaves both out.

2 Error-rate estimate
=====================

The stretch row ``ber_estimate`` (figure ``model.ber_exponent``, minus log10 of the model's estimated bit error rate, at least 12) is an estimate from the model and proves no error rate. It assumes Gaussian noise at the slicer inputs of the front end's and the slicer's rms noise together, from ``.noise`` runs at each corner, and Gaussian sampling jitter of the clock buffer's rms jitter (from a ``.noise`` run) with 0.3 ps rms assumed at the far end, whose bench source is ideal. The table of section 1 gives both at every corner, 4.75 to 5.32 mV rms and 0.30 ps rms with the stated loads. The ISI of every cursor of the pulse is convolved out with independent, equally likely levels, and each sample passes through the front end's compression curve before the noise decides it.

The row is met at tt (23.0) and ff (29.0) and missed at ss, where the estimate is 1e-6.4, because the model's eye of 59.8 mV is smaller than the noise share at 1e-12. With every wire load doubled it is 22.0, 4.9 and 31.8 at tt, ss and ff, and ss misses there too. The lane checks 127 PAM4 symbols (254 bits) in one transistor run at each corner. That shows that the lane carries data, not any error rate, because ngspice's devices are silent in transient and 254 bits bound nothing near 1e-12.

3 Runs
======

The budget was made before the logic chose the peaking code, so every column is at code 2. The logic now keeps code 3 at ss, where the model's eye is 59.2 mVppd against 59.8 at code 2, and the lane's 57.3 mVppd against 58.0 (CI run on commit 7a0b0af, README section 2); the budget was not made again at code 3. The 1x columns come from the CI run of ``signoff run signoff/elbrx.toml`` on a fresh clone of commit d86bb71, then the run behind the results table of ``README.md``: its model, lane and offset logs were copied to ``build/ci_d86bb71`` for the generator. The 2x model columns come from the model bench run once at each corner with every wire load doubled on commit 9c0e126, with schematic block simulations (``signoff sim signoff/elbrx.toml model --corner C --at wire_scale=2.0 --out build/budget_C_doubled``). Each took 157 to 180 CPU seconds as the bench's own line counts it. Their eye, noise, jitter and error-rate figures do not depend on the logic. Their threshold figures come from the logic before design notes 8.12 to 8.16, which moved the 1x thresholds by up to 1.2 mV. The lane's 2x figure at ss comes from the CI run's stretch row, and the other 2x lane and offset figures from ``make margins`` on commit dbc5c2d (``doc/results/wires_doubled.csv``). Section 3 of ``doc/margins.rst`` describes that file. The table below names the source of each bench's column.

.. include:: link_budget_runs.rst

Both tables are written by ``bench/link_budget.py``, which reads the model, lane and offset logs of every run folder given to it (``spec/BENCH/CORNER/command.log``) and takes a bench's column from ``doc/results`` only where no folder holds its log. A figure that is missing or does not read as a number stops it with the name of the figure and the file. The tables above were made with::

    .venv/bin/python bench/link_budget.py build/ci_d86bb71 \
        build/budget_tt_doubled build/budget_ss_doubled build/budget_ff_doubled
