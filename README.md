# elbrx

elbrx is a 16 GBd PAM4 receiver slice (32 Gb/s) for a short board link between two accelerators, designed at transistor level on the ASAP7 predictive FinFET kit at 0.7 V ±5% from 0 to 105 °C. It takes the differential signal at its two pins through a CTLE and a gain stage to two half-rate phases of StrongARM slicers, and delivers the symbols on transistor 1:4 deserialisers at 2 GHz to its own logic, which makes a 64-bit word at 500 MHz. The logic calibrates every offset, trains the slicer thresholds from a roaming error slicer and checks PRBS7. A squelch detector at the pins tells out-of-band bursts from electrical idle, and the logic qualifies them in the manner of SATA and SAS OOB signalling, with no compliance claimed. The design is pre-layout: every figure below comes from schematic simulation or from the Python model, and says which.

## 1 Block diagram

```
 far-end TX ─ channel (8 dB at 8 GHz, 100 nF AC coupling) ─┬─ PADP/PADN ─ rx_term ─ ctle ─ ctle2 ─ cml_gain ─┬─ phase 0   : 3 data + 1 error slicer ─ sr_latch ─ gray_dec ─ 3 × retime+deser4 ─┐
                                                          │                                       └─ phase 180 : 3 data + 1 error slicer ─ sr_latch ─ gray_dec ─ 3 × retime+deser4 ─┤ 24 outputs
                                                          └─ squelch (swapped square-law pairs, comparator at CKW) ────────────────────────── sq_active ──────────────────┤ at 2 GHz
 CK0/CK180 (8 GHz, 50 ohm) ─ clk_buf ─ slicers │ div2 ─ div2 ─ deser4 (4 GHz, 2 GHz) │ div2 ─ div2 ─ CKW (500 MHz) │ rst_n ─ rst_sync ─ dividers ──────────────┤
 ─────────────────────────────────────────────────────────────────────────────────── logic line ─────────────────────────────────────────────────────────────────────────────┤
 elbrx_logic (CK2G, CKW): 1:4 to a 64-bit word, PRBS7 checker, offset calibration, threshold adaptation, OOB qualifier, training sequencer, registers ─ codes back ───────┘
```

Each leaf block is one ngspice subcircuit in `netlist/`, with the reason for each device's size beside it and a stated wire load on every net (0.15 fF on a local net, 0.2 fF/µm over a stated length on the nets that travel), scaled by the corner's `cap_scale` and `wire_scale`. The levels above them (`deser4`, `rx_phase`, `rx_clocks`, `rx_lane`) are included by the benches. The kit's transistor cards are bulk FinFET models whose junction capacitance appears only once a device is given its junction area and perimeter (`ASEJ`, `ADEJ`, `PSEJ`, `PDEJ`). Every device takes them by its fin count from `netlist/junction.inc`, which derives them from the kit's fin pitch, gate pitch and gate length: a 10-fin nmos_lvt drain at 0.35 V reads 0.270 fF with them against 0.113 fF without at tt (`make junction-cap`). `doc/margins.rst` gives every margin with the wire loads as stated and doubled, and at the crossings of the specification's ranges that the locked corners leave out.

Each slicer's threshold DAC is a current-steering threshold pair: a second input pair, matched to the first and crossed onto the integrating nodes, steers its clocked tail current between them as set by two R-2R ladders from the 9-bit code. Because the two pairs compress alike, the slicer flips where the input equals the ladders' differential voltage, and the threshold reaches ±398 mV at ss with a step of 1.55 mV a code. It replaced the plan's binary current sources steered into the integrating nodes, which could not reach ±320 mV (design notes 2.10 and 2.12).

The logic (`rtl/`, top `elbrx_logic`) is synthesisable SystemVerilog. The symbol-level model (`elbrx/model/`) takes every parameter from block simulations that each bench makes at its own corner, and the logic runs in Icarus under cocotb with its loops closed around the model. The transistor lane and the offset bench run on the codes that the logic found on the model for the same mismatch seed.

## 2 Results

The table below lists each row of the specification with its figure at every corner where it is judged, on the schematic netlists with junction areas on every device, on the board route. The figures come from the CI run of `signoff run signoff/elbrx.toml` on a fresh clone of commit 7e3fd5e with an empty HOME (section 6), the routed logic's included, and each says whether the schematic, the model or the routed layout made it. The lane runs the part of mismatch seed 1 (an offset of 20 mV sigma on every input pair) on the codes and rung that the logic found on the model for that part, rung 2 (ctle 0, ctle2 2) at every corner. Section 2.2 gives the cable's rows.

| specification row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| PRBS7 symbols in error, 127 checked (254 bits) | 0 | 0 | 0 | 0 | schematic, `lane` |
| smallest eye height at the slicer inputs | ≥ 40 mVppd at ss | 89.30 | 94.45 | 74.38 | schematic, `lane` |
| eye width at its threshold | ≥ 0.25 UI at ss | 0.528 | 0.496 | 0.504 | schematic, `lane` |
| differential return loss, 100 MHz to 8 GHz | ≥ 8 dB | 11.1 | 9.8 | 12.0 | schematic, `return_loss` |
| slicer offset after trim, worst of 20 seeds × 8 slicers | ≤ 10 mV | 2.10 | 1.83 | 2.03 | schematic at the model's codes, `offset` |
| squelch misses at 200 mVppd (4 phases, nominal and 2 seeds) | 0 | 0 | 0 | 0 | schematic, `squelch` |
| squelch flags at 50 mVppd and idle | 0 | 0 | 0 | 0 | schematic, `squelch` |
| squelch on delay, worst | ≤ 8 ns | 2.45 | 2.48 | 2.43 | schematic, `squelch` |
| squelch off delay, worst | ≤ 8 ns | 4.45 | 4.97 | 3.43 | schematic, `squelch` |
| thresholds from their level midpoints after training, worst of 4 parts | ≤ 6 mV | 2.90 | 2.01 | 4.80 | model with the logic, `model` |
| training time, worst of 4 parts, with the peaking selection | ≤ 20 µs | 17.65 | 17.11 | 17.02 | model with the logic, `model` |
| OOB sequences misclassified, of 8 (both classes, both modes) | 0 | 0 | 0 | 0 | model with the logic, `model` |
| receiver power | ≤ 19 mW at tt | 8.149 | 6.506 | 10.619 | schematic, `lane` |
| energy per bit | ≤ 0.6 pJ/bit at tt | 0.2547 | 0.2033 | 0.3318 | schematic, `lane` |
| model against transistors, smallest eye height | ≤ 20% | 2.42 | 1.17 | 4.97 | model and schematic, `lane` |
| logic bench failures, of 54 cases | 0 | 0 | | | RTL in Icarus around the model, `logic` |
| unknown outputs after reset | 0 | 0 | | | RTL in Icarus, `logic` |
| routed logic: routing and design-rule violations | 0 | 0 | | | routed layout, `flow` (section 3.5) |
| routed logic: on-chip variation derate | ≥ 5% | 5.00 | | | routed layout, `flow` |
| routed logic: worst setup and hold slack, slow corner | ≥ 0 ps | 91.64, 40.70 | | | routed layout, `flow` |
| routed logic: worst setup and hold slack, fast corner | ≥ 0 ps | 151.29, 10.76 | | | routed layout, `flow` |
| logic constraints after the floorplan: unclocked registers, unconstrained endpoints, inputs without an input delay other than `rst_n` | 0 each | 0, 0, 0 | | | constraints as the flow holds them, `flow` |
| stretch: estimated bit error rate, −log10 | ≥ 12 | 17.0 | 16.6 | 12.7 | model estimate, `model`, at the rung kept |
| stretch: eye width with doubled wire loads | ≥ 0.25 UI at ss | | 0.536 | | schematic, `lane` |

The project's own configuration adds rows of its own. Two hold the model's eye at ss with resistors 15% low and capacitors 10% low, at the rung that the logic kept, to the specification's 40 mVppd and 0.25 UI: the eye is 73.39 mVppd and 0.480 UI there (model, `model` at that setting). Two hold the deserialiser's smallest setup and hold margin over the retimers, both demux2 stages and the logic's input stage, to at least 19 ps (15% of the first stage's 125 ps window). They are 50.2 and 29.2 ps at tt, 46.7 and 38.9 ps at ss and 52.1 and 22.3 ps at ff (schematic, `deser_margin`). The ladder's rows are given in section 2.1. Four more hold the squelch to the specification's limits after a move across the temperature range: a part of +2.1, −32.6 and +26.4 mV on its rectifier, replica and comparator pairs (1.6 sigma on the replica pair) is trimmed by the bench's successive approximation to the highest quiet code, the code that the logic's search keeps, at 0 °C and burst at 105 °C, and trimmed at 105 °C and burst at 0 °C, at the corner's process, supply and passives, with one 200 mVppd and one 50 mVppd burst (schematic, `squelch`):

| moved squelch row | limit | tt | ss | ff |
|---|---|---|---|---|
| trim code, trimmed at 0 °C, at 105 °C | | 41, 40 | 41, 41 | 42, 40 |
| misses at 200 mVppd, both moves | 0 | 0 | 0 | 0 |
| flags at 50 mVppd and idle, of 32 quiet decisions | 0 | 0 | 0 | 0 |
| on delay, worst | ≤ 8 ns | 1.95 | 1.98 | 1.93 |
| off delay, worst | ≤ 8 ns | 3.95 | 3.97 | 3.94 |

The front end's residual offset after its trim, which no row judges, is at most 3.44, 2.59 and 3.50 mV at tt, ss and ff over the same 20 parts.

The lane checks 127 PAM4 symbols (254 bits) of PRBS7 in one transistor run at each corner. That proves the lane carries data, not any error rate: ngspice's devices are silent in transient, and 254 bits bound nothing near 1e-12. The error-rate row is the model's estimate with the noise and jitter of section 4, 1e-17.0, 1e-16.6 and 1e-12.7 at tt, ss and ff at the rung kept. With every wire load doubled the lane at ss carried its 127 symbols with an eye of 83.64 mVppd and 0.536 UI at rung 2, which the stretch row reports. `doc/margins.rst` gives the margins with the wire loads as stated and doubled (measured before the second stage), the crossed corners, and the model's eye against route and cable loss.

The design goals for the slice, which are not rows of the specification, stand as follows: the smallest eye at ss is 94.45 mVppd and 0.496 UI against 60 mVppd and 0.35 UI, and energy at tt is 0.255 pJ/bit on either channel, within the 0.30 pJ/bit that the plan sets with the second stage and above the 0.2 pJ/bit of the single-stage design.

The eyes at the slicer inputs are drawn in `doc/img/eye_tt.png`, `eye_ss.png` and `eye_ff.png` (the lane runs of the CI run on commit 7a0b0af, before the second stage, at the codes then kept, 2, 3 and 2, schematic, 127 symbols, made by `bench/plot_eye.py CORNER FOLDER`), and the loss of both channels in `doc/img/channel_loss.png` (channel models and their fits, made by `bench/make_channel.py`). `doc/img/bathtub_corners.png` is the model's estimated error rate against sampling phase at tt, ss and ff at the rung that the logic keeps, with the noise and jitter of section 4 (model estimate, `make plot-bathtub` on the route-loss sweep's 8 dB parameter sets, its caption naming the run), and `doc/img/training_tt.png` the thresholds and level estimates of the nominal part against time as the logic trains it on the model at tt (model with the logic, `make plot-training` on the logic of commit 1f0de2c, before the second stage, 16.07 µs).

The datasheet (`doc/datasheet.rst`) gathers ports, registers, operating conditions and every figure, and the link budget (`doc/link_budget.rst`) follows a level step from the far end to the slicers with noise, jitter, offset and threshold error as lines of their own.

### 2.1 Second CTLE stage

A second source-degenerated stage, `ctle2` (`netlist/ctle2.sp`), sits between the ctle and cml_gain with its own 2-bit peaking code, and the front-end trim `fe_trim` is 7 bits, sign-magnitude, its correction sunk from one cml_gain load and sourced into the other. The logic walks a ladder of seven combined codes, (ctle, ctle2) = (0,0), (1,0), (0,2), (0,3), (3,1), (3,2), (3,3), from CONTROL's first rung 2, by the sum of the magnitudes of its first and second post-cursor counts. The figures below come from `signoff sim signoff/elbrx.toml BENCH --corner C` on the work tree of the commit that added the stage, before its CI run (section 6), schematic block simulations and the model with the logic unless marked.

| figure | tt | ss | ff | source |
|---|---|---|---|---|
| 8 GHz boost over DC at the top rung, pins to slicer inputs | 14.75 dB | 12.52 dB | 14.54 dB | model bench, AC of the schematic |
| lowest and highest peak frequency over the ladder | 9.11, 15.41 GHz | 7.12, 11.66 GHz | 11.49, 18.98 GHz | model bench, AC of the schematic |
| front-end noise at the slicer inputs, worst of 16 pairs | 1.62 mV | 1.50 mV | 1.71 mV | model bench, `.noise` of the schematic |
| ctle2 power at rest | 2.35 mW | 1.84 mW | 3.13 mW | `bench/frontend_ac.py`, schematic |
| front-end compression at 250 mV | 2.68% | 20.40% | 1.65% | `bench/frontend_ac.py`, schematic |
| trim full scale and largest step | ±204.5, 4.27 mV | ±188.9, 4.39 mV | ±222.1, 4.56 mV | `bench/trim_dc.py`, schematic |
| estimated error rate at the kept rung, −log10 | 16.8 | 17.0 | | model estimate, `model` |
| training time, worst of 4 parts | 17.64 µs | 17.01 µs | | model with the logic, `model` |

At ss the transistor lane (mismatch seed 1, the logic's codes, rung (0,2)) carried its 127 symbols with no error and an eye of 94.42 mVppd and 0.496 UI at 6.49 mW, 1.06% from the model (`lane --corner ss`), which meets the design goals of 60 mVppd and 0.35 UI, and the error-rate estimate at ss reaches the stretch row. Three items are missed and stand in `signoff/pending`: the peak at ff reaches 18.98 GHz on the flat rung against the plan's 13 GHz (row `ladder_peak_fast`), the rung kept at tt, ff and the crossing is more than 0.5 decades below the best of the 16 pairs (DR37, design note 12.11), and a part with +170 mV of front-end offset on data from reset does not train (DR35, design note 12.9). The sweep of route loss on the model, and the link budget and bathtub at the rungs kept, are in `doc/margins.rst` section 3 and `doc/link_budget.rst`.

### 2.2 Longer cable

The cable is the project's own channel model: from the far end's pins 10 mm of the board's stripline, a connector, 4.66 m of 100 ohm twinax (foamed polyethylene, 28 AWG silver-plated copper), a second connector and 10 mm of stripline to the receiver's pins, with the board's 100 nF coupling capacitors. It loses 14.0 dB at 8 GHz pin to pin (4.6 dB at 1 GHz, 9.7 dB at 4 GHz) and delays the signal by 19.24 ns. Its subcircuit (`bench/cable.sp`) is a cascade of the two ends, each fitted alone, and the twinax's loss fitted with its delay taken out, with a coupled T line carrying the twinax's 19.03 ns between them (design notes 13.1 to 13.3). Every fitted part holds the board route's fit errors, and the cascade's ngspice pulse lies within 0.19% of the peak of the whole chain's and its SDD22 within 0.0054 (`tests/test_channel.py`). `doc/img/channel_loss.png` shows both channels.

The lane's cable deck instantiates `cable_no_delay`, the cascade without the twinax's line, and shifts its checked window by 19.03 ns, because the 8 GHz clocks would otherwise run for 19 ns more at about 57 CPU s a nanosecond on the machine of design note 13.15 (about half that on the machine of the CI run on commit adfe34d, section 6). That moves the echo between the two connectors, 1.9e-3 of the pulse's peak and 38 ns after it, onto the next symbols. The model's eye without the delay differs from its eye on the whole cable by 0.56, 0.62 and 0.92 mV at tt, ss and ff (`cable_delay_effect_mv`, CI run on commit 7e3fd5e), more than the plan's 1e-4 of the signal (design note 13.8), and the lane is compared with the model on the whole cable. Firmware writes CONTROL's first rung 4 (ctle 3, ctle2 1) and the squelch reference 1 for the cable (section 9).

The table below gives the cable's rows of the specification from the CI run on commit 7e3fd5e (section 6). The lane runs mismatch seed 1 on the codes and rung that the logic found on the cable's parameter set.

| cable row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| PRBS7 symbols in error, 127 checked | 0 | 0 | 0 | 0 | schematic, `lane` |
| smallest eye height at the slicer inputs | ≥ 40 mVppd at ss | 62.10 | 62.43 | 55.38 | schematic, `lane` |
| eye width at its threshold | ≥ 0.25 UI at ss | 0.440 | 0.408 | 0.576 | schematic, `lane` |
| model against transistors, smallest eye height | ≤ 20% | 4.39 | 3.04 | 2.51 | model and schematic, `lane` |
| receiver power | ≤ 19 mW at tt | 8.149 | 6.539 | 10.626 | schematic, `lane` |
| energy per bit | ≤ 0.6 pJ/bit at tt | 0.2546 | 0.2043 | 0.3321 | schematic, `lane` |
| thresholds from their level midpoints after training, worst of 4 parts | ≤ 6 mV | 3.12 | 2.42 | 3.87 | model with the logic, `model` |
| training time, worst of 4 parts | ≤ 20 µs | 18.34 | 17.13 | 16.60 | model with the logic, `model` |
| OOB sequences misclassified, of 8 (both classes, both modes) | 0 | 0 | 0 | 0 | model with the logic, `model`, `sq_ref` 1 |
| stretch: estimated bit error rate, −log10 | ≥ 12 | 8.3 | 7.1 | 6.9 | model estimate, `model`, at pair 7 |

Every part kept rung 4 (pair 7) on the model at every corner, and the transistor lane ran at that rung. The far end's 400 mVppd burst of 4 GHz tone reaches the pins at 130.6, 140.3 and 119.2 mVppd on the cable against 231.3, 247.4 and 212.3 on the board route (model). The stretch error-rate row is missed on the cable: the model's eye at pair 7 is 64.75, 64.58 and 56.73 mV against 4.9 to 5.4 mV rms of noise, with the noise and jitter of section 4. At ss with resistors 15% and capacitors 10% low the cable does not train on the model (design note 13.12), and no row judges it there. On the model the ss eye at the rung kept falls to 40 mVppd at 16.76 dB of cable, short of the goal of 18 dB (`make loss-sweep CHANNEL=cable`, `doc/margins.rst` section 3), and the board route's ss eye stays above 40 mVppd up to 14 dB (53.3 mVppd there, 82.7 at 11 dB).

## 3 Logic

### 3.1 Ports

The logic's ports are listed below. The deserialiser outputs carry symbol k of phase 0 in bit 2k and symbol k of phase 180 in bit 2k+1, bit 0 the earliest.

| port | direction | width | meaning |
|---|---|---|---|
| `ck2g` | in | 1 | 2 GHz clock from the transistor dividers |
| `ckw` | in | 1 | 500 MHz word clock, made from CK2G by the transistor divide-by-four |
| `rst_n` | in | 1 | chip reset, asserted asynchronously, released after 16 CKW edges |
| `d_msb`, `d_lsb`, `d_err` | in | 8 each | Gray bits and error-slicer bits of both phases on CK2G |
| `sq_active` | in | 1 | squelch comparator output, one decision per CKW |
| `thr_code` | out | 72 | eight 9-bit two's-complement slicer codes, slicer k = 4·phase + (0 low, 1 mid, 2 high, 3 error) in bits 9k+8..9k |
| `fe_trim` | out | 7 | front-end trim, sign-magnitude, bit 6 the sign, bit 6 clear moving the offset positive |
| `sq_trim` | out | 6 | squelch trim, offset binary, a higher code lowering the threshold |
| `sq_ref` | out | 2 | squelch reference, 0 during squelch calibration |
| `cal_slc`, `cal_fe`, `cal_sq` | out | 1 each | calibration switches of the slicer inputs, the CTLE inputs and the squelch inputs |
| `ctle_peak` | out | 2 | CTLE peaking code of the rung in use: CONTROL's first rung, the rung under trial during the peaking selection, then the rung kept |
| `ctle2_peak` | out | 2 | second CTLE stage's peaking code of the same rung |
| `rx_word` | out | 64 | 32 symbols on CKW, symbol k in bits 2k+1..2k as {msb, lsb}, symbol 0 the earliest |
| `rx_valid`, `trained` | out | 1 each | word valid, and training finished with no fail or time-out bit |
| `oob_detect`, `oob_class` | out | 1 each | one-CKW pulse per qualified OOB sequence, class 0 the reset class and 1 the longer class |
| `psel`, `penable`, `pwrite`, `paddr[7:0]`, `pwdata[31:0]`, `prdata[31:0]`, `pready` | | | APB-style register port on CKW |

### 3.2 Training

After reset the logic calibrates the slicers with `cal_slc` set (low, mid and error slicers of both phases together with the high slicers parked at +255, then the high slicers with the low ones parked at −256), the squelch comparator with `cal_sq` set and the reference at 0, and on an idle line the front end with `cal_fe` set. Each search is a successive approximation in its own code's encoding with a majority of 64 decisions a step, and ends with a flip check 4 codes either side for slicers and one step either side for the trims. The searches of a stage run in lockstep on one controller, each with its own votes, trial, result and fail bit, on six lanes that the stages share (design note 11.6). A search that rails or sees no flip sets its fail bit and restores the default code. Every slicer keeps its calibrated zero code, and every later threshold is that zero code plus a relative code.

Once `sq_active` has held for 1 µs, the error slicers find the 5/8 and 3/8 points of the signal's distribution, which land on the inner levels, and `fe_trim` is stepped until their centre lies within half a trim step, or until a one-code move would undo the one before, which puts the centre between two codes. The data thresholds are then preset to 0 and ±`thr_default`, and two passes of sign-sign level estimation follow, each level updated at most once every 4 CKW and averaged over its last 64 updates. After each pass the thresholds go to the midpoints of adjacent estimates, formed in voltage through a 33-point curve of threshold against code held in the registers, but only while the estimates are ordered with at least half the nominal spacing and none sits within one code of the error slicer's end codes. A stage that fails or times out sets its status bit, restores the default codes and waits for data again.

Between the two passes the logic chooses the peaking codes of both CTLE stages on data. It walks a ladder of combined codes (`ctle_peak`, `ctle2_peak`) that the logic holds, one rung a trial: 65 CKW to settle, with the estimates stepping through it, the top-level estimates of both phases converged sign-sign (a block of 64 updates with 40% to 60% of them up, at most two blocks), then two counts over the same 1,024 top-level symbols while the estimates go on stepping (design note 8.20). The first count is the error bit against the sign of the symbol before (the first post-cursor), the second against the sign of the symbol two before (the second post-cursor). The walk starts at CONTROL's first rung and moves up the ladder when the first count is positive and down when it is negative. It keeps the rung with the smallest sum of the two counts' magnitudes among those tried, and stops at the first trial whose sum is not below the best, except that a first step which raises the sum is followed by one trial of the rung on the other side of the first rung. It also stops at a rung whose first count has turned against the walk, because a rung further on only adds to that post-cursor while its count can read lower, diluted by the decision errors of a closing eye. A walk that reaches an end of the ladder keeps the best rung tried, and no walk takes more than four trials. The second pass runs at the rung kept. A quiet line, a trial that does not converge, a count with its error bits outside 40% to 60% high or an estimate at a DAC end code ends the selection with `peak_fail` and CONTROL's rung, and training waits for data to run the first pass and the selection again. The sampling phase does not move. `peak_fixed` in CONTROL turns the selection off (datasheet section 9.1, design notes 8.17 and 8.18).

The ladder is given below. It was chosen from the model bench's table of all 16 code pairs at tt, ss, ff and ss with low passives, so that the 8 GHz boost rises along it at all four and the summed post-cursors have one minimum (design note 12.11). Rung 7 is never walked to, and a first rung above 6 acts as rung 6.

| rung | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| `ctle_peak` | 0 | 1 | 0 | 0 | 3 | 3 | 3 |
| `ctle2_peak` | 0 | 0 | 2 | 3 | 1 | 2 | 3 |

### 3.3 OOB qualifier

The qualifier samples `sq_active` on CKW and bridges a run of at most `oob_gap` decisions (reset 2) that differs from the level before it, so one or two missed or false squelch decisions neither split a burst nor start one; every bridged edge moves by `oob_gap` CKW alike. A burst is a run of active decisions and an idle a run of quiet ones, on the bridged level, and spacing is measured from one burst start to the next. In spacing mode a sequence is reported at the burst start that completes the pair count of consecutive in-window spacings of one class. In timing mode it is reported when the idle after the last burst (the negation) reaches its minimum, with every burst in the burst window and every idle between them in one class's window. A change of mode or pair count restarts the qualifier, and it is held in reset while `cal_sq` is set and for 64 CKW after.

### 3.4 Registers

The register block is given below. Times are in CKW cycles of 2 ns, and W1C marks bits cleared by writing 1.

| address | name | bits and meaning | reset |
|---|---|---|---|
| 0x00 | CONTROL | [0] restart, write 1 to recalibrate, clears the fail bits; [4:3] sq_ref outside calibration; [5] OOB mode (0 spacing, 1 timing); [9:6] OOB pair count (below 2 acts as 2); [10] peak_fixed, 1 turns the peaking selection off and uses the first rung throughout; [13:11] first rung, the rung of the peaking ladder tried first (above 6 acts as 6) | 0, 2, 0, 4, 0, 2 |
| 0x04 | STATUS | [0] trained; [1] done; [5:2] stage (0 start, 1 low, mid and error slicers, 2 high slicers, 3 squelch, 4 line check, 5 shunt search, 6 wait for data, 7 front end on data, 8 and 9 adaptation passes, 10 done, 11 peaking selection); [13:6] slicer fail bits, bit 6+k for slicer k; [14] squelch fail; [15] front-end fail; [16] adaptation fail, W1C; [17] line mismatch (squelch quiet while the slicers see signal), W1C; [24:18] time-outs, W1C (slicers, squelch, line check, shunt, front end on data, pass 1, pass 2); [31:25] re-arm count | 0 |
| 0x08 | THRESHOLD | [8:0] thr_default, codes | 74 |
| 0x0C | TIMING | [3:0] CKW skipped after a code change; [15:8] squelch settle, CKW; [23:16] front-end trim step, 1/8 mV | 4, 8, 34 |
| 0x10 | OOB_BURST | [9:0] minimum, [25:16] maximum | 41, 65 |
| 0x14 | OOB_IDLE_0 | reset-class idle window, [9:0] minimum, [25:16] maximum | 147, 172 |
| 0x18 | OOB_IDLE_1 | longer-class idle window | 467, 492 |
| 0x1C | OOB_SPACE_0 | reset-class spacing window | 200, 225 |
| 0x20 | OOB_SPACE_1 | longer-class spacing window | 520, 545 |
| 0x24 | OOB_NEGATION | negation minimum, reset class [9:0], longer class [25:16] | 175, 495 |
| 0x28 | OOB_COUNT | reports of class 0 [15:0] and class 1 [31:16]; any write clears | 0 |
| 0x2C | PRBS_STATUS | [0] locked; [1] phase order swapped; [31:16] losses of lock | 0 |
| 0x30 | PRBS_ERRORS | symbol errors; any write clears | 0 |
| 0x34 | TRAIN_TIME | CKW from reset release or restart to done | 0 |
| 0x38 | OOB_GAP | [2:0] longest run of squelch decisions that the OOB qualifier bridges, CKW; 0 bridges nothing | 2 |
| 0x40 to 0x5C | SLICER_k | [8:0] present code, [24:16] calibrated zero code | 0 |
| 0x60 | TRIMS | [6:0] fe_trim, [13:8] sq_trim, [17:16] sq_ref, [19:18] ctle2_peak in use, [20] cal_slc, [21] cal_fe, [22] cal_sq, [25:24] ctle_peak in use; [26] peak_fail, W1C; [27] peak_timeout (4,095 CKW), W1C; [30:28] rung in use | |
| 0x64 to 0x80 | LEVEL_j | j = 4·phase + level, sum of the last 64 estimates in 1/64 codes above the error slicer's zero | 0 |
| 0x84 to 0xC4 | CURVE_j | two curve points a word in [13:0] and [29:16] (0xC4 holds point 32 only), point i the threshold at code −256 + 16i in 1/8 mV | 1.8 mV a code |

The reset values of THRESHOLD, TIMING and CURVE suit a typical part, and the firmware is expected to write them from the part's characterisation. The benches write them from the model's nominal part at their corner. `make synth` synthesises the logic with Yosys to 20,914 generic cells with no latch and no unknown module (20,083 before the second stage's walk, 25,020 before the smaller logic of design note 11.6, 23,528 before the peaking selection and OOB bridging).

### 3.5 Routed logic

`flow/run.sh` takes the logic through the kit's stock OpenROAD flow (ORFS in `$FLOW_HOME`, platform asap7) with `flow/config.mk`: synthesis at the slow corner (`CORNER = WC`), placement, clock tree and routing repaired at both corners in one session (`CORNERS = slow fast` with the platform's SS and FF libraries), then a timing session for each corner alone (`flow/timing.tcl`) on the extracted parasitics. The constraints (`flow/elbrx_logic.sdc`) make CK2G a 500 ps clock and CKW a clock generated from it by four, whose source latency is the divider's delay from CK2G to CKW at the logic's pins. The deserialiser outputs get their input delays from CK2G at the same pins, and every cell and net delay carries a 5% derate, early and late. Those delays come from `bench/logic_clocks.sp`, the clock dividers with one retimer and deserialiser a phase and every clock load, run at ss and ff by the flow bench before the flow: CKW follows CK2G by 116.7 ps at ss and 64.0 ps at ff, and the deserialiser outputs change 271.2 to 350.0 ps and 260.7 to 332.4 ps after CK2G (schematic, in every run of the flow bench). The CK2G side hands the word to CKW through a copy on the falling CK2G edge, which changes a quarter period either side of the sampling CKW edge (design note 8.15).

After the floorplan the flow bench reads back the constraints that the flow holds (`flow/constraints.tcl`, with both libraries loaded) and prints the unclocked registers, the unconstrained endpoints and the inputs other than `rst_n` without an input delay, each held to zero by a row of the project's configuration, with the derate and each clock's period and latencies as written back. When any of the three is above zero, the flow places nothing and the bench ends with exit status 0 after printing what it has, so the routed rows then fail for want of a figure. On complete constraints the flow goes on to the routed layout and the bench prints `violations` (the detailed router's and antenna violations, and slew, capacitance and fanout violations at both corners), `derate_pct` (the smallest derate that the timing sessions wrote back), the worst setup and hold slack at each corner and the CPU seconds of each stage. ORFS runs on two threads with sleeping waits (`OMP_WAIT_POLICY=PASSIVE`), where its CPU time is lowest, and its results do not move between runs at that thread count.

The flow bench is a bench of `signoff run` and runs in CI. Placement pads every cell by one site on each side, and global routing holds back more of M2 and M3 than the platform does (`flow/fastroute.tcl`), which cut the flow's CPU time by about a third (design note 11.4). In the CI run on commit adfe34d (section 6), on the logic with the ladder walk and with the core utilisation at 40% and M2 and M3 held back by 0.8 and 0.6 (design note 13.16), the bench routed 2,821 µm² of standard cells at 44% with no violation and complete constraints, with 91.64 and 40.70 ps of setup and hold slack at the slow corner and 151.29 and 10.76 ps at the fast one and 9.94 and 18.40 mW vectorless, in 3,441 CPU s, 2,595 of them in the detailed router, above the 2,700 CPU s that the plan holds it to; the same layout took 6,250 CPU s in the CI run on commit ebee7ce on a slower machine (section 6). Three settings tried side by side on this machine (placement density 0.45, synthesis mapped for area, two sites of padding) took 3,057 to 3,250 CPU s each and were not kept (design note 13.18). In the CI run on commit 7cfa2d2 the bench routed the smaller logic of design note 11.6 with no routing, antenna, slew, capacitance or fanout violation, and with complete constraints. Timed on the extracted layout with the 5% derate, the worst setup and hold slack are 102.83 and 51.29 ps at the slow corner and 165.67 and 21.96 ps at the fast one, on 2,725 µm² of standard cells at 49% utilisation. The vectorless power estimate of the timing sessions is 10.5 mW at the slow corner and 19.8 mW at the fast one, with the tool's default switching activity, not a simulated one. The bench took 3,786 CPU s, 2,781 of them in the detailed router, above the 45 CPU minutes (2,700 CPU s) that the plan holds it to: the smaller logic took 3,622 CPU s where the logic before it took 3,974 when the two ran side by side, and 3,316 alone on the machine (design note 11.6). With the peaking selection and before the smaller logic, in the CI run on commit 7a0b0af, the bench routed 3,105 µm² with 92.73 and 44.36 ps at the slow corner and 154.51 and 14.53 ps at the fast one in 3,656 CPU s, 2,596 of them in the detailed router, with 10.6 and 18.3 mW vectorless. Before the peaking selection, in the CI run on commit 812bc45, it routed 2,896 µm² with 54.36 and 43.88 ps at the slow corner and 171.42 and 15.07 ps at the fast one in 3,248 CPU s (`doc/results/flow.txt`, read back from that run's folder). Without the padding and the layer setting, `signoff sim signoff/elbrx.toml flow` on the work tree of commit caa93a0 gave 58.86 and 48.39 ps at the slow corner and 171.98 and 19.55 ps at the fast one, and the earlier `make flow` on commit ec24212 with six threads 112.1 and 49.7 ps and 172.7 and 15.4 ps, so the slack moves with the thread count and the placement. OpenSTA warns that no path leads from CK2G to the `ckw` pin, as the divider is outside the logic, and takes CKW's source latency from the constraints.

## 4 Model

The model is a Python package with one module a block: `channel` (the route's pulse response from its S-parameters), `frontend` (the linear response of rx_term, ctle and cml_gain for each peaking code, the compression curve, offsets, the trim curve, the shunt's leakage, and gain and offset against the pins' common mode at power-up), `slicer` (each corner's code-to-threshold curve, offset gains of the input and threshold pairs, decision noise), `clocks` (insertion delay and jitter), `squelch` (threshold, trim, calibration decision, the two swapped pairs and edges), `eye` (the noise-free eye and the statistical eye with the estimated error rate), and `slice` with `line`, the logic-facing model that the cocotb bench drives. `elbrx/model/blocks.py` holds every block simulation, 260 to 345 CPU seconds a corner on three ngspice runs side by side in the CI run of section 6, of which the squelch's runs took 132 s of wall time at tt. Under `signoff` the model, lane and offset benches of a corner share one run of them through a cache in `build/cache/blocks/`, keyed by the corner, its settings and the content of every deck input (the kit header, cell netlists, project netlists and the Python that writes and reads the decks), behind a lock, so the first bench computes and the others read its results (design note 13.13). Deleting that folder forces a fresh run, and outside `signoff` nothing is cached.

The channel is a `Link`: the board route (8 dB at 8 GHz) or the cable (14 dB at 8 GHz, 4.66 m of twinax between 10 mm of stripline and a connector at each end, 19.24 ns pin to pin), each as its analytic chain from `elbrx/channel.py`. One block run at a corner gives the parameter sets of both channels, and every window of the pulse and the eye follows the channel's own delay.

The error-rate estimate assumes Gaussian noise at the slicer inputs of the front end's and the slicer's simulated rms noise together (4.8 mV at tt, 5.3 mV at ss and 4.8 mV at ff in the CI run of section 2, from `.noise` runs), and 0.30 ps rms of sampling jitter, the clock buffer's 17 to 32 fs rms (from a `.noise` run) with 0.3 ps assumed at the far end because the bench transmitter is ideal. It is an estimate from the model only, with those assumptions, and no run in the project proves an error rate.

## 5 Using it

Two commands do all the set-up on a fresh machine. `make` runs the main job, the lane at the typical corner (`make lane CORNER=ss` for another corner), and `make test` passes the tests. Both create `.venv` with the Python packages of `requirements.txt` first.

| command | what it does |
|---|---|
| `make` | the model, the logic's training and the whole transistor lane at tt through `signoff sim` |
| `make test` | the pytest suite |
| `make model`, `make offset`, `make return-loss`, `make squelch` | one bench at `CORNER` |
| `make logic` | the logic's cocotb bench and reset test in Icarus |
| `make synth` | Yosys synthesis of the logic, failing on a latch or unknown module |
| `make channel` | regenerates `bench/channel.sp`, `bench/cable.sp` and `doc/img/channel_loss.png` from the channel models and their fits |
| `make loss-sweep` | the model's eye, error-rate estimate and kept rung against route loss from 8 to 14 dB at tt, ss and ff (`CHANNEL=cable`: the cable from 10 to 20 dB), into `doc/results/loss_sweep*.csv` and `doc/margins.rst` |
| `make deser-margin` | the deserialiser margins at every corner, with the wire loads as stated and doubled |
| `make margins` | every bench at every corner with every wire load doubled, and the two timing decks at the stated loads, into `doc/results` (about 3 hours of CPU) |
| `make margins-tables RUN=FOLDER` | the stated-load figures from a finished `signoff run`, and the tables of `doc/margins.rst` |
| `make crossed` | the short benches at the four crossings of the specification's ranges, and the lane at ss with low passives, into `doc/results` |
| `make tb-params` | the model's parameter sets of both channels at tt, ss and ff and of the board route at ss with low passives, for the cocotb cases |
| `make junction-cap` | one device's drain capacitance with and without junction areas |
| `make flow` | the flow bench outside signoff: the logic through the stock ORFS flow and its timing at the slow and fast corners, into `doc/results/flow.txt` (about an hour of CPU on two threads) |
| `make flow-fault` | the same on a copy of the last commit with the derate slip (`tests/faults/derate_cells_only.patch`), into `doc/results/flow_fault.txt` |
| `make plot-bathtub`, `make plot-training` | the model's bathtub at every corner and the training trace of the nominal case, into `doc/img` |
| `make signoff` | `signoff run signoff/elbrx.toml`, every bench at every corner |

The machine needs ngspice 45, the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog, Yosys with `read_slang`, Python 3.11 with `venv`, and `signoff`, and for the flow bench OpenROAD with ORFS and its asap7 platform under `$FLOW_HOME`. `.ci/run` installs what it can and stops with a message where a tool is missing.

## 6 Sign-off

`signoff` is a tool that the project needs. It runs the project's benches at the locked corners (tt, ss at 0.665 V and 105 °C, ff at 0.735 V and 0 °C) and holds each figure to the specification's limits in `signoff/elbrx.limits.toml`, a copy of the locked file that the project never edits. Only SIGNOFF PASS on the last line of `signoff run signoff/elbrx.toml` is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds every row, cell and planted fault that is not met or not built yet, each with its reason.

CI (`.ci/run`) installs what it uses (apt packages where a tool is missing, and the pinned pip packages), synthesises the logic, runs `make test`, prints `signoff/pending`, and runs `signoff run` on each configuration in `signoff/`. On every exit it prints its wall time and its CPU minutes, the user and system time of every process that it started (bash's `times`), beside the hold of 200 CPU minutes, which lets a two-core machine finish within 120 minutes. It prints the hold and does not gate on it.

The CI run behind sections 2 and 2.2 is `.ci/run` on a fresh clone of commit 7e3fd5e, with the document changes of the commit after it and nothing else applied, with an empty HOME, on all eight of this machine's cores with nothing else running beside it but one ngspice run of 12 CPU s. It ended in SIGNOFF OPEN: spec 57 of 72 in 4,913 s, its failures the row `ladder_peak_fast` (18.98 GHz at ff against 13) and the 14 rows of the sampling phase, the tracking mode and the cable's tail, which are not built, every one listed in `signoff/pending`, and faults 4 of 4 in 455 s; the lock check was not applicable, as a fresh clone has no shared lock folder beside it. The make test step passed 964 tests with 1 expected failure in 339.5 s of wall time. It printed `CI time: 5786 s wall, 374.6 CPU minutes`, over the hold of 200 and over the aim of 30 minutes (`plan-cpu-whole` in `signoff/pending`).

Each bench's CPU in that run, read from the line that each bench prints in its own log in the sign-off run's folder (`build/signoff/elbrx/spec/BENCH/CORNER/command.log`, `run.log` for `deser_margin`, and `build/signoff/elbrx/faults/NAME/run/` for the faults), is given below beside its hold from the plan's CPU table and its figure in the CI run on commit adfe34d, in CPU minutes for all corners together. The first line is the printed whole less the benches below it.

| run | tt | ss | ff | CPU minutes | hold | run on adfe34d |
|---|---|---|---|---|---|---|
| setup, synthesis and `make test` (the whole less the rows below) | | | | about 11.8 | 6 | about 6.4 |
| `lane` on the board route (block simulations, training, deck; s) | 1,002 | 903 | 1,286 | 53.2 | 40 | 24.1 |
| `lane` on the cable (training, deck without the twinax's line; s) | 863 | 766 | 910 | 42.3 | 30 | 24.4 |
| `lane` at ss with doubled wire loads (s) | | 1,168 | | 19.5 | 12 | 7.9 |
| `model`, both channels (s) | 164 | 166 | 161 | 8.2 | 10 | 3.2 |
| `model` at ss, resistors 15% and capacitors 10% low (s) | | 429 | | 7.2 | 3 | 2.8 |
| `offset` (s) | 515 | 627 | 281 | 23.7 | 15 | 8.6 |
| `squelch` (s) | 679 | 671 | 682 | 33.9 | 6 | 3.8 |
| `deser_margin` (ngspice, s) | 206 | 198 | 185 | 9.8 | 5 | 4.5 |
| `logic`, 54 cases (s) | 507 | | | 8.5 | 4 | 3.2 |
| `flow`, two threads (s) | 7,385 | | | 123.1 | 45 | 57.4 |
| faults: `circuit-model` (the model bench at three corners, 443, 429 and 345 s at tt, ss and ff), `logic` (430 s), `layout` (369 s), `circuit` (one AC deck a corner, its CPU not printed) | | | | about 33.6 | 10 | about 15.5 |

The same work took about 2 to 2.6 times the CPU seconds of the run on adfe34d: the board route's lane decks took 882 to 981 CPU s a corner against 410 to 456, the flow 7,385 against 3,441 with the same routed layout, slack and area, and the logic bench 507 against 193. Every run but the model bench's is over its own hold on this machine. The squelch bench took about 9 times its CPU of that run, about 4 times beyond the machine's factor, because its swapped pairs settle for 10 ns from their operating point before each decision and it trims and bursts two more parts for the move across the temperature range (`plan-cpu-squelch`, design note 5.12). The flow (`review-DR31`), the faults (`plan-cpu-faults`, design note 13.19) and setup with synthesis and `make test` (`plan-cpu-setup`) were over their holds in the run on adfe34d as well. The block simulations of a corner ran once, in the lane or offset bench that reached them first, and the other benches of that corner read them (section 4). The flow's stages took synthesis 165, floorplan with the constraint check 106, placement 479, clock tree 319, global route 454, detailed route 5,291, fill 8 and finish 240 CPU s.

The CI run on commit adfe34d, before the swapped squelch, on a machine that did the same work in about half the CPU seconds, ended in SIGNOFF OPEN with its one failure `ladder_peak_fast` (spec 53 of 54 in 2,137 s, faults 4 of 4 in 225 s, 934 tests) and printed `CI time: 2556 s wall, 161.6 CPU minutes`, within the hold of 200.

The run before that one, on a fresh clone of commit ebee7ce with the same design and benches as adfe34d, printed `CI time: 4758 s wall, 307.4 CPU minutes` on the machine of that session, over the hold (spec 53 of 54 in 3,984 s, faults 4 of 4 in 402 s, every figure of sections 2 and 2.2 the same as in the run on adfe34d). The same work took about 1.8 to 2 times the CPU seconds there: the board route's lane decks took 815 to 905 CPU s a corner against 410 to 456 in the run on adfe34d, the flow 6,250 against 3,441, and the detailed router's first pass 1,669 against 951. CPU time therefore follows the machine as well as the work, and a CI machine as slow as that one would still print over 200 CPU minutes (design note 13.17). The CI run on commit 6d9a9b0, the second stage without the cable, printed 246.6 CPU minutes (4,347 s wall) on that slower machine.

A second run, `.ci/run` on a fresh clone of commit cec5c0b (documents and `signoff/pending` changed since adfe34d) with an empty HOME on the eight cores of the run on adfe34d, ended in SIGNOFF OPEN with the same one failure, spec 53 of 54 in 2,091 s and faults 4 of 4 in 222 s, passed 934 tests with 1 expected failure, and printed `CI time: 2510 s wall, 165.3 CPU minutes`; its flow took 3,287 CPU s and its faults about 16.3 CPU minutes (design note 13.19).

A later run, `.ci/run` on a fresh clone of commit 7989452 (the pulse samples stored in whole quanta, design note 13.20) with an empty HOME on those eight cores, ended in SIGNOFF OPEN with the same one failure, spec 53 of 54 in 1,951 s and faults 4 of 4 in 209 s, passed 942 tests with 1 expected failure, and printed `CI time: 2360 s wall, 157.2 CPU minutes`. Every figure of the tables of sections 2 and 2.2 came out as in the run on adfe34d. Its flow took 3,091 CPU s (51.5 minutes), its faults 876 CPU s (14.6 minutes: circuit-model 507, logic 189, layout 180), and the whole less the benches and faults, setup with synthesis and `make test`, about 6.7 minutes against 6.

Earlier CI runs, before the second stage, printed 121.1 to 167.8 CPU minutes: `.ci/run` on a fresh clone of commit 7cfa2d2 ended in SIGNOFF PASS (spec 36 of 36, faults 4 of 4, 578 tests) and printed `CI time: 2702 s wall, 149.4 CPU minutes`, its flow bench 3,786 CPU s; the run on commit 5fdf9fd held to two of the eight cores (`taskset -c 6,7`) printed `CI time: 4706 s wall, 149.5 CPU minutes`, within 120 minutes on two cores.

The lanes set the length of the specification's part, and the faults run after it.

## 7 Benches

The benches are listed below with the figures that they print.

| bench | kind | what it prints |
|---|---|---|
| `model` (`bench/model.py`) | command, every cell | block simulations and the model at the corner, the model at all 16 code pairs with the ladder's figures from their AC and noise runs, then training of four mismatch seeds by the logic on the model, and OOB sequences of both classes in both modes: the 8 GHz boost of the ladder's top rung `ladder_top_boost_db`, its smallest rise from rung to rung `ladder_boost_rise_min_db`, the lowest and highest peak over the rungs `ladder_peak_min_ghz` and `ladder_peak_max_ghz`, the minima of the summed post-cursors along the ladder `ladder_sum_minima`, the front end's largest noise over the 16 pairs `frontend_noise_max_mv`, `threshold_error_mv`, `training_us`, the peaking codes kept for the lane's part `ctle_peak` and `ctle2_peak`, `oob_sequences`, `oob_errors`, `ber_exponent`, and the model's `eye_height_mv`, `eye_width_ui`, `noise_mv`, `jitter_ps` at the kept pair, the burst of the OOB sequences at the pins `oob_burst_pins_mvppd`; then the same on the cable's parameter set from the same block run, with the cable's first rung and squelch reference written as firmware writes them, under `cable_` names (`cable_ladder_*`, `cable_threshold_error_mv`, `cable_training_us`, `cable_ctle_peak`, `cable_ctle2_peak`, `cable_eye_height_mv`, `cable_eye_width_ui`, `cable_noise_mv`, `cable_jitter_ps`, `cable_ber_exponent`, `cable_oob_sequences`, `cable_oob_errors`, `cable_oob_burst_pins_mvppd`), and `cable_delay_effect_mv`, the model's eye on the whole cable less its eye with the twinax's delay left out |
| `lane` (`bench/lane.py`) | command, every cell | the same model, training of seed 1 by the logic on it, then the whole transistor lane with that part's offsets on every input pair, the logic's codes and both peaking codes and the model's sampling phase at that code pair: `symbol_errors`, `symbols_checked`, `ctle_peak`, `ctle2_peak`, `eye_height_mv`, `eye_width_ui`, `power_mw`, `energy_pj_bit`, `model_error_pct`, the power of each block group through its own supply branch (`power_frontend_mw`, `power_bias_mw`, `power_slicers_mw`, `power_latches_mw`, `power_clock_buffers_mw`, `power_dividers_mw`, `power_deserialisers_mw`, `power_squelch_mw`), and each threshold's distance from the midpoint of the transistor levels beside it; then, at the locked corner settings, the cable's deck with `cable_no_delay` (the twinax's 19.03 ns line left out and the checked window shifted by it) on the rung that the logic kept on the cable, under `cable_` names (`cable_symbol_errors`, `cable_symbols_checked`, `cable_eye_height_mv`, `cable_eye_width_ui`, `cable_power_mw`, `cable_energy_pj_bit`, `cable_model_error_pct`, the rung and each group's power) |
| `offset` (`bench/offset.py`) | command, every cell | the same model, calibration of seeds 1 to 20 by the logic on it, then each slicer's threshold on transistors at the code found, one decision per search step, starting from a ±1.5 mV bracket around the model's threshold of the part (a flip outside it is searched again from ±0.4 V), and the front end's residual at the trim found: `residual_worst_mv`, `seeds`, `fe_residual_worst_mv` |
| `logic` (`bench/logic.py`) | command, no corner | every cocotb case and the reset test: `failures`, `cases`, `unknown_outputs`, and each listed miss with its reason |
| `return_loss` (`bench/return_loss.sp`) | AC deck | `rl_worst_db`, the smallest differential return loss from 100 MHz to 8 GHz |
| `squelch` (`bench/squelch.py`) | command | the trim of the nominal part and two mismatch seeds with a 4 GHz tone on the pins, then 12 ns bursts of tone with 12 ns of idle after each, 200 mVppd at four start phases across the word-clock period and 50 mVppd at one: `missed_200mv`, `false_50mv`, `on_delay_ns`, `off_delay_ns`, `trim_seeds`; then a part of +2.1, −32.6 and +26.4 mV on the rectifier, replica and comparator pairs trimmed at 0 °C and burst at 105 °C, and trimmed at 105 °C and burst at 0 °C, at the corner's process, supply and passives, with one 200 mVppd and one 50 mVppd burst: `moved_missed_200mv`, `moved_false_50mv`, `moved_on_delay_ns`, `moved_off_delay_ns`. Trim decisions come at 10 ns and burst decisions are scored from 10 ns, once the swapped pairs have settled from their operating point |
| `slicer_timing` (`bench/slicer_timing.sp`) | transient deck | `decision_ps`, `sr_pulse_ps`, `latch_set_ps`, `gray_valid_ps`, `precharge_pct` (design-review runs DR9 and DR23) |
| `clock_startup` (`bench/clock_startup.sp`) | transient deck | `ckw_first_edge_ns`, `ck4_skew_ps`, `ck2_skew_ps`, `clock_power_mw` (design-review run DR1) |
| `flow` (`bench/flow.py`) | command, no corner | the clock deck `bench/logic_clocks.sp` at ss and ff, then `flow/run.sh` to the floorplan and the constraints as the flow holds them: `unclocked_registers`, `unconstrained_endpoints`, `inputs_without_delay` (other than `rst_n`), `floorplan_derate_pct`, with each clock's period and latencies; on complete constraints the rest of the flow and the timing at each corner: `violations`, `derate_pct`, `setup_slack_slow_ps`, `hold_slack_slow_ps`, `setup_slack_fast_ps`, `hold_slack_fast_ps`, `area_um2`, `power_slow_mw`, `power_fast_mw`, and the CPU seconds of each stage |
| `deser_margin` (`bench/deser_margin.sp`) | transient deck | phase 0 as a whole `rx_phase` on the divided clocks with every clock load, thresholds at −30, 0 and +30 mV and a fixed-seed draw of eight input levels: `setup_margin_ps` and `hold_margin_ps`, the smallest over the retimers, both deserialiser stages and the logic's input stage, with each stage's own margins |

The lane starts its transient from given conditions, because the operating point of the whole slice does not converge in ngspice (design note 6.2). CK0 is placed so that the slicers sample at the model's eye centre, from the model's clock insertion delay and the slicer's sampling delay, so the lane shows the model's timing as well as the logic's codes working on transistors.

The two design-review benches print figures that no specification row judges, so `signoff run` does not run them. `tests/test_review_runs.py` runs them in CI and holds them to the plan: DR9 asks for a decision within 35 ps on 11 mV at ss and the latch set inside the 62.5 ps evaluation, and the slicer gives 27.7 ps and 41.5 ps there with junction areas and the lane's 5 µm route from latch to decoder, and its precharge leaves its clocked nodes within 0.20% of the supply (`signoff sim`, design note 10.6). DR23 asks the same with every wire load doubled: 33.6 ps, 52.9 ps and 0.40% (`make margins`). DR1 asks that the dividers start from the chip reset alone, with phase 180 one half period behind phase 0. `bench/frontend_ac.py` prints the CTLE peaking, front-end gain, compression, trim and power, and does not run in CI.

The logic's cocotb cases are listed below. Each is self-checking, runs with fixed seeds and a bounded number of cycles, and is counted in `failures` if it fails, unless it is a listed miss. The reset cases each start a simulator of their own. The other cases of a module run one after another in one simulator a worker, each from its own reset and time origin, and a second top level (`tb/elbrx_feed.sv`) drives the deserialiser words and squelch decisions that the loop around the model decides several word clocks ahead (design note 8.10).

| case | what it shows |
|---|---|
| `outputs_known_in_reset_before_clocks`, `outputs_known_after_release_with_unknown_inputs`, `reset_asserts_without_a_clock_edge` | reset test: no unknown output, release on the 16th CKW edge |
| `registers_reset_write_and_read` | reset values, writes and reads, W1C bits, restart |
| `prbs_locks_at_every_alignment`, `prbs_counts_injected_errors_and_relocks` | the checker locks at all 32 offsets in both phase orders and counts an injected error |
| `oob_timing_mode_windows`, `oob_spacing_mode_windows`, `oob_pair_count_change`, `oob_mode_change_mid_sequence` | every window just inside and just outside, and the restarts |
| `nominal_training_meets_thresholds`, `training_run` | thresholds within 6 mV of the level midpoints within 20 µs |
| `calibration_run` | calibration alone on an idle line, as the offset bench uses it |
| `adaptation_without_convergence_is_flagged` | inner levels squeezed together: flagged, never trained |
| `top_level_beyond_the_error_slicer_is_flagged` | a level estimate held at the DAC's end code: flagged, never trained |
| `calibration_failure_sets_fail_bit` | a slicer offset beyond its DAC: fail bit and default code |
| `idle_line_then_data_trains`, `oob_sequence_then_data_trains` | training waits for data |
| `levels_30_percent_low_train`, `levels_30_percent_high_train` | presets and two passes reach levels 30% off nominal |
| `front_end_offset_small_positive`, `front_end_offset_small_negative`, `front_end_offset_3_sigma`, `front_end_offset_4_sigma` | the front-end trim on data from reset, in its sign-magnitude encoding with bit 6 the sign |
| `front_end_offset_plus_170_mv`, `front_end_offset_minus_170_mv` | ±170 mV of front-end offset at the slicer inputs, beyond the 6-bit trim's reach, on data from reset: training within 20 µs, the inner levels' centre within 1.5 trim steps and a trim of the sign that opposes the offset |
| `shunted_search_plus_170_mv`, `shunted_search_minus_170_mv` | the same offsets on an idle line: the shunted search alone trims the front end to within 1.5 trim steps, with no fail bit, time-out or line mismatch |
| `front_end_trim_step_set_low` | `FE_STEP` at 80% of the part's trim step: the data passes step the trim past the offset and back, and a one-code move that undoes the one before ends the search with the trim kept |
| `slicer_offsets_4_sigma_train` | slicer offsets at 4 sigma |
| `squelch_offset_positive`, `squelch_offset_negative` | the squelch trim in its offset-binary encoding |
| `no_oob_report_during_calibration` | the qualifier is held while the squelch is trimmed |
| `power_up_with_reset_held_1_ms_trains`, `power_up_with_early_release_is_flagged` | discharged coupling capacitors |
| `line_that_never_idles` | 5000 words of data with no OOB report and no re-arm |
| `oob_run_spacing`, `oob_run_timing` | OOB sequences through the model's squelch, as the model bench uses them |
| `oob_missed_decision_inside_a_burst`, `oob_false_decision_inside_an_idle`, `oob_gap_plus_one_splits_the_burst` | one or two missed decisions inside a burst and false ones inside an idle are bridged in both modes; `oob_gap` + 1 splits the burst; `oob_gap` at 0 bridges nothing |
| `peaking_kept_at_the_crossing`, `peaking_kept_at_tt`, `peaking_kept_at_ss`, `peaking_kept_at_ff` | on the model's parameter sets in `tb/` (the crossing is ss with resistors 15% low and capacitors 10% low), the walk follows its rules from its own counts and the rung kept is within 0.5 decades of the best of all 16 pairs by the model's error-rate estimate, with at least 95% of the widest pair's eye and 40 mVppd and thresholds within 6 mV. At ss the rung kept has ctle2 above its flat code. |
| `cable_trains_at_tt`, `cable_trains_at_ss`, `cable_trains_at_ff` | on the cable's parameter sets with the cable's first rung written as firmware writes it: training within 20 µs, thresholds within 6 mV, and the rung kept within 0.5 decades of the best pair with at least 95% of the widest eye |
| `cable_trains_from_the_reset_rung` | the cable at tt from CONTROL's reset rung: training within 20 µs and thresholds within 6 mV, with its time and rung recorded |
| `peaking_selection_off_keeps_control_code` | `peak_fixed` set with first rung 1: that rung's codes throughout, no selection |
| `peaking_after_an_idle_line`, `peaking_after_an_oob_sequence` | the selection begins only once data is on the line |
| `line_quiet_during_selection`, `pinned_estimate_fails_the_selection` | a quiet line, or an error-slicer offset that pins the top-level estimate, in the second trial: `peak_fail`, CONTROL's first rung on the pins, and training again on data |

Five cases that fail on the design as built, `front_end_offset_plus_170_mv` and `front_end_trim_step_set_low` (design notes 12.9 and 12.10) and `peaking_kept_at_tt`, `peaking_kept_at_ff` and `peaking_kept_at_the_crossing` (design note 12.11), are listed misses, which the logic bench prints with their reasons and leaves out of `failures`, while a listed case that passes counts as a failure.

## 8 Planted faults

Each fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the project. Its first lines say that it is a deliberate test bug.

| fault | slip | caught by |
|---|---|---|
| `circuit` (`pad_esd_twice.patch`) | pad and ESD capacitance entered twice in rx_term | `return_loss` |
| `circuit-model` (`ladder_pullup.patch`) | the slicer ladders' pull-ups entered as 25 kohm in place of 75 kohm, which cuts the DAC's reach to about 245 mV | `training_time` on the model: parts whose top level lies beyond the error slicer's reach are flagged and never train |
| `logic` (`fe_trim_twos_complement.patch`) | the front-end trim, sign-magnitude with bit 6 the sign, driven in two's complement | `logic_bench` |
| `layout` (`word_clock_left_out.patch`) | the word clock's generated clock left out of the logic's constraints | `flow_unclocked`: every register on CKW is unclocked after the floorplan, so the flow places nothing and the bench ends after synthesis and floorplan |

The derate slip (`derate_cells_only.patch`, the on-chip variation derate set on cell delays alone) leaves the constraints complete and shows only in the routed derate, so it reruns the whole flow and stays a make target. `make flow-fault` on commit ad7ace5 routed a patched copy with no violation and every slack positive (99.5 and 47.8 ps at the slow corner, 160.4 and 16.1 ps at the fast one, `doc/results/flow_fault.txt`, 9,689 CPU s on six threads), and gave `derate_pct` 0.00 against 5.

## 9 Operating requirements

The chip reset must be held for at least 1 ms after the supplies of both ends and the common mode at the pins are stable. The 100 nF coupling capacitors charge through the termination's centre tap with a time constant of 123 µs at tt and 140 µs at ss (model bench, from the pins' common-mode resistance and the far end's), and calibration taken earlier would trim a front end whose inputs have not reached their common mode. A release before then is flagged by the logic (line mismatch or a failed stage), not trained silently.

CONTROL's first rung resets to 2, ctle at code 0 and ctle2 at code 2, the widest eye and lowest error-rate estimate on the model for the board route at ss (design note 12.11), and the logic chooses the rung kept during training. On the cable firmware writes the first rung 4 (ctle 3, ctle2 1) and the squelch reference 1 before it releases training, as it writes THRESHOLD and TIMING (design notes 13.10 and 13.11). The slice has no clock recovery, so the chip places CK0 at the eye centre for the code kept, which TRIMS reads; the lane bench places it from the model's eye centre at that code.

## 10 Layout of the project

| folder | contents |
|---|---|
| `netlist/` | one subcircuit a file, the leaf cells and the levels above them |
| `bench/` | ngspice decks and command benches, the generated channel subcircuits of the board route (`channel.sp`) and the cable (`cable.sp`) |
| `rtl/` | the logic, one module a file |
| `tb/` | the cocotb bench and reset test, and the model's parameter sets at tt (`model_tt.toml`, generated by `bench/model.py --save`), ss, ff and ss with low passives (`model_ss.toml`, `model_ff.toml`, `model_ss_passives_low.toml`), and the cable's at tt, ss and ff (`model_tt_cable.toml`, `model_ss_cable.toml`, `model_ff_cable.toml`), all generated by `make tb-params` |
| `elbrx/` | Python: ngspice runs, channel model, transmitter, mismatch seeds, measurements, the logic's runner, and the model in `elbrx/model/` |
| `tests/` | pytest, with the project's own inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, design notes and plots |

## 11 Packages

The Python packages are numpy, scipy, scikit-rf, matplotlib, pytest and cocotb, installed from the package registry into `.venv` at the exact versions of `requirements.txt`, with their dependencies, so that a new release cannot move a figure unseen.
