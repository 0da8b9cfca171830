# ============================================================================
# clocks.py   clock insertion delay, placement and jitter
# ============================================================================
import numpy as np

PERIOD = 125e-12            # s, 8 GHz slicer clock


class ClockModelError(ValueError):
    pass


def source_delay(sampling, insertion, sample_delay, earliest=150e-12, period=PERIOD):
    """td of the CK0 bench source that makes the slicers sample at `sampling` (s), folded to one period.

    insertion runs from the source's td to the slicer clock at vdd/2 and
    sample_delay from there to the sampling instant. The result is the
    earliest td from `earliest` on, as the lane places its clock.
    """
    if not period > 0 or not np.isfinite(sampling):
        raise ClockModelError("sampling instant and period must be finite, the period positive")
    target = sampling - insertion - sample_delay
    return float(target - np.floor((target - earliest) / period) * period)


def jitter_s(density, slew, vdd):
    """rms jitter of a buffer: its input noise over the band of its input edge, over the edge's slope.

    The edge takes vdd / slew, and the noise that moves a crossing is the
    white input noise over a band of half its reciprocal.
    """
    if min(density, slew, vdd) <= 0:
        raise ClockModelError("noise density, slew and supply must be positive")
    edge = vdd / slew
    return float(density * np.sqrt(1 / (2 * edge)) / slew)
