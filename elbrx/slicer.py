# ============================================================================
# slicer.py   slicer threshold, code and sampling-instant measurements
# ============================================================================
import numpy as np

from elbrx import spice

PERIOD_PS     = 125.0        # 8 GHz slicer clock
EDGE_PS       = 28.0         # linear ramp with 17 ps from 20 to 80%
FIRST_EDGE_PS = 100.0
INPUT_CM      = 0.475        # middle of the cml_gain output range
LOOK_PS       = 50.0         # decision read this long after clk crosses vdd/2
TAIL_PS       = 10.0         # run kept going past the last read, for the clock pin's delay
CODE_MIN      = -256
CODE_MAX      = 255
DEFAULT_CODES = (-256, -192, -128, -64, -32, -16, -8, 0, 8, 16, 32, 64, 128, 192, 255)
SETTLE_CYCLES = 2            # input held low before the sampling trials
RETURN_PS     = 72.5         # input back to low this long after each trial's edge, in the precharge


class SlicerError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def code_pins(code):
    """The nine code pins c0..c8 (two's complement, c8 the sign) as supply nets."""
    if not isinstance(code, (int, np.integer)) or not CODE_MIN <= code <= CODE_MAX:
        raise SlicerError(f"slicer code {code!r} is not an integer from {CODE_MIN} to {CODE_MAX}")
    word = int(code) & 0x1FF
    return " ".join("vdd" if (word >> bit) & 1 else "vss" for bit in range(9))


def _pwl(times_ps, volts):
    points = " ".join(f"{time:.3f}p {volt:.6f}" for time, volt in zip(times_ps, volts))
    return f"pwl({points})"


def _staircase(values, settle_ps=5.0):
    """PWL points holding values[j] through the evaluation of clock cycle j.

    Each value is taken up during the precharge before its rising edge, a
    quarter period ahead, with a settle_ps ramp.
    """
    times, volts = [0.0], [values[0]]
    for index, value in enumerate(values[1:], start=1):
        start = FIRST_EDGE_PS + EDGE_PS / 2 + (index - 0.25) * PERIOD_PS
        times += [start, start + settle_ps]
        volts += [volts[-1], value]
    return times, volts


def input_pins(code, values, common_mode=INPUT_CM):
    """(code, inp PWL, inn PWL) holding the differential inputs values (volts), one a clock cycle, for _deck."""
    times, volts = _staircase(values)
    volts = np.asarray(volts)
    return code, _pwl(times, common_mode + volts / 2), _pwl(times, common_mode - volts / 2)


def stop_ps(cycles):
    """End of a run of `cycles` clock cycles, just after its last decision is read."""
    return FIRST_EDGE_PS + EDGE_PS / 2 + (cycles - 1) * PERIOD_PS + LOOK_PS + TAIL_PS


def _deck(corner, slicers, cycles, extra="", step_ps=1.0):
    """One deck holding several slicers, each with its own code and input pair of sources.

    slicers is a list of (code, inp PWL, inn PWL), or (code, inp PWL, inn PWL,
    os_in, os_aux) with the offsets of the input and threshold pairs in volts.
    Each slicer has its own 50 ohm clock feed and input sources and is loaded
    by an sr_latch. step_ps is the largest time step.
    """
    stop = stop_ps(cycles)
    pulse_width = PERIOD_PS / 2 - EDGE_PS
    lines = ["* slicer measurement", spice.header(corner), spice.netlist(["slicer", "sr_latch"]),
             "Vdd     vdd   0     {vdd}",
             "Vss     vss   0     0",
             f"Vclk    ck    0     pulse(0 {{vdd}} {FIRST_EDGE_PS}p {EDGE_PS}p {EDGE_PS}p {pulse_width}p {PERIOD_PS}p)"]
    for index, (code, inp, inn, *offsets) in enumerate(slicers):
        mismatch = ""
        if offsets:
            os_in, os_aux = offsets
            mismatch = f" os_in={float(os_in):.6g} os_aux={float(os_aux):.6g}"
        lines += [f"Rck{index}    ck    clk{index}  50",
                  f"Vp{index}     sp{index}  0  {inp}",
                  f"Vn{index}     sn{index}  0  {inn}",
                  f"Rp{index}     sp{index}  inp{index}  50",
                  f"Rn{index}     sn{index}  inn{index}  50",
                  f"Xs{index}     inp{index} inn{index} clk{index} {code_pins(code)} outp{index} outn{index} vdd vss slicer"
                  f"{mismatch}",
                  f"Xl{index}     outp{index} outn{index} q{index} qb{index} vdd vss sr_latch"]
    vectors = " ".join(f"v(clk{index}) v(outp{index}) v(outn{index})" for index in range(len(slicers)))
    lines += [extra,
              f".tran 1p {stop:.1f}p" + (f" 0 {step_ps:g}p" if step_ps != 1.0 else ""),
              ".control",
              "set num_threads=1",
              "run",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata decisions.txt {vectors}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Waveform reading
# ----------------------------------------------------------------------------

def rising_edges(time, clock, vdd):
    """Times at which clock crosses vdd/2 going up, by linear interpolation."""
    half = vdd / 2
    above = clock >= half
    index = np.flatnonzero(~above[:-1] & above[1:])
    return time[index] + (half - clock[index]) * (time[index + 1] - time[index]) / (clock[index + 1] - clock[index])


def decisions(time, clock, outp, outn, vdd, look=LOOK_PS * 1e-12, margin=0.5):
    """One decision per rising clock edge: 1 where outp is below outn (input above threshold).

    A decision whose outputs are less than margin*vdd apart at the look
    instant is reported as -1, which callers treat as unresolved.
    """
    edges = rising_edges(time, clock, vdd)
    if edges.size == 0:
        raise SlicerError("the slicer clock never rises")
    at = edges + look
    at = at[at <= time[-1]]
    p = np.interp(at, time, outp)
    n = np.interp(at, time, outn)
    result = np.where(p < n, 1, 0)
    result[np.abs(p - n) < margin * vdd] = -1
    return edges[:at.size], result


def flip_interval(points, decided):
    """The narrowest pair of points known to hold the turn of the decisions from 0 to 1.

    Decisions are 1 (high), 0 (low) or -1 (unresolved). The first must be 0
    and the last 1. An unresolved decision, or a stretch where the decisions
    disagree with the order of the points, widens the interval to cover it.
    """
    points, decided = np.asarray(points, dtype=float), np.asarray(decided)
    if points.size != decided.size or points.size < 2:
        raise SlicerError("points and decisions differ in length or are too few")
    if decided[0] != 0 or decided[-1] != 1:
        raise SlicerError(f"no flip between {points[0] * 1e3:.2f} and {points[-1] * 1e3:.2f} mV "
                          f"(decisions {decided[0]} and {decided[-1]} at the ends)")
    first_not_low = np.flatnonzero(decided != 0)[0]
    last_not_high = np.flatnonzero(decided != 1)[-1]
    return points[first_not_low - 1], points[last_not_high + 1]


# ----------------------------------------------------------------------------
# Threshold against code
# ----------------------------------------------------------------------------

def threshold_curve(folder, codes=DEFAULT_CODES, corner=None, span=0.6, points=12, resolution_mv=0.05,
                    common_mode=INPUT_CM, step_ps=1.0, settle=1):
    """Threshold of the slicer in mV at its input (inp - inn) for each code.

    All codes run side by side in one deck, one slicer each, searched by
    search_thresholds with no offsets. A code whose threshold lies outside
    +-span, a bracket that keeps losing its flip, or a band of unresolved
    decisions that does not shrink, raises SlicerError. step_ps and settle
    are passed on to search_thresholds.
    """
    codes = [int(code) for code in codes]
    if not codes:
        raise SlicerError("no codes given")
    found = search_thresholds(folder, [(code, 0.0, 0.0) for code in codes], corner=corner, span=span,
                              points=points, resolution_mv=resolution_mv, common_mode=common_mode,
                              labels=[f"code {code}" for code in codes], step_ps=step_ps, settle=settle)
    return dict(zip(codes, found))


def search_thresholds(folder, parts, corner=None, span=0.6, points=12, resolution_mv=0.05, common_mode=INPUT_CM,
                      wide=None, rerun_done=True, labels=None, name="threshold", step_ps=1.0, options="",
                      centres=None, settle=1):
    """Threshold in mV at the input (inp - inn) of each slicer of parts, a list of (code, os_in, os_aux).

    The slicers run side by side in one deck. Every run holds `points`
    differential inputs, one per clock cycle, spread evenly over the bracket
    that still holds the flip, starting from +-span volts, and the bracket
    shrinks to the pair of inputs that straddle the flip. points may be a
    sequence, one entry a run and the last one repeated. A decision counts
    once its outputs are 0.1 vdd apart 50 ps after the clock edge. The result
    is the middle of a bracket narrower than resolution_mv. With wide (volts),
    a slicer whose flip lies outside +-span in its first run is searched again
    from +-wide. With rerun_done false, a slicer leaves the deck once its
    bracket is narrow enough. A threshold outside the widest bracket, a
    bracket that keeps losing its flip, or a band of unresolved decisions that
    does not shrink, raises SlicerError. The inputs sit at common_mode volts,
    step_ps is the largest time step of the runs, and options is added to
    every deck. centres (volts, one a slicer) moves each slicer's brackets,
    the first and the wide one, to be centred on an expected threshold;
    without it they are centred on zero. Each run holds its first input for
    `settle` cycles before the decisions that count.
    """
    parts = [(int(code), float(os_in), float(os_aux)) for code, os_in, os_aux in parts]
    if not parts:
        raise SlicerError("no slicers given")
    labels = list(labels) if labels is not None else [f"slicer {index} (code {part[0]})"
                                                     for index, part in enumerate(parts)]
    if len(labels) != len(parts):
        raise SlicerError("one label a slicer is needed")
    plan = [int(count) for count in np.atleast_1d(points)]
    if not plan or min(plan) < 2:
        raise SlicerError(f"a run needs at least two points, not {points!r}")
    if not isinstance(settle, (int, np.integer)) or isinstance(settle, bool) or settle < 0:
        raise SlicerError(f"settle must be a whole number of cycles, not {settle!r}")
    if centres is None:
        centres = [0.0] * len(parts)
    try:
        origin = [float(value) for value in centres]
    except (TypeError, ValueError) as error:
        raise SlicerError(f"garbled centres: {error}") from None
    if len(origin) != len(parts) or not np.all(np.isfinite(origin)):
        raise SlicerError(f"one finite centre a slicer is needed, not {centres!r}")
    vdd = spice.corner(corner or spice.current_corner())["vdd"]
    every = range(len(parts))
    low = {index: origin[index] - span for index in every}
    high = {index: origin[index] + span for index in every}
    narrowed = dict.fromkeys(every, False)
    widened = dict.fromkeys(every, 0)
    reach = dict.fromkeys(every, span)
    run = 0

    def open_slicers():
        return [index for index in every if high[index] - low[index] > resolution_mv * 1e-3]

    while open_slicers():
        if run >= 12:
            raise SlicerError("threshold search did not narrow in 12 runs")
        count = plan[min(run, len(plan) - 1)]
        running = list(every) if rerun_done else open_slicers()
        tried = {index: np.linspace(low[index], high[index], count + 2) for index in running}
        slicers = []
        for index in running:
            values = np.concatenate([[tried[index][0]] * settle, tried[index]])
            code, os_in, os_aux = parts[index]
            pins = input_pins(code, values, common_mode)
            slicers.append(pins if os_in == 0.0 and os_aux == 0.0 else pins + (os_in, os_aux))
        cycles = count + 2 + settle
        # A decision at the flip can collapse ngspice's time step at the larger steps
        # (seen at ff with doubled wire loads); the second run takes 1 ps steps.
        spice.run_or_again(_deck(corner, slicers, cycles, extra=options, step_ps=step_ps),
                           _deck(corner, slicers, cycles, extra=options, step_ps=min(step_ps, 1.0)),
                           folder, name=f"{name}{run}")
        table = spice.read_table(f"{folder}/decisions.txt")
        for column, index in enumerate(running):
            _, decided = decisions(table["time"], table[f"v(clk{column})"], table[f"v(outp{column})"],
                                   table[f"v(outn{column})"], vdd, margin=0.1)
            if decided.size < cycles:
                raise SlicerError(f"only {decided.size} decisions were read for {labels[index]}")
            outcome = decided[settle:cycles]
            try:
                new_low, new_high = flip_interval(tried[index], outcome)
            except SlicerError as error:
                width = high[index] - low[index]
                if wide is not None and not narrowed[index] and reach[index] < wide and \
                        (np.all(outcome == 0) or np.all(outcome == 1)):
                    reach[index] = wide
                    low[index], high[index] = origin[index] - wide, origin[index] + wide
                    continue
                # A decision within about a millivolt of the flip does not repeat from
                # one run to the next, so a narrow bracket that lost its flip is widened
                # around itself, three times at most, and searched again.
                if widened[index] >= 3 or width > 50 * resolution_mv * 1e-3:
                    raise SlicerError(f"{labels[index]}: {error}") from None
                widened[index] += 1
                middle = (low[index] + high[index]) / 2
                # A flip found near the edge of the first bracket may move just outside
                # it, so the widened bracket may reach as far as the wide one.
                limit = max(reach[index], wide or 0.0)
                low[index] = max(origin[index] - limit, middle - 4 * width)
                high[index] = min(origin[index] + limit, middle + 4 * width)
                continue
            if new_high - new_low >= high[index] - low[index] > resolution_mv * 1e-3:
                raise SlicerError(f"{labels[index]}: decisions leave {1e3 * (new_high - new_low):.2f} mV unresolved")
            low[index], high[index] = new_low, new_high
            narrowed[index] = True
        run += 1
    return [1e3 * (low[index] + high[index]) / 2 for index in every]


def _checked_curve(curve):
    if not isinstance(curve, dict) or len(curve) < 2:
        raise SlicerError("a threshold curve needs at least two codes")
    try:
        codes = np.array(sorted(int(code) for code in curve))
        millivolts = np.array([float(curve[code]) for code in codes])
    except (TypeError, ValueError, KeyError) as error:
        raise SlicerError(f"garbled threshold curve: {error}") from None
    if not np.all(np.isfinite(millivolts)):
        raise SlicerError("threshold curve holds a value that is not finite")
    if codes[0] < CODE_MIN or codes[-1] > CODE_MAX:
        raise SlicerError(f"threshold curve has codes outside {CODE_MIN}..{CODE_MAX}")
    if np.any(np.diff(millivolts) <= 0):
        raise SlicerError("threshold curve does not rise with the code")
    return codes, millivolts


def code_for(millivolts, curve):
    """The code whose threshold lies nearest to millivolts, interpolating the curve linearly.

    A target outside the thresholds of the curve's end codes raises SlicerError.
    """
    codes, thresholds = _checked_curve(curve)
    target = float(millivolts)
    if not thresholds[0] <= target <= thresholds[-1]:
        raise SlicerError(f"{target:.2f} mV lies outside the DAC range "
                          f"{thresholds[0]:.2f} to {thresholds[-1]:.2f} mV")
    every = np.arange(codes[0], codes[-1] + 1)
    estimate = np.interp(every, codes, thresholds)
    return int(every[np.argmin(np.abs(estimate - target))])


def step_mv(curve):
    """Mean DAC step in mV a code, the slope of a straight-line fit to the curve."""
    codes, thresholds = _checked_curve(curve)
    return float(np.polyfit(codes, thresholds, 1)[0])


def dac_range_mv(curve):
    """Lowest and highest threshold of the curve in mV, at its end codes."""
    _, thresholds = _checked_curve(curve)
    return float(thresholds[0]), float(thresholds[-1])


def local_steps_mv(curve, within_mv=None):
    """Step in mV a code between each pair of adjacent codes of the curve, keyed by the pair.

    With within_mv, only the pairs whose span reaches inside +-within_mv are
    kept, so a pair that straddles the edge of that window still counts.
    """
    codes, thresholds = _checked_curve(curve)
    window = np.inf
    if within_mv is not None:
        try:
            window = float(within_mv)
        except (TypeError, ValueError):
            window = np.nan
        if not (np.isfinite(window) and window > 0):
            raise SlicerError(f"window of {within_mv!r} mV is not a positive number")
    steps = {}
    for index in range(codes.size - 1):
        low, high = thresholds[index], thresholds[index + 1]
        if high <= -window or low >= window:
            continue
        steps[(int(codes[index]), int(codes[index + 1]))] = float((high - low) / (codes[index + 1] - codes[index]))
    if not steps:
        raise SlicerError(f"no pair of codes lies inside +-{within_mv} mV")
    return steps


# ----------------------------------------------------------------------------
# Sampling instant
# ----------------------------------------------------------------------------

def sample_delay_ps(folder, corner=None, swing=0.05, code=0, span_ps=(-30.0, 50.0), points=12, resolution_ps=0.1,
                    step_ps=1.0):
    """Delay from clk crossing vdd/2 to the instant at which the slicer samples its input.

    The input steps from -swing to +swing (differential) in 2 ps at a time
    offset from a rising clock edge. A step that lands well before the
    sampling instant is decided high and one that lands after it is decided
    low. The offset is searched as in threshold_curve, and the sampling
    instant is where the decision turns. The middle of the step is taken as
    its time. One slicer takes the trials of a run, one a cycle after two
    cycles held low, and its input falls back to -swing in each precharge.
    step_ps is the largest time step of the runs.
    """
    vdd = spice.corner(corner or spice.current_corner())["vdd"]
    low, high = span_ps
    if not RETURN_PS - PERIOD_PS + 3.0 < low < high < RETURN_PS - 1.0:
        raise SlicerError(f"a span of {span_ps!r} ps runs into the input's return to -swing")
    run = 0
    while high - low > resolution_ps:
        if run >= 8:
            raise SlicerError("sampling-instant search did not narrow in 8 runs")
        offsets = np.linspace(low, high, points + 2)

        # Latest step first: the cycle before each trial near the turn was then
        # decided low, as after the two settling cycles.
        order = offsets[::-1]
        planned = [FIRST_EDGE_PS + EDGE_PS / 2 + (SETTLE_CYCLES + place) * PERIOD_PS for place in range(order.size)]
        times, volts = [0.0], [-swing]
        for edge, offset in zip(planned, order):
            start, back = edge + offset - 1.0, edge + RETURN_PS
            times += [start, start + 2.0, back, back + 2.0]
            volts += [-swing, swing, swing, -swing]
        volts = np.asarray(volts)
        pins = (code, _pwl(times, INPUT_CM + volts / 2), _pwl(times, INPUT_CM - volts / 2))
        cycles = SETTLE_CYCLES + order.size
        spice.run(_deck(corner, [pins], cycles, step_ps=step_ps), folder, name=f"sample{run}")
        table = spice.read_table(f"{folder}/decisions.txt")
        edges, result = decisions(table["time"], table["v(clk0)"], table["v(outp0)"], table["v(outn0)"], vdd)
        if result.size < cycles:
            raise SlicerError(f"only {result.size} decisions were read in the sampling run, not {cycles}")

        # a late step is decided low, so the decisions fall with the offset
        decided = result[SETTLE_CYCLES:cycles][::-1]
        flipped = np.where(decided < 0, -1, 1 - decided)
        before, after = flip_interval(offsets, flipped)

        # the measured edge at the pin, not the source, is the reference
        shift = float(np.mean(edges[SETTLE_CYCLES:cycles] * 1e12 - np.asarray(planned)))
        low, high = before, after
        run += 1
    return (low + high) / 2 - shift
