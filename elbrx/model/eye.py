# ============================================================================
# eye.py   waveform, eye and error rate at the slicer inputs
# ============================================================================
import numpy as np
from scipy.interpolate import CubicSpline
from scipy.special import log_ndtr, logsumexp

from elbrx import measure, transmitter
from elbrx.model import frontend

UI          = transmitter.UI
FINE        = 128           # waveform samples a symbol
LEAD        = 16            # the lane's pattern
TRAIL       = 56
FIRST_PASS  = 64
CHECKED     = 127
STEP        = 0.5e-12
SEARCH_SPAN = 8 * UI        # s, how far either side of the pulse's own peak the alignment search runs
JITTER_TAPS = 9             # points of the sampling-instant distribution
HISTOGRAM   = 0.05          # mV, bin of the inter-symbol interference distribution
LN10        = np.log(10.0)


class EyeError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Pulse and waveform
# ----------------------------------------------------------------------------

class Pulse:
    """A stored pulse response: samples every `step` from `start` after the launch of the symbol.

    When fine is given, only the first fine samples are `step` apart and
    the rest, the pulse's tail, are `tail_step` apart.
    """

    def __init__(self, samples, step, start, fine=None, tail_step=None):
        samples = np.asarray(samples, dtype=float)
        if samples.ndim != 1 or samples.size < 8 or not np.all(np.isfinite(samples)):
            raise EyeError("a pulse response needs at least 8 finite samples")
        if not step > 0:
            raise EyeError(f"pulse step {step!r} is not positive")
        self.samples, self.step, self.start = samples, float(step), float(start)
        times = self.start + self.step * np.arange(samples.size)
        if fine is not None and fine < samples.size:
            if isinstance(fine, bool) or not isinstance(fine, (int, np.integer)) or fine < 8:
                raise EyeError(f"a pulse needs at least 8 fine samples, not {fine!r}")
            if tail_step is None or not tail_step >= step:
                raise EyeError(f"the tail's step {tail_step!r} is not at least the pulse's {step!r}")
            times[fine:] = times[fine - 1] + float(tail_step) * np.arange(1, samples.size - fine + 1)
        self.times = times
        self.stop = float(times[-1])
        self._spline = CubicSpline(times, samples)

    def __call__(self, time):
        time = np.asarray(time, dtype=float)
        inside = (time >= self.start) & (time <= self.stop)
        return np.where(inside, self._spline(np.clip(time, self.start, self.stop)), 0.0)

    def cursors(self, instant, ui=UI):
        """Samples at instant + j*ui for every j that reaches into the pulse, and the index of j = 0."""
        before = int(np.floor((instant - self.start) / ui))
        after = int(np.floor((self.stop - instant) / ui))
        return self(instant + ui * np.arange(-before, after + 1)), before

    def peak_time(self):
        """Time of the largest sample after the launch, which carries the channel's delay."""
        return float(self.times[int(np.argmax(self.samples))])


def post_cursors(pulse, instant, ui=UI):
    """First and second post-cursor as shares of the main cursor at instant."""
    cursors, main = pulse.cursors(instant, ui)
    if main + 2 >= cursors.size or not cursors[main] > 0:
        raise EyeError(f"the pulse has no positive main cursor with two after it at {instant * 1e12:.1f} ps")
    return float(cursors[main + 1] / cursors[main]), float(cursors[main + 2] / cursors[main])


def linear_waveform(pulse, emf, launch, ui=UI, fine=FINE, stop=None):
    """Superposed pulse responses of symbols with EMF emf[k] launched at launch[k], on a grid of ui/fine.

    launch must lie on whole symbols from the first; returns time and volts.
    """
    emf, launch = np.asarray(emf, dtype=float), np.asarray(launch, dtype=float)
    if emf.shape != launch.shape or emf.size < 1:
        raise EyeError("symbols and launch times differ in length")
    offsets = (launch - launch[0]) / ui
    if not np.allclose(offsets, np.round(offsets), atol=1e-6):
        raise EyeError("launch times are not whole symbols apart")
    step = ui / fine
    first = int(np.floor(launch[0] / step))
    shape = pulse(np.arange(int(np.ceil(pulse.stop / step)) + 2) * step - (launch[0] - first * step))
    stop = stop if stop is not None else launch[-1] + pulse.stop
    count = int(np.ceil(stop / step)) + 1
    time = np.arange(count) * step
    volts = np.zeros(count)
    for value, offset in zip(emf, np.round(offsets).astype(int)):
        begin = first + offset * fine
        if begin >= count:
            break
        end = min(count, begin + shape.size)
        volts[begin:end] += value * shape[:end - begin]
    return time, volts


def slicer_volts(linear_v, table_in, table_out, offset_mv=0.0, trim_mv=0.0):
    """Slicer-input voltage from the linear response: input offset, compression, then trim."""
    return 1e-3 * (frontend.compress(1e3 * np.asarray(linear_v) + offset_mv, table_in, table_out) + trim_mv)


def stored_pulse(params, name):
    """A pulse response of the parameter set: peak0..15 and shunt0..15 by code pair, or gate.

    Samples are whole numbers of sample_quantum where the table names one,
    as the model's build stores them, and plain values otherwise.
    """
    table = params["pulse"]
    quantum = table.get("sample_quantum", 1.0)
    if isinstance(quantum, bool) or not isinstance(quantum, (int, float)) or not 0 < quantum < float("inf"):
        raise EyeError(f"the pulse's sample_quantum {quantum!r} is not a positive number")
    samples = np.asarray(table[name], dtype=float) * quantum
    return Pulse(samples, table["step_s"], table["start_s"], table.get("fine_count"), table.get("tail_step_s"))


def model_waveform(params, emf, launch, pair=None, offset_mv=0.0, trim_mv=0.0, stop=None):
    """Noise-free differential voltage (V) at the slicer inputs for symbols of EMF emf (V) launched at launch (s).

    pair is the code pair, lane_peak unless given. The waveform runs past the
    pulse's own peak after the last launch by the alignment search's span,
    so it covers the last symbol on a channel of any delay.
    """
    table = params["frontend"]
    pair = table["lane_peak"] if pair is None else pair
    launch = np.asarray(launch, dtype=float)
    pulse = stored_pulse(params, f"peak{pair}")
    time, linear = linear_waveform(pulse, emf, launch,
                                   stop=stop if stop is not None else launch[-1] + pulse.peak_time() + SEARCH_SPAN)
    return time, slicer_volts(linear, table["compression_in_mv"], table["compression_out_mv"], offset_mv, trim_mv)


def lane_pattern(lead=LEAD, trail=TRAIL):
    """Symbols, launch times and EMF of the lane's far-end transmitter."""
    _, sent = transmitter.far_end(lead=lead, trail=trail, tp="txp", tn="txn")
    symbols = np.array([symbol.level for symbol in sent])
    launch = np.array([symbol.time for symbol in sent])
    emf = 2 * transmitter.level_voltage(symbols)
    return symbols, launch, emf


# ----------------------------------------------------------------------------
# Eye as the lane measures it
# ----------------------------------------------------------------------------

def lane_eye(time, volts, symbols, launch, peak_time, first=LEAD, ui=UI):
    """The lane bench's two eye measurements on a waveform at the slicer inputs.

    The main cursor is searched within SEARCH_SPAN of peak_time, the time
    from launch to the peak of the pulse response, which carries the
    channel's delay. The first 64 checked symbols give the levels and the
    eye centre, the thresholds go to the midpoints of those levels, and all
    127 are measured against them.
    """
    window = slice(first, first + FIRST_PASS)
    # The search starts on the STEP grid from the launch, so its delays and the
    # eye's are those of a search from the launch itself.
    earliest = STEP * max(0, int(np.floor((peak_time - SEARCH_SPAN) / STEP)))
    cursor = earliest + measure.alignment(time, volts, symbols[window], launch[window] + earliest, ui,
                                          longest=peak_time + SEARCH_SPAN - earliest, step=STEP)
    found = measure.eye(time, volts, symbols[window], launch[window], ui,
                        delays=np.arange(cursor - ui, cursor + ui, STEP))
    levels = found["levels"]
    thresholds = [(levels[index] + levels[index + 1]) / 2 for index in range(3)]
    window = slice(first, first + CHECKED)
    final = measure.eye(time, volts, symbols[window], launch[window], ui,
                        delays=np.arange(found["delay"] - ui, found["delay"] + ui, STEP), thresholds=thresholds)
    return dict(final, first_levels=levels)


# ----------------------------------------------------------------------------
# Statistical eye
# ----------------------------------------------------------------------------

def interference(cursors, main, emf_levels, bin_mv=HISTOGRAM):
    """Distribution of the inter-symbol interference in mV: bin centres and probabilities.

    Every cursor but the main one carries an independent, equally likely level.
    """
    cursors = 1e3 * np.asarray(cursors, dtype=float)
    others = np.delete(cursors, main)
    emf_levels = np.asarray(emf_levels, dtype=float)
    span = np.sum(np.abs(others)) * np.max(np.abs(emf_levels))
    # Each cursor rounds to its bin, so the spread can pass the span by a bin a cursor;
    # the margin keeps np.roll from wrapping it round.
    count = int(np.ceil(span / bin_mv)) + others.size + 1
    centres = bin_mv * np.arange(-count, count + 1)
    probability = np.zeros(centres.size)
    probability[count] = 1.0
    for cursor in others:
        shifts = np.round(cursor * emf_levels / bin_mv).astype(int)
        spread = np.zeros(centres.size)
        for shift in shifts:
            spread += np.roll(probability, shift) / shifts.size
        probability = spread
    return centres, probability


def log10_error_rate(pulse, instant, thresholds_mv, noise_mv, jitter_s, table_in, table_out, offset_mv=0.0,
                     emf_levels=None, ui=UI):
    """log10 of the bit error rate of Gray PAM4 at fixed thresholds, with Gaussian noise and jitter.

    The sampling instant is spread over a Gaussian of jitter_s rms. At each
    instant the interference of the other cursors is convolved out exactly,
    the linear sample goes through the compression, and the Gaussian noise
    decides each crossing. A symbol error across one threshold costs one bit
    of two.
    """
    if not noise_mv > 0 or jitter_s < 0:
        raise EyeError("noise must be positive and jitter not negative")
    thresholds_mv = np.asarray(thresholds_mv, dtype=float)
    if thresholds_mv.shape != (3,) or np.any(np.diff(thresholds_mv) <= 0):
        raise EyeError("three rising thresholds are needed")
    emf_levels = 2 * transmitter.level_voltage(np.arange(4)) if emf_levels is None else np.asarray(emf_levels)
    if jitter_s > 0:
        points = np.linspace(-3.0, 3.0, JITTER_TAPS)
        weights = np.exp(-points ** 2 / 2)
        instants = instant + jitter_s * points
    else:
        weights, instants = np.ones(1), np.array([instant])
    weights = weights / weights.sum()
    terms = []
    for weight, when in zip(weights, instants):
        cursors, main = pulse.cursors(when, ui)
        centres, probability = interference(cursors, main, emf_levels)
        keep = probability > 0
        centres, logs = centres[keep], np.log(probability[keep])
        for level, emf in enumerate(emf_levels):
            sample = frontend.compress(centres + 1e3 * cursors[main] * emf + offset_mv, table_in, table_out)
            if level > 0:
                below = log_ndtr((thresholds_mv[level - 1] - sample) / noise_mv)
                terms.append(np.log(weight / 4) + logsumexp(logs + below))
            if level < 3:
                above = log_ndtr((sample - thresholds_mv[level]) / noise_mv)
                terms.append(np.log(weight / 4) + logsumexp(logs + above))
    return float((logsumexp(terms) - np.log(2)) / LN10)


# ----------------------------------------------------------------------------
# Bathtub
# ----------------------------------------------------------------------------

def bathtub(pulse, centre, phases_ui, thresholds_mv, noise_mv, jitter_s, table_in, table_out, offset_mv=0.0,
            ui=UI):
    """log10 of the bit error rate at centre + phase * ui for each phase, thresholds held."""
    phases_ui = np.asarray(phases_ui, dtype=float)
    if phases_ui.ndim != 1 or phases_ui.size < 1 or not np.all(np.isfinite(phases_ui)):
        raise EyeError("the phases of a bathtub must be a list of finite numbers")
    return np.array([log10_error_rate(pulse, centre + phase * ui, thresholds_mv, noise_mv, jitter_s, table_in,
                                      table_out, offset_mv=offset_mv, ui=ui) for phase in phases_ui])


def bathtub_opening(phases, log10_rates, target=-12.0):
    """Edges and width of the span around the lowest rate where log10 of the rate is at most target.

    Each edge is interpolated on a straight line between the two samples
    beside it. An opening that never reaches the target is closed: width 0
    and no edges. One that reaches either end of the scan raises, as its
    width is not known.
    """
    phases = np.asarray(phases, dtype=float)
    rates = np.asarray(log10_rates, dtype=float)
    if phases.ndim != 1 or phases.shape != rates.shape or phases.size < 3:
        raise EyeError("a bathtub needs at least three phases, each with one rate")
    if not np.all(np.isfinite(phases)) or not np.all(np.isfinite(rates)) or not np.isfinite(target):
        raise EyeError("a bathtub holds only finite phases and rates")
    if np.any(np.diff(phases) <= 0):
        raise EyeError("the phases of a bathtub must rise")
    lowest = int(np.argmin(rates))
    floor = float(rates[lowest])
    if floor > target:
        return {"left": None, "right": None, "width": 0.0, "floor": floor}

    def edge(inside, outside):
        return float(phases[inside] + (target - rates[inside]) * (phases[outside] - phases[inside])
                     / (rates[outside] - rates[inside]))

    left = lowest
    while rates[left] <= target:
        if left == 0:
            raise EyeError(f"the scan starts inside the opening at 10^{target:g}")
        left -= 1
    right = lowest
    while rates[right] <= target:
        if right == rates.size - 1:
            raise EyeError(f"the scan ends inside the opening at 10^{target:g}")
        right += 1
    start, stop = edge(left + 1, left), edge(right - 1, right)
    return {"left": start, "right": stop, "width": stop - start, "floor": floor}
