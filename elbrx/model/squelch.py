# ============================================================================
# squelch.py   squelch comparator input, threshold and edges
# ============================================================================
import numpy as np
from scipy.optimize import brentq

TONE_PHASES = 64            # points of one tone period in the averages
CKW_PERIOD  = 2e-9
OUTPUT_LAG  = 100e-12       # s, sq_active after the word-clock edge


class SquelchModelError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Comparator input
# ----------------------------------------------------------------------------

def checked_curve(gate_v, z_v):
    """Comparator input (outr - outm) against the DC differential at the rectifier gates, both in V."""
    gate_v = np.asarray(gate_v, dtype=float)
    z_v = np.asarray(z_v, dtype=float)
    if gate_v.ndim != 1 or gate_v.size < 5 or gate_v.shape != z_v.shape:
        raise SquelchModelError("a squelch curve needs at least 5 points, one comparator input each")
    if not (np.all(np.isfinite(gate_v)) and np.all(np.isfinite(z_v))):
        raise SquelchModelError("squelch curve holds a value that is not finite")
    if np.any(np.diff(gate_v) <= 0):
        raise SquelchModelError("squelch curve inputs must rise")
    if not gate_v[0] < 0 < gate_v[-1]:
        raise SquelchModelError("squelch curve does not straddle zero input")
    return gate_v, z_v


def average(gate_v, z_v, samples):
    """Mean comparator input over instantaneous gate voltages, which the output filter takes."""
    gate_v, z_v = checked_curve(gate_v, z_v)
    return float(np.mean(np.interp(np.asarray(samples, dtype=float), gate_v, z_v)))


def tone_samples(amplitude_ppd, gate_gain):
    """Gate voltages over one period of a tone of amplitude_ppd (V peak to peak at the pins).

    gate_gain carries the pins to the rectifier gates at the tone frequency.
    """
    phase = 2 * np.pi * (np.arange(TONE_PHASES) + 0.5) / TONE_PHASES
    return gate_gain * amplitude_ppd / 2 * np.sin(phase)


def tone(gate_v, z_v, amplitude_ppd, gate_gain):
    """Mean comparator input for a tone of amplitude_ppd (V peak to peak at the pins), pairs without offset."""
    return average(gate_v, z_v, tone_samples(amplitude_ppd, gate_gain))


def rectifier_shift(gate_v, z_v, offset):
    """Change of the comparator input from the rectifier pair's offset on a quiet line."""
    return float(np.interp(-offset, *checked_curve(gate_v, z_v)) - np.interp(0.0, *checked_curve(gate_v, z_v)))


def replica_shift(gate_v, z_v, offset):
    """Change from the replica pair's offset, the mirror image of the rectifier's.

    The reference is chopped, so the offset adds its square to the replica's
    drive as the rectifier's adds to the signal's, and pulls the other way.
    """
    return -rectifier_shift(gate_v, z_v, offset)


def swapped(gate_v, z_v, replica_z_v, samples, offsets):
    """Mean comparator input of the two pairs, which trade the pins and the reference at every chop edge.

    Each pair spends half its time on each side, so the input is the mean
    over the pairs of its rectifier average on samples (gate voltages) and its
    replica shift, taken on replica_z_v. offsets holds each pair's own
    offset; on a quiet line they cancel.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != (2,) or not np.all(np.isfinite(offsets)):
        raise SquelchModelError(f"the swapped pairs need two finite offsets, not {offsets!r}")
    samples = np.asarray(samples, dtype=float)
    return float(np.mean([average(gate_v, z_v, samples - offset) + replica_shift(gate_v, replica_z_v, offset)
                          for offset in offsets]))


def trim_shift(code, codes, z_v, middle):
    """Change of the comparator input from the trim code, against the code at which the curves were taken."""
    codes = np.asarray(codes, dtype=float)
    z_v = np.asarray(z_v, dtype=float)
    if codes.size < 2 or codes.shape != z_v.shape or np.any(np.diff(codes) <= 0) or np.any(np.diff(z_v) <= 0):
        raise SquelchModelError("the trim curve must rise with rising codes")
    if not 0 <= code <= 63:
        raise SquelchModelError(f"squelch trim {code!r} is outside 0..63")
    return float(np.interp(code, codes, z_v) - np.interp(middle, codes, z_v))


def threshold_ppd(gate_v, z_v, gate_gain, shift=0.0, top=1.0):
    """Tone amplitude (V peak to peak at the pins) at which the comparator input crosses zero.

    shift is added to the comparator input (trim, offsets, the comparator's
    own threshold with its sign turned). Zero when the quiet line already
    reads active, and top when no tone up to top does.
    """
    def crossing(amplitude):
        return tone(gate_v, z_v, amplitude, gate_gain) + shift

    if crossing(0.0) >= 0:
        return 0.0
    if crossing(top) < 0:
        return float(top)
    return float(brentq(crossing, 0.0, top, xtol=1e-6))


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def settle(start, target, elapsed, tau):
    """Comparator input after elapsed seconds of a first-order approach from start to target."""
    if not tau > 0 or elapsed < 0:
        raise SquelchModelError("time constant must be positive and elapsed time not negative")
    return target + (start - target) * np.exp(-elapsed / tau)


def crossing_delay(start, target, tau, level=0.0):
    """Time for a first-order approach from start to target to pass level; inf when it never does."""
    if not tau > 0:
        raise SquelchModelError("time constant must be positive")
    if (start - level) * (target - level) >= 0:
        return float("inf")
    return float(tau * np.log((target - start) / (target - level)))


def time_constant(frequency, magnitude):
    """Time constant of a one-pole response from the -3 dB point of its magnitude."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.size < 3 or frequency.shape != magnitude.shape or np.any(np.diff(frequency) <= 0):
        raise SquelchModelError("filter response is too short or its frequencies do not rise")
    if not np.all(magnitude > 0):
        raise SquelchModelError("filter response holds a value that is not positive")
    corner = magnitude[0] / np.sqrt(2)
    below = np.flatnonzero(magnitude < corner)
    if below.size == 0 or below[0] == 0:
        raise SquelchModelError("filter response never falls 3 dB inside the sweep")
    index = below[0]
    fraction = (np.log(magnitude[index - 1]) - np.log(corner)) / (np.log(magnitude[index - 1]) - np.log(magnitude[index]))
    f3 = np.exp(np.log(frequency[index - 1]) + fraction * (np.log(frequency[index]) - np.log(frequency[index - 1])))
    return float(1 / (2 * np.pi * f3))


def switching_delays(idle, burst, tau, period=CKW_PERIOD, lag=OUTPUT_LAG):
    """Worst on and off delays of the output from a burst edge: the crossing, a whole word-clock period, the lag."""
    on = crossing_delay(idle, burst, tau)
    off = crossing_delay(burst, idle, tau)
    return on + period + lag, off + period + lag
