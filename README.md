# elbrx

elbrx is a 16 GBd PAM4 receiver slice (32 Gb/s) for a short board link between two accelerators, designed at transistor level on the ASAP7 predictive FinFET kit at 0.7 V ±5% from 0 to 105 °C. It takes the differential signal at its two pins through a CTLE and a gain stage to two half-rate phases of StrongARM slicers, and delivers the symbols on transistor 1:4 deserialisers at 2 GHz. A squelch detector at the pins tells out-of-band bursts from electrical idle in the manner of SATA and SAS OOB signalling, with no compliance claimed. The design is pre-layout: every figure below comes from schematic simulation or from the Python model, and says which.

## 1 Block diagram

```
 far-end TX ─ channel (8 dB at 8 GHz, 100 nF AC coupling) ─┬─ PADP/PADN ─ rx_term ─ ctle ─ cml_gain ─┬─ phase 0   : 3 data + 1 error slicer ─ sr_latch ─ gray_dec ─ 3 × deser4 ─┐
                                                          │                                       └─ phase 180 : 3 data + 1 error slicer ─ sr_latch ─ gray_dec ─ 3 × deser4 ─┤ 24 outputs
                                                          └─ squelch (rectifier, chopped replica, comparator at CKW) ──────────────────────── sq_active ───────────┤ at 2 GHz
 CK0/CK180 (8 GHz, 50 ohm) ─ clk_buf ─ slicers │ div2 ─ div2 ─ deser4 (4 GHz, 2 GHz) │ div2 ─ div2 ─ CKW (500 MHz) │ rst_n ─ rst_sync ─ dividers ───────┘
```

Each leaf block is one ngspice subcircuit in `netlist/`, with the reason for each device's size beside it and a stated wire load on every net (0.15 fF on a local net, 0.2 fF/µm over a stated length on the nets that travel), scaled by the corner's `cap_scale` and `wire_scale`. The kit's transistor cards are bulk FinFET models whose junction capacitance appears only once a device is given its junction area and perimeter (`ASEJ`, `ADEJ`, `PSEJ`, `PDEJ`). No netlist gives them yet, so every figure below lacks the drain and source junction capacitance, which is about the size of the wire loads. This unmet rule is listed in `signoff/pending`. The levels above them (`deser4`, `rx_phase`, `rx_clocks`, `rx_lane`) are included by the benches. The logic (training, calibration, adaptation, OOB qualifier, PRBS checker) and the symbol-level model are not built yet.

## 2 Results

The table below lists each figure of the specification, the run that made it, and whether it comes from the schematic or the model. Rows marked not built stand in `signoff/pending`.

| specification row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| PRBS7 symbols in error, 127 checked | 0 | 0 | 0 | 0 | schematic, lane bench |
| smallest eye height at the slicer inputs | ≥ 40 mVppd at ss | 95.1 | 61.1 | 98.2 | schematic, lane bench |
| eye width at its threshold | ≥ 0.25 UI at ss | 0.39 | 0.41 | 0.47 | schematic, lane bench |
| differential return loss, 100 MHz to 8 GHz | ≥ 8 dB | 11.2 | 9.9 | 12.1 | schematic, return_loss bench |
| slicer offset after trim | ≤ 10 mV | not built | | | |
| squelch misses at 200 mVppd (4 phases, nominal and 2 seeds) | 0 | 0 | 0 | 0 | schematic, squelch bench |
| squelch flags at 50 mVppd and idle (87 decisions a part) | 0 | 0 | 0 | 0 | schematic, squelch bench |
| squelch on delay, worst | ≤ 8 ns | 2.54 | 2.64 | 2.48 | schematic, squelch bench |
| squelch off delay, worst | ≤ 8 ns | 3.52 | 4.10 | 2.98 | schematic, squelch bench |
| thresholds after training | ≤ 6 mV | not built | | | model |
| receiver power | ≤ 19 mW at tt | 5.14 | 4.15 | 6.59 | schematic, lane bench |
| energy per bit | ≤ 0.6 pJ/bit at tt | 0.161 | 0.130 | 0.206 | schematic, lane bench |
| stretch: eye width with doubled wire loads | ≥ 0.25 UI at ss | | no value | | schematic, lane bench |
| model against transistors, eye height | ≤ 20% | not built | | | |
| logic bench, reset test, flow slack | | not built | | | |

The lane figures come from the CI run of `signoff run` on a fresh clone (the squelch figures from `bench/squelch.py` run by hand at each corner, the same script that `signoff run` executes, and the return-loss figures from `signoff sim` at each corner), all on the schematic netlists without mismatch (the squelch bench adds two mismatch seeds). The lane's power is the average supply power of every block of the slice over the 127 checked symbols, with the bias reference included and the bench's transmitter and clock sources excluded.

With every wire load doubled at ss, the lane carries no data: the front end's levels and eye centre are as at ss, but none of the pairings of the deserialiser outputs matches the symbols sent, so the stretch row prints no value (design note 6.5).

The eye at the slicer inputs at tt is drawn in `doc/img/eye_tt.png` (lane bench at tt, schematic, 127 symbols, made by `bench/plot_eye.py`), and the channel's loss in `doc/img/channel_loss.png` (channel model and its fit, made by `bench/make_channel.py`).

The lane bench checks 127 PAM4 symbols (254 bits) of PRBS7 in one transistor run at each corner. That proves the lane carries data, not any error rate: ngspice's devices are silent in transient, and 254 bits bound nothing near 1e-12.

## 3 Using it

Two commands do all the set-up on a fresh machine. `make` runs the main job, the lane at the typical corner (`make lane CORNER=ss` for another corner), and `make test` passes the tests. Both create `.venv` with the Python packages of `requirements.txt` first.

| command | what it does |
|---|---|
| `make` | the whole transistor lane at tt through `signoff sim` |
| `make test` | the pytest suite (measurements, channel, transmitter, block polarity checks) |
| `make return-loss`, `make squelch` | one bench at `CORNER` |
| `make channel` | regenerates `bench/channel.sp` and `doc/img/channel_loss.png` from the channel model |
| `make signoff` | `signoff run signoff/elbrx.toml`, every bench at every corner |

The machine needs ngspice 45, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 with `venv`, and `signoff`. `.ci/run` installs what it can and stops with a message where a tool is missing.

## 4 Sign-off

`signoff` is a tool that the project needs. It runs the project's benches at the locked corners (tt, ss at 0.665 V and 105 °C, ff at 0.735 V and 0 °C) and holds each figure to the specification's limits in `signoff/elbrx.limits.toml`, a copy of the locked file that the project never edits. Only SIGNOFF PASS on the last line of `signoff run signoff/elbrx.toml` is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds every row, cell and planted fault that is not met or not built yet, each with its reason.

CI (`.ci/run`) builds the environment, runs `make test`, prints `signoff/pending`, runs `signoff run` on each configuration in `signoff/`, and prints its own run time. A whole CI run on a fresh clone took 2290 s on 8 cores, of which the tests took 190 s. The lane runs four times in it (tt, ss, ff and ss with doubled wire loads for the stretch row), each about 20 CPU minutes.

## 5 Benches

| bench | kind | what it prints |
|---|---|---|
| `lane` (`bench/lane.py`) | command, every cell | `symbol_errors`, `symbols_checked`, `eye_height_mv`, `eye_width_ui`, `power_mw`, `energy_pj_bit` |
| `return_loss` (`bench/return_loss.sp`) | AC deck | `rl_worst_db`, the smallest differential return loss from 100 MHz to 8 GHz |
| `squelch` (`bench/squelch.py`) | command | `missed_200mv`, `false_50mv`, `on_delay_ns`, `off_delay_ns`, `trim_seeds` |
| `slicer_timing` (`bench/slicer_timing.sp`) | transient deck | `decision_ps`, `sr_pulse_ps`, `latch_set_ps`, `gray_valid_ps` (design-review run DR9) |
| `clock_startup` (`bench/clock_startup.sp`) | transient deck | `ckw_first_edge_ns`, `ck4_skew_ps`, `ck2_skew_ps`, `clock_power_mw` (design-review run DR1) |

The lane bench works in two transistor passes at the corner it is given. A threshold curve of one slicer is measured first, at codes from −128 to 128 together and at ±160 and ±192 one at a time, leaving out (with a printed line) any outer code that lies beyond the DAC's usable range at that corner. The first pass runs the whole lane with nominal codes on 64 symbols, and the bench takes from it the four PAM4 levels at the slicer inputs and the eye centre. The data thresholds are set to the midpoints of adjacent levels, and the error slicer to the top level, each by interpolating the measured curve. CK0 is placed so that the slicers sample the eye centre, using the clock insertion delay seen in the first pass and the slicer's own sampling delay. Until the logic exists, these codes and this phase stand in for what training would find. The second pass runs the same deck on all 127 symbols and its results are the ones printed. Both passes start from given conditions, because the operating point of the whole slice does not converge in ngspice (section 6.2 of the design notes).

The two design-review benches print figures that no specification row judges, so `signoff run` does not run them. `tests/test_review_runs.py` runs them in CI and holds them to the plan: DR9 asks for a decision within 35 ps on 11 mV at ss and the latch set inside the 62.5 ps evaluation, and the slicer gives 24.7 ps and 41.9 ps there. DR1 asks that the dividers start from the chip reset alone, with phase 180 one half period behind phase 0, and at tt the first CKW edge follows reset release by 0.81 ns with a lag of 62.7 ps. `make deser-timing` runs `bench/deser_timing.sp` (deserialiser bits and its setup and hold search, about 850 CPU seconds) and `bench/frontend_ac.py` prints the CTLE peaking, front-end gain, compression, trim and power. Neither runs in CI.

## 6 Operating requirements

The chip reset must be held for at least 1 ms after the supplies of both ends and the common mode at the pins are stable. The 100 nF coupling capacitors charge through the termination's centre tap with a time constant of about 112 µs, and calibration taken earlier would trim a front end whose inputs have not reached their common mode.

The CTLE peaking code for the lane's channel is 11 (pk1 = pk0 = 1). The front-end trim t5..t0 is sign-magnitude (t5 the sign), and the slicer threshold codes are two's complement (c8 the sign).

## 7 Layout of the project

| folder | contents |
|---|---|
| `netlist/` | one subcircuit a file, the leaf cells and the levels above them |
| `bench/` | ngspice decks and command benches, the generated channel subcircuit |
| `elbrx/` | Python: ngspice runs, channel model, transmitter, slicer and squelch measurements, eye and symbol comparison |
| `tests/` | pytest, with the project's own inputs in `tests/cases/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, design notes and plots |

## 8 Packages

The Python packages are numpy, scipy, scikit-rf, matplotlib, pytest and cocotb, installed from the package registry into `.venv`. cocotb is not used yet.
