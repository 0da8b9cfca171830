# ============================================================================
# line.py   what the far end sends over time
# ============================================================================
import math
from dataclasses import dataclass
from numbers import Integral, Real

from elbrx import transmitter

NOMINAL = (-1.0, -1 / 3, 1 / 3, 1.0)


class LineError(ValueError):
    pass


def _time(value, label, optional=False):
    if value is None and optional:
        return None
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise LineError(f"{label} must be a finite time in seconds, not {value!r}")
    return float(value)


@dataclass(frozen=True)
class Line:
    """The far end: PRBS7 Gray PAM4 data from data_start, 4 GHz bursts, idle elsewhere.

    levels are the four launched levels as fractions of the outer level, and
    gain scales the whole signal. power_up is the time at which the coupling
    capacitors began to charge from 0 V; None means long ago.
    """
    data_start: float | None = None
    levels:     tuple = NOMINAL
    gain:       float = 1.0
    seed:       int = transmitter.SEED
    bursts:     tuple = ()
    swing_vppd: float = 0.4
    power_up:   float | None = None

    def __post_init__(self):
        _time(self.data_start, "data start", optional=True)
        _time(self.power_up, "power-up time", optional=True)
        try:
            levels = tuple(float(level) for level in self.levels)
        except (TypeError, ValueError):
            raise LineError(f"levels {self.levels!r} are not four numbers") from None
        if len(levels) != 4 or not all(math.isfinite(level) and abs(level) <= 2 for level in levels):
            raise LineError(f"levels must be four finite fractions of the outer level, not {self.levels!r}")
        object.__setattr__(self, "levels", levels)
        if isinstance(self.gain, bool) or not isinstance(self.gain, Real) or not 0 < self.gain <= 4:
            raise LineError(f"gain must be a number above 0 and at most 4, not {self.gain!r}")
        if not isinstance(self.seed, Integral) or isinstance(self.seed, bool) or not 0 < self.seed < 128:
            raise LineError(f"the PRBS7 seed must be an integer from 1 to 127, not {self.seed!r}")
        if isinstance(self.swing_vppd, bool) or not isinstance(self.swing_vppd, Real) or not 0 < self.swing_vppd <= 2:
            raise LineError(f"burst swing must be above 0 and at most 2 Vppd, not {self.swing_vppd!r}")
        bursts = []
        for entry in self.bursts:
            try:
                start, stop = entry
            except (TypeError, ValueError):
                raise LineError(f"a burst is a (start, stop) pair, not {entry!r}") from None
            start, stop = _time(start, "burst start"), _time(stop, "burst stop")
            if stop <= start or (bursts and start < bursts[-1][1]):
                raise LineError("bursts must each end after they start, in order and apart")
            bursts.append((start, stop))
        object.__setattr__(self, "bursts", tuple(bursts))

    # ---- constructors --------------------------------------------------------

    @classmethod
    def data(cls, start=0.0, levels=NOMINAL, gain=1.0, seed=transmitter.SEED, power_up=None):
        return cls(data_start=_time(start, "data start"), levels=levels, gain=gain, seed=seed, power_up=power_up)

    @classmethod
    def idle(cls, power_up=None):
        return cls(power_up=power_up)

    @classmethod
    def oob(cls, bursts, swing_vppd=0.4, data_from=None, power_up=None, levels=NOMINAL, gain=1.0,
            seed=transmitter.SEED):
        line = cls(data_start=data_from, levels=levels, gain=gain, seed=seed, bursts=tuple(bursts),
                   swing_vppd=swing_vppd, power_up=power_up)
        if data_from is not None and line.bursts and data_from < line.bursts[-1][1]:
            raise LineError("data must start after the last burst")
        return line

    # ---- state at the far end ------------------------------------------------

    def burst_at(self, time):
        """The (start, stop) of the burst on at far-end time, or None."""
        for start, stop in self.bursts:
            if start <= time < stop:
                return start, stop
            if start > time:
                break
        return None

    def edges(self):
        """Far-end times at which the line changes state."""
        times = [time for burst in self.bursts for time in burst]
        if self.data_start is not None:
            times.append(self.data_start)
        return sorted(times)
