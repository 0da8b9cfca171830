# ============================================================================
# test_logic.py   registers, PRBS checker and OOB timing, inputs driven directly
# ============================================================================
import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

import harness as h
from harness import case
from elbrx import transmitter

# reset values of the writable registers, as (address, mask, value)
WRITABLE = (
    (h.CONTROL,      0x00003FF8, (h.FIRST_RUNG << h.RUNG_SHIFT) | (0 << 10) | (4 << 6) | (0 << 5) | (2 << 3)),
    (h.THRESHOLD,    0x000001FF, 74),
    (h.TIMING,       0x00FFFF0F, (h.FE_STEP_RESET << 16) | (8 << 8) | 4),
    (h.OOB_BURST,    0x03FF03FF, (65 << 16) | 41),
    (h.OOB_IDLE_0,   0x03FF03FF, (172 << 16) | 147),
    (h.OOB_IDLE_1,   0x03FF03FF, (492 << 16) | 467),
    (h.OOB_SPACE_0,  0x03FF03FF, (225 << 16) | 200),
    (h.OOB_SPACE_1,  0x03FF03FF, (545 << 16) | 520),
    (h.OOB_NEGATION, 0x03FF03FF, (495 << 16) | 175),
    (h.OOB_GAP,      0x00000007, 2),
) + tuple(
    # threshold curve: a straight line of 1.8 mV a code in 1/8 mV, two points a word
    (h.CURVE + 4 * word, 0x3FFF3FFF if word < 16 else 0x3FFF,
     sum((int((16 * index - 256) * 144 / 10) & 0x3FFF) << (16 * (index - 2 * word))
         for index in range(2 * word, min(2 * word + 2, 33))))
    for word in range(17))

# nominal OOB timing in CKW cycles of 2 ns
BURST      = 53
IDLE       = (160, 480)               # reset class, longer class
NEGATION   = (200, 560)
GAP        = 700                      # quiet time after a pattern, beyond every window


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

async def calibrated(dut):
    """Bring up, then wait until the squelch trim and the qualifier's hold are over."""
    await h.bring_up(dut)
    for _ in range(4000):
        await RisingEdge(dut.ckw)
        if int(dut.cal_sq.value):
            break
    for _ in range(4000):
        await RisingEdge(dut.ckw)
        if not int(dut.cal_sq.value):
            break
    await h.ckw_cycles(dut, 80)


class Detections:
    """oob_detect pulses, sampled at each falling CKW edge."""

    def __init__(self, dut):
        self.dut = dut
        self.seen = []
        cocotb.start_soon(self.watch())

    async def watch(self):
        while True:
            await FallingEdge(self.dut.ckw)
            if int(self.dut.oob_detect.value):
                self.seen.append(int(self.dut.oob_class.value))

    def take(self):
        seen, self.seen = self.seen, []
        return seen


async def squelch_runs(dut, runs):
    """sq_active held at each level for its count of CKW, changing 100 ps after CKW rises."""
    await RisingEdge(dut.ckw)
    await Timer(h.INPUT_PS, "ps")
    for level, count in runs:
        dut.sq_active.value = level
        await Timer(count * h.CKW_PS, "ps")
    dut.sq_active.value = 0


def sequence(count, burst=BURST, idle=IDLE[0], final=NEGATION[0]):
    runs = []
    for index in range(count):
        runs += [(1, burst), (0, idle if index < count - 1 else final)]
    return runs


async def set_oob(dut, mode, pairs):
    await h.write(dut, h.CONTROL, (h.FIRST_RUNG << h.RUNG_SHIFT) | (pairs << 6) | (mode << 5) | (2 << 3))


async def expect(dut, detections, runs, wanted, label, misses, at=None, change=None):
    """Run a pattern and compare the reports; `change` is awaited `at` CKW into it."""
    pattern = cocotb.start_soon(squelch_runs(dut, runs + [(0, GAP)]))
    if change is not None:
        await h.ckw_cycles(dut, at)
        await change
    await pattern
    seen = detections.take()
    if seen != wanted:
        misses.append(f"{label}: reported {seen}, expected {wanted}")


# ----------------------------------------------------------------------------
# Registers
# ----------------------------------------------------------------------------

@case
async def registers_reset_write_and_read(dut, options, figures):
    await h.bring_up(dut)
    # Half the symbols above the high preset and half below the low one read as a
    # signal while the squelch is quiet, which sets the sticky line_mismatch.
    dut.d_msb.value = 0x33
    await h.ckw_cycles(dut, 20)
    misses = []

    for address, mask, value in WRITABLE:
        seen = await h.read(dut, address)
        if seen & mask != value:
            misses.append(f"reset {address:#04x}: {seen:#x} against {value:#x}")

    # walking patterns through every writable field
    for address, mask, value in WRITABLE:
        for pattern in (0xA5A5A5A4, 0x5A5A5A5A):
            await h.write(dut, address, pattern & mask)
            seen = await h.read(dut, address)
            if seen & mask != pattern & mask:
                misses.append(f"{address:#04x}: wrote {pattern & mask:#x}, read {seen:#x}")
        await h.write(dut, address, value)

    # controls reach their pins; a first rung beyond the ladder's top acts as the top
    for rung in (1, len(h.LADDER) - 2, 7):
        await h.write(dut, h.CONTROL, (rung << h.RUNG_SHIFT) | (4 << 6) | (1 << 3))
        await h.ckw_cycles(dut, 2)
        used = min(rung, len(h.LADDER) - 1)
        pins = (int(dut.ctle_peak.value), int(dut.ctle2_peak.value))
        if pins != h.LADDER[used]:
            misses.append(f"peaking pins {pins} after writing rung {rung}, not {h.LADDER[used]}")
        in_use = h.trims(await h.read(dut, h.TRIMS))
        if (in_use["rung"], in_use["ctle_peak"], in_use["ctle2_peak"]) != (used, *h.LADDER[used]):
            misses.append(f"TRIMS reads rung {in_use['rung']} and codes {in_use['ctle_peak']}, "
                          f"{in_use['ctle2_peak']} after writing rung {rung}")
    await h.write(dut, h.CONTROL, WRITABLE[0][2])

    # read-back of codes and trims matches the pins
    for _ in range(2000):
        if h.status(await h.read(dut, h.STATUS))["stage"] == "wait":
            break
    await h.ckw_cycles(dut, 4)
    pins = h.codes(int(dut.thr_code.value))
    for index in range(8):
        word = await h.read(dut, h.SLICER + 4 * index)
        if h.signed(word, 9) != pins[index]:
            misses.append(f"slicer {index} reads {h.signed(word, 9)}, pin {pins[index]}")
    trims = await h.read(dut, h.TRIMS)
    expected = (int(dut.fe_trim.value) | int(dut.sq_trim.value) << 8 | int(dut.sq_ref.value) << 16
                | int(dut.ctle2_peak.value) << 18 | int(dut.ctle_peak.value) << 24 | h.FIRST_RUNG << 28)
    if trims & 0x730F3F7F != expected:
        misses.append(f"TRIMS reads {trims:#x}, pins give {expected:#x}")
    if int(dut.sq_ref.value) != 2:
        misses.append(f"sq_ref pin {int(dut.sq_ref.value)} outside calibration, register 2")

    # a write of one clears line_mismatch
    flags = h.status(await h.read(dut, h.STATUS))
    await h.write(dut, h.STATUS, 1 << 17)
    cleared = h.status(await h.read(dut, h.STATUS))
    if not flags["line_mismatch"] or cleared["line_mismatch"]:
        misses.append(f"line_mismatch {flags['line_mismatch']} before and {cleared['line_mismatch']} after clearing")
    if cleared["slicer_fail"] != flags["slicer_fail"]:
        misses.append("clearing line_mismatch moved the slicer fail bits")

    # read-only fields ignore writes
    before = await h.read(dut, h.STATUS)
    await h.write(dut, h.STATUS, 0x0000FFFF)
    after = await h.read(dut, h.STATUS)
    if before & 0xFE00FFFF != after & 0xFE00FFFF:
        misses.append(f"STATUS read-only bits moved on a write: {before:#x} to {after:#x}")

    # restart bit self-clears and sends training back to calibration
    await h.write(dut, h.CONTROL, WRITABLE[0][2] | 1)
    control = await h.read(dut, h.CONTROL)
    stage = h.status(await h.read(dut, h.STATUS))["stage"]
    if control & 1:
        misses.append("restart bit reads back set")
    if stage not in ("start", "slicers_a"):
        misses.append(f"stage {stage} after restart")

    ready = str(dut.pready.value)
    if ready != "1":
        misses.append(f"pready {ready}")
    figures["misses"] = len(misses)
    assert not misses, "; ".join(misses)


# ----------------------------------------------------------------------------
# PRBS checker
# ----------------------------------------------------------------------------

class Pattern:
    """Drives d_msb and d_lsb with PRBS7 Gray symbols, one CK2G cycle at a time.

    Words begin with CK2G cycles whose index from the first clock edge is 1
    modulo 4, and symbol position q = 8*cycle + bit. The pattern's symbol 0
    lands at word position `offset`; `swap` exchanges the two phases.
    """

    def __init__(self, dut):
        self.dut = dut
        bits = transmitter.prbs7(2 * transmitter.PERIOD)
        self.symbols = [(int(bits[2 * k]), int(bits[2 * k + 1])) for k in range(transmitter.PERIOD)]
        self.running = False
        self.offset = 0
        self.swap = False
        self.slip = 0
        self.flips = set()
        cocotb.start_soon(self.drive())

    def symbol(self, position):
        if self.swap:
            position ^= 1
        return self.symbols[(position - 8 - self.offset + self.slip) % transmitter.PERIOD]

    async def drive(self):
        cycle = 0
        while True:
            await RisingEdge(self.dut.ck2g)
            await Timer(h.INPUT_PS, "ps")
            cycle = (h.now_ps() - h.CLOCKS_PS) // h.CK2G_PS
            msb = lsb = 0
            if self.running:
                for bit in range(8):
                    position = 8 * cycle + bit
                    high, low = self.symbol(position)
                    if position in self.flips:
                        high ^= 1
                    msb |= high << bit
                    lsb |= low << bit
            self.dut.d_msb.value = msb
            self.dut.d_lsb.value = lsb

    def position_ahead(self, cycles):
        cycle = (h.now_ps() - h.CLOCKS_PS) // h.CK2G_PS
        return 8 * (cycle + cycles) + 3


@case
async def prbs_locks_at_every_alignment(dut, options, figures):
    await h.bring_up(dut)
    await h.ckw_cycles(dut, 20)
    pattern = Pattern(dut)
    misses = []
    for swap in (False, True):
        for offset in range(32):
            pattern.running = False
            await h.ckw_cycles(dut, 3)
            pattern.offset, pattern.swap, pattern.running = offset, swap, True
            await h.ckw_cycles(dut, 6)
            await h.write(dut, h.PRBS_ERRORS, 0)
            await h.ckw_cycles(dut, 8)
            state = await h.read(dut, h.PRBS_STATUS)
            errors = await h.read(dut, h.PRBS_ERRORS)
            if state & 3 != 1 | (int(swap) << 1) or errors:
                misses.append(f"offset {offset} swap {swap}: status {state & 3}, {errors} errors")
    figures["alignments"] = 64
    figures["misses"] = len(misses)
    assert not misses, "; ".join(misses[:6])


@case
async def prbs_counts_injected_errors_and_relocks(dut, options, figures):
    await h.bring_up(dut)
    await h.ckw_cycles(dut, 20)
    pattern = Pattern(dut)
    pattern.offset, pattern.running = 5, True
    await h.ckw_cycles(dut, 8)
    await h.write(dut, h.PRBS_ERRORS, 0)
    losses = await h.read(dut, h.PRBS_STATUS) >> 16

    # one flipped msb is one symbol error
    pattern.flips = {pattern.position_ahead(8)}
    await h.ckw_cycles(dut, 6)
    errors_one = await h.read(dut, h.PRBS_ERRORS)
    figures["errors_after_one"] = errors_one

    # a slip of three symbols drops the lock, and the checker locks again
    pattern.slip = 3
    await h.ckw_cycles(dut, 8)
    state = await h.read(dut, h.PRBS_STATUS)
    figures["losses"] = (state >> 16) - losses
    await h.write(dut, h.PRBS_ERRORS, 0)
    await h.ckw_cycles(dut, 8)
    errors_after = await h.read(dut, h.PRBS_ERRORS)
    figures["errors_after_relock"] = errors_after

    assert errors_one == 1, f"{errors_one} symbol errors counted for one injected error"
    assert state & 1, "checker did not lock again after the slip"
    assert figures["losses"] == 1, f"{figures['losses']} losses of lock for one slip"
    assert errors_after == 0, f"{errors_after} errors after the checker locked again"


# ----------------------------------------------------------------------------
# OOB qualifier, sq_active driven directly
# ----------------------------------------------------------------------------

def windows():
    """(label, class, burst, idle, final idle, reported) in timing mode, two pairs."""
    rows = []
    for klass, (low, high), negation in ((0, (147, 172), 175), (1, (467, 492), 495)):
        idle = IDLE[klass]
        final = NEGATION[klass]
        rows += [
            (f"class {klass} burst at minimum",       klass, 41, idle, final, [klass]),
            (f"class {klass} burst below minimum",    klass, 40, idle, final, []),
            (f"class {klass} burst at maximum",       klass, 65, idle, final, [klass]),
            (f"class {klass} burst above maximum",    klass, 66, idle, final, []),
            (f"class {klass} idle at minimum",        klass, BURST, low, final, [klass]),
            (f"class {klass} idle below minimum",     klass, BURST, low - 1, final, []),
            (f"class {klass} idle at maximum",        klass, BURST, high, final, [klass]),
            (f"class {klass} idle above maximum",     klass, BURST, high + 1, final, []),
            (f"class {klass} negation at minimum",    klass, BURST, idle, negation, [klass]),
            (f"class {klass} negation below minimum", klass, BURST, idle, negation - 1, []),
        ]
    return rows


@case
async def oob_timing_mode_windows(dut, options, figures):
    await calibrated(dut)
    detections = Detections(dut)
    await set_oob(dut, 1, 2)
    await squelch_runs(dut, [(0, 50)])
    misses = []
    for label, klass, burst, idle, final, wanted in windows():
        runs = sequence(3, burst, idle, final)
        if not wanted and "negation" in label:
            # the short negation is followed by a burst, which ends it
            runs += [(1, BURST)]
        await expect(dut, detections, runs, wanted, label, misses)
    figures["patterns"] = len(windows())
    figures["misses"] = len(misses)
    assert not misses, "; ".join(misses)


@case
async def oob_spacing_mode_windows(dut, options, figures):
    await calibrated(dut)
    detections = Detections(dut)
    await set_oob(dut, 0, 2)
    await squelch_runs(dut, [(0, 50)])
    misses = []
    rows = []
    for klass, (low, high) in ((0, (200, 225)), (1, (520, 545))):
        rows += [(f"class {klass} spacing at minimum", klass, low, [klass]),
                 (f"class {klass} spacing below minimum", klass, low - 1, []),
                 (f"class {klass} spacing at maximum", klass, high, [klass]),
                 (f"class {klass} spacing above maximum", klass, high + 1, [])]
    for label, klass, spacing, wanted in rows:
        # spacing mode ignores burst and idle lengths, so use odd ones
        burst = 30 if klass == 0 else 90
        runs = sequence(3, burst, spacing - burst, GAP)
        await expect(dut, detections, runs, wanted, label, misses)
    # one sequence of each class with the default count
    await set_oob(dut, 0, 4)
    for klass in (0, 1):
        await expect(dut, detections, sequence(6, BURST, IDLE[klass], GAP), [klass],
                     f"class {klass} six bursts, count 4", misses)
    figures["patterns"] = len(rows) + 2
    figures["misses"] = len(misses)
    assert not misses, "; ".join(misses)


@case
async def oob_pair_count_change(dut, options, figures):
    await calibrated(dut)
    detections = Detections(dut)
    misses = []
    for mode in (1, 0):
        await set_oob(dut, mode, 4)
        name = "timing" if mode else "spacing"
        bursts = 4 if mode else 5
        await expect(dut, detections, sequence(bursts), [0], f"{name}: {bursts} bursts, count 4", misses)
        await expect(dut, detections, sequence(bursts - 1), [], f"{name}: {bursts - 1} bursts, count 4", misses)
        await set_oob(dut, mode, 3)
        await expect(dut, detections, sequence(bursts - 1), [0], f"{name}: {bursts - 1} bursts, count 3", misses)

        # a change of count in mid-sequence drops the bursts before it
        await set_oob(dut, mode, 4)
        await expect(dut, detections, sequence(6), [], f"{name}: count changed after four bursts",
                     misses, at=3 * (BURST + IDLE[0]) + BURST + 20, change=set_oob(dut, mode, 3))
    figures["misses"] = len(misses)
    assert not misses, "; ".join(misses)


@case
async def oob_mode_change_mid_sequence(dut, options, figures):
    await calibrated(dut)
    detections = Detections(dut)
    misses = []

    # six bursts in timing mode, switched to spacing mode after the third
    await set_oob(dut, 1, 4)
    await expect(dut, detections, sequence(6), [], "timing to spacing after three bursts", misses,
                 at=2 * (BURST + IDLE[0]) + BURST + 20, change=set_oob(dut, 0, 4))
    await expect(dut, detections, sequence(6, final=GAP), [0], "spacing mode, next sequence", misses)

    # and back, switched after the third burst of a longer-class sequence
    await expect(dut, detections, sequence(6, idle=IDLE[1], final=NEGATION[1]), [],
                 "spacing to timing after three bursts", misses,
                 at=2 * (BURST + IDLE[1]) + BURST + 20, change=set_oob(dut, 1, 4))
    await expect(dut, detections, sequence(6, idle=IDLE[1], final=NEGATION[1]), [1],
                 "timing mode, next sequence", misses)
    figures["misses"] = len(misses)
    assert not misses, "; ".join(misses)


# ----------------------------------------------------------------------------
# OOB bridging of missed and false squelch decisions
# ----------------------------------------------------------------------------

def flicker(runs, index, length):
    """runs with a run of the other level, `length` CKW long, in the middle of run `index`."""
    level, count = runs[index]
    before = (count - length) // 2
    return runs[:index] + [(level, before), (1 - level, length), (level, count - length - before)] + runs[index + 1:]


async def set_gap(dut, gap):
    await h.write(dut, h.OOB_GAP, gap)


@case
async def oob_missed_decision_inside_a_burst(dut, options, figures):
    """Five bursts with one or two quiet CKW inside the third are one sequence in both modes."""
    await calibrated(dut)
    detections = Detections(dut)
    misses = []
    for mode in (1, 0):
        name = "timing" if mode else "spacing"
        await set_oob(dut, mode, 4)
        for length in (1, 2):
            await expect(dut, detections, flicker(sequence(5), 4, length), [0],
                         f"{name}: {length} quiet CKW inside the third burst", misses)
        # with no bridging the burst splits and the sequence is lost, so the register acts
        await set_gap(dut, 0)
        await expect(dut, detections, flicker(sequence(5), 4, 1), [],
                     f"{name}: 1 quiet CKW inside the third burst, oob_gap 0", misses)
        await set_gap(dut, 2)
    figures["misses"] = len(misses)
    assert not misses, "; ".join(misses)


@case
async def oob_false_decision_inside_an_idle(dut, options, figures):
    """One or two active CKW inside the second idle neither start a burst nor split the idle."""
    await calibrated(dut)
    detections = Detections(dut)
    misses = []
    for mode in (1, 0):
        name = "timing" if mode else "spacing"
        await set_oob(dut, mode, 4)
        for klass in (0, 1):
            runs = sequence(5, idle=IDLE[klass], final=NEGATION[klass])
            for length in (1, 2):
                await expect(dut, detections, flicker(runs, 3, length), [klass],
                             f"{name}: class {klass}, {length} active CKW inside the second idle", misses)
    figures["misses"] = len(misses)
    assert not misses, "; ".join(misses)


@case
async def oob_gap_plus_one_splits_the_burst(dut, options, figures):
    """A quiet run of oob_gap + 1 CKW splits the third burst, so five bursts make no sequence."""
    await calibrated(dut)
    detections = Detections(dut)
    misses = []
    for mode in (1, 0):
        name = "timing" if mode else "spacing"
        await set_oob(dut, mode, 4)
        for gap in (2, 4):
            await set_gap(dut, gap)
            await expect(dut, detections, flicker(sequence(5), 4, gap + 1), [],
                         f"{name}: {gap + 1} quiet CKW inside the third burst, oob_gap {gap}", misses)
            await expect(dut, detections, flicker(sequence(5), 4, gap), [0],
                         f"{name}: {gap} quiet CKW inside the third burst, oob_gap {gap}", misses)
        await set_gap(dut, 2)
    figures["misses"] = len(misses)
    assert not misses, "; ".join(misses)
