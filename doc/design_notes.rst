.. ===========================================================================
.. design_notes.rst   design failures met, with cause and fix
.. ===========================================================================

====================
elbrx design notes
====================

Each note records a failure met while the slice was built, its cause and the fix now in the design. Figures come from schematic runs at the typical corner unless a note says otherwise.

1 Channel
=========

1.1 Delay lines of 50 ohm made the fit non-causal
   The route's even mode is 58 ohm, and with 50 ohm delay lines the reflection at the receive pins moved 3.6 ns ahead of time zero once the delay was taken out, so S33 fitted to only −15 dB. The delay is now a coupled line with the route's own even- and odd-mode impedances (two odd-mode T lines of 50.8 ohm returning through a shared T line of 4.06 ohm, all of the same delay).

1.2 A DC-enforced fit distorted the constant term
   ``enforce_dc`` left a flat error of 0.05 on S33. The DC point is now fitted as ordinary data, with log-spaced points below 100 MHz for the skin corner.

1.3 A 40 GHz fit band left a feedthrough term
   The fit carried a −44 dB instantaneous copy of the input on S21. The band was extended to 60 GHz, which brings it to −66 dB.

1.4 The fit did not converge with 20 complex pole pairs
   It ran 100 iterations without converging. The fit uses 18 pairs and raises an error when it does not converge.

1.5 The transmitter's operating point charged the coupling capacitors to its first level
   The whole pattern was offset by one level (+81 mV mean at the pins). The sources now start at zero differential, so the capacitors charge to the common mode alone.

2 Slicer
========

2.1 Threshold hysteresis of about 90 mV
   The floating tail node kept the last decision's charge through precharge. The tail is now precharged to vdd.

2.2 Charge kick of the DAC switches
   Every branch node that swung each cycle dumped about 70 aC into an integrating node, about 3.5 LSB whatever the bit's weight, so the codes were not monotonic. Current devices now sit on the integrating nodes with their switches in the source.

2.3 Offset from a code-dependent load
   Switching bias lines, or sign nodes tied to one side, loaded one integrating node more than the other, which gave tens of mV of offset. The clock is now gated per side and both sides stay biased.

2.4 Hysteresis from the NAND latch load
   The SR latch's input capacitance depends on its state. Two-inverter buffers now drive the latch.

2.5 Plain two's complement could not balance
   A 256-unit branch on one side against up to 255 units on the other read code −1 above +0.4 V, because a few ps of clock-path delay outweighed 1 LSB of a 320 µA branch. The DAC went to sign-magnitude steering.

2.6 Slow decision from DAC drain capacitance
   The binary DAC put 38 fins of drain on each integrating node, about half of its capacitance, and the decision on 11 mV took 46 ps at tt against 35 ps at ss. The DAC was rebuilt as a static current-steering DAC (nine binary pmos sources steered by switch pairs into two diode loads) whose two currents set the gates of one clocked mirror device on each integrating node. Each node now carries 14 fins of drain, the slicer has 55 devices instead of 106, and the decision takes 18.4, 24.7 and 14.4 ps at tt, ss and ff.

2.7 Gate lines kicked by the mirror drains
   The 8-fin mirror drains swing the full supply every cycle and pulled the static gate lines down by about 0.25 V, so codes of ±128 hardly moved the threshold. A 50 fF capacitor holds each gate line.

2.8 Steering switches starved the sources
   Single-fin lvt switches into a gate line near 0.43 V had under 0.3 V of drive, and the upper bits lost current. The nmos switches are slvt with one fin per 16 units.

2.9 Clock switch degenerated the mirror
   A 2-fin switch in the mirror's source compressed the difference between the sides. It is 8 slvt fins, the same as the mirror.

2.10 DAC range limited by the input pair
   The StrongARM pair's differential current saturates near ±300 mV at a 0.475 V common mode, and the current-steering DAC's constant common-mode current pushed the integrating nodes into triode early, so the threshold ran away beyond about ±190 codes. The usable range was about ±280 mV at tt against the ±320 mV of the plan, and the step near code 0 was 1.14 mV at ff against 1.3 mV. Degeneration resistors of 3 kohm and 600 ohm made it worse. The current-steering DAC was replaced by a threshold pair (note 2.12).

2.11 Threshold search not repeatable near the flip
   The lane's threshold curve at 0.05 mV resolution stopped at code 64 with the same decision at both ends of a 0.5 mV bracket. At ss the codes of 160 and above gave no flip inside a 2 mV bracket (code 192 reads near 470 mV, past the runaway of 2.10), and with doubled wire loads at ss code 0 lost its flip in a 0.55 mV bracket. A decision within about a millivolt of the flip does not repeat from one run to the next. The search now widens a narrow bracket that lost its flip to nine times its width, three times at most, and the lane measures at 1 mV resolution, which is under one DAC step. The lane takes the outer codes one at a time and leaves out, with a printed line, each code that lies beyond the usable range at that corner.

2.12 Threshold pair in place of the current DAC
   A second input pair, an exact copy of the input pair with its own clocked tail, is crossed onto the integrating nodes and driven by two R-2R ladders from the code. The two pairs compress alike, so the slicer flips where the input equals the ladder voltage, 0.6·vdd·(2·code+1)/512, even where each pair alone is saturated. The ladders hold the threshold pair's gates at 0.70 vdd, the gain stage's output common mode. The curve reaches −418.7 to 418.6 mV at tt, −397.6 to 397.7 mV at ss and −439.7 to 439.7 mV at ff, with local steps of 1.64, 1.55 and 1.72 mV a code inside ±320 mV (19 codes side by side, 0.1 mV resolution, schematic). The decision on 11 mV at ss takes 24.0 ps and the latch sets at 41.1 ps. The threshold pair brings its own offset (``os_aux``), which the mismatch run draws like every other pair. The DAC still sets the threshold by steering current into the integrating nodes, but through a pair driven by a ladder voltage instead of through switched binary sources, which is a change to the plan's slicer.

2.13 Ladder not monotonic at the sign bit
   With 1-fin lvt bit drivers, going from code −1 to 0 moved the threshold by −6.3 mV at tt and −7.8 mV at ss, because the drivers' few kohm of on resistance sat in every switched leg but not in the end leg or the series arms. The drivers are 8/11-fin slvt inverters, the end leg has an always-on nmos and each series arm 330 ohm more. The worst step at the sign bit is within 0.23 mV of the nominal step at every corner (DC run).

2.14 Shared tail slowed the decision
   With both pairs on one 6-fin tail the decision took 27.8 ps at ss (37.3 ps with doubled wire loads), because the tail is a switch in triode and each pair got less current. The threshold pair has its own tail, and both tails are 10 fins (24.0 ps).

2.15 Threshold search not repeatable off the DAC's common mode
   At a 0.475 V input common mode and 0.1 mV resolution, codes near the ends lost their flip three times in a row, as in note 2.11. The searches that feed the model run at the corner's 0.70 vdd common mode, where they converge at 0.1 mV.

2.16 Decision noise of the slicer (open)
   The model's ``.noise`` estimate of the slicer is 6.1 mV rms at tt and 7.0 mV at ss, from 2-fin input pairs that integrate for only 4 to 7 ps on about 0.3 fF. It dominates the model's error-rate estimate, which reaches 1e-11.4 at tt and only 1e-4.3 at ss (model bench, estimate with the noise and jitter that it states). With the slicer of note 10.6 the estimate is 4.68 mV rms at tt, 5.22 mV at ss and 4.64 mV at ff, and the error-rate estimate 1e-23.0 at tt and 1e-6.4 at ss (CI run on commit c4c12dd, model bench, with the front end's noise and 0.30 ps rms of jitter). The eye on transistors is not affected, because the kit's devices are silent in transient. Larger input pairs would lower the noise at a cost in input capacitance and decision time, and have not been tried.

3 Front end
===========

3.1 Tail headroom at ss
   Tail mirrors at 10 µA a fin fell into triode at ss, because the pair's sources sit near 0.15 V with a 0.43 V input. The tails run at about 2 µA a fin on a gate line servoed from a 1:16 replica half circuit, which also makes the load drop track the resistor corner.

3.2 Front-end compression (open at ss)
   With input and output common modes both near 0.48 V, the on-side input device was left with about 30 mV of Vds at 250 mV of output, and compression was 18 to 25%. Lvt input devices and output common modes servoed to 0.68 vdd (ctle) and 0.70 vdd (cml_gain) brought it to 6.6% at tt, 11.7% at ss and 5.0% at ff, against the 5% of the plan. Once every device carried its junction area, the chain from the pins to the slicer inputs compressed by 5.51% at tt, 15.56% at ss and 4.65% at ff at the outer level of 250 mV (``chain_compression_pct`` of ``bench/frontend_ac.py --corner C``, as are all figures of this note). At ss the cml_gain's on-side input device ran in triode at that level, with 0.12 V of Vds against a saturation voltage of 0.16 V, and the ctle's off-side tail was left with 0.07 V. Three designs were tried.

   ======= ======================================================================================== ==== ===== ====
   attempt change                                                                                   tt % ss %  ff %
   ======= ======================================================================================== ==== ===== ====
   before  junction areas in place (commit ccf569b)                                                 5.51 15.56 4.65
   1       ctle load 150 to 127.5 ohm, its output capacitor 50 to 40 fF, cml_gain Rs 160 to 140 ohm 4.00 15.08 2.29
   2       as 1, with ctle tails of 600 fins (300), output capacitor 60 fF, cml_gain Rs 127 ohm     2.71 10.83 2.95
   3       as 2, with a cml_gain pair of 240 fins (300) on tails of 948 fins (632), trim scaled     2.89 10.84 3.22
   ======= ======================================================================================== ==== ===== ====

   Attempt 1 moves gain from the ctle into the cml_gain at the same chain gain, so the ctle swings less and expands a little at tt and ff, which offsets part of the cml_gain's compression there. Attempt 2 doubles the ctle tails, whose lower saturation voltage keeps the off side's current at ss, and a larger output capacitor brings the boost at 8 GHz back within 0.1 dB. Attempt 3 gave the cml_gain input pair a larger Vgs to move its sources down, on wider tails, and changed nothing at ss, so it was reverted.

   Design 2 is kept. At code 2 the ctle peaks by 6.23 dB at 8.58 GHz over −3.80 dB DC at tt, and the whole front end by 5.67 dB at 7.36 GHz over −0.26 dB. The trim spans ±123.8 mV at ss in steps of 4.08 to 4.64 mV over the corners, the ctle and cml_gain common modes at ss are 0.453 and 0.461 V, and the ctle draws 0.41 mW more at tt. Return loss at ss stayed at 9.83 dB (``signoff sim ... return_loss --corner ss``), and the lane at tt carried all 127 symbols with an eye of 102.45 mV and 0.456 UI at 0.180 pJ/bit (``signoff sim ... lane --corner tt`` on the branch before the deserialiser was retimed).

   The 5% at ss is out of reach at 0.665 V by this analysis. A trial deck outside the project fed the cml_gain loads and replica from a rail 50 mV above vdd, which took the input device out of triode, and ss still compressed by 7.0%. The rest is the curvature of a pair steered by about 60% of its current, which 250 mV of output over a load drop of 0.3 vdd needs. A larger drop needs a lower output common mode, which already sits at 0.461 V against the floor of 0.45 V. A pmos current source beside each load would carry part of the tail current without the drop, but it has only 75 mV of Vsd at the top of the swing at ss, and trial decks gave 14.4 to 15.5% with it. The row stays in ``signoff/pending`` with 10.83% at ss.

3.3 PMOS trim DAC into the loads
   It lost about 50 mV of Vsd at the top of the swing and added compression. It was removed.

3.4 Trim step followed the degeneration
   A trim steered in the tail scaled with the temperature-dependent degeneration (3.7 mV at ss, 5.0 mV at ff). The trim is a sign-magnitude DAC sinking from one load on the servoed tail line, and its step is 4.05 to 4.64 mV over the corners.

3.5 Offset sign reversed
   A positive ``delvtrand`` lowers the kit's threshold, so the first netlists gave ``os_in`` the wrong sign. The polarity test in ``tests/test_frontend.py`` caught it, and the inp device takes −os_in/2.

3.6 Bias mirror accuracy
   A 4-fin pmos mirror gave 17.6 µA at ss because of Vsd mismatch. It is 12 fins, which gives 19.4 to 21.4 µA.

3.7 Calibration common mode
   Fixed-current calibration sinks put the cml_gain output at 0.428 V at ss against 0.462 V in operation. In calibration the servo moves to the sinks, which holds the common mode within 6 mV.

3.8 CTLE over-peaked at code 3 for the project's channel
   The lane ran at peaking code 3 from its first bring-up. The model's noise-free eye of the lane pattern, taken for each code from the pulse responses that the ``model`` bench stores (parameter sets of the CI run of ``signoff run`` on commit 2863333, block simulations at code 3), was taller and wider at code 2 at every corner: 110.1 mV and 0.440 UI against 96.4 mV and 0.376 UI at tt, 65.3 mV and 0.424 UI against 64.2 mV and 0.392 UI at ss, 113.1 mV and 0.512 UI against 100.4 mV and 0.472 UI at ff. Code 3 over-equalises the 8 dB route, and the larger residual interference at code 3 also skews the level clusters more (note 8.9). The ctle alone peaks by 6.15 dB at 8.58 GHz over a DC gain of −2.78 dB at code 2, against 7.13 dB at code 3 (``bench/frontend_ac.py --corner tt``), which is nearer the plan's +5 dB near 8 GHz over −3 dB. The logic's reset value of ``ctle_peak`` and the code of every bench are now 2. On transistors with the logic's codes for seed 1 (CI runs of ``signoff run`` on commits 2863333 and 4a4709e) the eye went from 91.3 mV and 0.400 UI to 102.9 mV and 0.464 UI at tt, from 61.9 mV and 0.408 UI to 63.7 mV and 0.424 UI at ss and from 93.9 mV and 0.480 UI to 105.8 mV and 0.528 UI at ff, with no symbol error, and the model's agreement from 0.75, 8.25 and 4.32% to 4.57, 6.86 and 4.64%. The peaking is a register, so a user with another route sets it there; the logic does not adapt it.

4 Clocks and deserialiser
=========================

4.1 Reset order flipped at ss
   With rst from rst_sync (on CK0) driving the phase 0 dividers (on CK180) directly, the hand-off had half a period, and at ss phase 180 started 62 ps ahead of phase 0. The reset now reaches the phase 0 dividers through a falling-edge stage on CK180 and the phase 180 dividers through two CK0 stages, so every hand-off has a whole period. The lag is 62.6 to 62.7 ps at every corner.

4.2 Divided clocks stop during reset
   A purely synchronous reset cannot reset a divider whose clock has stopped, so the 2 GHz and word-clock dividers could restart in any phase. Reset now clears master and slave at once on assertion, and release stays synchronous.

4.3 Second-stage race in the deserialiser
   A 2 GHz clock made on ck4 rising edges moved together with the first stage's outputs. The 2 GHz divider is clocked from the 4 GHz complement, so its edges fall mid-window.

4.4 First-stage sampling point early (replaced)
   With the sampling edge at the clock plus 101 ps, the setup margin was 22 ps against 91 ps of hold at tt. A clk_buf on each 4 GHz output moves the edges to 108, 122 and 146 ps after the buffered clock (ff, tt, ss), in the middle of the data window. That buffer was a delay matched to the data path, and it went when the decisions were retimed on the slicer clock (note 4.8).

4.5 Gray decoder too slow to retime at ss
   With the three-stage xor decoder and 10 µm of wire before the retimer, lsb reached the retimer up to 118 ps after the slicer clock at ss, which left no setup margin (``deser_margin`` at ss, first retimer). The decoder now forms lsb as dl and not dh in one NOR gate, which equals dl xor dh for every thermometer code and for both parked-slicer calibration reads, and the retimers sit beside it. The model forms lsb the same way.

4.6 Decoding after the retimer starved the first stage
   Retiming dl, dm and dh and decoding afterwards put the decoder's delay inside the first demux2's window, and at ss lsb changed 13 to 29 ps before the 4 GHz edge (setup 0, hold 4.2 ps, ``deser_margin`` at ss). The decoder went back before the retimers.

4.7 Error bit inside the retimer's hold at ff
   Taken straight from its latch, the error bit changed 21 ps after the slicer clock at ff, 16.4 ps after the retimer's local clock complement. The decoder passes it through the same two stages as msb, and the retimer's hold at ff is 23.3 ps.

4.8 Divider outputs too weak for the deserialiser clocks
   With the 4 GHz buffers gone (note 4.4 used them to centre the first stage, a delay matched to the data path), the 6 and 7-fin divider outputs put the 4 GHz edges 45 to 50 ps after CK180, and first-stage hold was 17.8 ps at tt. The output stage is 12 and 14 fins behind a 3-fin stage, and first-stage hold is 38 to 47 ps over the corners.

4.9 Retimer output inverted
   When the retimer's input inverter was removed, its output became the complement of its input, and the lane at tt matched none of its pairings although the slicer decisions at each CK0 edge matched the symbols sent. The output driver takes the slave's storage node, and ``deser_margin`` checks every stored level against its data.

4.10 Retimer capture read too early at ss with doubled wire loads
   ``deser_margin`` read each retimer output 60 ps after its edge to check the captured level. At ss with doubled wire loads the output is still moving then (clock to output about 70 ps), so a correct capture read as a failure. It is read 100 ps after the edge, before the next edge can move it, and the first stage's own setup margin covers when the level arrives.

4.11 No retimer margin at ss with doubled wire loads (mended, note 10.6)
   At ss with every wire load doubled the slowest decisions, 11 mV from a threshold, reach the retimer about at the next slicer clock edge: the retimer's setup margins run from 10 to 25 ps, and one lsb decision was captured late, so ``deser_margin`` prints 0 ps (hold 30.9 ps), while every other stage keeps at least 30.9 ps. With the stated loads the retimer keeps 36 to 53 ps of setup and 23 to 43 ps of hold over the corners. The path is the slicer's 41.3 ps decision, the latch at 73.1 ps and the decoder (``slicer_timing`` at ss, ``wire_scale = 2``). Doubling the decoder's first-stage pull-downs (msb and lsb, 1 to 2 fins) left the figure at 0 ps and took 0.9 ps from the setup at ss with the stated loads, so it was not kept. Retiming half a period later would put the fastest decisions at ff inside the hold window. The finding stays open in ``signoff/pending``.

4.12 deser_margin over its CPU budget
   The deck took 260 CPU s at tt and 241 at ss against its 240 (``signoff sim ... deser_margin`` on commit 13226aa, user time of the whole command). Almost all of it went into the two transient runs, both held to the 1 ps largest step. In a rerun with ``rusage`` (wall-clock seconds on the shared machine) the run to 0.45 ns that finds the third buffered clock edge took 26 s, the full run 229 s for 4,440 time points at three Newton iterations each (89% of it in evaluating the devices), and the margin loop 19 s. The first run is now the start of the full one. The run pauses at 0.34 ns, measures the edge, moves every corner of the two input sources by its distance from the drawn tclk (the inputs hold still until tclk + 81 ps) and resumes. KLU solves the matrix, and only the 66 nets that the loop reads are kept, which takes the loop to about 1 s. The deck of commit 5832938 then took 215, 229 and 243 CPU s in three runs at tt, 215 at ss and 226 at ff (``signoff sim ... deser_margin``, the deck's own ``ps`` line), the spread at tt coming from the load on the shared machine, so the 240 s hold is met with little to spare. Every margin it prints is unchanged at tt and ss, and at ff it gives the CI run's 52.8 and 23.3 ps. ngspice's own analysis times are wall-clock times in this build, so the deck prints its CPU seconds from ``ps``. A 2 ps largest step took 159 s and was not kept, because the storage node's crossing was then not found between the data pin's crossing and the edge at 37 edges of the first and second stages, which read a setup of 0 ps. A vntol of 1e-5 or 1e-4, or a reltol of 1e-2, left the full run at 2.9 to 3.0 iterations a point.

5 Squelch
=========

5.1 Comparator hysteresis
   With a NAND latch straight on the StrongARM outputs, each output was loaded according to the latch state, and the comparator flagged at −12 mV with a nonzero reference. Inverter buffers now drive a NOR latch, and decisions flip at about 0 mV.

5.2 Lopsided trim DAC
   Pmos units steered by an nmos switch into the 0.5 V load node gave −103 mV at code 0 and only +43 mV at code 63. Pmos steering pairs driven by each bit and its inverse give ±103 mV.

5.3 Chopped reference too small
   Replica gate charge at every chop edge, fed through single-fin selection switches, pulled the reference lines about 5 mV together, and slow replica transitions lost up to 40% more. The selection and chopper switches are 4 fins, 100 fF holds each reference line, and the ladder was retuned.

5.4 Bench abort on stacked breakpoints
   Burst edges placed on chop edges stacked three breakpoints, and ngspice stopped with "Timestep too small". Bursts start and end on tone zero crossings halfway between chop edges.

5.5 Squelch bench over its CPU hold
   The bench took 1679 CPU s at tt and 1603 at ss (``signoff sim signoff/elbrx.toml squelch`` on commit 13226aa, ngspice alone), against a hold of 240 s a corner. Almost all of it went into the three parts' burst runs, 326.6 ns each at a 2 ps largest step. ngspice takes that step everywhere except at the clock edges, and each step costs about three Newton iterations of 1.1 ms of device evaluation.

   Bursts now last 12 ns with 12 ns of idle, and the 50 mVppd burst runs at one start phase, after the first 200 mVppd burst, so a part's run lasts 126.6 ns. Burst and idle both outlast the 8 ns allowance by a word-clock period, so an on or off delay up to the limit is still seen, and every allowance is followed by quiet decisions. The bench checks this plan before its first run, together with the burst edges of note 5.4, the four start phases and the quiet burst. For the nominal part at ss, the comparator input at the last word-clock edge of a 12 ns burst lies within 0.1 mV of its value 30 ns into a burst (44.42 against 44.48 mV, the old burst deck at 2 ps), and 12 ns after the burst it lies within 0.3 mV of its value before it (the new burst deck). Each part is judged on 23 quiet decisions, against 87 before.

   The burst runs take a 10 ps largest step and the trim decisions 5 ps. A burst run costs 0.75 CPU s a simulated nanosecond at 5 ps, so the three parts' bursts alone would take about 285 CPU s, and 0.46 s at 10 ps. In copies of the old decks run alone, the on and off delays of the nominal part's first burst at tt were 1.943 and 1.947 ns at 2 ps, 1.944 and 1.947 ns at 5 ps and 1.946 and 1.947 ns at 10 ps. At the trim's decision edge the comparator input of the nominal part lies 0.1 mV (5 ps) and 0.3 mV (10 ps) above its value at 2 ps, against a trim step of about 3.6 mV. A trim decision takes about 2 CPU s at 5 ps against 4 s at 2 ps. The bench still starts 22 ngspice runs: the pin gain, then six trim decisions and one burst run for each part.

   The runs of the bench before and after the change (commit b8dec70) are compared below. Every on and off delay of the twelve 200 mVppd bursts at each corner agrees within 4 ps, and every part takes the same trim code. The CPU after the change counts the bench's own process as well, and earlier runs of the same bench code gave 187 s at tt and 156 s at ss.

   ====== ====== ============= ============== ============================= ======
   corner bench  on delay, ns  off delay, ns  trim codes, nominal and seeds CPU s
   ====== ====== ============= ============== ============================= ======
   tt     before 2.443         3.442          32, 28, 27                    1679
   tt     after  2.446         3.443          32, 28, 27                    178
   ss     before 2.475         3.971          32, 28, 28                    1603
   ss     after  2.477         3.971          32, 28, 28                    164
   ====== ====== ============= ============== ============================= ======

5.6 Burst run stopped on the output latch's balance point
   The first CI run after note 5.5 (fresh clone of commit 2e015fe) stopped the bench at ff: the burst run of seed 2, at its trim code 27, ended at 92.8 ps with "timestep too small", and the squelch rows gave no value there. The changes of note 5.5 had been run at tt and ss only. In the failed deck rerun alone, every node of the output latch started at its balance point, with q and qb both at 0.365 V, and the first steps resolving it swung the output by growing amounts of alternate sign until the step collapsed; with ``method=gear`` the same deck stopped at 303 ps. Before the first word-clock edge the latch holds its power-up state, which the operating point leaves free. Each part now carries ``.nodeset v(q)=0`` on its latch, the quiet state after reset, which the first edge then decides. The failed deck then ran to its end (36 CPU s). With the change, ``signoff sim signoff/elbrx.toml squelch`` gave at ff no missed burst, no false flag, and on and off delays of 2.428 and 2.926 ns in 135 CPU s, and at tt the same trim codes (32, 28, 27) and the same delays as the CI run without it (2.446 and 3.443 ns).

5.7 Trimmed cold, active hot
   A part of +2.1, −32.6 and +26.4 mV on the rectifier, replica and comparator pairs, trimmed by the bench's search at 0 °C, kept codes 47, 46 and 48 at tt, ss and ff, and at 105 °C read active on all 16 scored word clocks and missed its 200 mVppd burst. Trimmed at 105 °C it kept 43, 42 and 43 (``signoff sim signoff/elbrx.toml squelch --corner tt,ss,ff`` on commit 2df502c). Both pairs run in deep weak inversion, where a threshold offset multiplies its pair's current by cosh(ΔV/2nV_T) whatever its sign. In DC runs at tt the −32.6 mV replica offset moved the comparator input by 25.0 mV at 0 °C and by 14.3 mV at 105 °C, at 3.4 mV a code, while +26.4 mV on the comparator moved the trim by 7 codes at both. The trim DAC corrects with a fixed current, so a trim taken cold over-corrects hot. The bench had trimmed and burst each part at one temperature only.

5.8 Swapped pairs
   The two pairs now trade the pins and the reference at every chop edge, with their drains steered between outm and outr, and a static divider on the swap clock turns the reference polarity at 1 GHz, so each pair takes both polarities. Each load sees both pairs for equal times, so the cosh factor is the same on both sides, and the trim is left with the comparator's offset, a fixed voltage at the filter nodes that a fixed current cancels at any temperature. Three problems came up on the way, each in scratch decks at tt unless named.

   * Drain switches of 4 lvt fins dropped 145 mV and left the pairs 76 mV of drain-source voltage, so the pairs' currents followed their drains and the trim moved the comparator input 2.5 mV a code against 3.4 before. Switches of 16 slvt fins drop 40 mV at ss and leave the pairs 0.14 V.
   * With the pairs swapping, the comparator input moved 2.0 mV a code at 0 °C and 2.2 mV at 105 °C (averaged over 4 ns) against 3.37 mV with the chop clock held. At each swap edge a pair's drain jumps by the difference of the filter nodes and kicks its gates through the gate-drain capacitance. Behind 2-fin switches the gates took about 100 ps to settle, and the pair whose drain rose drew more current from the higher node, which loads the two nodes against each other by an amount that falls as the die warms. A comparator offset of 26.4 mV then took 12 codes at 0 °C and 11 at 105 °C. Pin, reference and calibration switches of 16 fins and drain drivers that turn on slower than they turn off bring the step to 2.54 and 2.65 mV, and with the second pole below the same offset takes 11 codes at 0 °C and 10 at 105 °C. The slow drivers alone are worth 0.18 mV a code at 0 °C.
   * With one filter pole the 2 GHz ripple of the swap reached the comparator. At its decision a part with −40 mV on the replica pair read 4.25 mV below zero against 1.05 mV without offsets, though both averaged 0.08 mV. A second pole of 5 kΩ and 160 fF brings the difference at the decision to 0.14 mV at 0 °C and 0.34 mV at 105 °C and adds about 0.5 ns to the off delay.

   With the circuit as committed, ``signoff sim signoff/elbrx.toml squelch --corner tt,ss,ff`` on commit 9ae8100 kept the moved part at codes 41, 41 and 42 when trimmed at 0 °C and 40, 41 and 40 when trimmed at 105 °C, with no miss and no flag either way at any corner. Scratch trims at tt of parts with 2.5 sigma on every pair (+45, −55 and +45 mV, and −50, +50 and −45 mV) kept the same code at 0 and 105 °C. The squelch draws 0.134 mW at tt in the bench against 0.118 mW before.

5.9 The bench's decks start unswapped
   Every deck starts from an operating point with the chop clock still, where the pairs' offsets carry their whole shift. A part with −40 mV on its replica pair read −18.8 mV at 2 ns and came within 0.2 mV of its end value of +0.8 mV by 10 ns (tt), and its trim with decisions at 2 ns kept code 36, against 30 with decisions at 10 ns. The trim decisions now come at 10 ns, the burst runs score their decisions from 10 ns and start their first burst at 13 ns, and the model's calibration deck decides at 10 ns as well. The bench's trim steps at a 10 ps largest step, tried to save CPU, collapsed ngspice's time step at ff (seed 2, code 32) and saved under 10%, so they stay at 5 ps.

5.10 The model's swap gain
   The model takes its squelch curves from DC runs with the chop clock held, where the pairs do not swap and every differential input reads larger than in use. A transient run with the word clock held low puts two parts in calibration at trim codes 16 and 48 and averages their comparator inputs from 6 to 10 ns. The ratio of their difference to the DC runs' difference, 0.756 at tt, 0.722 at ss and 0.786 at ff (``make tb-params`` on commit 1c22feb with the decks of this note), scales every DC curve. The calibration decisions, still at 2 ns, read their own comparator input beside the word-clock edge, so the comparator's threshold comes from that input and not from the DC curves; placed at 10 ns with the gain parts in the same deck, the squelch runs had taken about 90 CPU s a corner against about 40 now (tt). The model averages the two pairs' offsets on both sides, so they cancel on a quiet line. Its thresholds at ``sq_ref`` 0 to 3 are 27, 87, 113 and 146 mVppd at tt, 50, 94, 117 and 147 at ss and 26, 90, 118 and 153 at ff, against 23, 86, 112 and 145 at tt before the change. The cable's burst reaches the pins at 1.32 times the ``sq_ref`` 1 threshold at ff.

5.11 The cable's lane stopped at its transmitter
   In the CI run on commit 9ae8100 the cable's lane deck at tt stopped at its first time step with "Timestep too small" on the dividers' supply branch, and every lane row at tt had no figure; the board route's deck at tt and both decks at ss and ff ran. The same deck with the squelch of commit 2df502c ran through its first 0.3 ns, the stretch that was tried. With the squelch started from its own operating point the deck stopped at 0.97 ns instead, on the transmitter's node, and at 1.22 ns with a 1 ps largest step or with trapezoidal integration, so the failure moved with the squelch and not with the integration. The swap switches' edges reached the pads through the calibration switch, about 0.8 mV of common mode and 0.4 mV differential at the pins in the squelch bench's deck at tt, and the cable's fitted sections carried them on to the transmitter. A 1 kΩ resistor in each tap, between the pad and the calibration switch, let the deck run past 2.5 ns, with the squelch started from its operating point and from zero alike. The resistor and the tap form a pole near 16 GHz, the gates' tone gain falls from 0.994 to 0.967 at tt, and the return loss at ss reads 9.79 dB against 9.85 dB before the swapped pairs. Holding the squelch in the lane's quiet deck as well, so that its nodes started from their operating point, made that deck's operating point fail at ss on the pads in the CI run on commit e824d78, so the squelch starts from zero in the lane as before.

5.12 The squelch bench over its CPU hold (open)
   In the CI run on commit 7e3fd5e the squelch bench took 679, 671 and 682 CPU s at tt, ss and ff, 33.9 CPU minutes against the plan's hold of 6, where it had taken 74, 73 and 79 CPU s in the run on commit adfe34d. That run's machine did the rest of the work in about 0.4 to 0.5 of this one's CPU seconds (README section 6), so the bench's own work grew about fourfold. Three changes make it up. Each of the six decisions of a trim is a deck of 10.35 ns, against 2.6 ns before, because the swapped pairs settle for 10 ns from their operating point (note 5.9); one such deck took 12.5 CPU s at tt when run alone on this machine. The bench trims and bursts five parts a corner against three, the two moved parts with trims of their own at their own temperature. The swap switches, their drivers and the polarity divider add devices that switch at every chop edge, every 250 ps, where ngspice shortens its steps. Two measures were weighed and not tried: one trim deck a part, its code changed while the run is paused, would pay the 10 ns from the operating point once, but each later code step must settle through both filter poles, which the logic gives 8 word clocks (16 ns), longer than the 10.35 ns that a fresh deck takes; and bursts of 10 ns with 10 ns of idle would save about 15% of the burst runs' length but leave 2 ns between the specification's 8 ns and the slot's end. The miss stands in ``signoff/pending`` as ``plan-cpu-squelch``.

5.13 Moved parts at the locked corner's settings
   The squelch bench's moved parts build their decks with the temperature changed, and ``spice.header`` built every deck with a change from the locked corner, so under ``signoff sim --at`` those parts lost the run's own settings. Run on commit 39607cb through ``bench/sweep.py``, they ran at 0.735 V at the crossing of ff with 105 °C and 0.665 V and at the stated wire loads with every load doubled, and at the two passive crossings the bench stopped: the burst at the pins swung 230.4 and 173.1 mVppd against the 200 that the crossing's own pin gain set. The runs at the locked corners, CI's among them, were not affected, since there the locked corner is signoff's. Under signoff the header now replaces the changed lines of signoff's own header and keeps every other line, which two tests in ``tests/test_spice.py`` hold, and the squelch rows of the margin tables were run again on commit faf465a: no miss and no flag at any crossing or at doubled loads, moved or not, with the longest on and off delays 2.93 and 5.01 ns.

6 Lane
======

The lane was not first closed on behavioural stand-ins. Each block was brought up on transistors in its own bench, loaded by its next stage, and the lane was assembled from those blocks. No behavioural element is in the project.

6.1 ngspice misconnects a subcircuit of more than about 100 ports
   With all 72 threshold-code pins on ``rx_lane`` (126 ports), ngspice 45 ran without a message but left the cell unpowered. A test subcircuit showed the fault between 96 and 100 ports. ``rx_lane`` now holds the front end, clocks and squelch (42 ports), and the two ``rx_phase`` instances sit beside it in the deck.

6.2 Operating point of the whole slice does not converge
   With eight StrongARM slicers, SR latches, static dividers and the fitted channel, ngspice's operating point failed with gmin stepping, source stepping and shunt resistors alike. The lane now starts its transient from given conditions (uic). A separate operating point of the transmitter, channel and termination gives the initial conditions of those nodes, and the slice powers up during the 1.8 ns that the first symbols take to cross the route. The chip reset is released at 600 ps, after rst_sync has seen CK0.

6.3 The channel's lines forgot their level in a uic start
   A lossless line starts empty in a uic transient, so the transmitter's common mode travelled the route again and dropped the pins to 0.12 V at 1.8 ns. The channel takes its lines' stored level as ``line_cm``, and the pins then hold 0.45 V within 0.6 mV.

6.4 The fit's DC error pulled the pins
   With the coupling capacitors at the transmit side, the fitted network's error at DC pulled the pins to 0.02 V. The capacitors sit at the receive pins, so the slice alone sets the pins' level. Two 1 Mohm resistors anchor the shared return of the delay lines, which otherwise floats at DC.

6.5 No data with doubled wire loads at ss (open)
   The stretch run of the lane at ss with every wire load doubled (``wire_scale = 2``, CI run of ``signoff run``) gave levels of −202, −76, 63 and 213 mV at the slicer inputs, close to the plain ss run, but none of the six pairings of the deserialiser outputs matched the symbols sent. The front end is therefore not the cause. The likely cause is the timing of the latch, decoder and first deserialiser stage against the divided clocks, which both slow with the wire loads. It has not been simulated block by block yet.


6.6 Lane placed by the model
   The lane no longer measures its own levels and eye centre in a first pass. It takes the model's eye centre, clock insertion delay and slicer sampling delay to place CK0, and the codes that the logic found on the model for mismatch seed 1. At every corner the transistor eye centre fell within 1.5 ps of the model's (CI run of ``signoff run``), and the lane carried all 127 symbols with no error.

6.7 Thresholds on transistors further from their midpoints than on the model (open)
   The model puts the outer levels a few millivolts off the transistors' (at tt −215.5 and 217.4 mV against −201.1 and 214.6 mV in the lane), probably because its compression is a static curve of the front end while the lane's levels also carry the slicers' kickback and the dynamic compression of the outer symbols. That cause has not been confirmed by a run. Thresholds that lie within 3.0 mV of their midpoints on the model lie up to 6.5, 7.2 and 3.4 mV from the midpoints of the transistor levels at tt, ss and ff (CI run on commit 4a4709e, seed 1), the high threshold each time. The specification holds the thresholds on the model, and the eye on transistors stays open by 63.7 mV at ss, but the model's outer levels are its weakest part. A pulse response taken from a transistor transient rather than an AC run would carry the dynamic compression. It has not been tried.

6.8 Squelch output too slow with doubled wire loads at ss
   The stretch run at ss with every wire load doubled stopped in the model's block simulations, because the squelch calibration deck read its comparator output at 0.321 V, 0.5 ns after the word-clock edge. The comparator was not the cause: in that deck run alone at ss with doubled loads (commit ccf569b), its outputs and the latch's inner node switched within 0.1 ns of the edge, even at half a trim step of added offset. The NOR latch drove the 50 µm route and the logic's 20 µm input itself, about 33 fF, through a one-fin pull-down and a stacked pull-up, and its output crossed mid-supply 0.42 to 0.54 ns after the edge. With junction areas the same deck failed at ss with the stated loads as well (0.532 V). The latch now drives a 2-fin and then a 10-fin inverter onto the route, and in the same deck the output crosses mid-supply within 0.18 ns at ss with doubled loads, and within 0.12 ns at tt and ff at both wire loads and at the four crossed corners. The model's squelch output lag stays at 100 ps against these 57 to 175 ps, which moves a decision by far less than the 2 ns word clock.

6.9 Lane over its CPU budget (open)
   The lane bench took about 28 CPU minutes a corner in the CI run against a hold of 15, of which its quiet deck, transistor deck and measurement may take 11. At tt the quiet deck takes about 1 CPU s and the measurement under 1 s, so the time is the transistor deck's. Its deck from the baseline run (``signoff sim ... lane --corner tt`` on commit 13226aa), rerun with ``rusage``, needed 14,995 time points and 45,637 Newton iterations, with 90% of its time in evaluating the 2,027 transistors. 11,387 of the steps are the 1 ps largest step, and most of the 3,605 shorter ones follow the corners of the two clock sources, the transmitter and the channel's lines. The same deck took 732 to 1285 CPU s in the runs made here, as the CPU time of a run grows with the load on the shared machine, so every comparison below is between runs made side by side.

   Two changes were kept. The deck saves only the 30 probes that it writes, which cuts its memory from 670 MB to 53 MB and leaves every figure unchanged, and it took 721 CPU s against 737 for the unchanged deck beside it. Its largest step is 1.25 ps in place of 1 ps, above which the truncation error sets the step where the signals move fast. In a run with 52 trailing symbols the deck needed 12,330 time points and 38,855 iterations. The bench also prints its CPU seconds by part, from ``getrusage`` of itself and its children.

   On commit 319f94f at tt (``signoff sim signoff/elbrx.toml lane --corner tt``) the bench gave no symbol error in 127, an eye of 102.27 mVppd and 0.456 UI, 5.716 mW and a model error of 5.85%, against 102.48 mVppd, 0.456 UI, 5.715 mW and 5.63% on the baseline. It took 818 CPU s, of which the block simulations and model took 151, the logic's training 16, the quiet deck 0.5, the transistor deck 650 and the measurement 0.1, while the unchanged deck took 732 s in a run that overlapped it. At ss on the same commit it gave no symbol error, 57.97 mVppd, 0.408 UI, 4.612 mW and 6.20%, against 58.30 mVppd, 0.408 UI, 4.612 mW and 5.60% for the unchanged deck on the same parameters and codes (the CI run gave 58.3 mVppd and 0.408 UI). It took 984 CPU s there, of which the transistor deck took 789. The longer step makes the eye 0.2 to 0.3 mV smaller, not larger. The lane's own part met its 11 minutes at tt with 9 s to spare and missed them at ss by 20%, and the whole bench met its 15 at tt and missed them at ss, both on a lightly loaded machine. A shorter run would need fewer symbols or fewer devices, both of which would weaken the bench.

   The other ways tried were not kept, each run on the baseline's parameters and codes. With 12 symbols before the checked window in place of 16 and 52 after it in place of 56, the eye at tt moved by 0.01 mV, but at ss it rose from 58.30 to 58.58 mVppd. Its smallest level-3 sample, the 16th checked symbol, then sees a history cut 27 symbols back, so on transistors the channel's memory reaches further than that, although the model's eye moved by only 0.02 mV. The first checked symbols of the 16-symbol lead see a history of 1 ns, shorter than that memory, and a longer lead has not been run. A 1.5 ps largest step with 52 trailing symbols took 562 CPU s beside 604 s at 1.25 ps, with an eye of 102.05 mVppd at tt. At ss it took 726 CPU s beside the 1.25 ps bench's 789 and gave 57.68 mVppd and 0.400 UI, so it was not kept. A 2 ps step took 749 CPU s and gave 101.11 mVppd, and 3 ps took 700 CPU s and gave 100.71 mVppd and 0.448 UI, so the truncation error keeps the steps near 1.4 to 1.5 ps whatever the limit above it. Looser Newton tolerances gave no fewer iterations in the deserialiser deck (note 4.12).

   In the CI run on commit 2e015fe (fresh clone, every bench sharing the 8 cores) the lane took 921, 906 and 1003 CPU s at tt, ss and ff, of which the transistor deck took 793, 761 and 855 and the block simulations and model 122 to 142. In the CI run on commit 45051e5 it took 1122, 1053 and 1198 CPU s, with the transistor deck at 927, 858 and 991 and the block simulations and model at 186 to 200, on the same lane figures; every other bench also took 6% to 44% more there. The lane stays over its hold of 15 CPU minutes a corner at every corner in CI, by 2% to 33%, and its transistor deck over its 11 minutes by 15% to 50%. The three attempts above, the shorter lead and trail, the 1.5 ps step and the 2 and 3 ps steps, each weakened a figure or saved nothing and were not kept. Not tried: sharing the block simulations, which the lane, model and offset benches each repeat at every corner (120 to 200 CPU s each), between the benches of one corner. In the CI run on commit c4c12dd, with the faster slicer of note 10.6, it took 1050, 955 and 1124 CPU s, with the transistor deck at 884, 790 and 953, and 1034 CPU s at ss with doubled wire loads, whose run now finishes. The next CI run, on commit 348919d with the same netlists and benches, took 853, 793 and 896 CPU s, with the transistor deck at 707, 646 and 739, and 792 at ss with doubled loads, within the hold, on a less loaded machine. The hold is therefore met or missed by the machine's load, and stays open.

   In the CI run on commit d86bb71, with two runs of the logic's flow of four and six threads on the same machine, it took 1138, 1049 and 1211 CPU s at tt, ss and ff, the transistor deck 943, 858 and 1001. In the CI run on commit 017ebd4, alone on the machine, it took 976, 948 and 1067, the transistor deck 817, 794 and 898.

7 Model
=======

The model's parameters come from block simulations that each bench makes at its own corner (``elbrx/model/blocks.py``). The notes below are failures met while those simulations were brought up.

7.1 Slicer ``.noise`` at clock high
   The operating point with the clock high is the latched state, with the integrating nodes at 44 mV and the input pair in triode, and it gave 0.13 V of input-referred noise. The noise run holds the integrating nodes just below vdd through the subcircuit's own node names and reads their currents, which is the state early in the evaluation.

7.2 Clock buffer jitter from ``.noise`` at mid-rail
   The chain's DC gain amplified low-frequency noise to 50 mV rms at its output. The jitter is taken from the input-referred density over the band of the input edge, divided by the edge's slope.

7.3 Clock insertion deck slow and failing
   The dividers' operating point needed source stepping and took 82 CPU s. The deck now starts its transient from zero with the dividers held in reset (14 s). The loaded buffer's mid-rail operating point failed at ff, so the noise run uses the bare buffer, whose input-referred density matches the loaded one at tt.

7.4 Squelch calibration decision read too early
   Taken 0.6 ns after the calibration switches closed, the decision read active at zero added offset, because chop-edge charge settles into the filter nodes for over a nanosecond. The decision is taken at 2 ns.

7.5 Squelch comparator's own threshold
   The nominal part flips between trim codes 32 and 33 although its DC input crosses zero between 31 and 32. The comparator's own threshold, about +2 mV at tt, is measured from decisions at five added offsets and carried in the model.

7.6 Front-end gain at power-up
   Before the coupling capacitors charge, the pins sit low and the ctle tails fall into triode, and the front end's gain rises 1.8 times at a pins' common mode of 0.35 V (2.8 times at 0.29 V). A calibration taken then is scaled by that factor. The model carries gain and offset against the pins' common mode, and the logic flags such a start (note 8.3).

7.7 Squelch against the pins' common mode
   The squelch comparator's input moves from −142 mV at a 0.43 V common mode to +195 mV at 0.49 V, so a tap about 40 mV above its settled value would flag with no signal. After power-up the squelch reads quiet until the common mode recovers. The model carries this dependence as a static table.

7.8 Charging time constant
   The coupling capacitors charge through the termination's centre tap with a time constant of 123 µs at tt (140 at ss, 105 at ff), not the 112 µs first estimated, because the estimate left out the two termination legs and the far end's resistance. The required reset hold of 1 ms is still more than seven time constants at ss.

7.9 Outer codes of the old DAC
   Codes ±256 found no flip inside ±600 mV with the current-steering DAC, and a straight extrapolation gave ±495 mV. Such codes are bounded at the search span. With the threshold pair every code flips.

7.10 Calibration null left out of the model
   The model first held the slicer inputs at exactly zero in slicer calibration, so it could not see a mismatch of the gain stage's calibration sinks, although the block simulation measures the difference that they leave. The measured mean difference is now the slicer input in calibration, so a sink mismatch moves every zero code, and with it every threshold, in the model as on transistors.

7.11 Block simulations over their CPU budget
   The block simulations took 203 to 284 CPU s a corner in the CI run on commit 5d978e3, against the 240 that the lane's hold leaves them, and the model, lane and offset benches each make them again at every corner. Most of the time went to the slicer decks. Slicers that share a deck share its time steps, so each takes the fine steps around every other's decision, and the sampling delay ran ten slicers for three and a half cycles to place one decision each. The front-end AC deck spent most of its time in the operating point of five chains loaded by their slicers and squelch.

   The changes below were each checked against the parameter set of the run before them.

   * Every slicer of the threshold curve and of the offset sensitivity runs in a deck of its own. Its runs decide from their first cycle, and end 10 ps after their last decision is read instead of running on for another cycle.
   * The sampling delay is found by one slicer that takes the ten trials of a run one a cycle, latest first, with its input returned low in each precharge. Three runs at a largest step of 2 ps narrow it to 0.11 ps, where two runs of ten slicers at 1 ps narrowed it to 0.99 ps.
   * The operating points of the loaded chains go straight to gmin stepping, with KLU and gmin cut threefold a step. The squelch's DC sweeps use KLU, its calibration decisions run at a largest step of 4 ps, and the clock insertion run stops at 0.43 ns, after the third edge at the slicers, which is the last one its median uses.
   * The tasks start longest first on the three workers.

   A largest step of 3 ps for the slicer's threshold runs held every threshold at tt and ss, but at ff it moved codes ±64 and ±128 by 5 to 8 mV and the os_aux gain from 1.019 to 1.067 (``signoff sim signoff/elbrx.toml model --corner ff`` on commit d0f0b13). At ff a step of 2 ps still moved code 64 by 2.2 mV, and 1.5 ps moved the outer codes by 0.7 mV and an os_aux reading by 0.8 mV, so these runs keep the 1 ps step.

   The decks of the two tt runs in the table after this one, run again three side by side with nothing else of the bench, took the CPU seconds below.

   ========================================= ====== =====
   decks                                     before after
   ========================================= ====== =====
   slicer curve, codes −128 to 128             34.2  29.1
   slicer curve, codes ±192, −256 and 255      32.3  28.0
   sampling delay                              23.8   4.3
   front-end AC                                18.6   3.8
   slicer offset sensitivity                   13.2  10.8
   squelch calibration decisions               10.7   6.1
   clock insertion                              8.6   7.3
   squelch DC sweeps                            7.9   4.7
   the rest                                     6.9   3.7
   total                                      156.2  97.8
   ========================================= ====== =====

   The runs of ``signoff sim signoff/elbrx.toml model --corner C`` in the next table were made one after the other on commit 13226aa (before) and commit 374a372 (after). The block simulations' figure is the line that the bench prints, and the bench's is the user and system time of the whole command.

   ====== ============= ============ ============ ===========
   corner blocks before blocks after bench before bench after
   ====== ============= ============ ============ ===========
   tt               149           99          256         198
   ss               141           95          237         192
   ====== ============= ============ ============ ===========

   The same work costs up to 1.8 times as much CPU time when other work fills the machine's eight cores. Earlier runs of commit 13226aa gave 237 to 278 CPU s for the block simulations at tt and ss and 287 at ff, and the model bench of commit d0f0b13, whose slicer runs were cheaper, took 286 CPU s at tt and ss. Under such load the model bench may therefore still exceed its 300 CPU s, most of the excess in the logic's training and OOB runs (96 of the 198 CPU s at tt above).

   Every figure of the model bench, every trained code of its four parts and the parameter set stayed as they were at tt, ss and ff, apart from the following. The sampling delay reads 2.29 ps at tt, 3.63 ps at ss and 1.05 ps at ff, against 1.95, 3.95 and 0.94 ps. The earlier figures were the middles of 0.99 ps brackets. The new search at a largest step of 1 ps gives 2.39 and 3.74 ps at tt and ss, and ten separate slicers searched to 0.1 ps at 1 ps give 2.40 ps at tt, so the 2 ps step reads about 0.1 ps early. The front-end noise moved by 12 nV at ss and the squelch's calibration readings by less than 0.2 µV, from the solver.

8 Logic
=======

8.1 Flip check beside the flip failed on noise
   With 5.4 to 6.1 mV rms of slicer noise on the model against a 1.5 to 1.7 mV step, the majority at the code beside the flip is a coin toss, and 16% of searches set a fail bit in a Python simulation of the search. The flip is checked 4 codes either side for slicers and one step either side for the squelch and front-end trims. The calibration residual stayed 0.64 mV rms.

8.2 Midpoints in codes missed the threshold row
   With an interim parameter set whose DAC steepened from 1.2 to 2.0 mV a code, midpoints taken in codes missed their level midpoints by up to 10.85 mV. The logic holds a 33-point curve of threshold against code in registers, and midpoints and the front-end centre are formed in 1/8 mV. With the threshold pair the curve is close to a straight line and the correction changes little.

8.3 Early reset release trained silently
   With the pins at 0.35 V the squelch stayed quiet while the slicers saw data at 1.75 times the gain, so the shunt search ran on a live line and, in a faulted copy, its flip check passed by chance. The line check also counts slicer decisions beyond the presets. A live line skips the shunt search, and signal with a quiet squelch sets ``line_mismatch`` in the status register.

8.4 Timing change stalled a search
   A write to the timing register in mid-step stalled the search until its stage timed out, because the step counter was compared for equality. It is compared with ``>=``.

8.5 Icarus too slow
   Ten microseconds of simulation took 10.6 s, because loop-based functions (interleave, recurrence check, population counts) were evaluated on every word. Static wiring, vector XOR and bit-parallel counts brought it to 2.3 s, and the cocotb clock runs in the simulator (``impl="gpi"``).

8.6 Block-local variable became a loop
   A variable declared inside one branch of an ``always_comb`` case was turned by read_slang into a combinational loop rather than a latch, so a latch check by cell type alone would have missed it. It became a continuous assignment, and the synthesis check also runs ``check -assert`` after ``proc``.

8.7 Four-sigma front-end case railed the trim
   Moving the mean of all four levels by −120 mV moved the inner levels by 135 mV, past the trim's ±133 mV, because the outer levels compress. The cases set the front-end offset as the shift of the inner levels, which is what the trim centres.

8.8 Level beyond the error slicer's reach trained silently
   An error slicer whose own offset left the top level beyond its DAC's last code stopped its estimate at that code, and the logic reported the part trained with its high threshold 13.8 mV from the midpoint (cocotb case with a −209 mV error-slicer offset, tt parameter set). The same happened to parts with ordinary offsets once the DAC's range was cut by a ladder slip. A level estimate within one code of either end code now fails the pass like an out-of-order one, so the part is flagged and re-armed instead.

8.9 Level estimates follow the median
   The sign-sign update settles where half of a level's samples lie above the error slicer, which is the median of that level's cluster, while the threshold row measures from the mean of each level. The clusters are skewed by the residual interference, and at peaking code 3 the mid threshold sat below the midpoint of the inner levels' means by 1.8 mV at tt and 5.3 mV at ss (model, noise-free PRBS7 clusters of the tt and ss parameter sets of the CI run on commit 2863333), which left the worst threshold 5.75 mV from its midpoint at ss (``model`` bench, four parts), inside the 6 mV row by 0.25 mV. At code 2 (note 3.8) the clusters are less skewed: the same difference is 0.5 mV at tt and 1.4 mV at ss (parameter sets of ``bench/model.py`` at tt and ``signoff sim ... model --corner ss``), and the worst threshold at ss came to 4.85 mV (CI run on commit 4a4709e), a high threshold of phase 180, more than the median's bias explains; the loop's dither and the calibration residues of the data and error slicers are the likely rest, which no run has separated. An estimate of the mean (a dithered error slicer) would remove the rest of the bias; it has not been tried, because by an estimate a dither wide enough to cover a cluster (about ±30 codes) lengthens the loop's time constant to about 2000 updates, 16 µs at one update per four CKW, past what the 20 µs row leaves.

8.10 Logic bench over its CPU budget
   The ``logic`` bench took 766 CPU seconds on an idle machine (about 950 s in the CI run) against a budget of 480 s. cocotb had pytest rewrite the asserts of every module that a case imported, scipy included, which cost about 5 s at the start of each case. The closed loop woke Python five times a CKW and wrote the three deserialiser inputs on every CK2G cycle, and each case started its own simulator and imported the model again. The asserts are now rewritten in the test modules only. A second top level (``tb/elbrx_feed.sv``) puts the inputs on the pins from one write of several CKW, decided ahead on the guess that the logic's controls hold, and wakes the loop only where the guess fails, an OOB report or a change of ``trained`` comes, or the entries run out. The model is then taken back to its checkpoint at that edge. The cases of the training and register modules run one after another in one simulator a worker, each from its own time origin and reset. Every case's figures are unchanged. The bench took 205 to 266 CPU seconds in runs of ``bench/logic.py`` with other work on the machine, and 0.51 to 0.54 of the CPU time of the earlier testbench when the two ran side by side, one job each, so a CI run as loaded as the one above would take about 490 s.

   What remains is almost all Icarus. The PRBS checker's reference recurrence is written as 64 one-bit assignments, and Icarus converts the whole 71-bit chain for each of its 128 bit selects at every step of the recurrence, which is about a third of the bench while the checker is locked. The recurrence is now one function (``rtl/elbrx_prbs.sv``), which gives the same bits, and the bench took 132 CPU seconds with every case's result file identical to the earlier testbench's (``bench/logic.py`` on the merged tree). Synthesis gave 28,201 generic cells against 27,969, the difference lying in how ABC maps the same function.

8.11 Front-end trim stepped back and forth on data
   With the slicer of note 10.6, the model bench at ss with every wire load doubled trained three of its four parts, but part 1 ended with the front-end fail bit set and ``fe_trim`` restored to its default (status 0x802a). A trace of the training state in Icarus showed the data passes moving the trim from 0 to 7, then to 8, back to 7, and out of passes: the centre of the inner levels read more than half a step away at either code. Each pass takes its quantiles over an eye that the doubled loads close to 45 mV on the model, which likely makes them move by more than the step between passes; that cause was not confirmed by a run. A one-code move that undoes the one before now ends the search with the trim kept, as the centre then lies between the two codes. Part 1 then trained in 12.0 µs with its thresholds within 3.55 mV (the same trace, after the change). The cocotb case ``front_end_trim_step_set_low`` sets ``FE_STEP`` to 80% of the part's step and an offset of 6.9 steps, so the passes go 0, −8, −6, −7 and would go back up: it trains with the trim at −7, and failed to train on the logic before the change.

8.12 Calculation path four periods long at the slow corner
   The logic's first pass through the stock flow on asap7 (synthesis at the slow corner, 0.63 V and 100 °C, timed at floorplan on the slow libraries) left 968 endpoints failing setup, the worst by 4101 ps against the 2000 ps CKW period. The path ran from the calculation's step and index registers through the level sums, the curve's 33-point lookup, its 15 × 11 bit interpolation and the accumulator's comparison to the relative codes, about 150 cells long. The curve's input, its lookup and its interpolation are now registered in turn, and each calculation step waits three CKW for ``curve_out``, so a training takes about 1.2 µs longer (13.2 µs against 12.0 µs at every corner, worst of four parts, model bench of the CI run on commit d86bb71 against that on c4c12dd). The arithmetic and its results are unchanged, and the 34 cases of the logic bench pass.

8.13 Level update paths past the period
   The same run failed the level sums by 1054 ps and the estimates by 270 ps on paths from ``visit``: the visited level selected the symbols first, and two popcounts, a comparison, the step and its clamp followed, with the sum's 16-bit addition behind them. The votes are now counted for every level at once, so ``visit`` only selects at the end, and each sum is added one CKW after its estimate, the pass end waiting for the last one. Indexed writes into the estimates, counts and relative codes became one comparison a slot.

8.14 Register block synthesised to shifters
   The curve's writes and reads used part-selects at an address-derived offset, which Yosys builds as shifters across the whole 462-bit curve: the register block was 9,396 of the logic's 28,806 generic cells in a synthesis that kept the hierarchy. One comparison a word took it to 3,057 and cut the paths from ``paddr`` that failed by 612 ps. With the changes of notes 8.12 to 8.16 the logic synthesises to 23,528 generic cells (``make synth``, flattened).

8.15 Hand-off from CK2G to CKW
   The CK2G flops took their reset from the CKW domain, with 395 ps of negative recovery slack to 170 flops behind a 2,244-pin reset net, and the word's hold register was loaded on the first rising CK2G edge after a change of a CKW toggle. After the clock tree that enable failed setup by 91 to 129 ps, as it crossed from CKW with the divider's 117 ps and the larger CKW tree against it, and the hold register, changing a flop's delay after the CK2G edge that CKW follows, needed about 180 ps of hold buffers on 96 paths. The CK2G side now has no reset: CK2G runs through the logic's reset, so its flops are known long before the release. Four stages shift on rising CK2G and the hold register copies them on every falling edge, so it changes a quarter period either side of the CKW edge that samples it, and nothing crosses from CKW. The word now holds the four CK2G samples before the CKW edge, 1 ns sooner than before; the training loop and the PRBS checker take any alignment. With the changes of notes 8.12 to 8.16 the trained thresholds lie within 1.62, 2.91 and 3.52 mV of their midpoints at tt, ss and ff against 2.85, 3.03 and 2.65 mV before (same runs as note 8.12); which change moved them was not investigated.

8.16 PRBS error count past the period
   After note 8.15 the error counter failed setup by about 1 ps at the slow corner after the clock tree (the flow's own timing with its 10 ps margin), through the expected-bit recurrence, a 32-bit popcount and the 32-bit addition. The count is added one CKW after its word.

8.17 Peaking selection never left its settling wait
   The first build of the peaking selection timed out in its first trial on every part (``peak_timeout`` set, tt parameter set, cocotb case ``nominal_training_meets_thresholds``): a trace of the trial's counters showed it held in its 64-CKW settling wait. The selection times its trials with the same ``elapsed`` counter as the searches, and the search step, which fires every ``settle`` + 4 CKW in every stage, cleared it before it reached 64. The step no longer fires in the selection's stage. The part then trained in 16.04 µs with its thresholds within 1.74 mV, keeping code 2 after trials at 2 and 1.

8.18 A selection by the sign of the first post-cursor
   The selection counts, over 1,024 symbols decided at the top level in both phases, the error bit against the sign of the symbol before it, once the top-level estimates have converged at the code under trial. On noise-free PRBS7 clusters of the model at the sampling instant of the parameter sets of the CI run on commit 6dd0ccd, the count over one period (32 top-level symbols) reads +26, +20, −2 and −2 at codes 0 to 3 at tt, +24, +22, +16 and +8 at ss, +26, +22, −4 and −16 at ff, and +26, +26, +22 and +24 at ss with resistors 15% low and capacitors 10% low (the crossing of note 10.4). At ss and at the crossing the count stays positive at every code, because the sampling instant, which the selection does not move, leaves a first post-cursor of 0.06 to 0.15 of the main cursor there, so the walk goes up from code 2 and keeps code 3 at the end of the range; a rule of the smallest count would have kept code 2 at the crossing, 28.6 mVppd. The model's eye (noise-free, lane pattern) at codes 1 to 3 is 73.0, 110.6 and 99.8 mVppd at tt, 47.9, 59.8 and 59.2 at ss, 63.0, 113.7 and 102.6 at ff and 3.4, 28.6 and 49.1 at the crossing, so the code kept gives the widest eye at tt, ff and the crossing and 99% of it at ss. Each trial starts from the estimate where the trial before left it (for the first, the first pass's top-level code), not from the first pass's code again as the plan put it: a third trial then starts one code's move away rather than two. In the trace of note 8.17 a trial that started one code's move away (about 14 codes of the error slicer) needed a second block of 64 updates to converge, so one started two away would likely need at least as many; no run compared the two. On the model with the logic, four parts at each of the four parameter sets trained in 15.4 to 16.6 µs with their thresholds within 1.2 to 4.5 mV, keeping code 2 at tt and ff and code 3 at ss and at the crossing (``elbrx.logic.train``, seeds 1 to 4; the model bench's figures are in the datasheet). The model's eye at a code other than 2 takes the front end's noise from the noise run at code 2, as the block simulations run no other, so its error-rate estimate there assumes the same noise.

8.19 OOB qualifier lost sequences right after a restart once it bridged
   With the bridging of a quiet run of up to ``oob_gap`` CKW, the case ``oob_pair_count_change`` lost every sequence that followed a change of pair count: the qualifier's restart set its last level high, so that a burst under way is not taken as a start, and the sequence began two CKW later, within the bridged run, so its first burst was never seen to rise. A restart now takes the present squelch decision as the last level, which keeps a burst under way from counting as a start without a quiet run of ``oob_gap`` + 1 decisions.

8.20 Peaking selection failed a part whose count was 39.7% high
   With the spacing check of note 11.6 (measure 6), which starts the selection six CKW later, part 4 of the ff parameter set trained in 22.2 µs against 20 (``elbrx.logic.train``, seeds 1 to 4), and the case ``front_end_offset_4_sigma`` did not train within its 20 µs once the interpolation of measure 7 was added. In both the selection's first trial ended uninformative and training went back to wait for data (``peak_fail`` set, one restart). A trace of the trial's counters (a copy of the RTL with a ``$display`` at the selection's end, outside the benches) showed both estimates converged (53 and 55 moves, 28 of them up, in one block) and a count with 407 of its 1,024 error bits high, under the 40% that the trial holds informative. The estimates stood still through the count, so its error bits measured where the last sign-sign step had left each estimate, a code or so off the level's median: the 33 counts of the sixteen parts (four at each of tt, ss, ff and the crossing of note 10.4) read 39.7 to 59.8% high, 5.6 points from half in root mean square, so parts stood close to both ends of the band, and a shift of a few CKW in the data moved one across it. Now the estimates go on stepping sign-sign through the count, one step a loop's length as they converge, and dither about their levels, while the count of agreeing bits is not biased by the dither, because a step does not depend on the symbol before. The 32 counts of the same sixteen parts then read 43.6 to 55.9% high, 3.3 points from half in root mean square (traces as above: without the change on the logic of measures 1 and 3 to 6 of note 11.6, with it on the logic of measures 1 to 8). With it, on the logic of measures 1 and 3 to 7, four parts at each of tt, ss, ff and the crossing of note 10.4 trained in 15.5 to 16.7 µs with no restart, keeping the codes of note 8.18, and all 46 cases passed (``bench/logic.py``). On 24 parts at ss (seeds 1 to 24, model with the logic, the same logic with this fix) the worst threshold of each part was 2.1 to 5.5 mV off, mean 3.72 mV and standard deviation 0.91, against 1.9 to 5.1 mV, mean 3.79 and standard deviation 0.85 with the logic before: the 24 parts do not tell the two apart.

9 Offset bench
==============

9.1 Slicer decks stopped at larger time steps
   A largest time step of 4 ps at ff, and 8 ps even before the first clock edge at tt, failed with "Timestep too small" on a static node such as a ladder driver output or the clock pin. The cause was not found. The decks use 3 ps, whose thresholds stayed within 0.02 mV of 1 ps runs for seed 1 at every corner.

9.2 Front-end operating point slow with the default solver
   The deck of 21 front-end chains, each loaded by eight slicers and the squelch, took 397 CPU s with the default sparse solver and 30 s with KLU, with the same values.

9.3 Icarus start-up per part
   Each Icarus run spent about 7 s importing the model's packages inside cocotb's embedded Python (numpy alone took 1.0 s there against 0.18 s in the venv's interpreter) against 1.4 s of simulation. Several parts now run in one simulation, each from a chip reset with its own model.

9.4 Parts sharing a simulation drew different noise
   The second part of a shared run came out with codes one step off from the same part run alone, because its noise draws were shifted by one CKW. Reset is asserted a cycle earlier and the model is swapped 200 ps after a CKW edge, and a part then gives the same codes alone and in a shared run.

9.5 Residual set by the model's majority, not by the transistors
   Most of the residual comes from the search on the model, whose slicer decision noise of 6 to 7 mV rms against a 1.6 mV step leaves about 1.1 mV rms a step after a 64-decision majority (the model's own thresholds at the found codes reached 3.85 mV at ss in the CI run on commit 2863333). The transistor thresholds differ from the model's at the same codes by +0.27 ± 0.31 mV at tt, +0.34 ± 0.20 mV at ss and −0.54 ± 0.30 mV at ff, and the worst residuals are 3.42, 4.28 and 2.61 mV (CI run on commit 4a4709e).

9.6 Offset bench over its CPU budget
   The bench took 712 to 749 CPU s against its budget of 600 (CI run of ``signoff run`` on commit 2863333), 438 to 448 of them in the slicer decks, because each slicer was searched from a ±3 mV bracket around zero in two runs (0.86 mV, then 0.17 mV apart), and a slicer whose residual lay beyond 3 mV was searched again from ±0.4 V in five more. Each search now starts from a ±1.5 mV bracket around the model's threshold of the part at its found code, with eight inputs 0.43 mV apart, and one run settles it; a flip outside that bracket is still searched from ±0.4 V around it, so the starting point moves the time, not the result (``tests/test_offset.py``). The transistor thresholds lay −0.43 to +0.86 mV from the model's at tt. At tt the slicer decks took 257 CPU s and the bench 593 (``signoff sim ... offset --corner tt``); the worst residual was 3.42 mV against 3.23 mV before, within the 0.22 mV to which each threshold is now known. In the CI run on commit 4a4709e, with every bench sharing the 8 cores, the bench took 597, 574 and 633 CPU s at tt, ss and ff, of which 247 to 264 in the block simulations (205 to 210 in the earlier CI run, and 261 at tt on a quiet machine) and 257 to 278 in the slicer decks, so it is still over its budget by 33 s at ff. CPU time rises with the load on the shared cores: two later CI runs, with the same figures, gave 556 to 641 CPU s (commit a9d5463) and 641 to 708 CPU s (commit 001550e), over the budget at every corner in the second. The budget is not met under CI load. The rest is the model's block simulations, which the bench makes itself because nothing is shared between benches; leaving out those that calibration on an idle line does not read (the sampling delay and the clock insertion) would need a parameter set with parts missing, and has not been done.

9.7 Threshold search lost a flip near its first bracket's edge
   In the CI run on commit 6e6a8c3 the offset bench at ss stopped on one slicer of seed 6 ("no flip between 0.05 and 0.91 mV"). Its first run found the flip just inside the ±1.5 mV bracket around the model's threshold, the next run saw it just outside, and the bracket could widen only within the first one. A widened bracket may now reach as far as the wide bracket of ±0.4 V (``tests/test_offset.py`` holds a flip that moves from 1.3 to 2.0 mV between runs).

9.8 Offset bench within its hold of 8 CPU minutes
   The bench took 596 to 664 CPU s a corner in the CI run on commit 5d978e3, against its hold of 480. Apart from the block simulations (note 7.11), most of the time went to the slicer decks, which held the eight slicers of a seed each. Eight slicers to a deck with KLU cost 1.5 times as much at tt as eight decks of one slicer without it, and 1.2 times at ss (the decks of seeds 1 to 4, run again side by side). At ff, with the settling cycle also left out, the slicer decks of all 20 seeds took 1.4 times as much in two such runs. Calibration ran three Icarus simulations side by side, each with its own start-up.

   Each slicer now runs in a deck of its own, without KLU, which slowed a deck of one slicer by about a quarter. Its run decides from its first cycle. Without the cycle that held the first input, no threshold moved in seeds 1 to 4 at tt and ss or in seed 19 at ss, and none of the 160 moved at any corner in the runs below. Calibration runs every part in one Icarus simulation, which took 27 CPU s at tt against 50 for three simulations, and 26 s of wall time against 18. The bench prints its hold as 480 CPU s.

   The runs of ``signoff sim signoff/elbrx.toml offset --corner C`` below were made one after the other on commit 13226aa (before) and commit 374a372 (after), in the same hour as those of note 7.11. The CPU seconds are the bench's own lines, the process and its waited-for children after each part.

   ====== ====== ============ ============== ========= ============ =====
   corner run    block sims   logic on model front end slicer decks total
   ====== ====== ============ ============== ========= ============ =====
   tt     before          146             27        21          197   392
   tt     after            97             19        13          124   254
   ss     before          143             27        11          165   346
   ss     after            99             19        12          140   271
   ff     before          149             27        34          173   384
   ff     after           104             19        33          126   283
   ====== ====== ============ ============== ========= ============ =====

   Every code, threshold and front-end residual of the 20 seeds is as it was at the three corners, with ``residual_worst_mv`` 2.230, 2.040 and 2.524 mV and ``fe_residual_worst_mv`` 2.863, 2.790 and 3.826 mV at tt, ss and ff. In a fine search at ff, the bare slicer at code 0 read 0.12 mV higher at a largest step of 3 ps than at 1 ps, more than the 0.02 mV of note 9.1 but within the 0.22 mV to which each threshold is known, and the step was left at 3 ps. The CPU time of the same work grows with the load of other work on the machine. Earlier runs of commit 13226aa took 686 CPU s at tt and 608 at ss, and the ss run of commit 9d8a4d5, which still held the settling cycle in the model's slicer runs, took 509. The CI run on commit 5d978e3 took 1.6 to 1.7 times as much as the runs of commit 13226aa above, and at that ratio commit 374a372 would take about 400, 465 and 490 CPU s at tt, ss and ff in CI, so ff may still exceed the hold there. No CI run has been made on this commit. Most of what ff takes beyond tt is the front end at rest (33 CPU s against 13 at tt and 12 at ss), whose operating point no solver option tried brought below about 27 CPU s at ff.

10 Parasitics and corners
=========================

10.1 No junction capacitance on any device
   The kit's cards are bulk FinFET models whose junction capacitance stays zero until a device is given ``ASEJ``, ``ADEJ``, ``PSEJ`` and ``PDEJ``, and no netlist gave them. Every device now takes them from ``netlist/junction.inc`` by its fin count: an end diffusion of nfin × 34 nm × 27 nm with its far edge and two ends as perimeter (gate pitch 54 nm less the 20 nm gate, fin pitch 27 nm, from the kit's design rules), and a diffusion shared by two stacked devices of one flavour and fin count counted once. A 10-fin nmos_lvt drain at 0.35 V reads 0.113 fF without them and 0.270 fF with them at tt, and 0.106 and 0.263 fF at ss (``make junction-cap``, ``bench/junction_cap.sp``, schematic).

10.2 Latch set after the evaluation with the route to the decoder
   The timing deck loaded the latch with the decoder alone, without the 5 µm route between them that ``rx_phase`` carries. With that route and the junction areas the latch set 67.6 ps after the clock at ss against the 62.5 ps evaluation, and the Gray outputs were valid only 108.7 ps after it (``signoff sim ... slicer_timing --corner ss``). The latch's set pmos and its nmos stacks went from 2 to 4 fins, the decoder's first stages from 1 to 2 fins and its output drivers from 3 and 2 to 4 and 3 fins, and the slicer's output pull-downs from 2 to 3 fins. At ss the decision is now 32.4 ps on 11 mV, the latch sets at 54.2 ps and the Gray outputs are valid at 81.1 ps, and with every wire load doubled 41.3, 73.4 and 114.8 ps (same bench at ``wire_scale = 2``). The timing and return-loss decks now carry the wires that the lane puts between their blocks.

10.3 Deck benches refused at the passive crossings
   ``signoff sim`` accepts an ``--at`` setting only where the deck's own text names it, and the decks reach ``res_scale`` and ``cap_scale`` only through the cells they instantiate, so the crossings of resistors and capacitors against the transistor corner stopped with "the deck ... never uses {res_scale}". Those crossings run the deck benches through the project's runner (``python -m elbrx.deck DECK --corner C --set NAME=VALUE``), which writes the same header with the setting replaced, and every result says which runner made it. The command benches take the settings through ``signoff sim``. The runner first stopped on the measures that ``deser_margin`` expects to fail on some edges, which signoff lets through as the bench's ``may_fail``, so the deserialiser's cells read "failed" although the run finished. It now takes the bench's ``may_fail`` from ``signoff/elbrx.toml`` and lets through the error line of a failed measure of those names only (``tests/test_spice.py``). The refusal stays in ``signoff/pending`` as a ``tool:`` row.

10.4 Eye closed at ss with low passives (mended by the peaking selection)
   At the crossing of slow transistors with resistors 15% low and capacitors 10% low (``make crossed``), the model's eye at the slicer inputs was 28.6 mVppd and 0.264 UI at peaking code 2 against 59.8 mVppd and 0.408 UI at the locked ss corner, and the transistor lane there 28.0 mVppd and 0.328 UI (design review DR24). The front end's gain falls with its load resistors, and at code 2 the route is no longer equalised. The logic now chooses the peaking code during training (note 8.18) and keeps code 3 there. The model's eye is then 49.11 mVppd and 0.408 UI, and the transistor lane, on mismatch seed 1 with the logic's codes and code 3 and with CK0 at the model's eye centre for code 3, carried its 127 symbols without error with an eye of 47.64 mVppd and 0.44 UI, and 40.92 mVppd and 0.408 UI with every wire load doubled (``make crossed-ss-passives`` on commit 63bc677, schematic, ``doc/results/crossed_ss_passives_low.csv``). Rows ``eye_height_ss_passives_low`` and ``eye_width_ss_passives_low`` of ``signoff/elbrx.toml`` hold the model's eye there in CI.

10.5 Lane's stretch run stopped in the slicer curve at ss with doubled loads (mended, notes 10.6 and 10.7)
   In the CI run on commit 6e6a8c3 the lane at ss with every wire load doubled stopped in the model's block simulations, because the slicer's threshold at code −128 moved between search runs by more than the search widens ("no flip between −194.34 and −193.36 mV"). The decision at ss with doubled loads takes 41.3 ps on 11 mV, so a slicer that has not finished precharging may carry its last decision into the next one. It was not investigated further, and ``eye_width_wires_doubled`` prints no value.

10.6 Slicer, latch and decoder too slow at ss with doubled wire loads
   At ss with every wire load doubled the slicer decided on 11 mV in 41.3 ps against 35 ps, its latch set at 73.1 ps, after the 62.5 ps precharge edge, and the Gray outputs were valid at 94.8 ps (``slicer_timing``). ``deser_margin`` there read retimer setup margins of 10 to 25 ps and one lsb captured late. The lsb path was the worst at both ends of the window: lsb was a nor of dl's complement and dh, so a rising dh moved lsb one gate after the latch and a rising dl reached it through an inverter and the nor's series pmos. In a trial with a faster slicer and latch, lsb had both the smallest hold of the retimed bits, 19.5 ps at ff against 24 ps for msb and err, and the smallest setup, 27.4 ps at ss with doubled loads against 31 to 34 ps (``deser_margin`` with each edge's margin printed, schematic). Sizes were tried one at a time in the timing deck at ss with doubled loads and at ff (schematic): the regenerating nmos pair 3 to 5 fins, the tails 10 to 20 fins, the output buffers wider, and the latch in slvt at 6 fins, which alone took the latch from 73.1 to 62.4 ps. Five changes are kept. The slicer's tails are 20 fins, its regenerating nmos pair 5 fins, its output buffers 3 and 7 fins; the latch is slvt at 6 fins; and lsb is now a nand of dl and the high latch's complement output followed by an inverter, so every path from a latch to msb, lsb and err is two gates long, and the 5 µm route of the high latch leaves from its complement side. ``slicer_timing`` now also prints ``precharge_pct``, the furthest of the slicer's clocked nodes from the supply as the next evaluation starts. At ss with doubled loads the slicer decides in 33.6 ps on 11 mV, the latch sets at 52.9 ps, the Gray outputs are valid at 72.4 ps and precharge leaves 0.40%; with the stated loads 27.7, 41.5 and 55.9 ps at ss, 20.4, 30.4 and 40.7 ps at tt and 15.6, 23.4 and 31.3 ps at ff (``signoff sim signoff/elbrx.toml slicer_timing --corner C --at wire_scale=S``, schematic). The decoder was not moved behind the first deserialiser stage, as the review's fallback proposed, because the retimer keeps its margin without it (figures in ``doc/margins.rst``). The wider tails and precharge devices load the slicer clock more, and the two timing benches' stand-in loads for the slicers they leave out now match the slicer's clock gates (``bench/clock_loads.sp``, shared by both).

10.7 Slicer threshold remembered the last decision
   With the faster sizes of note 10.6, the offset bench at ss stopped in its threshold search at code −128 (``signoff sim ... offset --corner ss``: "no flip between −195.31 and −193.36 mV"). Held inputs decided cleanly on either side of −196.5 mV, but after three decisions at +250 mV an input of −195 mV was decided high and after three at −250 mV low, for seven cycles: the threshold moved by about 2 mV with the previous decisions. At the end of precharge the winning side's output node stood 3.3 mV below the losing side's, its x node 1.3 mV below, and the first buffer's output on the winning side still at 52 mV, because the buffer's 1-fin pull-down now drove 9 fins of gate. The ladder was not the cause: 2 pF on each ladder output in place of 100 fF left every decision as it was. Equalisers between the outputs and between the x nodes removed the memory, but they conduct while the tail turns on and so short out the input's first imbalance: within 1 mV of the threshold at code 128 no decision was resolved 50 ps after the clock, and the search at ss did not narrow in 12 runs. They were not kept. The pmos regenerating pair of 2 fins that note 10.6 had tried also widened that band to about 1 mV, and is back at 3 fins. The kept mend makes the precharge complete instead: output precharge 3 fins, x-node precharge 2 fins, the first buffer's pull-down 2 fins and tail precharge 2 fins. The two sides then differ by less than 0.7 mV at the end of precharge. At code −128 at ss held inputs flip between −197.0 and −196.5 mV, and after three decisions at −250 or +250 mV inputs of −197.5 and −196.5 mV are still decided low and high (runs of ``elbrx.slicer``'s deck outside the benches, schematic). ``tests/test_slicer.py`` holds this with inputs 1.5 mV either side of the searched threshold after either history. With the four devices of the mend at their former sizes, that test fails in its own threshold search, which loses its flip.

10.8 Time step collapsed at decisions near a threshold
   After note 10.6, ngspice stopped some runs with "Timestep too small" at a decision close to a threshold: 8 threshold runs of the offset bench at ff (each at the clock pin, shortly after the clock edge, at the 3 ps largest step of note 9.1), one at ff with doubled loads, and the squelch bench's burst run of seed 2 at ff with 105 °C and 0.665 V and at ff with high passives, each at the first comparator decision after a burst, 67.0 ns into the run. A 180 fF capacitor on the bias reference that ngspice named left the squelch run stopping at the same instant, and a truncation-error tolerance of 1 stopped the second squelch deck earlier instead. Run alone, the two failed threshold decks that were tried ran to their end at a 1 ps largest step (the one at doubled loads also at 2 ps, with ``method=gear`` or without the ``gminfactor`` option), and both squelch decks at a 5 ps step, in 55 CPU s each; ``method=gear`` stopped the squelch decks sooner. ``elbrx.spice.run_or_again`` now runs such a deck once more with the gentler setting, the threshold runs at 1 ps and the burst runs at half their step, keeps both logs and says so in the bench's output. Any other failure, or a second collapse, still stops the bench. The offset bench at ff then gave a residual of 2.06 mV with 8 second runs in 350 CPU s (``signoff sim ... offset --corner ff``). The cause inside ngspice was not found. The sweep of ``make margins`` stopped on the offset bench's failed line itself, because its reason held an equals sign (ngspice's "time = ...") and was read as figures; a line is now figures only when it starts with a name and an equals sign (``tests/test_sweep.py``).

11 Logic flow
=============

11.1 Stock flow too long for CI
   The plan's CPU table holds the logic's flow to 15 CPU minutes and its planted fault, which runs it again, to what is left of 38. On this machine the stock ORFS flow on the logic (about 24,000 cells on asap7 after synthesis and repair) took far longer. In a first run on the logic before the indexed writes of note 8.13 and the count of note 8.16, with four threads, synthesis took 105 CPU s, floorplan 87, global and pin placement 277, repair and detailed placement 205, the clock tree and its repair 397, global routing 1279 (of which the router's pin access took 210 s of wall time), and the detailed router's own pin access 939 CPU s, its first pass 3051 CPU s (6,088 violations) and its second 3065 CPU s (840 violations), where the run was stopped. The router's passes cover the whole die until few violations are left. The run of ``make flow`` on commit ec24212 with six threads, on a machine shared with a CI run for its first hour, took 9,664 CPU s (161 minutes) in all: synthesis 163, floorplan 103, placement 692, the clock tree and its repair 281, global routing 1,031 and the detailed router 7,153. Of the router's time its pin access took 587 CPU s, its first three passes 2,072, 2,180 and 1,357 down to 5,566, 668 and 473 violations, and the passes after them under 600 in all down to none. The final report with extraction took 216. ``make flow-fault`` on commit ad7ace5, with eight threads on an otherwise idle machine, took 9,689 CPU s. With the flow and its fault, CI would need about 320 CPU minutes more than the 143 of its last run, against its hold of 200. The flow bench therefore runs outside CI as ``make flow``, whose figures are kept in ``doc/results/flow.txt``, and the layout fault as ``make flow-fault``; the six flow rows and the fault stay in ``signoff/pending``. Fewer cells would shorten it most: the logic's flops alone are about 2,200 with their reset inverters.

11.2 Decks of another corner built with signoff's header
   ``spice.header(corner)`` returned signoff's own header whenever one was set, whatever corner was asked for, so the flow bench's clock decks at ss and ff would have run at the bench's corner under signoff. The squelch block simulations called it with no corner, so outside signoff they ran at tt whatever corner the model was built for (seen as "squelch.on_delay_s is not finite" in the bathtub's generator at ss). A deck of another corner is now built from the locked corner, and the squelch decks take their corner (``tests/test_spice.py``).

11.3 Kit set-up file replaced under a running thread
   The flow bench starts its two clock decks from two threads of one process, and both wrote the kit's ``.spiceinit`` through a partial file named by the process, so one thread's replace removed the other's partial file and the bench stopped. The partial file is now named by process and thread (``tests/test_spice.py``).


11.4 Flow in CI: its CPU by stage, and what was tried to cut it
   The flow bench runs in CI on two threads. ORFS's threads wait asleep (``OMP_WAIT_POLICY=PASSIVE``), because spinning threads count as CPU time. After the floorplan the bench checks the constraints and places nothing when a register is unclocked, an endpoint unconstrained or an input other than ``rst_n`` without its delay (README section 3.5).

   A CI run on commits caa93a0 to 72bca6f, the first with the flow in it, did not finish within CI's 7,200 s. That run's log ends during ``signoff run``, so which bench was still running there is not known. ``.ci/run`` on a fresh clone of commit 72bca6f with an empty HOME on this machine (8 cores, with two or three other flows running beside it) took 3,557 s of wall time and printed 167.8 CPU minutes. It ended in SIGNOFF FAIL only because that commit's pending list still held the six flow rows, which were met ("nothing fails under the pending row"); the faults were caught, 4 of 4 in 184 s. Its flow bench took 5,207 CPU s: synthesis 81, floorplan 44, placement 208, clock tree 163, global route 525, detailed route 3,879, fill 7, finish 121. So on this machine the CI run was within CI's time, and a CI machine that is two or more times slower, or has fewer cores, would not be.

   CPU seconds by stage, as the flow bench prints them (``bench/flow.py`` outside signoff on the tree of commit 72bca6f, in a folder of its own, sharing the machine with one other flow for its whole length and a CI run for its last 20 minutes, schematic clock decks and routed layout):

   =================== ======== ================================
   stage               CPU s    of which
   =================== ======== ================================
   synthesis           69
   floorplan           42       with the constraint check
   placement           228
   clock tree          143
   global route        438
   detailed route      4,072    pin access 322; passes 1,190, 1,247, 817, 335, 1 and 103 CPU s, leaving 5,446, 782, 551, 2, 1 and 0 violations
   fill                4
   finish              118      extraction and the final report
   whole bench         5,272    with the two clock decks and both timing sessions; 50 minutes of wall time
   =================== ======== ================================

   The routed figures equal those of an earlier run on commit caa93a0 (``signoff sim signoff/elbrx.toml flow``, beside two other flows and a lane for most of its length), which took 11,979 CPU s for the same work, 9,014 of them in the detailed router: the same work takes about twice the CPU time on a loaded machine. The detailed router's first two passes, about 1,200 CPU s each, cover the whole die whatever the violations, and take more than half of the whole.

   The logic synthesises to 23,528 generic cells (``make synth``); each module alone (``make synth-modules``): ``elbrx_reset`` 18, ``elbrx_deser`` 292, ``elbrx_search`` 469, ``elbrx_train`` 18,206 with its ten searches, ``elbrx_oob`` 746, ``elbrx_prbs`` 1,237, ``elbrx_regs`` 3,056. On asap7 the flow's synthesis gives 20,100 instances, 2,180 of them ``DFFASRHQNx1`` flops with an asynchronous reset, and the floorplan adds 2,183 tie cells, one on each such flop's unused set pin.

   Attempts to cut the flow's CPU without touching the logic, each a whole run of the flow bench on a copy of the tree in a folder of its own, on this machine with other runs beside it:

   1. One site of padding on each side of every cell in global and detailed placement (``CELL_PAD_IN_SITES_GLOBAL_PLACEMENT`` and ``..._DETAIL_PLACEMENT`` of 1): 4,447 CPU s in all against 5,272. The detailed router's pin access took 23 CPU s against 322, global routing 217 against 438 and the router 3,520 against 4,072, with its first two passes as long as before (5,576 and 710 violations after them). No violation; setup and hold slack 56.07 and 46.09 ps at the slow corner and 169.35 and 16.99 ps at the fast one; 10.6 and 18.2 mW vectorless. Kept, with attempt 4.
   2. Two sites of padding in place of one: the router's first two passes took 1,124 and 1,196 CPU s and left 5,642 and 818 violations, no fewer than with one site, and the run was stopped there.
   3. One site of padding, and the global router's capacity on M2 and M3 held back by 0.5 and 0.4 in place of the platform's 0.25 (a project script that sources the platform's ``fastroute.tcl`` and then sets the two layers), so that it takes wires up to M4 to M7: 3,780 CPU s in all. The router's first two passes took 992 and 1,105 CPU s and left 4,583 and 435 violations, and the whole router 2,829 CPU s. No violation; setup and hold slack 54.48 and 43.89 ps at the slow corner and 170.53 and 15.46 ps at the fast one; 10.5 and 18.2 mW vectorless.
   4. One site of padding, and M2 and M3 held back by 0.65 and 0.5 (``flow/fastroute.tcl``): 3,574 CPU s in all (synthesis 66, floorplan 48, placement 215, clock tree 151, global route 189, detailed route 2,588, fill 5, finish 147). The router's pin access took 24 CPU s, and its passes 954, 1,100, 331, 122 and 1 CPU s, leaving 4,317, 356, 137, 1 and 0 violations. No violation; setup and hold slack 54.36 and 43.88 ps at the slow corner and 171.42 and 15.07 ps at the fast one; 10.5 and 18.1 mW vectorless. Kept: the flow now takes about 60 CPU minutes against 88 before.
   5. One site of padding, and M2 and M3 held back by 0.8 and 0.6: 3,354 CPU s in all, the router's first two passes 825 and 1,032 CPU s with 3,704 and 329 violations left and the whole router 2,402 CPU s. No violation; setup and hold slack 44.53 and 42.20 ps at the slow corner and 169.16 and 13.31 ps at the fast one. Not taken into ``flow/fastroute.tcl``: it saves 6% of the flow's CPU and takes 10 ps of setup slack at the slow corner, and it was measured while the CI run on the settings of attempt 4 was already running.

   Earlier in the same work, and not kept: mapping for area in synthesis (``ABC_AREA = 1``) gave 22,155 instances against 20,100; a global-routing capacity adjustment of 0.45 on every layer in place of the platform's 0.25 left 4,617 violations after the router's first pass against 5,446, for about the same CPU time, and was stopped there; and a synchronous reset in place of the asynchronous one (a copy of the RTL with ``negedge rst_n`` taken out of the sensitivity lists, for measuring only) gave 21,852 instances and no tie cells, but 6,907 violations after the router's first pass against 5,446 in 1,208 CPU s, and was stopped. The layout fault on a copy (``tests/faults/word_clock_left_out.patch``) stops after the floorplan with 2,180 unclocked registers, 2,369 unconstrained endpoints and 1 input without a delay, in 412 CPU s on a loaded machine.

   In the CI run on commit 812bc45, with the settings of attempt 4 (``.ci/run`` on a fresh clone with an empty HOME, held to two of this machine's cores with ``taskset -c 6,7``, README section 6), the flow bench took 3,248 CPU s: synthesis 69, floorplan with the constraint check 39, placement 173, clock tree 94, global route 149, detailed route 2,433 (pin access 23; passes 870, 1,023, 340, 120 and 1 CPU s, leaving 4,317, 356, 137, 1 and 0 violations), fill 4, finish 124. Its routed figures equal those of attempt 4. The layout fault took 197 CPU s there, synthesis 62 and floorplan 34 among them, and was caught by ``flow_unclocked`` (2,180 against 0). The whole run took 3,990 s of wall time and printed 127.4 CPU minutes, and ended in SIGNOFF PASS.

   None of these brings the flow within the 45 CPU minutes that the plan holds it to: 54 in CI. The router's first two passes, which rework the whole die whatever the violations, alone take about 32 CPU minutes on this logic, so the hold needs a smaller logic, which is left open (DR31).

11.5 The flow with the peaking selection
   The peaking selection and the OOB bridging took the logic from 23,528 to 25,020 generic cells (``make synth``; each module alone: ``elbrx_train`` 19,673, ``elbrx_oob`` 779, ``elbrx_regs`` 3,090, the others unchanged) and from 20,100 to 21,857 instances after the flow's synthesis, with 2,289 flops with an asynchronous reset against 2,180. The flow bench on a copy of the work tree with that logic, outside CI with other runs beside it, took 3,529 CPU s; in the CI run on commit 7a0b0af (README section 6, all eight cores) it took 3,656 CPU s: synthesis 92, floorplan with the constraint check 49, placement 276, clock tree 148, global route 193, detailed route 2,596, fill 5, finish 125. Both routed the logic with no violation, with setup and hold slack of 92.73 and 44.36 ps at the slow corner and 154.51 and 14.53 ps at the fast one, on 3,105 µm² at 49% utilisation. In the CI run on commit 5fdf9fd held to two cores it took 4,012 CPU s, 3,033 of them in the detailed router, with the same routed figures. The flow is further over its 45 CPU minutes than before (61 and 67 against 54 in CI), which the smaller logic of DR31 is to mend.

11.6 A smaller logic, and the flow still over 45 CPU minutes
   The logic was made smaller by the measures below, each built alone on the logic of commit 933e354 and synthesised with ``elbrx.logic`` (the generic cells of ``elbrx_train`` with its searches, the module that every measure touches; the other modules are unchanged), and each trained on the model with the logic at tt (``elbrx.logic.train`` on the tt parameter set, parts 1 to 4, the worst part's training time and threshold). A measure that changes no decision trains every part in the same CKW as the logic before it.

   .. list-table::
      :header-rows: 1
      :widths: 64 12 12 12

      * - measure
        - ``elbrx_train`` cells
        - training at tt, µs
        - worst threshold, mV
      * - none (commit 933e354)
        - 19,673
        - 16.58
        - 1.62
      * - 1 searches in lockstep: one controller for state, probe and step timing, each lane with its votes, count at the lower flip code, trial, result and fail bit (DR29); the squelch and front-end trims run narrow on two of the lanes in their own stages
        - 18,970
        - 16.58
        - 1.62
      * - 2 six lanes in place of eight, with measure 1: the high slicers' searches share lanes with the low and mid slicers of phase 0
        - 18,097
        - 16.58
        - 1.62
      * - 3 three counters a phase fed by the stage, each over all 16 of the phase's symbols every CKW, the visited level chosen before the count, a complemented bit counted as 16 less the bit (DR27)
        - 17,813
        - 16.58
        - 1.62
      * - 4 the curve's two points read through three trees of 16 points
        - 18,917
        - 16.58
        - 1.62
      * - 5 one level-sum adder a phase
        - 19,412
        - 16.58
        - 1.62
      * - 6 the levels' spacing checked one pair a CKW, six CKW a pass
        - 19,122
        - 16.60
        - 2.19
      * - 7 the interpolation's product in two halves of five bits (dropped)
        - 19,334
        - 16.62
        - 2.00
      * - 8 no reset on the curve pipeline and the flip votes (dropped)
        - 19,718
        - 16.58
        - 1.62
      * - the selection's estimates stepping through its count (note 8.20)
        - 19,825
        - 16.58
        - 2.00
      * - kept: 1 to 6, note 8.20, the counters' feed registered with the stage
        - 14,683
        - 16.61
        - 2.41

   The kept logic synthesises to 20,083 generic cells against 25,020 (``make synth``; each module alone with ``make synth-modules``: ``elbrx_train`` 14,683 with its searches, ``elbrx_search`` 2,618 for its six lanes, the others as in note 11.5). Parts 1 to 4 trained in at most 16.61 µs at tt, ss and ff and 15.97 µs at the crossing of note 10.4, against 16.58 and 15.94 µs before, with the same codes kept, and their worst thresholds were 2.41, 4.49, 3.52 and 3.47 mV off; all 46 cases of the logic bench passed. The counters count every symbol of each phase every CKW, so no majority took longer; the 30 ns more comes from the spacing check and the count of note 8.20.

   In the flow's own synthesis the kept logic is 19,397 instances against 21,857 (flat, 2,058 flops with an asynchronous reset against 2,289, so 2,061 tie cells against 2,292), or 20,896 against 24,177 with each module synthesised on its own (``SYNTH_HIERARCHICAL``: ``elbrx_train`` 11,970 against 13,254, its searches 2,410 against 4,013 for ten, ``elbrx_regs`` 4,005 against 4,393, ``elbrx_prbs`` 1,259, ``elbrx_oob`` 569, ``elbrx_deser`` 605). The generic count falls further than the flow's, because the flow maps a counter's adders onto its full and half adders, and a flop with an enable onto a flop, an inverter on its inverted output and a multiplexer, beside its tie cell: the register block's 701 flops came with 709 inverters and 638 AO21 cells (the hierarchical synthesis above), so the logic's 2,250 flops stand for about 9,000 of the flow's instances, and no measure removed many of them.

   Attempts to bring the flow within 45 CPU minutes, each a whole run of ``bench/flow.py`` on a copy of the tree, on two threads, on this machine with the other runs named beside it:

   1. Measures 1 and 3 to 7 with note 8.20, with two other flows and the training runs of the table beside it: 4,109 CPU s in all (synthesis 59, floorplan 54, placement 246, clock tree 200, global route 377, detailed route 2,869, fill 5, finish 133). The router's passes left 3,761, 337, 148, 1 and 0 violations, its first two taking 970 and 1,217 CPU s. No violation, but setup slack at the slow corner was −73.39 ps, on the path from ``curve_age`` through the choice of the fraction's half, the product and two adders to ``curve_out``: measure 7 was dropped.
   2. As 1 with measure 8, beside two other flows: the detailed router took 2,735 CPU s (passes down to 3,876, 350, 138, 1 and 0 violations); the run was stopped after it, before fill, as it held measure 7.
   3. As 2 with M2 and M3 held back by 0.8 and 0.6 in global routing (attempt 5 of note 11.4), beside two other flows: the detailed router took 2,447 CPU s (3,867, 229, 82 and 0 violations); stopped after it as well.
   4. Measures 1 to 6 and 8 with note 8.20, and the same with M2 and M3 held back by 0.8 and 0.6, run side by side with the logic of commit 933e354, the three started within 9 minutes of one another, with the end of attempts 2 and 3 and short runs of the logic bench, the training runs and the flow's synthesis beside them for part of their length:

      ============== ========== ========== ============
      stage, CPU s   933e354    measures   and M2, M3
                                           0.8 and 0.6
      ============== ========== ========== ============
      synthesis      81         68         70
      floorplan      58         54         53
      placement      285        251        249
      clock tree     186        275        277
      global route   237        210        229
      detailed route 2,799      2,495      2,365
      fill           5          4          6
      finish         137        104        108
      whole bench    3,974      3,622      3,513
      ============== ========== ========== ============

      The router's first pass took 1,057, 943 and 875 CPU s and left 4,393, 4,133 and 3,572 violations. All three routed with no violation; the logic of 933e354 gave the figures of its CI run (92.73 and 44.36 ps at the slow corner, 154.51 and 14.53 ps at the fast one, 3,105 µm²), and the smaller logic 2,757 µm² with setup slack of 34.46 ps at the slow corner on the stock setting and 19.68 ps with M2 and M3 held back. The worst path ran from the stage register through the choice of the counters' inputs to the selection's count; the choice is now a register set with the stage. The smaller logic's no-reset registers (measure 8) were mapped to four-drive flops, and its vectorless power was 13.0 and 25.1 mW against 10.6 and 18.3; measure 8 was dropped. With it dropped and the feed registered (attempt 5) the power was 10.5 and 19.8 mW; which of the two changes moved it was not isolated.

   5. The kept logic, measures 1 to 6 with note 8.20 and the counters' feed registered with the stage, alone on the machine (commit 1f0de2c's logic): 3,316 CPU s in all (synthesis 58, floorplan with the constraint check 48, placement 193, clock tree 134, global route 154, detailed route 2,459, fill 4, finish 120). The flow's synthesis gave 19,397 instances with 2,058 flops with an asynchronous reset and 192 without, and the floorplan 2,061 tie cells. The router's passes took 886, 1,002 and 388 CPU s and left 3,979, 330, 144, 5 and 0 violations. No violation; setup and hold slack 102.83 and 51.29 ps at the slow corner and 165.67 and 21.96 ps at the fast one, the worst path at the slow corner now from ``calc_index`` to a data slicer's code; 2,725 µm² at 49% utilisation; 10.5 and 19.8 mW vectorless.

   In the CI run on commit 7cfa2d2, which holds the logic of attempt 5 (``.ci/run`` on a fresh clone with an empty HOME, all eight cores, README section 6), the flow bench took 3,786 CPU s: synthesis 60, floorplan with the constraint check 47, placement 248, clock tree 166, global route 186, detailed route 2,781, fill 5, finish 127, with the routed figures of attempt 5. That is more than the 3,656 CPU s of the CI run on commit 7a0b0af, with the larger logic: the CI figure moves with the benches that run beside the flow, which is why attempt 4 ran the two logics side by side. The layout fault was caught there by ``flow_unclocked`` with 2,058 unclocked registers, in 228 CPU s. ``.ci/run`` printed 149.4 CPU minutes, within its 200.

   So the measures cut the flow by about 9% (attempt 4, side by side) where 45 CPU minutes needs 26 to 32% (from 3,656 CPU s in CI, or from 3,974 in attempt 4), and the flow stays above its 45 CPU minutes. The detailed router's first two passes still take about 1,900 CPU s alone on the machine, and the flops that remain hold the thresholds, estimates, level sums, curve and settings that the design keeps; the flow stays in CI, where ``.ci/run`` keeps within its 200 CPU minutes (README section 6), and the miss stays in ``signoff/pending`` as DR31 with its figure. Not tried: storing the curve with fewer points, fewer bits in the level sums, or a time-shared count of the two phases, each of which changes the training or a register; clock gating of the register block's words, as the platform's flow does not use its gating cells.

12 Second CTLE stage
====================

Figures of this section come from ``bench/frontend_ac.py --corner C`` (schematic, chain from the pins through rx_term, ctle, ctle2 and cml_gain to eight slicers and the squelch tap, with the lane's 10 µm wires between blocks) and ``bench/trim_dc.py --corner C`` (schematic), each run on the netlists as committed with this section, unless a note says otherwise.

12.1 Switch resistance hid ctle2's peaking
   The first ctle2's grounding switches (80 and 160 lvt fins) had an on resistance close to the reactance of their capacitors at 8 GHz, so the stage's gain levelled off about 5 dB above DC and the whole front end reached only 9.4 dB of boost at 8 GHz at ss on its top pair. An off switch adds only about 0.025 fF a fin, so the switches are 3 fins a fF, which raised ctle2's own code-3 boost at ss from about 5.4 to 6.5 dB.

12.2 Boost, peak frequency and the ctle's load trade against each other
   ctle2's load drop is held at 0.32 vdd, so its high-frequency gain is set by gm/Id times 0.21 V at ss and the 2.5 mW budget cannot raise it. More input fins give more gm but load the ctle's output. A trial run without the ctle's 60 fF output capacitor raised the ss boost of the top pair from 11.40 to 12.73 dB and every peak by about 1 GHz. That capacitor was left in place because it also holds the ctle's own 8 GHz boost. The final ctle2 has a 1,100-fin rvt pair on 1,400-fin tails at about 1.6 mA a side into 140 Ω, 360 Ω of degeneration and slices of 84 and 92 fF differential.

12.3 An slvt pair in ctle2 compressed at tt
   With input and output both at 0.68 vdd, the pair's Vds at rest is about its Vgs, and at full swing the low-output device lost its half swing plus the rise of its source, so an slvt pair went into triode and the chain compressed 15.7% at tt. An rvt pair raises Vgs and the sources and brought tt to 2.68%.

12.4 Front-end compression at ss with ctle2 (open)
   The chain compresses 2.68% at tt, 20.40% at ss and 1.65% at ff at 250 mV of output, against 2.71%, 10.83% and 2.95% before ctle2 (note 3.2). At ss ctle2 has 0.443 to 0.451 V for its stack, and at the 250 mV point the low-output device sits at its saturation voltage and the low-input tail at 0.07 V against 0.10 V. The ctle compresses about 3.6 points, ctle2 about 7.4 and cml_gain 9.4 at ss. Four attempts are recorded, each a ctle2 at the same 12 dB target:

   ======= ================================================================================= ====== ============================================
   attempt change                                                                            ss %   other effect
   ======= ================================================================================= ====== ============================================
   1       lvt input pair                                                                    22.7
   2       rvt input pair at several sizes                                                   16-20  boost below 12 dB at ss at the smaller sizes
   3       ctle2 output common mode at 0.72 vdd                                                     cml_gain never reached 250 mV
   4       ctle2 output common mode at 0.66 vdd                                              17.9   cml_gain tail headroom lost, ctle2 over 2.5 mW at tt
   ======= ================================================================================= ====== ============================================

   A higher ctle2 DC gain would help and costs the 12 dB at ss. The plan's item of compression no worse than before stays open in ``signoff/pending`` with 20.40% at ss, beside the 5% item of note 3.2. The model carries the measured compression curve at every corner, so the eyes and training figures include it.

12.5 ctle2's servo left its output common mode 10 mV low
   The wide tails put the tail gate near 0.25 V, where the lvt mirror of the error amplifier balanced near 0.32 V, and the amplifier's gain is only about 4. Rvt mirror loads brought the output to 0.451 V at ss against 0.452 V (0.68 vdd). A step of ±20 mV in the input common mode recovers within a few nanoseconds with no ringing at tt and ss (transient run outside the project).

12.6 The peak window of 7 to 13 GHz cannot hold margin at both ends
   With binary capacitor weights and a flat code 0, ctle2's code 1 always peaks higher than code 3. The ratio of the peak of pair (2,1) at ff to that of (3,3) at ss came out at 1.85 to 1.86 in every ctle2 tried, against the 1.857 that the window allows. The final ctle2 puts (3,3) at 7.05 GHz at ss and (2,1) at 13.08 GHz at ff. pk1's slice is only a little larger than pk0's on purpose, because a wider spread moved (2,1) further above 13 GHz at ff or (3,3) below 7 GHz at ss.

12.7 The split trim's sourced half fell off at high codes
   The first 7-bit trim sank half its correction from one cml_gain load and sourced the other half into the other load from a 1:5 pmos mirror (32-fin diode, 160-fin output). With the trim alone its step at ss fell from 3.85 mV at code 1 to 2.18 mV at code 63, and its full scale was 180.9 mV, 3% over the 175 mV target. A run at tt showed the sourced half falling from 11.4 to 8.0 µA a unit while the sunk half held at 10.7 to 10.1 µA, because the mirror output's Vsd drops by half the correction and its diode runs denser at high codes. The mirror ratio was raised.

12.8 A larger trim mirror cost bandwidth
   A 1:6 mirror with a 192-fin output lowered the front end's gain at 8 GHz at ss at code 0 from 3.68 to 3.56 dB, by the drain and gate-drain capacitance of the output pmos on each cml_gain output. A 128-fin output on a 20-fin diode (1:6.4) keeps the full scale at 188.9 mV at ss and costs 0.09 dB at 8 GHz.

12.9 The output opposite the trim clips for a part near 4 sigma (open)
   With the full code nulling an offset placed equally on the ctle, ctle2 and cml_gain pairs, the output on the side opposite the correction reaches only −150 mV at ss (−177 mV at tt, −189 mV at ff), and −178 mV at ss for a part of 175 mV. The cml_gain pair is fully steered there, because its range already carries the offset of the pairs ahead of it and its own, and a trim in its loads cannot give that range back. The outer level of about ±200 mV is therefore clipped for parts near 4 sigma, and the logic's case with +170 mV of front-end offset on data from reset times out in its first level pass on the model, whose compression follows the transistors (the top level falls below the 153 mV preset). The case at −170 mV trains, and the shunted search at ±170 mV trims to within 0.5 mV. The case at +170 mV stays in the logic bench as a listed miss.

12.10 The front-end trim step falls over its range
   The 7-bit trim's step at tt falls from about 4.1 mV near code 0 to about 2.7 mV near code 63 (the pmos half loses current as its Vsd falls, note 12.7). With ``FE_STEP`` at 80% of the part's trim step, the logic's data passes take the quantile centre from one step size, so the search ends one step from the code that the case expects (−8 against −6 or −7). The case ``front_end_trim_step_set_low`` stays in the logic bench as a listed miss.

12.11 No ladder holds the best pair of every corner
   The model bench's table of all 16 pairs (schematic block simulations, ``signoff sim signoff/elbrx.toml model`` at tt, ss, ff and ss with resistors 15% and capacitors 10% low) puts the best estimated error rate at pair 2 (ctle 2, ctle2 0) at tt and ff, at pair 8 (ctle 0, ctle2 2) at ss and at pair 11 (ctle 3, ctle2 2) at the crossing. At ss ctle2's code 1 gives more 8 GHz boost than the ctle's code 2, and at tt and ff less, so pairs 2 and 8 can sit on no ladder whose boost rises at every corner. A search over every ladder of six to eight rungs ending at (3,3) with a rising boost at all four settings and one minimum of the summed post-cursors found none whose minimum lies within 0.5 decades of the best pair everywhere; the best kept 1.6 decades below at tt and 3.9 at ff by the table. Three ladders were tried on the model:

   ======= ============================================================ ===================================================================
   attempt ladder, (ctle, ctle2) from rung 0                            result
   ======= ============================================================ ===================================================================
   1       (0,0) (1,0) (2,0) (2,1) (2,2) (2,3) (3,3), first rung 2       ss kept pair 1 or 2 (estimate 1e-9.1 to 1e-11.2 against 1e-17.0)
   2       (0,0) (0,1) (0,2) (0,3) (1,3) (2,3) (3,3), by the table only  minimum on pair 12 at ff (1e-18.6 against 1e-22.9), peak 18.97 GHz at ff
   3       (0,0) (1,0) (0,2) (0,3) (3,1) (3,2) (3,3), first rung 2       kept, below
   ======= ============================================================ ===================================================================

   Ladder 3 keeps the best pair at ss, which is the corner that the second stage is for. On the logic bench with the regenerated parameter sets, its walk kept pair 8 at tt (1e-16.8 against 1e-19.9 at pair 12), pair 8 at ff (1e-12.7 against 1e-22.6 at pair 2) and pair 12 at the crossing (1e-9.4 against 1e-15.5 at pair 11), where the logic's counts, which are sign correlations and not cursor ratios, stopped the walk short of the sum's minimum. Each of those rungs is a part that carries data with an estimate below 1e-9, but the plan's rule of 0.5 decades is missed, so the three ``peaking_kept_*`` cases stay as listed misses and DR37 stays open. Every rung of ladder 3 except (3,1), (3,2) and (3,3) peaks above 13 GHz at ff, so that row is unmet as well.

12.12 The walk kept a closed eye at tt
   On a draft tt parameter set the walk went 2, 1, 0 and kept an eye of 26 mV, because at rung 0 the closing eye's decision errors diluted both counts and their sum read lower than rung 1's. The walk now also stops when the first count turns against its direction of travel.

12.13 The line check took a 170 mV offset for a signal
   On an idle line a ±170 mV front-end offset put every decision beyond one preset, so the line check set ``line_mismatch`` and skipped the shunted search. A signal now needs decisions beyond both presets, counted on alternate CKW with the level counters.

12.14 Later trials needed two convergence blocks
   Every trial after the first needed two blocks of 64 slots (839 CKW), and a walk of four trials would have reached about 20 µs. The estimates now step sign-sign through the settling wait, and later trials take 519 CKW.

12.15 The walk's arithmetic failed setup
   A floorplan timing run of the new logic (slow libraries, no wires) failed the second count's path by 71 ps and the decision arithmetic by 378 ps. The agree counts are accumulated, their totals and signs registered, and the walk decides one CKW later, which left +46.6 ps in that run.

12.16 ``trained`` rose before the last threshold
   ``trained`` was set one CKW before the last midpoint reached ``thr_code``. It is now registered with the codes.

12.17 The ss crossing never reached 250 mV
   With ctle2 in the chain the front end at ss with resistors 15% and capacitors 10% low reaches only 233.7 mV at the slicer inputs at full input, and the model bench stopped on its compression. The parameter set now records how far the output reaches, and the compression at 250 mV only where it is reached.

12.18 Pulses of sixteen pairs
   Drawing each pair's pulse window around its own response made the parameter sets about 1.5 times larger, because outside the lane pair's window every pulse sits at the inverse FFT's floor. Every pair shares the lane pair's window.

13 The longer cable
===================

Figures of this section come from ``bench/make_channel.py`` and ``tests/test_channel.py`` (channel model, its fits and ngspice runs of ``bench/cable.sp``), ``signoff sim signoff/elbrx.toml model --corner C`` (model with the logic, schematic block simulations) and ``signoff sim signoff/elbrx.toml lane --corner C`` (schematic), each on the work tree of the commit that added the cable, unless a note says otherwise.

13.1 The twinax's fit did not converge with 18 pole pairs
   With the board route's order the pole relocation of the twinax's loss ran 100 iterations without settling. The twinax part is fitted with 4 real poles and 10 pairs, which converges and holds its errors below the board route's.

13.2 The step into the twinax reflected ahead of time zero
   Fitted with only its lossless delay taken out, the twinax part was worse than the board route in all four error groups (receive reflection 0.044 against 0.026), and the cascade's SDD22 was 0.049 off at 11 MHz. Below about 30 MHz the copper's resistance is no longer small beside the line's reactance, so the lossy twinax's impedance leaves that of the lossless line, and that step reflects 38 ns ahead of time zero, where no stable fit holds it. Cutting the twinax into 4 to 12 segments left the SDD22 error near 0.05. The step, a transformer from the delay line's modal impedances to the twinax's own, is now fitted with the receive end, and the two ends are separate fits. Neither end is passive alone (largest singular value 1.02 and 1.03 near 1 MHz), so each is fitted without enforcement and passivity is checked on the joined cable (0.99995 from 10 Hz to 120 GHz).

13.3 The junction was infinite at DC
   The twinax's impedance keeps rising towards DC, so the junction between the lines is held finite by letting the line capacitance leak below a 100 kHz corner. With the fit grid starting at 1 MHz the joined cable reached a gain of 1.0001 at 40 kHz, so the cable's grid starts its logarithmic part at 1 kHz. A 30 kHz corner gave a gain of 1.00005 and a 300 kHz corner 1.086.

13.4 The whole cable takes 40 ns to settle its common mode from a uic start
   In a uic transient of ``cable`` the fitted parts start empty while the 19 ns line holds its level, so the pins' common mode settles over about 40 ns. The lane's deck uses ``cable_no_delay``, which settles like the board route's channel. A deck that runs the whole ``cable`` from given conditions needs that lead.

13.5 KLU refused initial conditions on nodes between fitted parts
   The first cable deck stopped with "The needed element doesn't exist in the matrix, but KLU mode cannot create a new element" on its ``.ic`` lines. In ``cable_no_delay`` the nodes that join two fitted ports hold only a voltage source and the inputs of controlled sources, so KLU has no diagonal element for an initial condition. The bench leaves out the conditions of every node that only joins fitted ports, as those follow their fitted parts. The board route's deck is unchanged.

13.6 The cable's window fell inside the lane's power-up
   After the uic start the slicer inputs' common mode moves from 449 to 483 mV by 3 ns and the front end's current from 11.3 to 9.9 mA. The board route's 1.8 ns hides this, but the cable without its twinax reaches the pins in 0.3 ns, and with the board's 16 symbols ahead of the window its first checked symbol was sampled at 1.38 ns (48.52 mVppd and 0.98% from the model, against 47.43 mVppd and 4.16% with the window moved). The first checked symbol is now never sampled before 3.0 ns on either channel, which puts 42 symbols ahead of the cable's checked window. Why the quiet deck's conditions leave this drift was not looked into.

13.7 The cable's pulse wrapped round its window
   The twinax's skin-loss tail is still 1e-4 of the pulse's peak 20 ns on, so a window of the delay and 16 ns folded it onto the first samples. The FFT window now doubles until the pulse has settled to 5e-5 of its peak (65,536 points on the cable), and every run is rotated to start 2 ns ahead of the launch, because the cable without its twinax reaches the pins in 0.3 ns and its precursors would otherwise fold to the window's end.

13.8 The echo between the connectors is larger than the plan's
   The echo between the cable's two ends is about 1.9e-3 of the pulse's peak, 38 ns after it, against the plan's 1e-4. With the whole cable it falls after the lane's pattern, and without the twinax's delay it falls on the next symbols, so the model's eye without the delay is 0.80, 0.61 and −0.18 mV off the eye with it at tt, ss and ff (64.98 against 64.19 mV at tt). The lane's deck, which leaves the line out, is compared with the model without the delay. The stored pulse window ends at the first quiet span longer than 8 ns, so that the echo does not grow the parameter files. A first span of 2 ns cut the board route's second echo at ss and moved one pair's eye by 0.83 mV.

13.9 Parameter files grew past 2 MB
   The cable's pulses, stored as the board route's are, made files of about 2.5 MB. Beyond 6 ns after the lane pair's peak every fourth sample is stored, and every sample to five significant digits. No pair's eye moved by more than 0.0022 mV on either channel at any corner, and the board's files fell from 0.86 to 1.39 MB to 0.74 to 1.02 MB. A 4 ns fine span moved one ff pair by 0.012 mV.

13.10 One first rung does not serve both channels
   With the cable's first rung (4) written, the tt part on the board route kept rung 5 and its thresholds lay 12.8 mV from the midpoints. Firmware writes CONTROL's first rung for each channel: the reset value 2 serves the board route, and 4 the cable, where pair 7 (ctle 3, ctle2 1) has the smallest summed post-cursor at tt and ss and is within 0.5 decades of the best pair at every corner (model: 1e-8.4 at tt, the best; 1e-7.1 against 1e-7.2 at ss; 1e-6.8 against 1e-7.1 at ff).

13.11 The cable's burst at the lowest squelch reference
   The far end's 400 mVppd burst of 4 GHz tone reaches the pins at 131, 141 and 119 mVppd on the cable at tt, ss and ff, against 232, 248 and 213 on the board route (model). ``sq_ref`` 0 puts the squelch threshold at 20 to 28 mVppd, below the 50 mVppd that must read as idle, and ``sq_ref`` 2 leaves the ff burst only 1.03 times its threshold (all 8 sequences misclassified on the model). Firmware writes ``sq_ref`` 1 for the cable: the burst is 1.36 to 1.63 times its threshold and the threshold 1.7 times 50 mVppd, and the 8 sequences were classified with no error at every corner.

13.12 The cable at ss with low passives (open)
   At ss with resistors 15% low and capacitors 10% low the front end's top rung boosts 8 GHz by only 8.5 dB, the best cable pair (15) has an eye of 41.8 mV and an estimate of 1e-3.6, and three of four parts kept pair 12, whose eye is closed, so the thresholds lay 8.32 mV from the midpoints (model). The specification's cable rows are judged at the locked corners, where they hold, and no row judges the cable at this crossing. It stays a limit of the slice as built.

13.13 Block simulations run three times a corner
   The model, lane and offset benches each ran the same block simulations at a corner, about 1,000 CPU s of CI. They now share one run through a cache in the tree's build folder, behind a lock (README section 4). Signoff's cell file starts with a comment naming the bench, so the key drops comment lines and takes each included file by a hash of its content, or no two benches would have shared a key. The key also hashes the ngspice program, as its version string alone would not see a rebuilt program. Outside sign-off the cache is not used, because the tests of ``run_all`` replace its decks with stand-ins whose results must never be stored under a real key.

13.14 Cable cases could not find their parameter sets
   The cable's cocotb cases took relative paths to their parameter sets and failed with "no parameter file", because each case runs in a folder of its own and only ``params`` was made absolute. Every ``params`` entry of the options is now made absolute before a case starts.

13.15 The lane's deck with ctle2
   The board route's lane deck took 660 to 710 CPU s at tt alone on the machine (``signoff sim signoff/elbrx.toml lane --corner tt``, the corner and its doubled-wire twin side by side), where the whole lane bench took 562 to 637 CPU s a corner before ctle2 (CI run on commit 7cfa2d2), at about 57 CPU s and 1,000 time points a simulated nanosecond. Its trail now ends when the word holding the last checked symbol has been read (53 symbols against 56), which saved 2.4% with the same 127 symbols, eye and power to 1e-11. The 16 symbols ahead of the window cannot be cut: below 16 the channel's memory moves the ss eye (note 6.9). The cable's deck, without its twinax's 19 ns, costs about what the board route's does.

13.16 The flow with more room
   On the logic with the ladder walk (20,914 generic cells), a copy of the tree with the core utilisation at 40% and M2 and M3 held back by 0.8 and 0.6 in global routing took 5,780 CPU s on a machine loaded to about 9 (detailed route 4,162, passes leaving 3,736, 193, 64 and 0 violations), against 6,110 CPU s (detailed route 4,597) in the CI run on commit 6d9a9b0, whose router's first pass took the same 1,669 CPU s. Setup and hold slack were 91.64 and 40.70 ps at the slow corner and 151.29 and 10.76 ps at the fast one, with no violation. Both settings are kept.

13.17 CI over its CPU hold with the cable
   ``.ci/run`` on a fresh clone of commit ebee7ce, with both channels, printed 307.4 CPU minutes against its hold of 200 (README section 6), and 246.6 on commit 6d9a9b0 before the cable. Three measures were taken before that run: the block simulations shared by the benches of a corner (note 13.13, about 1,000 CPU s), the lane's trail cut to what the deserialiser's latency needs (note 13.15, 2.4% of a deck) and the flow's utilisation and layer setting (note 13.16, about 5% of the flow). The flow (104 CPU minutes against 45), the two lanes of each corner (94 against 70) and the faults (about 30 against 10) are furthest over. Not tried: the circuit-model fault on the board route's model alone, since it is caught by ``training_time``; a cable deck that starts from conditions of a running lane rather than the quiet deck's, which would give back 26 of the 42 symbols ahead of its window; and the smaller logic of DR31.

   On this session's machine ``.ci/run`` on a fresh clone of commit adfe34d, the same design and benches as ebee7ce with changes to documents, tests and record scripts only, printed 161.6 CPU minutes (2,556 s wall), and every figure of the specification's rows came out as on ebee7ce. The same work took about half the CPU seconds there: the board route's lane decks 410 to 456 CPU s a corner against 815 to 905, the flow 3,441 against 6,250, and the detailed router's first pass 951 against 1,669, leaving 3,736 violations. ``signoff sim signoff/elbrx.toml lane --corner tt`` on this machine, with three flows beside it, gave the deck at 438 CPU s and the cable's at 461. So the hold of 200 is met here, and none of the measures listed as not tried was needed for it. The whole would be over the hold again on a machine as slow as the last session's: the flow (57.4 CPU minutes against 45) and the faults (about 15.5 against 10) are still over their own holds (README section 6).

13.18 Three flow settings side by side (DR31)
   Three copies of the tree at commit adfe34d ran the flow bench side by side on this machine, each with one setting changed: the placement density at 0.45 against 0.60, so that placement spreads the cells over the 40% core; synthesis mapped for area (ORFS ``ABC_AREA``); and two sites of padding on each side of every cell against one. They took 3,182, 3,250 and 3,057 CPU s (detailed route 2,374, 2,472 and 2,228), each with no violation and positive slack at both corners, against 3,441 CPU s for the kept settings in the CI run above, which ran beside the other benches. The router's first pass left 3,461, 3,391 and 3,492 violations after about 900 CPU s in each, against 3,736: none of the settings changes the first pass, which sets most of the detailed router's time. Mapping for area gave more cells (21,429 against 20,148) of larger routed area (2,865 against 2,821 µm²) with more setup slack (110.44 ps at the slow corner against 91.64). None was kept. The logic's size (20,914 generic cells, 20,148 mapped cells, 2,291 of them flip-flops) remains what sets the flow's CPU, as DR31 states.

13.19 The faults over their own hold (open)
   In the CI run on commit adfe34d the four planted faults took about 15.5 CPU minutes against the plan's 10. The circuit-model fault took 540 CPU s: its patch changes a slicer netlist, and every block deck includes signoff's one netlist of all cells, so the key of every corner's block simulations changes and all of them run again (91, 83 and 104 CPU s at tt, ss and ff); the model bench's own part then took 88, 86 and 88 CPU s, against 66, 62 and 61 unpatched, because the parts whose ladder no longer reaches the top level run their training to its time-out (23 to 30 CPU s against 16 to 17). The logic fault reruns the logic bench's 54 cases (197 CPU s), and the layout fault the flow's two clock decks (74 CPU s), synthesis (59) and floorplan with the constraint check (35), 194 CPU s in all. The circuit fault is one AC deck a corner.

   By its parts the hold cannot be met as the faults stand: the circuit-model fault alone needs the block simulations and the model bench at three corners with both channels, about 9 CPU minutes, where the plan's "about 8" for all four faults was measured on the model bench of the board route alone. Three measures were weighed and not taken. Keying each block simulation by its own deck gives nothing, since every deck includes the one netlist of all cells. Aiming the fault at a row judged at one corner, such as the ss crossing's eye, would cut about 4.7 CPU minutes if that row caught it, which was not tried, and would show the fault on a weaker row than the training time at the three locked corners. Keeping the flow's clock decks in the cache of the block simulations would save the layout fault 74 CPU s, about a quarter of what is over. In the second CI run, on commit cec5c0b, the faults took about 16.3 CPU minutes (circuit-model 570, logic 208, layout 199 CPU s).

13.20 The cable's parameter files past 1 MB
   After note 13.9 the cable's parameter files still held 1.27 to 1.32 MB, past the 1 MB that a tracked file may reach, because each of the 40 pulse runs was written to five significant digits, ten characters or so for every sample of the long tail at 1e-6 of the EMF. Each sample is now a whole number of 1e-8 of the EMF, which the table's ``sample_quantum`` names and ``eye.stored_pulse`` multiplies back; a sample is off by at most 5e-9 of the EMF, against up to 5e-6 on a main cursor at five digits. ``make tb-params`` on the work tree of commit f3a2773 with this change wrote the seven sets at 0.44 to 0.79 MB, the cable's at 0.76 to 0.79 MB. Against the sets before it, no pair's eye height at any corner, on either channel or at the ss crossing, moved by more than 0.0023 mV (model, all 16 pairs of each set, ``build.eye_section``), no eye width moved, the stored eye of each set by at most 0.0025 mV in its levels and thresholds, and the error-rate exponent by at most 0.004. The logic bench on the new sets passed its 54 cases.
