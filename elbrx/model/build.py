# ============================================================================
# build.py   parameter set from the block simulations
# ============================================================================
import os
from numbers import Real
from pathlib import Path

import numpy as np

from elbrx import logic, spice, transmitter
from elbrx.channel import COUPLING_CAP
from elbrx.model import blocks, channel, clocks, eye, frontend, params as parameter_set, slicer, squelch

UI          = transmitter.UI
STEP        = UI / 16       # s, pulse samples; the spline between them moves no eye by a microvolt
TAIL        = 16e-9         # s, the shortest span of the pulse runs after the channel's delay and first echo
KEEP        = 1e-4          # the lane pair's pulse is kept where it exceeds this share of its peak
GAP         = 8e-9          # s, a quiet span that ends the kept pulse, so a twinax's echo is not stored
FLOOR       = KEEP / 2      # share of its peak that the pulse must settle to within its FFT window
LONGEST     = 1 << 17       # FFT points, 512 ns
LEAD        = 512           # FFT points ahead of the launch, 2 ns
FINE_SPAN   = 6e-9          # s after the lane pair's peak that the pulses keep every STEP
TAIL_RATIO  = 4             # STEPs between stored samples of the tail beyond it
QUANTUM     = 1e-8          # V a volt of EMF, the step of a stored pulse sample
TONE        = 4e9           # Hz, OOB burst tone
TX_JITTER   = 0.3e-12       # s rms, assumed for the far end, whose bench source is ideal
LEAKAGE_AT  = 1e9           # Hz

# Every pair's pulse shares the lane pair's window. Outside it each pair's
# pulse lies at the inverse FFT's floor of about 1e-4 of its peak, so a
# window drawn round all sixteen at that level follows the floor, not the
# pulses, and makes the parameter file half as large again.

# The FFT window spans the channel's first echo, so the echo is not folded
# back ahead of the main cursor, and it doubles until the pulse has settled
# to FLOOR over the second quarter of the window after its peak. On the
# model the twinax's skin loss leaves a tail still at 1e-4 of the peak 20 ns
# after it, which folded back would lie on the pulse's first samples. The
# echo of a twinax arrives 20 to 40 ns after the signal at about 1e-3 of
# the pulse's peak, and a stored window that reached it would make the
# cable's file several times larger, so the kept window ends at the first
# quiet span of GAP. GAP is longer than the board route's round trip, so
# the board route keeps its second echo, which lies 2.9 ns after a quiet
# span at ss and moved one pair's eye by 0.8 mV when it was left out. assemble(..., whole=True) keeps the whole FFT window
# for a check of the echo's effect.

# Beyond FINE_SPAN after the peak only every TAIL_RATIO-th sample is stored.
# On the model (one block run of the model bench at each corner) that moved
# no pair's eye by more than 0.003 mV on either channel and cut the cable's
# file to 0.52 of its size and the board route's to 0.86. The board route's
# echo arrives 3.9 ns after its peak, and a FINE_SPAN of 4 ns moved one
# pair's eye at ff by 0.012 mV.

# Each sample is stored as a whole number of QUANTUM, which the table's
# sample_quantum names. A sample is then off by at most QUANTUM / 2 of the
# EMF, 2.5 nV at the outer level's 0.5 V, so the few thousand samples of a
# pulse move an eye by less than 0.01 mV even when every error adds. Five
# significant digits, as stored before, left up to 5e-6 of the EMF on a
# peak of 0.4 and wrote every small tail sample in ten characters.

# Each run is turned round by LEAD points, so its first sample lies 2 ns
# ahead of the launch. A cable without its twinax delay reaches the pins
# within 0.3 ns, and its precursors would otherwise fold to the window's end.


class BuildError(ValueError):
    pass


def _complex(table, name):
    try:
        return np.asarray(table[f"{name}_re"], dtype=float) + 1j * np.asarray(table[f"{name}_im"], dtype=float)
    except KeyError:
        raise BuildError(f"the AC results hold no {name}") from None


# ----------------------------------------------------------------------------
# Pulse responses
# ----------------------------------------------------------------------------

def link_of(link=None, route_length=None):
    """The link of a build: a Link, a board route of the length given, or the board route."""
    if link is not None and route_length is not None:
        raise BuildError("give a link or a route length, not both")
    if isinstance(link, channel.Link):
        return link
    if link is None or (isinstance(link, Real) and not isinstance(link, bool)):
        try:
            return channel.board(route_length if link is None else link)
        except channel.ChannelModelError as error:
            raise BuildError(str(error)) from None
    raise BuildError(f"a link is an elbrx.model.channel.Link or a route length in m, not {link!r}")


def window(link):
    """FFT points of the pulse runs: the channel's delay, its first echo and TAIL after it, to a power of two."""
    link = link_of(link)
    span = link.delay_s() + link.echo_s() + TAIL
    return 1 << int(np.ceil(np.log2(span / STEP)))


def settled(main):
    """Whether a pulse on its FFT window stays within FLOOR of its peak over the second quarter window after it."""
    main = np.abs(np.asarray(main, dtype=float))
    peak = int(np.argmax(main))
    later = np.take(main, np.arange(peak + main.size // 4, peak + main.size // 2), mode="wrap")
    return bool(np.max(later) <= FLOOR * main[peak])


def fft_points(ac, link, lane_peak):
    """FFT points of the pulse runs: window(link), doubled until the lane pair's pulse has settled."""
    link = link_of(link)
    points = window(link)
    while True:
        count, f = channel.grid(STEP, points * STEP)
        main = channel.pulse(f, _pins(ac, "zin", f, link) * _carried(ac, f"k{lane_peak}_fe", f), STEP)
        if settled(main):
            return points
        if points >= LONGEST:
            raise BuildError(f"the pulse on the {link.name} has not settled to {FLOOR:.1e} of its peak "
                             f"in {LONGEST * STEP * 1e9:.0f} ns")
        points *= 2


def kept_span(main, keep=KEEP, margin=64, gap=GAP):
    """First and last index of the stored window: where main exceeds keep of its peak, round the peak.

    The span ends at the first run of more than gap below that level on
    either side of the peak, and margin samples are added at each end.
    """
    main = np.abs(np.asarray(main, dtype=float))
    if main.ndim != 1 or main.size < 2 or not np.all(np.isfinite(main)) or not main.max() > 0:
        raise BuildError("the lane pair's pulse is empty or not finite")
    above = np.flatnonzero(main > keep * main.max())
    peak = int(np.argmax(main))
    breaks = np.flatnonzero(np.diff(above) * STEP > gap)
    starts = np.concatenate([[0], breaks + 1])
    stops = np.concatenate([breaks, [above.size - 1]])
    run = int(np.searchsorted(above[starts], peak, side="right")) - 1
    return max(0, int(above[starts[run]]) - margin), min(main.size, int(above[stops[run]]) + margin)


def _carried(ac, name, f):
    """A measured AC response carried onto the FFT frequencies f, zero above the sweep."""
    frequency = np.asarray(ac["frequency_hz"], dtype=float)
    inside = (f <= frequency[-1])
    values = _complex(ac, name)
    result = np.zeros(f.size, dtype=complex)
    result[inside] = frontend.response(frequency, values.real, values.imag, f[inside])
    return result


def _pins(ac, impedance_name, f, link):
    """Pin voltage over the far end's EMF, the pins loaded by the input impedance of the AC results."""
    frequency = np.asarray(ac["frequency_hz"], dtype=float)
    inside = (f <= frequency[-1])
    impedance = _complex(ac, impedance_name)
    load = frontend.response(frequency, impedance.real, impedance.imag, f[inside])
    result = np.zeros(f.size, dtype=complex)
    result[inside] = channel.pin_transfer(f[inside], load, chain=link.abcd(f[inside]))
    return result


def stored(samples, fine):
    """A pulse run as stored: its first fine samples, then every TAIL_RATIO-th, in whole QUANTUM."""
    samples = np.asarray(samples, dtype=float)
    fine = min(int(fine), samples.size)
    tail = np.arange(fine - 1 + TAIL_RATIO, samples.size, TAIL_RATIO)
    return np.round(np.concatenate([samples[:fine], samples[tail]]) / QUANTUM).astype(np.int64)


def pulses(ac, link, lane_peak, whole=False, points=None):
    """Pulse responses of one launched unit-EMF symbol at the slicer inputs and the squelch gates.

    Each code pair has its own, with and without the ctle shunt. The
    shunted chain has its own input impedance; its other pairs take the
    lane chain's ratio of shunted to plain response. whole keeps the whole
    FFT window in place of the lane pair's kept span. points is the FFT
    window's, fft_points' unless given.
    """
    link = link_of(link)
    points = fft_points(ac, link, lane_peak) if points is None else points
    count, f = channel.grid(STEP, points * STEP)
    spectra = {}

    def carried(name):
        return _carried(ac, name, f)

    pin = _pins(ac, "zin", f, link)
    pin_shunted = _pins(ac, "zin_f", f, link)
    lane = carried(f"k{lane_peak}_fe")
    shunted = carried("f_fe")
    ratio = np.divide(shunted, lane, out=np.zeros_like(lane), where=np.abs(lane) > 0)
    for pair in range(frontend.PAIRS):
        plain = carried(f"k{pair}_fe")
        spectra[f"peak{pair}"] = pin * plain
        spectra[f"shunt{pair}"] = pin_shunted * plain * ratio
    spectra["gate"] = pin * carried("gate")
    spectra["pins"] = pin

    responses = {name: np.roll(channel.pulse(f, spectrum, STEP), LEAD) for name, spectrum in spectra.items()}
    main = responses[f"peak{lane_peak}"]
    first, last = (0, count) if whole else kept_span(main)
    tone_index = int(np.argmin(np.abs(f - TONE)))
    lane_tone = spectra[f"peak{lane_peak}"][tone_index]
    result = {"step_s": STEP, "start_s": (first - LEAD) * STEP,
              "pin_delay_s": float((np.argmax(responses["pins"]) - LEAD) * STEP),
              "tone_gain": float(np.abs(lane_tone)), "tone_phase": float(np.angle(lane_tone)),
              "pin_tone_gain": float(np.abs(pin[tone_index])),
              "gate_tone_gain": float(np.abs(carried("gate")[tone_index]))}
    fine = min(last - first, int(np.argmax(np.abs(main[first:last]))) + int(round(FINE_SPAN / STEP)))
    result["fine_count"] = fine
    result["tail_step_s"] = TAIL_RATIO * STEP
    result["sample_quantum"] = QUANTUM
    for name in ([f"peak{pair}" for pair in range(frontend.PAIRS)] + [f"shunt{pair}" for pair in range(frontend.PAIRS)]
                 + ["gate"]):
        result[name] = stored(responses[name][first:last], fine)
    index = int(np.argmin(np.abs(f - LEAKAGE_AT)))
    result["leakage"] = float(np.abs(spectra[f"shunt{lane_peak}"][index] / spectra[f"peak{lane_peak}"][index]))
    return result


def node_pulses(ac, link, lane_peak, table, points=None):
    """Pulse responses of the lane chain at the pins, after rx_term and after the ctle.

    They share the window and sampling of the stored pulses in table, as
    pulses made them. ctle is the lane's pair's; ctle0..3 are each ctle
    code's, with ctle2 at its flat code.
    """
    link = link_of(link)
    points = fft_points(ac, link, lane_peak) if points is None else points
    count, f = channel.grid(STEP, points * STEP)
    start, fine = table["start_s"], table.get("fine_count", len(table[f"peak{lane_peak}"]))
    length = fine + (len(table[f"peak{lane_peak}"]) - fine) * TAIL_RATIO
    first = int(round(start / STEP)) + LEAD
    if first < 0 or length < 8 or first + length > count:
        raise BuildError(f"a window of {length} samples from {start * 1e12:.1f} ps does not fit the pulse runs")
    pin = _pins(ac, "zin", f, link)
    spectra = {"pins": pin, "rx_term": pin * _carried(ac, "term_out", f),
               "ctle": pin * _carried(ac, f"k{lane_peak}_ct", f)}
    for code in range(frontend.CODES):
        spectra[f"ctle{code}"] = pin * _carried(ac, f"k{code}_ct", f)
    return {name: stored(np.roll(channel.pulse(f, spectrum, STEP), LEAD)[first:first + length], fine)
            for name, spectrum in spectra.items()}


# ----------------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------------

def pair_curves(ac):
    """8 GHz boost over DC in dB and peak frequency in GHz of the front end, pins to slicer inputs, at each pair."""
    frequency = np.asarray(ac["frequency_hz"], dtype=float)
    boost, peak = [], []
    for pair in range(frontend.PAIRS):
        gain = np.abs(_complex(ac, f"k{pair}_fe"))
        boost.append(frontend.boost_db(frequency, gain))
        peak.append(frontend.peak_ghz(frequency, gain))
    return boost, peak


def frontend_section(ac, sweep, dc, noise_v, link, lane_peak):
    """The front end's tables; noise_v holds the noise at the slicer inputs at each code pair."""
    if len(noise_v) != frontend.PAIRS:
        raise BuildError(f"{len(noise_v)} noise readings for {frontend.PAIRS} code pairs")
    slope, table_in, table_out = frontend.compression_table(sweep["pin_v"], sweep["out_v"])
    magnitudes, positive, negative = frontend.trim_table(dc["trim_values"], dc["trim_mv"])

    cm_pin = np.asarray(sweep["cm_pin_v"]).reshape(-1, 3)
    cm_out = np.asarray(sweep["cm_out_v"]).reshape(-1, 3)
    cm = np.asarray(sweep["cm_v"]).reshape(-1, 3)[:, 1]
    gain = (cm_out[:, 2] - cm_out[:, 0]) / (cm_pin[:, 2] - cm_pin[:, 0])
    offset = 1e3 * cm_out[:, 1]
    order = np.argsort(cm)
    cm, gain, offset = cm[order], gain[order], offset[order]
    settled = dc["cm_open_v"]
    gain = gain / np.interp(settled, cm, gain)
    offset = offset - np.interp(settled, cm, offset)

    line_resistance = link_of(link).line_resistance()
    start, final, tau = frontend.charging(settled, dc["cm_resistance"], line_resistance, COUPLING_CAP)
    boost, peak = pair_curves(ac)
    # A chain that never reaches the output where compression is judged has no such figure.
    reach = frontend.reach(sweep["pin_v"], sweep["out_v"])
    judged = {}
    if reach >= frontend.OUTPUT_LIMIT:
        judged["compression_pct"] = frontend.compression(sweep["pin_v"], sweep["out_v"])
    return {
        "lane_peak": lane_peak,
        "frequency_hz": ac["frequency_hz"],
        "dc_gain": slope,
        "reach_mv": 1e3 * reach,
        **judged,
        "compression_in_mv": table_in, "compression_out_mv": table_out,
        "ctle_offset_gain": frontend.offset_gain(dc["os_values"], dc["ctle_os_mv"], table_in, table_out),
        "ctle2_offset_gain": frontend.offset_gain(dc["os_values"], dc["ctle2_os_mv"], table_in, table_out),
        "cml_offset_gain": frontend.offset_gain(dc["os_values"], dc["cml_os_mv"], table_in, table_out),
        "trim_magnitude": magnitudes, "trim_positive_mv": positive, "trim_negative_mv": negative,
        "cal_null_mv": 1e3 * float(np.max(np.abs(sweep["null_v"]))),
        "cal_offset_mv": 1e3 * float(np.mean(sweep["null_v"])),
        "noise_mv": 1e3 * noise_v[lane_peak],
        "pair_noise_mv": [1e3 * value for value in noise_v],
        "pair_boost_db": boost, "pair_peak_ghz": peak,
        "cm_v": cm, "cm_gain": gain, "cm_offset_mv": offset,
        "ctle2_power_mw": dc["power_mw"]["ctle2_mw"], "ctle2_cm_v": dc["ctle2_cm_v"],
        "cm_resistance_ohm": dc["cm_resistance"], "line_resistance_ohm": line_resistance,
        "power_up_start_v": start, "power_up_final_v": final, "power_up_tau_s": tau,
    }


def slicer_section(curve, skipped, offsets, noise, sample_ps, clock, vdd):
    codes = sorted(curve)
    try:
        gain, aux_gain = (slicer.offset_gain(list(offsets[pair]), [offsets[pair][value] for value in offsets[pair]])
                          for pair in ("os_in", "os_aux"))
    except (KeyError, TypeError) as error:
        raise BuildError(f"slicer offset readings lack os_in or os_aux: {error}") from None
    window = slicer.integration_window(noise["capacitance_f"], noise["current_a"], clock["slew_v_s"], vdd)
    return {"codes": codes, "threshold_mv": [curve[code] for code in codes], "skipped_codes": list(skipped),
            "offset_gain": gain, "aux_offset_gain": aux_gain, "noise_mv": slicer.decision_noise_mv(noise["density_v"], window),
            "density_v": noise["density_v"], "window_s": window, "capacitance_f": noise["capacitance_f"],
            "current_a": noise["current_a"], "sample_delay_s": 1e-12 * sample_ps}


def clock_section(insertion, noise, vdd):
    return {"insertion_s": insertion["insertion_s"], "source_to_slicer_s": insertion["source_to_slicer_s"],
            "slew_v_s": insertion["slew_v_s"], "pin_slew_v_s": insertion["pin_slew_v_s"],
            "jitter_s": clocks.jitter_s(noise["density_v"], insertion["pin_slew_v_s"], vdd),
            "tx_jitter_s": TX_JITTER}


def comparator_threshold(read, decisions):
    """The comparator's own threshold on its input, from decisions beside a read input with added offsets.

    read is the comparator input (V) that the deciding parts shared, and
    decisions maps each os_cmp (V) to whether the part read active. Active
    parts must all have smaller offsets than quiet ones; the threshold lies
    read less the offset midway between the two nearest.
    """
    active = [offset for offset, high in decisions.items() if high]
    quiet = [offset for offset, high in decisions.items() if not high]
    if not active or not quiet or max(active) >= min(quiet):
        raise BuildError(f"the calibration decisions {decisions} show no single flip")
    if not np.isfinite(read):
        raise BuildError(f"the comparator input beside the calibration decisions, {read!r}, is not finite")
    crossing = (max(active) + min(quiet)) / 2
    return float(read - crossing)


def swap_gain(z, zero, swapped):
    """Comparator input with the pairs swapping over that of the DC runs, from two trim codes in calibration.

    swapped maps each trim code to its comparator input (V) averaged over a
    settled stretch of a transient run. A pair's drain swings between outm and
    outr at every swap edge and kicks its gates, which loads the two filter
    nodes against each other, so every differential input reads smaller than
    in the DC runs, where the pairs hold still.
    """
    if len(swapped) != 2 or any(f"t{code}" not in z for code in swapped):
        raise BuildError(f"the swapped squelch runs {sorted(swapped)} are not two trim codes of the DC runs")
    low, high = sorted(swapped)
    static = float(z[f"t{high}"][zero] - z[f"t{low}"][zero])
    gain = (swapped[high] - swapped[low]) / static if static > 0 else float("nan")
    if not 0.3 < gain <= 1.2:
        raise BuildError(f"the swapped squelch's gain over its DC runs, {gain:.3f}, is not plausible")
    return float(gain)


def squelch_section(dc, ac, decisions, read, swapped, gate_gain, middle):
    gate = np.asarray(dc["pins_v"], dtype=float)
    zero = int(np.argmin(np.abs(gate)))
    z = {name: np.asarray(values, dtype=float) for name, values in dc["z_v"].items()}
    gain = swap_gain(z, zero, swapped)
    z = {name: gain * values for name, values in z.items()}
    codes = sorted([middle] + [int(name[1:]) for name in z if name.startswith("t")])
    trim_z = [float(z["r0"][zero]) if code == middle else float(z[f"t{code}"][zero]) for code in codes]
    cal_z = float(np.mean(z["cal"]))
    comparator = comparator_threshold(read, decisions)
    tau = squelch.time_constant(ac["frequency_hz"], ac["filter"])
    section = {"gate_v": gate, "middle_code": middle, "trim_codes": codes, "trim_z_v": trim_z,
               "cal_z_v": cal_z, "cal_isolation_v": float(np.ptp(z["cal"])), "comparator_v": comparator,
               "tau_s": tau, "cm_v": dc["cm_v"], "swap_gain": gain}
    for ref in range(4):
        section[f"z_ref{ref}"] = z[f"r{ref}"]
        section[f"cm_z_ref{ref}"] = gain * np.asarray(dc["cm_z_v"][f"r{ref}"], dtype=float)

    calibrated = max(code for code in range(64)
                     if cal_z + squelch.trim_shift(code, codes, trim_z, middle) - comparator <= 0)
    shift = squelch.trim_shift(calibrated, codes, trim_z, middle) - comparator
    section["calibrated_code"] = calibrated
    section["threshold_ppd"] = [squelch.threshold_ppd(gate, z[f"r{ref}"], gate_gain, shift) for ref in range(4)]
    idle = float(np.interp(0.0, gate, z["r2"])) + shift
    burst = squelch.tone(gate, z["r2"], 0.2, gate_gain) + shift
    section["on_delay_s"], section["off_delay_s"] = squelch.switching_delays(idle, burst, tau)
    return section


# ----------------------------------------------------------------------------
# Eye and error rate
# ----------------------------------------------------------------------------

def lane_eye(params, pair=None):
    """Noise-free eye of the model at the slicer inputs for the lane's pattern, measured as the lane does.

    pair is the code pair, lane_peak unless given. The alignment search is
    centred on the pair's own pulse peak, so it follows the channel's delay.
    """
    pair = params["frontend"]["lane_peak"] if pair is None else pair
    symbols, launch, emf = eye.lane_pattern()
    time, volts = eye.model_waveform(params, emf, launch, pair)
    peak_time = eye.stored_pulse(params, f"peak{pair}").peak_time()
    return eye.lane_eye(time, volts, symbols, launch, peak_time), time, volts


def pair_noise_mv(params, pair):
    """Noise at the slicer inputs at a code pair: the front end's at that pair and the slicer's, in mV rms."""
    return float(np.hypot(params["frontend"]["pair_noise_mv"][pair], params["slicer"]["noise_mv"]))


def error_rate(params, found, pair=None):
    """Stated noise and jitter, and log10 of the bit error rate at the midpoint thresholds of the eye.

    found is the eye at code pair pair, lane_peak unless given.
    """
    table = params["frontend"]
    pair = table["lane_peak"] if pair is None else pair
    noise = pair_noise_mv(params, pair)
    jitter = float(np.hypot(params["clocks"]["jitter_s"], params["clocks"]["tx_jitter_s"]))
    rate = eye.log10_error_rate(eye.stored_pulse(params, f"peak{pair}"), found["delay"],
                                [1e3 * value for value in found["thresholds"]], noise, jitter,
                                table["compression_in_mv"], table["compression_out_mv"])
    return noise, jitter, rate


def checked_pair(pair):
    if isinstance(pair, bool) or not isinstance(pair, (int, np.integer)) or not 0 <= pair < frontend.PAIRS:
        raise BuildError(f"a code pair is a whole number from 0 to {frontend.PAIRS - 1}, not {pair!r}")
    return int(pair)


def eye_section(params, pair):
    """The model's eye and error rate at one code pair (ctle_peak + 4 * ctle2_peak), as [eye] holds them at lane_peak.

    The eye centre is that pair's own, found as the lane finds it.
    """
    pair = checked_pair(pair)
    found, _, _ = lane_eye(params, pair)
    noise, jitter, rate = error_rate(params, found, pair)
    return {"height_mv": 1e3 * found["height"], "width_ui": found["width_ui"], "delay_s": found["delay"],
            "levels_mv": [1e3 * value for value in found["levels"]],
            "thresholds_mv": [1e3 * value for value in found["thresholds"]],
            "noise_mv": noise, "jitter_s": jitter, "ber_exponent": -rate}


# ----------------------------------------------------------------------------
# Code pairs and the ladder
# ----------------------------------------------------------------------------

def pair_row(params, pair, found=None):
    """The figures of one code pair that the ladder is chosen from.

    The post-cursors are shares of the main cursor at the pair's own eye
    centre, the quantities that the walk's two counts follow. found is the
    pair's eye_section, made here unless given.
    """
    pair = checked_pair(pair)
    found = eye_section(params, pair) if found is None else found
    first, second = eye.post_cursors(eye.stored_pulse(params, f"peak{pair}"), found["delay_s"])
    table = params["frontend"]
    return {"pair": pair, "codes": frontend.pair_codes(pair), "first": first, "second": second,
            "sum": abs(first) + abs(second), "ber_exponent": found["ber_exponent"],
            "height_mv": found["height_mv"], "width_ui": found["width_ui"],
            "boost_db": float(table["pair_boost_db"][pair]), "peak_ghz": float(table["pair_peak_ghz"][pair]),
            "noise_mv": float(table["pair_noise_mv"][pair])}


def valleys(values):
    """Local minima along a sequence: runs of equal values lower than every neighbour, the ends included."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 1 or not np.all(np.isfinite(values)):
        raise BuildError("a sequence of finite values is needed")
    runs = values[np.concatenate([[True], np.diff(values) != 0])]
    lower_left = np.concatenate([[True], runs[1:] < runs[:-1]])
    lower_right = np.concatenate([runs[:-1] < runs[1:], [True]])
    return int(np.sum(lower_left & lower_right))


def ladder_figures(rows, ladder):
    """The figures of a ladder of (ctle_peak, ctle2_peak) rungs, from the rows of every pair.

    The top rung's 8 GHz boost, the smallest rise of that boost from rung to
    rung, the lowest and highest peak frequency over the rungs, and the local
    minima of the summed post-cursor magnitudes along the ladder.
    """
    if len(ladder) < 2:
        raise BuildError(f"a ladder of {len(ladder)} rungs has no step")
    if [row.get("pair") for row in rows] != list(range(frontend.PAIRS)):
        raise BuildError(f"the ladder needs the rows of all {frontend.PAIRS} code pairs in order")
    try:
        rungs = [rows[frontend.pair_index(ctle, ctle2)] for ctle, ctle2 in ladder]
    except (TypeError, ValueError) as error:
        raise BuildError(f"the ladder {ladder!r} is not a list of (ctle_peak, ctle2_peak): {error}") from None
    boost = np.array([row["boost_db"] for row in rungs])
    peak = [row["peak_ghz"] for row in rungs]
    return {"ladder_top_boost_db": float(boost[-1]), "ladder_boost_rise_min_db": float(np.min(np.diff(boost))),
            "ladder_peak_min_ghz": float(min(peak)), "ladder_peak_max_ghz": float(max(peak)),
            "ladder_sum_minima": valleys([row["sum"] for row in rungs])}


def corner_facts(corner):
    """The corner as a run sees it: the sign-off settings where they are given, else the locked corner."""
    entry = spice.corner(corner)
    result = {"corner": corner, "process": os.environ.get("SIGNOFF_PROCESS", entry["process"]),
              "vdd": float(os.environ.get("SIGNOFF_VDD", entry["vdd"])),
              "temp": float(os.environ.get("SIGNOFF_TEMP", entry["temp"]))}
    for key, value in entry["params"].items():
        result[key] = float(os.environ.get(f"SIGNOFF_{key.upper()}", value))
    return result


def channel_section(link):
    """[channel]: the far end's symbol and the link's name, length and delays."""
    section = {"ui_s": UI, "outer_emf_v": 2 * transmitter.OUTER, "edge_s": transmitter.EDGE,
               "tx_pad_f": transmitter.PAD, "name": link.name, "length_m": link.length_m, "delay_s": link.delay_s()}
    if link.kind == "cable":
        section["twinax_delay_s"] = link.twinax_delay_s()
        section["delay_included"] = link.delay
    return section


def assemble(raw, run, link=None, lane_peak=frontend.LANE_PEAK, route_length=None, whole=False):
    """The whole parameter set from the raw block results; run holds the corner's facts.

    link is an elbrx.model.channel.Link, the board route at its own length
    when None; route_length gives the board route another length. whole
    keeps the pulses' whole FFT window, for a check of the channel's echo.
    """
    link = link_of(link, route_length)
    vdd = run["vdd"]
    params = {"run": dict(run)}
    params["channel"] = channel_section(link)
    params["frontend"] = frontend_section(raw["frontend_ac"], raw["frontend_sweep"], raw["frontend_dc"],
                                          raw["frontend_noise_v"], link, lane_peak)
    points = fft_points(raw["frontend_ac"], link, lane_peak)
    params["pulse"] = pulses(raw["frontend_ac"], link, lane_peak, whole=whole, points=points)
    params["pulse"] |= node_pulses(raw["frontend_ac"], link, lane_peak, params["pulse"], points=points)
    params["clocks"] = clock_section(raw["clock_insertion"], raw["clock_noise"], vdd)
    params["slicer"] = slicer_section(raw["slicer_curve"], raw["slicer_skipped"], raw["slicer_offsets"],
                                      raw["slicer_noise"], raw["slicer_sample_ps"], raw["clock_insertion"], vdd)
    params["squelch"] = squelch_section(raw["squelch_dc"], raw["squelch_ac"], raw["squelch_decisions"],
                                        raw["squelch_decision_z"], raw["squelch_swapped_z"],
                                        params["pulse"]["gate_tone_gain"], raw["squelch_middle"])

    params["eye"] = eye_section(params, lane_peak)
    params["pulse"]["sample_s"] = params["eye"]["delay_s"]
    return params


# ----------------------------------------------------------------------------
# Corner runs
# ----------------------------------------------------------------------------

FILES = {"board": "model_params.toml", "cable": "model_params_cable.toml"}


def first_pairs():
    """The code pair that each channel's parts start from: CONTROL's reset rung, and the cable's that firmware writes."""
    return {"board": frontend.LANE_PEAK, "cable": frontend.pair_index(*logic.LADDER[logic.CABLE_FIRST_RUNG])}


def default_links():
    return {"board": channel.board(), "cable": channel.cable()}


def corner_models(folder, corner, generator, workers=blocks.WORKERS, report=print, links=None):
    """Block simulations of the corner, run once, and the parameter set of each channel built from them.

    links maps a name of FILES to its Link, the board route and the cable
    at their own lengths unless given. Each set's lane_peak is its
    channel's first pair. Returns {name: (model, path)}, each set written
    to its file in folder.
    """
    links = default_links() if links is None else dict(links)
    checked_links(links)
    return models_from(corner_raw(folder, corner, workers, report), folder, corner, generator, links)


def checked_links(links):
    unknown = [name for name in links if name not in FILES]
    if unknown or not links:
        raise BuildError(f"parameter sets are made for {', '.join(FILES)}, not {unknown or 'none'}")
    for name, link in links.items():
        if not isinstance(link, channel.Link) or link.kind != name:
            raise BuildError(f"the {name} parameter set needs a {name} Link, not {link!r}")


def corner_raw(folder, corner, workers=blocks.WORKERS, report=print):
    """The block simulations of the corner in folder/blocks, with their CPU and wall times reported."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    raw = blocks.run_all(folder / "blocks", corner, workers=workers, report=report)
    report(f"# block simulations: {raw['cpu_s']:.0f} CPU s on {workers} ngspice runs side by side")
    report("# wall s a task: " + ", ".join(f"{name} {value:.0f}" for name, value in sorted(raw["task_s"].items())))
    return raw


def models_from(raw, folder, corner, generator, links=None):
    """The parameter set of each link from one set of block results, each saved in folder."""
    folder = Path(folder)
    links = default_links() if links is None else dict(links)
    checked_links(links)
    folder.mkdir(parents=True, exist_ok=True)
    facts = corner_facts(corner) | {"block_cpu_s": round(raw["cpu_s"], 1)}
    root = spice.ROOT.resolve()
    where = folder.resolve()
    shown = where.relative_to(root) if where.is_relative_to(root) else where
    found = {}
    for name, link in links.items():
        model = assemble(raw, facts, link, lane_peak=first_pairs()[name])
        path = folder / FILES[name]
        parameter_set.save(path, model, f"# generated by {generator} from the block simulations in {shown}, "
                                        f"corner {corner}, channel {link.name}, settings {settings(facts)}")
        found[name] = (model, path)
    return found


def corner_model(folder, corner, generator, workers=blocks.WORKERS, report=print):
    """Block simulations of the corner, the board route's parameter set built from them and its file in folder.

    Returns the parameter set and the path of model_params.toml.
    """
    return corner_models(folder, corner, generator, workers, report, links={"board": channel.board()})["board"]


def settings(facts):
    """The settings of a run that differ from its locked corner, as name=value, or 'as locked'."""
    entry = spice.corner(facts["corner"])
    locked = {"process": entry["process"], "vdd": float(entry["vdd"]), "temp": float(entry["temp"]),
              **{key: float(value) for key, value in entry["params"].items()}}
    changed = [f"{key}={facts[key]:g}" if isinstance(facts[key], float) else f"{key}={facts[key]}"
               for key in locked if facts[key] != locked[key]]
    return " ".join(changed) or "as locked"
