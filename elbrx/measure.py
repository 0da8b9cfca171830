# ============================================================================
# measure.py   symbol comparison and PAM4 eye measurement
# ============================================================================
import numpy as np

GRAY_TO_LEVEL = {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 3}


class MeasurementError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Symbol comparison
# ----------------------------------------------------------------------------

def decode_gray(msb, lsb):
    """PAM4 levels from the Gray-coded bit pairs that the slicers deliver."""
    msb, lsb = np.asarray(msb), np.asarray(lsb)
    if msb.shape != lsb.shape:
        raise MeasurementError(f"msb has {msb.size} bits and lsb {lsb.size}")
    if not np.isin(msb, (0, 1)).all() or not np.isin(lsb, (0, 1)).all():
        raise MeasurementError("a decoded bit is neither 0 nor 1")
    return np.array([GRAY_TO_LEVEL[(int(m), int(l))] for m, l in zip(msb, lsb)], dtype=int)


def compare(sent, received, first, count, most_wrong=0.25):
    """Align received symbols to sent[first:first+count] and count the symbols in error.

    Every lag at which the window lies wholly inside the received stream is tried, and the
    lag with the fewest errors is taken. A best lag with more than most_wrong of the window
    wrong means the stream matches nowhere, which is an error and not a count.
    """
    sent, received = np.asarray(sent, dtype=int), np.asarray(received, dtype=int)
    if count < 1 or first < 0 or first + count > sent.size:
        raise MeasurementError(f"window {first}..{first + count} lies outside the {sent.size} symbols sent")
    if received.size < count:
        raise MeasurementError(f"only {received.size} symbols received for a window of {count}")
    window = sent[first:first + count]
    best = None
    for start in range(received.size - count + 1):
        wrong = np.flatnonzero(received[start:start + count] != window)
        if best is None or wrong.size < best[1].size:
            best = (start, wrong)
    start, wrong = best
    if wrong.size > most_wrong * count:
        raise MeasurementError(f"the received stream matches the sent window nowhere (best {wrong.size} of {count} wrong)")
    return {"errors": int(wrong.size), "checked": int(count), "offset": int(start),
            "error_index": [int(first + index) for index in wrong]}


def best_of(sent, candidates, first, count):
    """The candidate stream (e.g. the two interleavings of the phases) that aligns with fewest errors."""
    results = []
    for name, received in candidates.items():
        try:
            results.append((compare(sent, received, first, count), name))
        except MeasurementError:
            continue
    if not results:
        raise MeasurementError(f"none of {', '.join(candidates)} matches the sent symbols")
    result, name = min(results, key=lambda pair: pair[0]["errors"])
    return dict(result, candidate=name)


# ----------------------------------------------------------------------------
# Eye at the slicer inputs
# ----------------------------------------------------------------------------

def _resample(time, volts, step):
    time, volts = np.asarray(time, dtype=float), np.asarray(volts, dtype=float)
    if time.size < 4 or time.shape != volts.shape:
        raise MeasurementError("the waveform is empty or its time and value columns differ in length")
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(volts)):
        raise MeasurementError("the waveform's time runs backwards or a value is not finite")
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, volts)


def eye(time, volts, symbols, launch, ui, delays=None, step=0.5e-12, thresholds=None):
    """Eyes of a PAM4 waveform whose symbols are known.

    symbols[k] (0..3) is launched at launch[k]; the waveform is sampled at launch[k] + delay.
    The delay that opens the smallest eye widest in height is the sampling instant. Height is
    measured there; width is the span of delays around it over which the threshold of that eye
    (given, or the midpoint of its two levels) separates every sample of the levels either side.
    """
    symbols, launch = np.asarray(symbols, dtype=int), np.asarray(launch, dtype=float)
    if symbols.size != launch.size or symbols.size < 16:
        raise MeasurementError("too few symbols, or symbols and launch times differ in length")
    if not np.isin(symbols, (0, 1, 2, 3)).all() or len(set(symbols.tolist())) < 4:
        raise MeasurementError("the symbols do not visit all four PAM4 levels")
    grid, wave = _resample(time, volts, step)
    if delays is None:
        delays = np.arange(0.0, grid[-1] - launch[-1], step)
    delays = np.asarray(delays, dtype=float)
    delays = delays[(launch[0] + delays >= grid[0]) & (launch[-1] + delays <= grid[-1])]
    if delays.size == 0:
        raise MeasurementError("the waveform does not cover the symbols at any delay")

    samples = np.array([np.interp(launch + delay, grid, wave) for delay in delays])
    groups = [symbols == level for level in range(4)]
    low = np.stack([samples[:, group].min(axis=1) for group in groups], axis=1)
    high = np.stack([samples[:, group].max(axis=1) for group in groups], axis=1)
    mean = np.stack([samples[:, group].mean(axis=1) for group in groups], axis=1)
    heights = low[:, 1:] - high[:, :-1]
    smallest = heights.min(axis=1)
    centre = _plateau_centre(smallest)

    worst = int(np.argmin(heights[centre]))
    if thresholds is None:
        thresholds = [(mean[centre, level] + mean[centre, level + 1]) / 2 for level in range(3)]
    threshold = thresholds[worst]
    below = samples[:, symbols <= worst].max(axis=1) < threshold
    above = samples[:, symbols > worst].min(axis=1) > threshold
    open_ = below & above
    width, span = 0.0, (float("nan"), float("nan"))
    if open_[centre]:
        left, right = centre, centre
        while left > 0 and open_[left - 1]:
            left -= 1
        while right < delays.size - 1 and open_[right + 1]:
            right += 1
        width = (delays[right] - delays[left] + step) / ui
        span = (float(delays[left] - step / 2), float(delays[right] + step / 2))
    return {"height": float(max(smallest[centre], 0.0)), "width_ui": float(width), "delay": float(delays[centre]),
            "open_from": span[0], "open_to": span[1],
            "heights": [float(value) for value in heights[centre]], "levels": [float(value) for value in mean[centre]],
            "thresholds": [float(value) for value in thresholds], "worst_eye": worst}


def _plateau_centre(smallest, share=0.01):
    """Middle of the run of delays whose smallest eye is within share of the best, so a flat top is centred."""
    best = int(np.argmax(smallest))
    floor = smallest[best] - share * abs(smallest[best])
    left, right = best, best
    while left > 0 and smallest[left - 1] >= floor:
        left -= 1
    while right < smallest.size - 1 and smallest[right + 1] >= floor:
        right += 1
    return (left + right) // 2


def alignment(time, volts, symbols, launch, ui, longest, step=0.5e-12):
    """The delay from launch to the main cursor: the delay at which the samples best follow the sent levels."""
    grid, wave = _resample(time, volts, step)
    symbols, launch = np.asarray(symbols, dtype=int), np.asarray(launch, dtype=float)
    levels = 2.0 * symbols - 3.0
    best, best_delay = -np.inf, None
    for delay in np.arange(0.0, longest, step):
        if launch[-1] + delay > grid[-1]:
            break
        sampled = np.interp(launch + delay, grid, wave)
        score = np.corrcoef(sampled, levels)[0, 1]
        if score > best:
            best, best_delay = score, delay
    if best_delay is None or best < 0.5:
        raise MeasurementError(f"the waveform does not follow the sent symbols (best correlation {best:.2f})")
    return best_delay
