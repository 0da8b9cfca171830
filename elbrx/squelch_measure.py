# ============================================================================
# squelch_measure.py   squelch decks, burst edges, delays and false flags
# ============================================================================
from pathlib import Path

import numpy as np

from elbrx import spice

ROOT        = Path(__file__).resolve().parent.parent
TONE        = 4e9        # Hz, burst tone at the pins
CKW_PERIOD  = 2e-9
CHOP_PERIOD = 0.5e-9
EDGE        = 20e-12
TRIM_BITS   = 6
PAIRS       = ("squelch_rect", "squelch_rep", "squelch_cmp")


class SquelchMeasureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def level(bit):
    return "{vdd}" if bit else "0"


def cells():
    return ["rx_term", "squelch", "bias"]


def pin_drive(prefix="", amplitude=None, envelope=None):
    """50 ohm per side through the board capacitors, as AC stimulus or a gated tone."""
    if amplitude is None:
        sources = (f"V{prefix}srcp {prefix}srcp 0 dc 0 ac 0.5\n"
                   f"V{prefix}srcn {prefix}srcn 0 dc 0 ac 0.5 180\n")
    else:
        sources = (f"V{prefix}env {prefix}env 0 pwl({envelope})\n"
                   f"B{prefix}srcp {prefix}srcp 0 V = {amplitude:.6g}*v({prefix}env)*sin(2*pi*{TONE:g}*time)\n"
                   f"B{prefix}srcn {prefix}srcn 0 V = -{amplitude:.6g}*v({prefix}env)*sin(2*pi*{TONE:g}*time)\n")
    return sources + (f"R{prefix}srcp {prefix}srcp {prefix}brdp 50\n"
                      f"R{prefix}srcn {prefix}srcn {prefix}brdn 50\n"
                      f"C{prefix}brdp {prefix}brdp {prefix}padp 100n\n"
                      f"C{prefix}brdn {prefix}brdn {prefix}padn 100n\n")


def clocks(first_edge):
    """Word clock and chop clock from 50 ohm sources, edges aligned as from one divider chain.

    The chop clock runs from the start, so a trim step sees the chopper already settled.
    """
    delay = first_edge - EDGE / 2
    chop_delay = delay - CHOP_PERIOD * np.floor(delay / CHOP_PERIOD)
    return (f"Vckw    ckws  0     pulse(0 {{vdd}} {delay:.4g} {EDGE:g} {EDGE:g} "
            f"{CKW_PERIOD / 2 - EDGE:.4g} {CKW_PERIOD:g})\n"
            "Rckw    ckws  clkw  50\n"
            f"Vchop   chops 0     pulse(0 {{vdd}} {chop_delay:.4g} {EDGE:g} {EDGE:g} "
            f"{CHOP_PERIOD / 2 - EDGE:.4g} {CHOP_PERIOD:g})\n"
            "Rchop   chops chop  50\n")


def part(prefix, code, ref, cal, mismatch, drive):
    """One termination and squelch with its codes, its pins driven by drive and its output loaded by the logic.

    mismatch holds the offsets (V) of squelch_rect, squelch_rep and squelch_cmp.
    """
    if not 0 <= code < 1 << TRIM_BITS or not 0 <= ref < 4:
        raise SquelchMeasureError(f"trim code {code} or reference code {ref} is out of range")
    try:
        os_rect, os_rep, os_cmp = (float(mismatch[pair]) for pair in PAIRS)
    except (KeyError, TypeError, ValueError) as error:
        raise SquelchMeasureError(f"mismatch lacks a squelch pair: {error}") from None
    code_nets = " ".join(f"{prefix}c{k}" for k in range(TRIM_BITS))
    code_sources = "".join(f"V{prefix}c{k} {prefix}c{k} 0 {level((code >> k) & 1)}\n" for k in range(TRIM_BITS))
    return (f"X{prefix}term {prefix}padp {prefix}padn {prefix}inp {prefix}inn vdd 0 rx_term\n"
            + f"C{prefix}ctlep {prefix}inp 0 {{15f*cap_scale}}\n"
            + f"C{prefix}ctlen {prefix}inn 0 {{15f*cap_scale}}\n"
            + drive
            + code_sources
            + f"V{prefix}ref0 {prefix}ref0 0 {level(ref & 1)}\n"
            + f"V{prefix}ref1 {prefix}ref1 0 {level(ref >> 1 & 1)}\n"
            + f"V{prefix}cal {prefix}cal 0 {level(cal)}\n"
            + f"X{prefix}sq {prefix}padp {prefix}padn clkw chop {code_nets} {prefix}ref0 {prefix}ref1 {prefix}cal "
            + f"{prefix}out isq vsq 0 squelch os_rect={os_rect:.6g} os_rep={os_rep:.6g} os_cmp={os_cmp:.6g}\n"
            + f"X{prefix}logic {prefix}out {prefix}logic vdd 0 logic_input\n"
            # The output latch holds between word-clock edges, so before the first edge
            # its state is the power-up one. Left free, the operating point can land on
            # the latch's balance point (q = qb = 0.36 V at ff, code 27, seed 2), and the
            # transient that resolves it stopped with "timestep too small". The part
            # starts quiet, as after reset; the first word-clock edge decides it. The
            # polarity divider's start state is free too and either one serves.
            + f".nodeset v(x{prefix}sq.q)=0 v(x{prefix}sq.sa)=0\n")


def deck(title, parts, first_edge, control, clocked=True, corner=None, changes=None):
    """Supplies, bias, clocks and the parts; without clocks the word and chop clocks are held low.

    changes replaces the corner's temperature or other settings by name, as
    spice.header does.
    """
    held = "Vckw clkw 0 0\nVchop chop 0 0\n"
    return (f"* {title}\n"
            + spice.header(corner, changes)
            + spice.netlist(cells())
            + f'.include "{ROOT / "bench" / "logic_input.sp"}"\n'
            + "Vdd     vdd   0     {vdd}\n"
            + "Vsq     vsq   0     {vdd}\n"
            + "Iref    vdd   iref  dc 20u\n"
            + "Xbias   iref  ictle icml isq vdd 0 bias\n"
            + (clocks(first_edge) if clocked else held)
            + "".join(parts)
            + ".control\nset wr_singlescale\nset wr_vecnames\n"
            + control
            + ".endc\n.end\n")


# ----------------------------------------------------------------------------
# Waveform primitives
# ----------------------------------------------------------------------------

def _check(time, *waves):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise SquelchMeasureError("the time axis holds fewer than two samples")
    if np.any(np.diff(time) <= 0):
        raise SquelchMeasureError("the time axis is not strictly increasing")
    checked = []
    for wave in waves:
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape:
            raise SquelchMeasureError(f"a waveform has {wave.size} samples against {time.size} times")
        if not np.all(np.isfinite(wave)):
            raise SquelchMeasureError("a waveform holds a value that is not finite")
        checked.append(wave)
    return time, checked


def crossings(time, wave, level, rising=True):
    """Times at which wave crosses level in one direction, interpolated linearly."""
    time, (wave,) = _check(time, wave)
    above = wave > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def find_bursts(time, pins, level, gap):
    """Start and end of every burst on the differential pin voltage.

    A burst is a run of samples whose magnitude exceeds level, with no quiet
    stretch longer than gap inside it. Start and end are the first and last
    crossings of level.
    """
    time, (pins,) = _check(time, pins)
    if level <= 0 or gap <= 0:
        raise SquelchMeasureError("burst level and gap must be positive")
    active = np.flatnonzero(np.abs(pins) > level)
    if active.size == 0:
        return []
    breaks = np.flatnonzero(np.diff(time[active]) > gap)
    firsts = np.concatenate(([active[0]], active[breaks + 1]))
    lasts = np.concatenate((active[breaks], [active[-1]]))
    bursts = []
    for first, last in zip(firsts, lasts):
        start, end = time[first], time[last]
        if first > 0:
            before = abs(pins[first - 1])
            start = time[first - 1] + (level - before) / (abs(pins[first]) - before) * (time[first] - time[first - 1])
        if last + 1 < time.size:
            after = abs(pins[last + 1])
            end = time[last] + (abs(pins[last]) - level) / (abs(pins[last]) - after) * (time[last + 1] - time[last])
        bursts.append((float(start), float(end)))
    return bursts


def peak_to_peak(time, pins, start, end, margin):
    """Peak-to-peak pin voltage inside a burst, ignoring margin at each end."""
    time, (pins,) = _check(time, pins)
    inside = (time > start + margin) & (time < end - margin)
    if not inside.any():
        raise SquelchMeasureError(f"the burst from {start * 1e9:.2f} ns is shorter than twice {margin * 1e9:.2f} ns")
    return float(np.ptp(pins[inside]))


def decisions(time, clock, out, threshold):
    """Output state once per clock period, read half a period after each rising edge."""
    time, (clock, out) = _check(time, clock, out)
    edges = crossings(time, clock, threshold, rising=True)
    if edges.size < 2:
        raise SquelchMeasureError("the word clock shows fewer than two rising edges")
    half = 0.5 * float(np.median(np.diff(edges)))
    samples = edges + half
    samples = samples[samples < time[-1]]
    return samples, np.interp(samples, time, out) > threshold


# ----------------------------------------------------------------------------
# Burst plan
# ----------------------------------------------------------------------------

def check_plan(plan, length, stop, first_edge, allowance, phases=4, tolerance=1e-12):
    """Raise unless a burst plan can show every delay up to allowance.

    plan holds (start, swing, flag) of each burst in order, every burst length
    long, and the run ends at stop. Every burst edge must sit on a tone zero
    crossing halfway between chop edges, every burst and every idle after one
    must outlast allowance by a word-clock period, the flagged bursts must
    start at phases evenly spread over the word-clock period, and at least one
    burst must be unflagged.
    """
    if not plan:
        raise SquelchMeasureError("the burst plan is empty")
    if not np.all(np.isfinite([start for start, _, _ in plan] + [length, stop, first_edge, allowance])):
        raise SquelchMeasureError("the burst plan holds a time that is not finite")
    if length < allowance + CKW_PERIOD:
        raise SquelchMeasureError(f"a burst of {length * 1e9:g} ns is shorter than {allowance * 1e9:g} ns "
                                  "and a word-clock period")
    starts = [float(start) for start, _, _ in plan]
    for start in starts:
        for edge in (start, start + length):
            half_tones = edge * 2 * TONE
            chop_halves = (edge - first_edge) / (CHOP_PERIOD / 2) - 0.5
            if (abs(half_tones - round(half_tones)) / (2 * TONE) > tolerance
                    or abs(chop_halves - round(chop_halves)) * CHOP_PERIOD / 2 > tolerance):
                raise SquelchMeasureError(f"a burst edge at {edge * 1e9:.4f} ns is not on a tone zero crossing "
                                          "halfway between chop edges")
    for start, following in zip(starts, starts[1:] + [stop]):
        idle = following - start - length
        if idle < allowance + CKW_PERIOD:
            raise SquelchMeasureError(f"the idle after the burst at {start * 1e9:.3f} ns lasts "
                                      f"{idle * 1e9:.3f} ns, under {allowance * 1e9:g} ns and a word-clock period")

    offsets = sorted({round(((start - first_edge) % CKW_PERIOD) / tolerance) * tolerance
                      for start, _, flag in plan if flag})
    spread = [CKW_PERIOD * k / phases for k in range(phases)]
    if len(offsets) != phases or any(abs((offset - offsets[0]) - step) > tolerance
                                     for offset, step in zip(offsets, spread)):
        found = ", ".join(f"{offset * 1e9:.3f}" for offset in offsets)
        raise SquelchMeasureError(f"flagged bursts start at {found} ns after a word-clock edge, "
                                  f"not at {phases} phases evenly across the period")
    if all(flag for _, _, flag in plan):
        raise SquelchMeasureError("the burst plan holds no burst that must stay quiet")


# ----------------------------------------------------------------------------
# Squelch scoring
# ----------------------------------------------------------------------------

def score(time, pins, out, clock, vdd, amplitudes, should_assert, allowance, level, gap=1e-9, tolerance=0.1,
          scored_from=0.0):
    """Delays and flag counts of one burst run.

    amplitudes holds the intended peak-to-peak pin voltage of each burst in
    order and should_assert says which must be flagged. A burst that must be
    flagged is missed unless out rises inside it and stays high to its end.
    Word-clock decisions that read high are false flags unless they fall
    between the start of a flagged burst and allowance after its end.
    Decisions before scored_from, while the part settles from its operating
    point, are not scored, and no burst may begin before it.
    """
    time, (pins, out, clock) = _check(time, pins, out, clock)
    if len(amplitudes) != len(should_assert):
        raise SquelchMeasureError("amplitudes and should_assert differ in length")
    if not np.isfinite(scored_from) or not time[0] <= scored_from < time[-1]:
        raise SquelchMeasureError(f"scoring start {scored_from!r} s lies outside the run")
    bursts = find_bursts(time, pins, level, gap)
    if len(bursts) != len(amplitudes):
        raise SquelchMeasureError(f"found {len(bursts)} bursts on the pins, expected {len(amplitudes)}")
    if bursts and bursts[0][0] < scored_from:
        raise SquelchMeasureError(f"a burst begins at {bursts[0][0] * 1e9:.2f} ns, before scoring starts "
                                  f"at {scored_from * 1e9:.2f} ns")

    measured = []
    for (start, end), wanted in zip(bursts, amplitudes):
        swing = peak_to_peak(time, pins, start, end, margin=min(2e-9, 0.25 * (end - start)))
        if abs(swing - wanted) > tolerance * wanted:
            raise SquelchMeasureError(f"burst at {start * 1e9:.2f} ns swings {swing * 1e3:.1f} mVppd, "
                                      f"expected {wanted * 1e3:.1f}")
        measured.append(swing)

    half = 0.5 * vdd
    rises = crossings(time, out, half, rising=True)
    falls = crossings(time, out, half, rising=False)
    missed, on_delays, off_delays, unreleased = 0, [], [], 0
    busy = []
    for number, ((start, end), flag) in enumerate(zip(bursts, should_assert)):
        if not flag:
            continue
        busy.append((start, end + allowance))
        following = bursts[number + 1][0] if number + 1 < len(bursts) else time[-1]
        up = rises[(rises > start) & (rises < end)]
        if up.size == 0:
            missed += 1
            continue
        on_delays.append(float(up[0] - start))
        if np.any((falls > up[0]) & (falls < end)):
            missed += 1
        down = falls[(falls > end) & (falls < following)]
        if down.size == 0:
            unreleased += 1
        else:
            off_delays.append(float(down[0] - end))

    samples, high = decisions(time, clock, out, half)
    quiet = samples >= scored_from
    for start, stop in busy:
        quiet &= ~((samples >= start) & (samples <= stop))
    return {
        "bursts": bursts,
        "swings": measured,
        "missed": missed,
        "false_flags": int(np.count_nonzero(high & quiet)),
        "quiet_decisions": int(np.count_nonzero(quiet)),
        "on_delays": on_delays,
        "off_delays": off_delays,
        "unreleased": unreleased,
    }
