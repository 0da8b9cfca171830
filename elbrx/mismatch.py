# ============================================================================
# mismatch.py   fixed-seed offsets of every input pair
# ============================================================================
from numbers import Integral

import numpy as np

# Draw order is part of the seed's meaning: a new pair goes at the end.
PAIRS = ("ctle", "cml_gain",
         "a_low", "a_mid", "a_high", "a_error",
         "b_low", "b_mid", "b_high", "b_error",
         "squelch_rect", "squelch_rep", "squelch_cmp",
         "a_low_aux", "a_mid_aux", "a_high_aux", "a_error_aux",
         "b_low_aux", "b_mid_aux", "b_high_aux", "b_error_aux",
         "ctle2")

SLICERS = ("a_low", "a_mid", "a_high", "a_error", "b_low", "b_mid", "b_high", "b_error")

# the slicer's threshold pair, os_aux in its netlist
THRESHOLD_PAIRS = tuple(f"{name}_aux" for name in SLICERS)


class MismatchError(ValueError):
    pass


def offsets(seed, sigma):
    """Threshold offset in volts of every input pair for one seed.

    Seed 0 is the part without mismatch. Each pair's offset is split equally
    and oppositely on its two devices by the netlists (os_in, os_rect, ...).
    """
    if not isinstance(seed, Integral) or isinstance(seed, bool) or seed < 0:
        raise MismatchError(f"a mismatch seed is a whole number from 0, not {seed!r}")
    sigma = float(sigma)
    if not np.isfinite(sigma) or not 0.0 <= sigma < 0.2:
        raise MismatchError(f"threshold sigma {sigma!r} V is not plausible")
    if seed == 0:
        return dict.fromkeys(PAIRS, 0.0)
    drawn = np.random.default_rng(int(seed)).normal(0.0, sigma, len(PAIRS))
    return {pair: float(value) for pair, value in zip(PAIRS, drawn)}
