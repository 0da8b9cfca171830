# ============================================================================
# slicer.py   slicer threshold, offset and decision noise as equations
# ============================================================================
import numpy as np
from scipy.interpolate import PchipInterpolator

from elbrx.mismatch import SLICERS, THRESHOLD_PAIRS

CODE_MIN = -256
CODE_MAX = 255
LATCH_DROP = 0.2            # V, fall of an integrating node that hands over to the latch


class SlicerModelError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Threshold against code
# ----------------------------------------------------------------------------

def checked_curve(codes, thresholds_mv):
    """Codes and thresholds as arrays, rising, within the 9-bit range."""
    try:
        codes = np.asarray(codes, dtype=float)
        thresholds_mv = np.asarray(thresholds_mv, dtype=float)
    except (TypeError, ValueError) as error:
        raise SlicerModelError(f"garbled threshold curve: {error}") from None
    if codes.ndim != 1 or codes.size < 2 or codes.shape != thresholds_mv.shape:
        raise SlicerModelError("a threshold curve needs at least two codes, one threshold each")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(thresholds_mv))):
        raise SlicerModelError("threshold curve holds a value that is not finite")
    if np.any(np.diff(codes) <= 0) or np.any(np.diff(thresholds_mv) <= 0):
        raise SlicerModelError("threshold curve must rise with rising codes")
    if codes[0] < CODE_MIN or codes[-1] > CODE_MAX:
        raise SlicerModelError(f"threshold curve has codes outside {CODE_MIN}..{CODE_MAX}")
    return codes, thresholds_mv


def threshold_mv(code, codes, thresholds_mv):
    """Threshold in mV at a code, no offset.

    Between measured codes the curve is a monotone cubic, which follows its
    compression to within a fraction of a step from codes 64 apart. Beyond
    them its end segments carry on straight.
    """
    codes, thresholds_mv = checked_curve(codes, thresholds_mv)
    code = np.asarray(code, dtype=float)
    if np.any(code < CODE_MIN) or np.any(code > CODE_MAX):
        raise SlicerModelError(f"slicer code {code} is outside {CODE_MIN}..{CODE_MAX}")
    value = PchipInterpolator(codes, thresholds_mv, extrapolate=False)(np.clip(code, codes[0], codes[-1]))
    low = (thresholds_mv[1] - thresholds_mv[0]) / (codes[1] - codes[0])
    high = (thresholds_mv[-1] - thresholds_mv[-2]) / (codes[-1] - codes[-2])
    value = np.where(code < codes[0], thresholds_mv[0] + low * (code - codes[0]), value)
    value = np.where(code > codes[-1], thresholds_mv[-1] + high * (code - codes[-1]), value)
    return value if value.ndim else float(value)


def step_mv(codes, thresholds_mv, code=0):
    """Local step of the curve in mV a code, the slope of the segment holding code."""
    codes, thresholds_mv = checked_curve(codes, thresholds_mv)
    index = int(np.clip(np.searchsorted(codes, code, side="right") - 1, 0, codes.size - 2))
    return float((thresholds_mv[index + 1] - thresholds_mv[index]) / (codes[index + 1] - codes[index]))


# ----------------------------------------------------------------------------
# Offset and noise
# ----------------------------------------------------------------------------

def offset_mv(offsets, index, gain, aux_gain):
    """Threshold shift in mV of slicer index (4*phase + 0 low, 1 mid, 2 high, 3 error).

    The input pair's os_in and the threshold pair's os_aux both move the threshold.
    """
    if not 0 <= index < len(SLICERS):
        raise SlicerModelError(f"slicer index {index} is outside 0..{len(SLICERS) - 1}")
    try:
        return 1e3 * (gain * float(offsets[SLICERS[index]]) + aux_gain * float(offsets[THRESHOLD_PAIRS[index]]))
    except (KeyError, TypeError, ValueError) as error:
        raise SlicerModelError(f"offsets lack a usable entry for slicer {SLICERS[index]}: {error}") from None


def offset_gain(os_in, thresholds_mv):
    """Threshold shift per os_in, from thresholds measured at code 0 with opposite os_in (V)."""
    os_in = np.asarray(os_in, dtype=float)
    thresholds_mv = np.asarray(thresholds_mv, dtype=float)
    if os_in.shape != (2,) or thresholds_mv.shape != (2,) or os_in[0] == os_in[1]:
        raise SlicerModelError("offset gain needs two different os_in, one threshold each")
    return float((thresholds_mv[0] - thresholds_mv[1]) / (1e3 * (os_in[0] - os_in[1])))


def integration_window(capacitance, current, clock_slew, vdd, drop=LATCH_DROP):
    """Time for the pair's current to take drop off an integrating node, its tail current ramping with the clock.

    The tail current rises linearly over the clock edge (vdd / slew) and then
    holds, so the charge taken is I t^2 / 2 t_r during the edge.
    """
    if min(capacitance, current, clock_slew, vdd, drop) <= 0:
        raise SlicerModelError("integration window needs positive capacitance, current, slew and supply")
    ramp = vdd / clock_slew
    charge = capacitance * drop
    if charge <= current * ramp / 2:
        return float(np.sqrt(2 * charge * ramp / current))
    return float(ramp / 2 + charge / current)


def decision_noise_mv(density, window):
    """rms decision noise in mV: white input noise of density V/rtHz integrated over a window of seconds."""
    if not density > 0 or not window > 0:
        raise SlicerModelError("noise density and window must be positive")
    return float(1e3 * density * np.sqrt(1 / (2 * window)))
