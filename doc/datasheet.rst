.. ===========================================================================
.. datasheet.rst   datasheet of the receiver slice
.. ===========================================================================

==================
elbrx datasheet
==================

1 Description
=============

elbrx is a 16 GBd PAM4 receiver slice (32 Gb/s) for a short board link between two accelerators, on the ASAP7 predictive FinFET kit at 0.7 V ±5% from 0 to 105 °C. The signal at its two pins passes a 50 ohm termination, two CTLE stages and a gain stage to two half-rate phases of StrongARM slicers, three data slicers and one roaming error slicer a phase, each with a 9-bit threshold DAC. Transistor 1:4 deserialisers deliver the decisions at 2 GHz to the slice's logic, which makes a 64-bit word of 32 Gray-coded symbols at 500 MHz. The logic calibrates every offset, chooses the peaking codes of both CTLE stages, trains the slicer thresholds from the error slicers and checks PRBS7. A squelch detector at the pins tells out-of-band bursts from electrical idle, and the logic qualifies them in the manner of SATA and SAS OOB signalling, with no compliance claimed.

The design is pre-layout. Every figure in this datasheet comes from schematic simulation with junction areas and stated wire loads on every device and net, or from the project's symbol-level model, and each says which and names its run.

2 Block diagram
===============

The slice is shown below. Every block above the logic line is a transistor subcircuit, and the logic below it is synthesisable SystemVerilog.

::

   PADP/PADN ─┬─ rx_term ─ ctle ─ ctle2 ─ cml_gain ─┬─ phase 0   : 3 data + 1 error slicer ─ sr_latch ─ gray_dec ─ 3 × retime + deser4 ─┐
              │                                     └─ phase 180 : 3 data + 1 error slicer ─ sr_latch ─ gray_dec ─ 3 × retime + deser4 ─┤ d_msb, d_lsb, d_err
              └─ squelch (swapped square-law pairs, comparator on CKW) ───────────────────────────────────── sq_active ─────────────────┤ at 2 GHz
   CK0/CK180 (8 GHz, 50 ohm) ─ clk_buf ─ slicers │ div2 ─ div2 ─ deser4 (4 GHz, 2 GHz) │ div2 ─ div2 ─ CKW (500 MHz) ───────────────────┤ CK2G, CKW
   rst_n ─ rst_sync on CK0 ─ dividers │ iref (20 µA) ─ bias ─ ctle, ctle2, cml_gain, squelch                                            │
   ──────────────────────────────────────────────────── logic line ─────────────────────────────────────────────────────────────────────┤
   elbrx_logic (CK2G, CKW): 1:4 to a 64-bit word, PRBS7 checker, calibration, threshold adaptation, OOB qualifier, registers ───────────┘
        └─ thr_code to the slicers, fe_trim and cal_slc to cml_gain, ctle_peak and cal_fe to ctle, ctle2_peak to ctle2, sq_trim, sq_ref and cal_sq to squelch

3 Ports
=======

3.1 Analog pins
---------------

The slice's analog pins are listed below. Every block runs from the one supply.

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - pin
     - direction
     - function
   * - ``padp``, ``padn``
     - in
     - differential data input, AC coupled, 50 ohm a side to a centre tap that sets the pins' common mode, 200 fF of pad and ESD a side
   * - ``ck0``, ``ck180``
     - in
     - 8 GHz sampling clocks, CK180 half a period behind CK0, from a 50 ohm source
   * - ``rst_n``
     - in
     - chip reset, active low, retimed on CK0 in rst_sync and holding the dividers
   * - ``iref``
     - in
     - 20 µA reference current into the bias block
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V supply and ground

3.2 Logic ports
---------------

The logic's ports are given below. The ports marked internal connect the logic to the slice's own transistor blocks, and the rest face the host. The deserialiser inputs carry symbol k of phase 0 in bit 2k and symbol k of phase 180 in bit 2k+1, bit 0 the earliest.

.. list-table::
   :header-rows: 1
   :widths: 22 9 8 11 50

   * - port
     - direction
     - width
     - side
     - meaning
   * - ``ck2g``
     - in
     - 1
     - internal
     - 2 GHz clock from the transistor dividers
   * - ``ckw``
     - in
     - 1
     - internal
     - 500 MHz word clock, CK2G divided by four on transistors, also the clock of the register port
   * - ``rst_n``
     - in
     - 1
     - host
     - chip reset, asserted asynchronously, the logic released on the 16th CKW edge after it rises
   * - ``d_msb``, ``d_lsb``, ``d_err``
     - in
     - 8 each
     - internal
     - Gray bits and error-slicer bits of both phases on CK2G
   * - ``sq_active``
     - in
     - 1
     - internal
     - squelch comparator output, one decision per CKW
   * - ``thr_code``
     - out
     - 72
     - internal
     - eight 9-bit two's-complement slicer codes, slicer k = 4·phase + (0 low, 1 mid, 2 high, 3 error) in bits 9k+8..9k
   * - ``fe_trim``
     - out
     - 7
     - internal
     - front-end trim into the cml_gain loads, sign-magnitude, bit 6 the sign, bit 6 clear moving the offset positive
   * - ``sq_trim``
     - out
     - 6
     - internal
     - squelch trim, offset binary, a higher code lowering the threshold
   * - ``sq_ref``
     - out
     - 2
     - internal
     - squelch reference level, 0 during squelch calibration
   * - ``cal_slc``, ``cal_fe``, ``cal_sq``
     - out
     - 1 each
     - internal
     - calibration switches of the slicer inputs, the CTLE inputs and the squelch inputs
   * - ``ctle_peak``
     - out
     - 2
     - internal
     - peaking code of the ctle on the rung in use: CONTROL's first rung, the rung under trial during the peaking selection, then the rung kept
   * - ``ctle2_peak``
     - out
     - 2
     - internal
     - peaking code of the second CTLE stage, ctle2, on the same rung
   * - ``rx_word``
     - out
     - 64
     - host
     - 32 symbols on CKW, symbol k in bits 2k+1..2k as {msb, lsb}, symbol 0 the earliest
   * - ``rx_valid``
     - out
     - 1
     - host
     - ``rx_word`` valid
   * - ``trained``
     - out
     - 1
     - host
     - training done with no slicer, squelch or front-end fail bit
   * - ``oob_detect``
     - out
     - 1
     - host
     - one-CKW pulse for each qualified OOB sequence
   * - ``oob_class``
     - out
     - 1
     - host
     - class of the sequence, 0 the reset class and 1 the longer class
   * - ``psel``, ``penable``, ``pwrite``
     - in
     - 1 each
     - host
     - APB-style register port on CKW
   * - ``paddr``
     - in
     - 8
     - host
     - register address
   * - ``pwdata``
     - in
     - 32
     - host
     - write data
   * - ``prdata``
     - out
     - 32
     - host
     - read data, registered in the setup phase (``psel`` high, ``penable`` low)
   * - ``pready``
     - out
     - 1
     - host
     - always 1, no wait states

4 Registers
===========

The registers are listed below with the register block's own field names. Times are in CKW cycles of 2 ns. A write takes effect on a cycle with ``psel``, ``penable`` and ``pwrite`` high. R marks a field that writes leave alone, W1C bits cleared by writing 1, and W a bit that acts on a write and reads 0. Counters stop at their largest value.

.. list-table::
   :header-rows: 1
   :widths: 9 12 10 14 8 8 39

   * - address
     - register
     - bits
     - field
     - access
     - reset
     - meaning
   * - 0x00
     - CONTROL
     - [0]
     - restart
     - W
     - 0
     - write 1 to restart training from stage 0, which clears the slicer, squelch and front-end fail bits and the peaking selection's two flags, reads 0
   * -
     -
     - [2:1]
     - unused
     - R
     - 0
     - reads 0. Before the second stage these bits held the first peaking code tried, which the first rung in [13:11] replaces.
   * -
     -
     - [4:3]
     - sq_ref_level
     - RW
     - 2
     - squelch reference level outside calibration
   * -
     -
     - [5]
     - oob_mode
     - RW
     - 0
     - OOB qualifier mode, 0 spacing and 1 timing
   * -
     -
     - [9:6]
     - oob_pairs
     - RW
     - 4
     - OOB pair count, a value below 2 acting as 2
   * -
     -
     - [10]
     - peak_fixed
     - RW
     - 0
     - 1 turns the peaking selection off, so that training uses the first rung throughout
   * -
     -
     - [13:11]
     - first_rung
     - RW
     - 2
     - rung of the peaking ladder tried first by the peaking selection, and the rung used throughout with peak_fixed set, a value above 6 acting as 6 (section 9.1). The rung in use reads from TRIMS.
   * - 0x04
     - STATUS
     - [0]
     - trained
     - R
     - 0
     - training done with no slicer, squelch or front-end fail bit
   * -
     -
     - [1]
     - done
     - R
     - 0
     - stage 10 reached
   * -
     -
     - [5:2]
     - stage
     - R
     - 0
     - 0 start, 1 low, mid and error slicers, 2 high slicers, 3 squelch, 4 line check, 5 shunt search, 6 wait for data, 7 front end on data, 8 and 9 adaptation passes, 10 done, 11 peaking selection (between 8 and 9)
   * -
     -
     - [13:6]
     - slicer_fail
     - R
     - 0
     - bit 6+k for slicer k
   * -
     -
     - [14]
     - squelch_fail
     - R
     - 0
     - squelch calibration failed
   * -
     -
     - [15]
     - frontend_fail
     - R
     - 0
     - front-end trim failed
   * -
     -
     - [16]
     - order_fail
     - W1C
     - 0
     - level estimates out of order, too close or at a DAC end code
   * -
     -
     - [17]
     - line_mismatch
     - W1C
     - 0
     - squelch quiet while the slicers see a signal
   * -
     -
     - [24:18]
     - timeouts
     - W1C
     - 0
     - one bit a stage, from bit 18: slicers, squelch, line check, shunt search, front end on data, pass 1, pass 2
   * -
     -
     - [31:25]
     - restarts
     - R
     - 0
     - re-arms after a time-out, a line lost during training, a failed pass or a failed peaking selection
   * - 0x08
     - THRESHOLD
     - [8:0]
     - thr_default
     - RW
     - 74
     - preset of the outer data thresholds, codes
   * - 0x0C
     - TIMING
     - [3:0]
     - settle
     - RW
     - 4
     - CKW skipped after a code change
   * -
     -
     - [15:8]
     - sq_settle
     - RW
     - 8
     - squelch settling, CKW
   * -
     -
     - [23:16]
     - fe_step
     - RW
     - 34
     - front-end trim step, 1/8 mV
   * - 0x10
     - OOB_BURST
     - [9:0], [25:16]
     - burst_min, burst_max
     - RW
     - 41, 65
     - burst window, CKW
   * - 0x14
     - OOB_IDLE_0
     - [9:0], [25:16]
     - idle_min_0, idle_max_0
     - RW
     - 147, 172
     - reset-class idle window, CKW
   * - 0x18
     - OOB_IDLE_1
     - [9:0], [25:16]
     - idle_min_1, idle_max_1
     - RW
     - 467, 492
     - longer-class idle window, CKW
   * - 0x1C
     - OOB_SPACE_0
     - [9:0], [25:16]
     - space_min_0, space_max_0
     - RW
     - 200, 225
     - reset-class spacing window, burst start to burst start, CKW
   * - 0x20
     - OOB_SPACE_1
     - [9:0], [25:16]
     - space_min_1, space_max_1
     - RW
     - 520, 545
     - longer-class spacing window, CKW
   * - 0x24
     - OOB_NEGATION
     - [9:0], [25:16]
     - negation_0, negation_1
     - RW
     - 175, 495
     - negation minimum of the reset and longer class, CKW
   * - 0x28
     - OOB_COUNT
     - [15:0], [31:16]
     - oob_count_0, oob_count_1
     - R, write clears
     - 0, 0
     - OOB sequences reported in class 0 and class 1, any write clearing both
   * - 0x2C
     - PRBS_STATUS
     - [0]
     - prbs_locked
     - R
     - 0
     - PRBS7 checker locked
   * -
     -
     - [1]
     - prbs_order
     - R
     - 0
     - phases taken in swapped order
   * -
     -
     - [31:16]
     - prbs_losses
     - R
     - 0
     - losses of lock
   * - 0x30
     - PRBS_ERRORS
     - [31:0]
     - prbs_errors
     - R, write clears
     - 0
     - PRBS7 symbol errors, any write clearing them
   * - 0x34
     - TRAIN_TIME
     - [15:0]
     - train_cycles
     - R
     - 0
     - CKW from reset release or restart to done
   * - 0x38
     - OOB_GAP
     - [2:0]
     - oob_gap
     - RW
     - 2
     - longest run of squelch decisions, CKW, that the OOB qualifier bridges: a quiet run of at most oob_gap inside a burst, and an active run of at most oob_gap inside an idle; 0 bridges nothing
   * - 0x40 to 0x5C
     - SLICER
     - [8:0]
     - thr_code
     - R
     - 0
     - present code of slicer k at 0x40 + 4k
   * -
     -
     - [24:16]
     - zero_codes
     - R
     - 0
     - calibrated zero code of slicer k
   * - 0x60
     - TRIMS
     - [6:0]
     - fe_trim
     - R
     - 0
     - front-end trim, bit 6 the sign
   * -
     -
     - [13:8]
     - sq_trim
     - R
     - 32
     - squelch trim
   * -
     -
     - [17:16]
     - sq_ref
     - R
     - 2
     - squelch reference level in use
   * -
     -
     - [19:18]
     - ctle2_peak
     - R
     - 2
     - ctle2 peaking code of the rung in use
   * -
     -
     - [20], [21], [22]
     - cal_slc, cal_fe, cal_sq
     - R
     - 0
     - calibration switches
   * -
     -
     - [25:24]
     - ctle_peak
     - R
     - 0
     - ctle peaking code of the rung in use
   * -
     -
     - [26]
     - peak_fail
     - W1C
     - 0
     - a peaking selection ended on a quiet line or on a trial whose estimates did not converge or whose counts carried no information. CONTROL's first rung was restored, and training waits for data again.
   * -
     -
     - [27]
     - peak_timeout
     - W1C
     - 0
     - a peaking selection ran past its time-out of 4,095 CKW, with the same recovery
   * -
     -
     - [30:28]
     - rung
     - R
     - 2
     - rung in use: CONTROL's first rung until a peaking selection keeps a rung, the rung under trial during the selection, and the rung kept once it ends
   * - 0x64 to 0x80
     - LEVEL
     - [31:0]
     - level_sums
     - R
     - 0
     - level j = 4·phase + level at 0x64 + 4j, sum of its last 64 estimates in 1/64 codes above the error slicer's zero, a sign-extended 16-bit value
   * - 0x84 to 0xC4
     - CURVE
     - [13:0], [29:16]
     - curve
     - RW
     - see below
     - threshold against code, point i the threshold at code −256 + 16i in 1/8 mV, points 2m and 2m+1 at 0x84 + 4m, 0xC4 holding point 32 in [13:0] alone

CURVE resets to point i = (16i − 256)·144/10 in 1/8 mV (integer division), a straight line of 1.8 mV a code. The reset values of THRESHOLD, TIMING and CURVE suit a typical part, and the firmware is expected to write them from the part's characterisation (the benches write them from the model's nominal part at their corner). Every later threshold is the slicer's calibrated zero code plus a relative code.

5 Operating conditions and requirements
=======================================

5.1 Conditions
--------------

The slice is specified over the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 10 20

   * - parameter
     - min
     - typical
     - max
     - unit
     - note
   * - supply ``vdd``
     - 0.665
     - 0.70
     - 0.735
     - V
     - 0.7 V ±5%, the one supply
   * - temperature
     - 0
     -
     - 105
     - °C
     -
   * - CK0 and CK180 frequency
     -
     - 8
     -
     - GHz
     - two phases, 50 ohm source
   * - reference current into ``iref``
     -
     - 20
     -
     - µA
     -
   * - chip reset held after supplies and common mode are stable
     - 1
     -
     -
     - ms
     - section 5.2
   * - coupling capacitor, each leg
     -
     - 100
     -
     - nF
     - on the board
   * - channel loss at 8 GHz
     -
     - 8
     -
     - dB
     - the project's channel

The corners at which the figures of section 6 are judged are given below. Resistors and capacitors move against the transistors' corner.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 20 20

   * - corner
     - vdd, V
     - °C
     - resistors
     - capacitors
   * - tt
     - 0.70
     - 25
     - nominal
     - nominal
   * - ss
     - 0.665
     - 105
     - +15%
     - +10%
   * - ff
     - 0.735
     - 0
     - −15%
     - −10%

5.2 Requirements
----------------

CK0 and CK180 are 8 GHz clocks half a period apart, driven through a 50 ohm source, and the slicers sample on their edges. The slice has no clock recovery, so the chip must place CK0 where the slicers sample at the eye centre. The benches place it from the model's eye centre, its clock insertion delay and the slicer's sampling delay.

The link must be AC coupled with 100 nF in each leg. The slice sets its own input common mode through the termination's centre tap, and the pins hold 0.45 V (design note 6.3).

The chip reset must be held for at least 1 ms after the supplies of both ends and the common mode at the pins are stable. The coupling capacitors charge through the centre tap with a time constant of 123 µs at tt, 140 µs at ss and 105 µs at ff (model bench, design note 7.8), and 1 ms is more than seven time constants at ss. A calibration taken earlier would trim a front end whose inputs have not reached their common mode, and whose gain and offset are then not those of operation (design note 7.6). A release before then is flagged by the logic (line mismatch or a failed stage), not trained silently.

The logic trims the squelch once, in training after reset, and the die may then warm or cool across the whole temperature range. A part with +2.1, −32.6 and +26.4 mV of threshold offset on its rectifier, replica and comparator pairs (1.6 sigma on the replica pair) was trimmed at 0 °C and burst at 105 °C, and trimmed at 105 °C and burst at 0 °C, at the process, supply and passives of tt, ss and ff. It kept trim codes 41, 41 and 42 when trimmed cold and 40, 41 and 40 when trimmed hot, missed no 200 mVppd burst, raised no flag in 32 quiet decisions a corner, and switched on within 1.99 ns and off within 3.98 ns of a burst edge, against the specification's 8 ns (schematic, ``squelch`` bench, rows ``squelch_moved_*`` of the project's configuration, CI run on commit 7e3fd5e).

The logic chooses the peaking codes of the ctle and ctle2 together during training, on data, after the first level pass. It walks a ladder of seven combined codes (section 9.1), and CONTROL's ``first_rung`` (reset 2, ctle code 0 with ctle2 code 2) is the first rung tried. With ``peak_fixed`` set the selection does not run and that rung is used throughout. The selection does not move the sampling phase, so the chip places CK0 at the eye centre for the rung kept, which TRIMS reads. The lane bench places it from the model's eye centre at that rung's pair of codes.

Firmware writes CONTROL for the channel in use before it releases training, as it writes THRESHOLD and TIMING. The values for the project's two channels are given below. The cable's first rung on the board route leaves the thresholds 12.8 mV from the level midpoints at tt, so the first rung must follow the channel (design note 13.10).

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - channel
     - ``first_rung``
     - ``sq_ref``
     - reason
   * - board route, 8 dB at 8 GHz
     - 2 (reset)
     - 2 (reset)
     - design note 12.11
   * - cable, 14 dB at 8 GHz
     - 4 (ctle 3, ctle2 1)
     - 1
     - design notes 13.10 and 13.11

6 Performance
=============

The table below gives every row of the specification with its limit, at tt, ss and ff with the wire loads as stated (1x) and with every wire load doubled (2x). Every figure in it was measured before the second CTLE stage, with the ctle alone and its four peaking codes, and the figures measured with the second stage are given in section 9.3. The 1x figures come from the CI run of ``signoff run signoff/elbrx.toml`` on a fresh clone of commit 7cfa2d2 (README section 2), with the peaking selection, which kept code 3 at ss and code 2 at tt and ff for every part, and the 2x figures from ``make margins`` on commit dbc5c2d (margins section 3), before the peaking selection and at code 2 at every corner, unless a cell names another run. The 2x training times and thresholds are therefore those of a logic without the selection. The source column says whether the schematic or the model made the figure, and which bench. The lane runs mismatch seed 1 (20 mV sigma on every input pair) on the codes that the logic found on the model for that part. "not given" marks a figure that the margins report does not give.

.. list-table::
   :header-rows: 1
   :widths: 20 11 7 7 7 7 7 7 17

   * - row
     - limit
     - tt 1x
     - ss 1x
     - ff 1x
     - tt 2x
     - ss 2x
     - ff 2x
     - source
   * - PRBS7 symbols in error, of 127 checked (254 bits)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - schematic, ``lane``
   * - smallest eye height at the slicer inputs, mVppd
     - ≥ 40 at ss
     - 102.4
     - 57.3
     - 106.9
     - 92.8
     - 42.27
     - 103.5
     - schematic, ``lane``
   * - eye width at its threshold, UI
     - ≥ 0.25 at ss
     - 0.448
     - 0.392
     - 0.512
     - 0.432
     - 0.36
     - 0.496
     - schematic, ``lane``
   * - differential return loss, 100 MHz to 8 GHz, dB
     - ≥ 8
     - 11.2
     - 9.8
     - 12.1
     - 10.75
     - 9.448
     - 11.75
     - schematic, ``return_loss``
   * - slicer offset after trim, worst of 20 seeds × 8 slicers, mV
     - ≤ 10
     - 2.10
     - 1.81
     - 2.03
     - 2.461
     - 1.799
     - 2.003
     - schematic at the model's codes, ``offset``
   * - squelch misses at 200 mVppd (4 phases, nominal and 2 seeds)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - schematic, ``squelch``, 1x CI run on commit 7e3fd5e, 2x ``bench/sweep.py wires_doubled squelch`` on commit faf465a
   * - squelch flags at 50 mVppd and idle
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - schematic, ``squelch``, 1x CI run on commit 7e3fd5e, 2x ``bench/sweep.py wires_doubled squelch`` on commit faf465a
   * - squelch on delay, worst, ns
     - ≤ 8
     - 2.45
     - 2.48
     - 2.43
     - 2.47
     - 2.53
     - 2.45
     - schematic, ``squelch``, 1x CI run on commit 7e3fd5e, 2x ``bench/sweep.py wires_doubled squelch`` on commit faf465a
   * - squelch off delay, worst, ns
     - ≤ 8
     - 4.45
     - 4.97
     - 3.43
     - 4.47
     - 5.01
     - 3.45
     - schematic, ``squelch``, 1x CI run on commit 7e3fd5e, 2x ``bench/sweep.py wires_doubled squelch`` on commit faf465a
   * - thresholds from their level midpoints after training, worst of 4 parts, mV
     - ≤ 6
     - 2.41
     - 4.49
     - 3.52
     - 2.759
     - 3.899
     - 2.642
     - model with the logic, ``model``
   * - training time, worst of 4 parts, µs
     - ≤ 20
     - 16.6
     - 16.6
     - 16.6
     - 12.02
     - 12.02
     - 11.52
     - model with the logic, ``model``
   * - OOB sequences misclassified, of 8 (both classes, both modes)
     - 0
     - 0
     - 0
     - 0
     - not given
     - not given
     - not given
     - model with the logic, ``model``
   * - receiver power, mW
     - ≤ 19 at tt
     - 5.88
     - 4.73
     - 7.56
     - 6.168
     - 5.028
     - 7.876
     - schematic, ``lane``
   * - energy per bit, pJ/bit
     - ≤ 0.6 at tt
     - 0.184
     - 0.148
     - 0.236
     - 0.193
     - 0.157
     - 0.246
     - schematic, ``lane``
   * - model against transistors, smallest eye height, %
     - ≤ 20
     - 5.75
     - 7.39
     - 5.45
     - 8.04
     - 9.48
     - 5.93
     - model and schematic, ``lane``
   * - logic bench failures, of 46 cases
     - 0
     - 0, no corner
     - no corner
     - no corner
     - no corner
     - no corner
     - no corner
     - RTL in Icarus around the model, ``logic``
   * - unknown outputs after reset
     - 0
     - 0, no corner
     - no corner
     - no corner
     - no corner
     - no corner
     - no corner
     - RTL in Icarus, ``logic``
   * - routed logic: violations, derate, slack at the slow and fast corners
     - section 8
     - section 8, ``flow``
     - section 8
     - section 8
     - not run
     - not run
     - not run
     - section 8
   * - stretch: estimated bit error rate, −log10
     - ≥ 12
     - 23.0
     - 4.6
     - 29.0
     - not given
     - not given
     - not given
     - model estimate, ``model``
   * - stretch: eye width with doubled wire loads, UI
     - ≥ 0.25 at ss
     - ss only
     - ss only
     - ss only
     - ss only
     - 0.360 at code 3 (0.360 at code 2 in the CI run on commit d86bb71)
     - ss only
     - schematic, ``lane``

The lane checks 127 PAM4 symbols (254 bits) of PRBS7 in one transistor run at each corner. That shows that the lane carries data, not an error rate, because ngspice's devices are silent in transient and 254 bits bound nothing near 1e-12. The error-rate row is the model's estimate with Gaussian noise of 4.8, 5.3 and 4.8 mV rms at the slicer inputs at tt, ss and ff and 0.30 ps rms of sampling jitter (README section 4, the same CI run), and it misses its stretch limit at ss, where the model's eye at the code kept (3) is 59.2 mVppd; at code 2 it was 59.8 mVppd and the estimate 1e-6.4 (CI run on commit d86bb71).

Against the slice's design goals, which are not rows of the specification, the smallest eye at ss is 57.3 mVppd and 0.392 UI at the code kept against 60 mVppd and 0.35 UI, and energy at tt is 0.184 pJ/bit against 0.2 pJ/bit. The height goal is missed by 2.7 mV (by 2.0 mV at code 2, 58.0 mVppd and 0.400 UI, before the selection). At ss the selection keeps code 3, whose eye on the model is 99% of code 2's (design note 8.18). With the second stage the transistor lane at ss meets both goals (section 9.3).

At ss with resistors 15% low and capacitors 10% low, a crossing of the specification's ranges that no locked corner holds, two rows of the project's configuration hold the model's eye at the code kept to the specification's 40 mVppd and 0.25 UI: every part kept code 3, and the eye is 49.11 mVppd and 0.408 UI (model, same CI run). The transistor lane there carried its 127 symbols without error with an eye of 47.64 mVppd and 0.44 UI at code 3 (``make crossed-ss-passives`` on commit 63bc677, schematic), against 28.0 mVppd and 0.328 UI at code 2 before the selection (design note 10.4).

7 Power
=======

The receiver power of section 6 is the mean power drawn from ``vdd`` by the whole transistor lane, which includes the 20 µA reference and a stand-in input stage of the logic on each of the 24 deserialiser outputs. It is repeated below. The first two rows were measured before the second CTLE stage. The lane with the second stage has been run at ss alone, and the last row gives the second stage's own power at rest from its block simulation.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 30

   * - block
     - tt, mW
     - ss, mW
     - ff, mW
     - source
   * - every transistor block of the slice together
     - 5.88
     - 4.72
     - 7.57
     - schematic, ``lane``, CI run on commit 7a0b0af
   * - same, every wire load doubled
     - 6.168
     - 5.028
     - 7.876
     - schematic, ``lane``, ``make margins`` on commit dbc5c2d
   * - every transistor block of the slice together, with ctle2
     - not run
     - 6.49
     - not run
     - schematic, ``lane`` at ss through ``signoff sim`` on the work tree of the commit that added the stage, before its CI run (README section 2.1)
   * - ctle2 alone, at rest
     - 2.35
     - 1.84
     - 3.13
     - schematic, ``bench/frontend_ac.py`` on the netlists of design note 12 (README section 2.1)

Each block group draws ``vdd`` through a 0 V source of its own in ``rx_lane``, ``rx_clocks`` and ``rx_phase``, and the ``lane`` bench gives each group's mean power over the same 127 symbols as the receiver power. The table below sets each group's power at tt beside its budget in the architecture plan. The figures are schematic and come from the lane bench at tt of the CI run on commit 7a0b0af (README section 6), before the second CTLE stage. The bench prints the same groups at ss and ff, where they sum to 4.707 and 7.553 mW of 4.724 and 7.572 mW.

.. list-table::
   :header-rows: 1
   :widths: 60 14 14

   * - block group
     - budget, mW
     - tt, mW
   * - rx_term with its centre-tap divider, ctle and cml_gain with its trim
     - 6.0
     - 4.679
   * - bias
     - 0.5
     - 0.056
   * - eight slicers with their threshold DACs
     - 2.0
     - 0.419
   * - SR latches and Gray decoders
     - 0.4
     - 0.032
   * - clock buffers
     - 1.5
     - 0.240
   * - dividers with rst_sync and the reset alignment
     - 0.8
     - 0.210
   * - retimers and the six deser4
     - 1.4
     - 0.124
   * - squelch
     - 0.5
     - 0.106
   * - every group together
     - 13.1
     - 5.866
   * - the 20 µA reference and the 24 stand-in logic input stages, outside the slice
     -
     - 0.017
   * - drawn from ``vdd``, the receiver power
     -
     - 5.884

The plan's budget of 1.4 mW covers the six deser4 alone, and the six retimers are measured with them. Before the second stage every group was within its budget, and the front end drew four fifths of the lane's power. In the lane ctle2 draws from the front end's supply branch, and no lane run at tt has measured that group with it yet. At rest ctle2 alone draws 2.35 mW at tt (schematic, ``bench/frontend_ac.py``), within the 2.5 mW that design note 12.2 holds it to.

The routed logic's vectorless power is given in section 8.

8 Routed logic
==============

The logic is placed and routed by the kit's stock OpenROAD flow (ORFS, platform asap7) through one short script, ``flow/run.sh``, and each of the slow and fast corners is then timed alone on the extracted parasitics with a 5% derate on every cell and net delay. CKW is a clock generated from CK2G whose source latency is the divider's delay at the logic's pins, and the deserialiser outputs carry input delays from CK2G, both from the transistor clock deck ``bench/logic_clocks.sp`` at ss and ff (design review R4, README section 3.5). The slow corner is the platform's SS library at 0.63 V and 100 °C and the fast corner its FF library at 0.77 V and 25 °C, the only points at which the kit's libraries exist. Their supplies lie beyond the slice's 0.665 and 0.735 V, and their temperatures inside its 0 to 105 °C. The flow runs in CI as the ``flow`` bench of ``signoff run``, on two threads, with one site of padding around every cell and M2 and M3 held back in global routing (design note 11.4). Before placing anything it checks the constraints that the flow holds after the floorplan, and it places nothing when a register is unclocked, an endpoint unconstrained or an input other than ``rst_n`` without its delay. The figures of the run named below are given. Power is the vectorless estimate of the timing session, with the default switching activity, so it is an estimate. Synthesis to generic cells gives 20,083 cells with no latch and no unknown module (``make synth``, README section 3.4; 25,020 before the smaller logic of design note 11.6), which is not a routed figure. Every figure of this section was measured on the logic before the second CTLE stage, whose walk over the ladder has not yet been through the flow. A floorplan timing run of the new logic (slow libraries, no wires) left +46.6 ps once the walk's decision was moved one CKW after its counts (design note 12.15).

.. list-table::
   :header-rows: 1
   :widths: 44 16 20

   * - figure
     - limit
     - value
   * - run
     -
     - the ``flow`` bench of the CI run on commit 7cfa2d2, on two threads, the smaller logic of design note 11.6 (README section 6); the figures in brackets are those of the CI run on commit 7a0b0af before it, and ``doc/results/flow.txt`` holds the run on commit 812bc45 before the peaking selection
   * - constraints after the floorplan
     - 0 each
     - 0 unclocked registers, 0 unconstrained endpoints, 0 inputs other than ``rst_n`` without an input delay
   * - core area, µm²
     -
     - 2,725 of standard cells at 49% utilisation (3,105)
   * - standard cells
     -
     - 19,397 instances after synthesis, among them 2,058 flops with an asynchronous reset and 192 without, beside 2,061 tie cells that the floorplan adds (the flow's synthesis and floorplan logs; 21,857, 2,289 and 2,292)
   * - power, mW
     -
     - 10.5 at the slow corner, 19.8 at the fast corner (vectorless estimate; 10.6 and 18.3)
   * - worst setup slack, slow corner, ps
     - ≥ 0
     - 102.83 (92.73)
   * - worst hold slack, slow corner, ps
     - ≥ 0
     - 51.29 (44.36)
   * - worst setup slack, fast corner, ps
     - ≥ 0
     - 165.67 (154.51)
   * - worst hold slack, fast corner, ps
     - ≥ 0
     - 21.96 (14.53)
   * - derate
     - 5%
     - 5.00%
   * - routing violations
     - 0
     - 0, with no antenna, slew, capacitance or fanout violation
   * - CPU time
     - 45 CPU minutes (plan)
     - 3,786 CPU s (63 minutes) on two threads, 2,781 of them in the detailed router (3,656 and 2,596); run side by side on this machine, 3,622 CPU s against 3,974 for the logic before it, and 3,316 alone (design note 11.6)

The logic's vectorless power, with the tool's default switching activity, is above the 5.884 mW of the whole analog receiver at tt (section 7). It is an estimate with no simulated activity. The smaller logic of design note 11.6 still takes the flow above the plan's 45 CPU minutes (design review DR31, section 10).

9 Further figures
=================

The figures below are judged by no row of the specification. The deserialiser's margins are held to at least 19 ps (15% of the first stage's 125 ps window) by the project's own configuration. "not recorded" marks a figure that a bench measures at every corner but that no document gives.

.. list-table::
   :header-rows: 1
   :widths: 24 9 9 9 9 9 9 22

   * - figure
     - tt 1x
     - ss 1x
     - ff 1x
     - tt 2x
     - ss 2x
     - ff 2x
     - source
   * - threshold DAC range, mV
     - −418.7 to 418.6
     - −397.6 to 397.7
     - −439.7 to 439.7
     - not given
     - not given
     - not given
     - schematic, design note 2.12
   * - threshold DAC step inside ±320 mV, mV a code
     - 1.64
     - 1.55
     - 1.72
     - not given
     - not given
     - not given
     - schematic, design note 2.12
   * - slicer decision on 11 mV, ps
     - 20.36
     - 27.73
     - 15.6
     - 24.15
     - 33.57
     - 18.14
     - schematic, ``slicer_timing``, ``make margins`` on dbc5c2d
   * - latch set after the clock, ps
     - 30.35
     - 41.53
     - 23.39
     - 37.85
     - 52.86
     - 28.5
     - schematic, ``slicer_timing``, ``make margins`` on dbc5c2d
   * - Gray outputs valid after the clock, ps
     - 40.72
     - 55.9
     - 31.31
     - 51.63
     - 72.44
     - 38.64
     - schematic, ``slicer_timing``, ``make margins`` on dbc5c2d
   * - slicer precharge short of the supply, %
     - 0.0139
     - 0.201
     - 0.00561
     - 0.0205
     - 0.396
     - 0.00576
     - schematic, ``slicer_timing``, ``make margins`` on dbc5c2d
   * - deserialiser setup margin, smallest, ps
     - 50.18
     - 46.75
     - 52.12
     - 46.76
     - 32.81
     - 49.87
     - schematic, ``deser_margin``, 1x CI run on commit d86bb71, 2x ``make margins`` on dbc5c2d
   * - deserialiser hold margin, smallest, ps
     - 29.2
     - 38.91
     - 22.27
     - 38.47
     - 31.06
     - 28.4
     - schematic, ``deser_margin``, 1x CI run on commit d86bb71, 2x ``make margins`` on dbc5c2d
   * - squelch thresholds at the pins at ``sq_ref`` 0 to 3, mVppd
     - 27, 87, 113, 146
     - 50, 94, 117, 147
     - 26, 90, 118, 153
     - not run
     - not run
     - not run
     - the model bench's block simulations, 1x CI run on commit 7e3fd5e
   * - front-end residual offset after trim, worst of 20 parts, mV
     - 2.863
     - 2.732
     - 2.495
     - 2.877
     - 2.79
     - 3.832
     - schematic at the model's codes, ``offset``, 1x CI run on commit d86bb71, 2x ``make margins`` on dbc5c2d
   * - clock insertion delay
     - not recorded
     - not recorded
     - not recorded
     - not recorded
     - not recorded
     - not recorded
     - the model bench's block simulations
   * - CKW after CK2G at the logic's pins, ps
     - not run
     - 116.7
     - 64.0 to 64.1
     - not run
     - not run
     - not run
     - schematic, ``bench/logic_clocks.sp`` in the ``flow`` bench (section 8)
   * - deserialiser outputs after CK2G at the logic's pins, ps
     - not run
     - 271.3 to 350.0
     - 260.7 to 332.4
     - not run
     - not run
     - not run
     - schematic, ``bench/logic_clocks.sp`` in the ``flow`` bench (section 8)
   * - first word-clock edge after reset, ns
     - 0.798
     - 0.869
     - 0.756
     - 0.857
     - 1.083
     - 0.795
     - schematic, ``clock_startup``, ``make margins`` on dbc5c2d

Every figure of the table was measured before the second CTLE stage. The DAC figures come from a curve of 19 codes at 0.1 mV resolution on the slicer before the resizing of design note 10.6, and no later figure is recorded. The DAC sets the threshold at the ladders' differential voltage, 0.6·vdd·(2·code+1)/512. The squelch is judged by the rows of section 6, which show it asserting at 200 mVppd and quiet at 50 mVppd, and, trimmed at one end of the temperature range and used at the other, by the project's rows of section 5.2. The retimer's hold at ff is the smallest deserialiser margin. On transistors the lane's thresholds lie within 6.5 mV of the midpoints of the transistor levels beside them at tt (schematic, ``lane``, CI run on commit d86bb71, README section 2).

9.1 Peaking selection
---------------------

After the first level pass has set the data thresholds to trained midpoints, the logic chooses the peaking codes of the ctle and ctle2 together on data. It walks a ladder of seven combined codes, one rung a trial, starting from CONTROL's ``first_rung``. The ladder is given below with each rung's pair on the model, numbered ctle code + 4 × ctle2 code as in design note 12.11. A first rung written above 6 acts as rung 6.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - rung
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
   * - ``ctle_peak``
     - 0
     - 1
     - 0
     - 0
     - 3
     - 3
     - 3
   * - ``ctle2_peak``
     - 0
     - 0
     - 2
     - 3
     - 1
     - 2
     - 3
   * - pair on the model
     - 0
     - 1
     - 8
     - 12
     - 7
     - 11
     - 15

For each rung the logic first waits 13 update slots (65 CKW at the reset ``settle`` of 4) for the front end to settle, while the error slicers go on stepping sign-sign (design note 12.14). Each phase's error slicer then follows the top level sign-sign, one update each ``settle`` CKW, in blocks of 64 update slots until both phases' moves in a block are between 40% and 60% up, at most two blocks. Over the next 1,024 symbols decided at the top level in both phases the logic makes two counts, while the estimates go on stepping so that the error bits stay near half high (design note 8.20). The first count takes the error bit against the sign of the symbol before, which measures the first post-cursor. The second takes it against the sign of the symbol two before, which measures the second post-cursor.

A positive first count at the first rung is a first post-cursor left over, too little peaking, and the walk goes one rung up. A negative one sends it one rung down, and a count of zero keeps the first rung. The walk keeps the rung with the smallest sum of the two counts' magnitudes among those tried, and it stops at the first trial whose sum is not below the best. When the first step raises the sum, the rung on the other side of the first rung is tried once, and the rung with the lower sum is kept. The walk also stops at a rung whose first count has turned against its direction, because a rung further on only adds to that post-cursor while its count can read lower, diluted by the decision errors of a closing eye (design note 12.12). A walk that reaches an end of the ladder keeps the best rung tried, and no walk takes more than four trials. The second level pass then runs at the rung kept, with the 32 updates of convergence of the first pass where the rung moved.

A trial whose estimate does not converge, whose counts have their error bits outside 40% to 60% high or whose estimate sits at a DAC end code ends the selection with ``peak_fail``, as does a line that goes quiet during the selection. CONTROL's first rung is then restored, and training waits for data to run the first pass and the selection again. A time-out of 4,095 CKW sets ``peak_timeout`` and does the same. The sampling phase is not moved.

The ladder was chosen from the model bench's table of all 16 pairs at tt, ss, ff and at ss with resistors 15% low and capacitors 10% low (schematic block simulations and the model, design note 12.11). Rows of the project's configuration hold the front end's 8 GHz boost to rise from rung to rung, its peak to 7 GHz or above at ss and 13 GHz or below at ff, and the summed post-cursors to one minimum along the ladder. Of these rows only the peak at ff is missed in the runs of README section 2.1, at 18.98 GHz on rung 0 (design review DR39). No ladder with a rising boost holds the best pair of every corner, because ctle2's code 1 gives more boost at 8 GHz than the ctle's code 2 at ss and less at tt and ff. At ss the walk keeps pair 8, the best pair there by the model's estimated error rate. On the logic bench it kept pair 8 at tt (1e-16.8 against 1e-19.9 at pair 12), pair 8 at ff (1e-12.7 against 1e-22.6 at pair 2) and pair 12 at the crossing (1e-9.4 against 1e-15.5 at pair 11), which misses the plan's rule of 0.5 decades from the best pair (model estimate, design note 12.11, design review DR37). Design note 8.18 gives the count and the model's eye at each code of the ctle alone, before the second stage.

9.2 OOB bridging
----------------

The OOB qualifier measures its bursts, idles and spacings on the squelch decision with short runs bridged: a run of at most ``oob_gap`` CKW (reset 2) that differs from the level before it is ignored, so one or two missed decisions inside a burst neither split it nor end the sequence, and one or two false decisions inside an idle start no burst. The bridged level changes at the ``oob_gap`` + 1-th decision of a longer run, so every edge moves by ``oob_gap`` CKW alike and no window moves. With ``oob_gap`` at 0 the qualifier takes every decision as it comes.

9.3 Front end with the second CTLE stage
----------------------------------------

A second source-degenerated stage, ctle2, sits between the ctle and cml_gain with its own 2-bit peaking code, ``ctle2_peak``. It has a 1,100-fin rvt input pair on 1,400-fin tails at about 1.6 mA a side into 140 ohm loads, 360 ohm of degeneration and peaking slices of 84 and 92 fF differential, each switched to ground by ``ctle2_peak`` (design notes 12.1 and 12.2). A replica servo holds its output common mode at 0.68 vdd, the input common mode that cml_gain had behind the ctle alone, and the stage takes its bias from the ctle's bias line (design note 12.5). The front-end trim ``fe_trim`` is 7 bits, sign-magnitude with bit 6 the sign. Each unit of its magnitude sinks about 10 µA from one cml_gain load and sources about as much into the other through a pmos mirror, so that the common mode holds at the full code (design notes 12.7 and 12.8).

The front end's figures with the second stage are given below. They come from ``signoff sim signoff/elbrx.toml BENCH --corner C`` on the work tree of the commit that added the stage, before its CI run, unless the source names another run (README section 2.1). A blank cell marks a figure that README section 2.1 does not give.

.. list-table::
   :header-rows: 1
   :widths: 32 13 13 13 29

   * - figure
     - tt
     - ss
     - ff
     - source
   * - 8 GHz boost over DC at the top rung, pins to slicer inputs, dB
     - 14.75
     - 12.52
     - 14.54
     - model bench, AC of the schematic
   * - lowest and highest peak frequency over the ladder, GHz
     - 9.11, 15.41
     - 7.12, 11.66
     - 11.49, 18.98
     - model bench, AC of the schematic
   * - front-end noise at the slicer inputs, worst of 16 pairs, mV rms
     - 1.62
     - 1.50
     - 1.71
     - model bench, ``.noise`` of the schematic
   * - ctle2 power at rest, mW
     - 2.35
     - 1.84
     - 3.13
     - schematic, ``bench/frontend_ac.py`` on the netlists of design note 12
   * - front-end compression at 250 mV of output, %
     - 2.68
     - 20.40
     - 1.65
     - schematic, ``bench/frontend_ac.py`` on the netlists of design note 12
   * - trim full scale and largest step, mV
     - ±204.5, 4.27
     - ±188.9, 4.39
     - ±222.1, 4.56
     - schematic, ``bench/trim_dc.py`` on the netlists of design note 12
   * - estimated error rate at the rung kept, −log10
     - 16.8
     - 17.0
     -
     - model estimate, ``model``
   * - training time, worst of 4 parts, µs
     - 17.64
     - 17.01
     -
     - model with the logic, ``model``

At ss the transistor lane, with mismatch seed 1 on the logic's codes and rung 2 (ctle code 0, ctle2 code 2), carried its 127 symbols without error with an eye of 94.42 mVppd and 0.496 UI at 6.49 mW, 1.06% from the model (schematic, ``lane`` at ss in the same runs). That meets the design goals of 60 mVppd and 0.35 UI, and the estimated error rate at ss reaches the stretch row's 1e-12.

The front end compresses by 20.40% at ss against 10.83% with the ctle alone, and four attempts at a ctle2 with the same 12 dB target are recorded in design note 12.4. The trim's step at tt falls from about 4.1 mV near code 0 to about 2.7 mV near code 63, so the logic bench's case with ``fe_step`` set to 80% of the part's step ends one step from the code that it expects (design note 12.10). With the full code nulling an offset spread over the three front-end pairs, the output opposite the correction reaches only −150 mV at ss, so the outer levels of a part near 4 sigma of front-end offset are clipped (design note 12.9). On the logic bench a part with +170 mV of front-end offset on data from reset therefore does not train, while the shunted search at ±170 mV trims to within 0.5 mV and the part at −170 mV on data trains (design review DR35).

9.4 Longer cable
----------------

The slice also takes a cable of 14 dB at 8 GHz, the project's own model of 4.66 m of 100 ohm twinax between 10 mm of stripline and a connector at each end, with the board's coupling capacitors at the receive pins. It loses 4.6, 9.7 and 14.0 dB at 1, 4 and 8 GHz and delays the signal by 19.24 ns pin to pin. The lane's transistor deck leaves the twinax's 19.03 ns line out and shifts its checked window by that delay, and the model's eye with the line left out is within 0.92 mV of its eye on the whole cable (model bench, CI run on commit 7e3fd5e, design note 13.8). Firmware writes the first rung 4 and the squelch reference 1 for the cable (section 5.2).

The cable's figures are given below. They come from the CI run on commit 7e3fd5e (README section 6), with mismatch seed 1 on the lane and four parts on the model.

.. list-table::
   :header-rows: 1
   :widths: 36 12 12 12 28

   * - figure
     - tt
     - ss
     - ff
     - source
   * - PRBS7 symbols in error, of 127
     - 0
     - 0
     - 0
     - schematic, ``lane``
   * - smallest eye height, mVppd
     - 62.10
     - 62.43
     - 55.38
     - schematic, ``lane``
   * - eye width, UI
     - 0.440
     - 0.408
     - 0.576
     - schematic, ``lane``
   * - model against transistors, %
     - 4.39
     - 3.04
     - 2.51
     - model and schematic, ``lane``
   * - receiver power, mW
     - 8.149
     - 6.539
     - 10.626
     - schematic, ``lane``
   * - energy per bit, pJ/bit
     - 0.2546
     - 0.2043
     - 0.3321
     - schematic, ``lane``
   * - thresholds from the level midpoints, worst of 4 parts, mV
     - 3.12
     - 2.42
     - 3.87
     - model with the logic, ``model``
   * - training time, worst of 4 parts, µs
     - 18.34
     - 17.13
     - 16.60
     - model with the logic, ``model``
   * - OOB sequences misclassified, of 8
     - 0
     - 0
     - 0
     - model with the logic, ``model``
   * - 4 GHz burst of 400 mVppd at the pins, board route and cable, mVppd
     - 231.3, 130.6
     - 247.4, 140.3
     - 212.3, 119.2
     - model, ``model``
   * - estimated error rate at pair 7, −log10
     - 8.3
     - 7.1
     - 6.9
     - model estimate, ``model``

Every part kept rung 4 (ctle code 3, ctle2 code 1) on the model, and the transistor lane ran at that rung. The estimated error rate misses the stretch row's 1e-12 on the cable at every corner.

10 Known limits and open items
==============================

The items below are not met or not built, as ``signoff/pending`` lists them, beside one limit of the cable that no row judges.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - item
     - state and best figure
   * - size of the logic
     - The smaller logic (20,083 generic cells against 25,020, training within 16.61 µs at every corner) takes the flow 63 CPU minutes on two threads in CI (3,786 CPU s, commit 7cfa2d2), 55 alone on the machine (3,316 CPU s), against the 45 that the plan holds it to; run side by side, it took 9% less than the logic before it. The logic with the ladder walk (20,914 generic cells) took the flow 57.4 CPU minutes in the CI run on commit adfe34d (3,441 CPU s). Five attempts are recorded in design note 11.6 and three flow settings in design note 13.18. Its vectorless power is above the analog receiver's (design review DR31).
   * - front-end compression
     - With ctle2 in the chain the front end, pins to slicer inputs, compresses by 2.68% at tt, 20.40% at ss and 1.65% at ff at 250 mV of output (``bench/frontend_ac.py``, schematic), against the 5% of the level budget and the 2.71%, 10.83% and 2.95% before the second stage. Three designs of the single-stage front end and four of ctle2 were tried (design notes 3.2 and 12.4).
   * - peak frequency at ff
     - The front end peaks at 18.98 GHz at ff on rung 0 and at 14.6 to 16.0 GHz on rungs 1 to 3, which the slow corner needs, against the 13 GHz of the project's configuration (model bench, AC of the schematic, design notes 12.6 and 12.11).
   * - rung kept against the best pair
     - On the logic bench the rung kept is 3.1 decades of estimated error rate below the best of the 16 pairs at tt, 9.9 at ff and 6.1 at the crossing, against the plan's 0.5 (design note 12.11, design review DR37). At ss it keeps the best pair.
   * - front-end offset of +170 mV
     - A part with +170 mV of front-end offset on data from reset does not train on the model, because the cml_gain pair is fully steered and the top level falls below its preset (design note 12.9, design review DR35).
   * - CPU of CI
     - ``.ci/run`` printed 374.6 CPU minutes and 5,786 s of wall time on commit 7e3fd5e, against its hold of 200 and its aim of 30 minutes, on a machine that took about 2 to 2.6 times the CPU seconds of the run on commit adfe34d for the same work; there every run but the model bench's was over its own hold. The squelch bench took 33.9 CPU minutes against its 6, and 3.8 before the swapped pairs, since each trim decision settles 10 ns from the operating point and two parts are moved across the temperature range (design note 5.12). On the faster machine ``.ci/run`` printed 161.6 CPU minutes on commit adfe34d, within 200, with the flow at 57.4 CPU minutes against its 45 and the faults at about 15.5 against their 10 (README section 6, design notes 13.17 to 13.19).
   * - cable at ss with low passives
     - At ss with resistors 15% and capacitors 10% low the front end's top rung boosts 8 GHz by 8.5 dB, and on the cable three of four parts keep a rung whose eye is closed, with thresholds 8.32 mV from the midpoints (model, design note 13.12). No row of the specification judges the cable there.
   * - decks at the passive crossings
     - ``signoff sim`` refuses a resistor scale for the return-loss, deserialiser, slicer-timing and clock start-up decks, so at the two passive crossings those decks run through the project's own runner, outside CI (design note 10.3).

Two figures outside ``signoff/pending`` fell short of their targets before the second CTLE stage. The estimated error rate missed the stretch limit of 1e-12 at ss with 1e-6.4, mostly from the slicer's decision noise of 5.22 mV rms there (model estimate, CI run on commit d86bb71, design note 2.16). With the second stage the estimate at ss is 1e-17.0 at the rung kept (section 9.3). The model puts the outer levels a few millivolts off the transistors', so the trained thresholds lie up to 6.5 mV from the midpoints of the transistor levels at tt although they lie within 1.62 mV of the model's own there (design note 6.7, section 9), a figure measured before the second stage.

11 References
=============

The documents below are cited in this datasheet.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - document
     - sections
   * - elbrx specification
     - requirement rows, stretch rows, CI check
   * - elbrx architecture
     - 3 Blocks and ports, 4 Logic, 6 Budgets
   * - elbrx (project README)
     - 2 Results, 2.1 Second CTLE stage, 3 Logic, 4 Model, 6 Sign-off, 9 Operating requirements
   * - elbrx margins
     - 1 Margins at the locked corners, 2 Crossed corners, 3 Runs
   * - elbrx design notes
     - 2.12, 2.16, 3.2, 3.8, 6.3, 6.7, 7.6, 7.8, 8.12 to 8.20, 10.3, 10.4, 10.6, 11.1, 11.4, 11.6, 12.1 to 12.15
   * - elbrx design review
     - 1 Findings, R2, R4, DR19 to DR21, DR24, DR25, DR31, DR33 to DR39
