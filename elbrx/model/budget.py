# ============================================================================
# budget.py   link budget from the far end to the error rate
# ============================================================================
import math

import numpy as np
from scipy.special import ndtri

from elbrx.model import eye, frontend

TARGET   = 1e-12            # bit error rate at which noise and jitter take their share
NODES    = ("pins", "rx_term", "ctle")
FINE     = 64               # spline points a pulse sample, around a peak
AGREE    = 1e-3             # relative, eye's noise and jitter against their parts


class BudgetError(ValueError):
    pass


def _number(table, section, key):
    try:
        value = float(table[section][key])
    except KeyError:
        raise BudgetError(f"the parameter set has no [{section}] {key}") from None
    except (TypeError, ValueError):
        raise BudgetError(f"[{section}] {key} is not a number") from None
    if not math.isfinite(value):
        raise BudgetError(f"[{section}] {key} is not finite")
    return value


def _pulse(params, name):
    try:
        return eye.stored_pulse(params, name)
    except KeyError as missing:
        raise BudgetError(f"the parameter set's [pulse] has no {missing}; the set predates the budget's pulses") from None
    except eye.EyeError as error:
        raise BudgetError(f"pulse {name}: {error}") from None


# ----------------------------------------------------------------------------
# Equations
# ----------------------------------------------------------------------------

def q_factor(rate=TARGET):
    """Sigmas from a threshold at which a Gaussian tail holds rate."""
    if not 0 < rate < 0.5:
        raise BudgetError(f"an error rate of {rate!r} is not between 0 and 0.5")
    return float(-ndtri(rate))


def peak_cursor(pulse):
    """Main cursor of a pulse response taken at its own peak."""
    top = int(np.argmax(pulse.samples))
    time = pulse.start + pulse.step * np.linspace(top - 1, top + 1, 2 * FINE + 1)
    return float(np.max(pulse(time)))


def worst_isi(others, outer_emf):
    """Closure of an eye by the other cursors, each at the outer level against the main one, from both sides."""
    return float(2 * np.sum(np.abs(others)) * outer_emf)


def noise_share(sigma, rate=TARGET):
    """Eye that Gaussian noise of sigma rms takes at rate, a tail each side of the threshold."""
    return 2 * q_factor(rate) * sigma


# ----------------------------------------------------------------------------
# Budget lines
# ----------------------------------------------------------------------------

def lines(params, rate=TARGET, peak=None, found=None):
    """The link budget of a parameter set, mV, ps and UI, from the far end to the estimated error rate.

    Each level spacing is the main cursor of the pulse response times the
    EMF between adjacent levels. At the slicer inputs it is taken at the
    eye centre, elsewhere at each node's own peak.

    peak is the code pair of the slicer inputs, the set's lane_peak unless
    given, and found its eye as build.eye_section gives it. Without found
    the set's own [eye] is read, which is lane_peak's, centred at [pulse]
    sample_s.
    """
    outer_emf = _number(params, "channel", "outer_emf_v")
    ui = _number(params, "channel", "ui_s")
    lane_peak = int(_number(params, "frontend", "lane_peak"))
    peak = lane_peak if peak is None else peak
    if isinstance(peak, bool) or not isinstance(peak, (int, np.integer)) or not 0 <= peak < frontend.PAIRS:
        raise BudgetError(f"a code pair is a whole number from 0 to {frontend.PAIRS - 1}, not {peak!r}")
    if found is None:
        if peak != lane_peak:
            raise BudgetError(f"the set's eye is at pair {lane_peak}; the eye at pair {peak} must be given")
        instant = _number(params, "pulse", "sample_s")
    else:
        # the eye at the code, read through the same checks as the set's own
        params = dict(params, eye=found)
        instant = _number(params, "eye", "delay_s")
    step = 2 * outer_emf / 3

    result = {"far_end_swing_mvppd": 1e3 * outer_emf, "far_end_spacing_mv": 1e3 * step / 2}
    for node in NODES:
        # the ctle's own pulse is the lane's pair's; a set holds each ctle code's as ctle0..3
        name = f"ctle{frontend.pair_codes(peak)[0]}" if node == "ctle" and peak != lane_peak else node
        result[f"{node}_spacing_mv"] = 1e3 * step * peak_cursor(_pulse(params, name))
    cursors, main = _pulse(params, f"peak{peak}").cursors(instant, ui)
    result["slicer_spacing_mv"] = 1e3 * step * float(cursors[main])

    # ISI
    height = _number(params, "eye", "height_mv")
    result["isi_worst_mv"] = 1e3 * worst_isi(np.delete(cursors, main), outer_emf)
    result["isi_lane_mv"] = result["slicer_spacing_mv"] - height
    result["eye_height_mv"] = height

    # noise
    try:
        frontend_noise = float(params["frontend"]["pair_noise_mv"][peak])
    except (KeyError, IndexError, TypeError, ValueError):
        raise BudgetError(f"the parameter set's [frontend] pair_noise_mv holds no noise at pair {peak}") from None
    slicer_noise = _number(params, "slicer", "noise_mv")
    noise = _number(params, "eye", "noise_mv")
    if abs(noise - math.hypot(frontend_noise, slicer_noise)) > AGREE * noise:
        raise BudgetError(f"the eye's noise of {noise:.3f} mV is not the front end's and the slicer's together")
    result |= {"frontend_noise_mv": frontend_noise, "slicer_noise_mv": slicer_noise, "noise_mv": noise,
               "noise_share_mv": noise_share(noise, rate), "height_after_noise_mv": height - noise_share(noise, rate)}

    # jitter
    clock_jitter = _number(params, "clocks", "jitter_s")
    far_end_jitter = _number(params, "clocks", "tx_jitter_s")
    jitter = _number(params, "eye", "jitter_s")
    if abs(jitter - math.hypot(clock_jitter, far_end_jitter)) > AGREE * jitter:
        raise BudgetError(f"the eye's jitter of {jitter * 1e12:.3f} ps is not the clock's and the far end's together")
    width = _number(params, "eye", "width_ui")
    result |= {"clock_jitter_ps": 1e12 * clock_jitter, "far_end_jitter_ps": 1e12 * far_end_jitter,
               "jitter_ps": 1e12 * jitter, "eye_width_ui": width,
               "jitter_share_ui": noise_share(jitter, rate) / ui,
               "width_after_jitter_ui": width - noise_share(jitter, rate) / ui}

    result["ber_exponent"] = _number(params, "eye", "ber_exponent")
    return result
