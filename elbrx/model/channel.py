# ============================================================================
# channel.py   board route and cable, transfer and pulse to the pins
# ============================================================================
import functools
import math
from dataclasses import dataclass
from numbers import Real

import numpy as np

from elbrx import channel as physical
from elbrx import transmitter

UI = transmitter.UI


class ChannelModelError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Chain matrices of the differential mode
# ----------------------------------------------------------------------------

def differential_abcd(chain):
    """2x2 chain matrix of the differential mode of a symmetric 4x4 chain matrix.

    Port voltage is vp - vn and port current is the current in the p leg.
    """
    chain = np.asarray(chain)
    if chain.ndim != 3 or chain.shape[1:] != (4, 4):
        raise ChannelModelError(f"expected 4x4 chain matrices, got shape {chain.shape}")
    a, b, c, d = chain[:, :2, :2], chain[:, :2, 2:], chain[:, 2:, :2], chain[:, 2:, 2:]
    result = np.empty((chain.shape[0], 2, 2), dtype=complex)
    result[:, 0, 0] = a[:, 0, 0] - a[:, 0, 1]
    result[:, 0, 1] = 2 * (b[:, 0, 0] - b[:, 0, 1])
    result[:, 1, 0] = (c[:, 0, 0] - c[:, 0, 1]) / 2
    result[:, 1, 1] = d[:, 0, 0] - d[:, 0, 1]
    return result


def route_abcd(f, route_length=None):
    """Differential chain matrix of breakout, connector, route and coupling caps.

    The DC bin is taken with the caps shorted, as elbrx.channel.transfer does,
    because their time constant lies far outside any window used here.
    """
    f = np.asarray(f, dtype=float)
    route_length = route_length or _route_size()
    result = np.empty((f.size, 2, 2), dtype=complex)
    positive = f > 0
    if positive.any():
        result[positive] = differential_abcd(physical.channel_abcd(f[positive], route_length, coupling=True))
    if (~positive).any():
        result[~positive] = differential_abcd(physical.channel_abcd(f[~positive], route_length, coupling=False))
    return result


def route_delay(route_length=None):
    """Propagation delay in s of breakout, connector and route, each at its stated permittivity."""
    route_length = route_length or _route_size()
    if not route_length > 0:
        raise ChannelModelError(f"a route of {route_length!r} m has no delay")
    stripline = (physical.BREAKOUT_LENGTH + route_length) * np.sqrt(physical.STRIPLINE.dk)
    return float((stripline + physical.CONNECTOR_LENGTH * np.sqrt(physical.CONNECTOR.dk)) / physical.LIGHT)


def source_abcd(f, resistance=2 * transmitter.SOURCE, pad=transmitter.PAD):
    """Far-end source: series resistance of both legs, then the pads (in series, differentially)."""
    f = np.asarray(f, dtype=float)
    series = np.zeros((f.size, 2, 2), dtype=complex)
    series[:, 0, 0] = series[:, 1, 1] = 1.0
    series[:, 0, 1] = resistance
    shunt = np.zeros((f.size, 2, 2), dtype=complex)
    shunt[:, 0, 0] = shunt[:, 1, 1] = 1.0
    shunt[:, 1, 0] = 2j * np.pi * f * pad / 2
    return series @ shunt


# ----------------------------------------------------------------------------
# Transfer to the pins
# ----------------------------------------------------------------------------

def pin_transfer(f, load, route_length=None, chain=None):
    """Differential pin voltage over the far end's differential EMF.

    load is the receiver's differential input impedance at each frequency.
    chain, when given, replaces the route (a 2x2 chain matrix a frequency).
    """
    f = np.asarray(f, dtype=float)
    load = np.asarray(load, dtype=complex)
    if load.shape != f.shape:
        raise ChannelModelError(f"{load.size} load impedances for {f.size} frequencies")
    if not np.all(np.isfinite(load)) or np.any(load.real <= 0):
        raise ChannelModelError("the receiver's input impedance must be finite with a positive real part")
    chain = route_abcd(f, route_length) if chain is None else np.asarray(chain, dtype=complex)
    total = source_abcd(f) @ chain
    return 1.0 / (total[:, 0, 0] + total[:, 0, 1] / load)


# ----------------------------------------------------------------------------
# Pulse response
# ----------------------------------------------------------------------------

def trapezoid_spectrum(f, width=UI, edge=transmitter.EDGE):
    """Spectrum of a unit trapezoid whose 50% points lie at 0 and width, ramps of edge/0.6."""
    ramp = edge / 0.6
    if not 0 < ramp < width:
        raise ChannelModelError(f"a {edge * 1e12:g} ps edge does not fit a {width * 1e12:g} ps pulse")
    f = np.asarray(f, dtype=float)
    return width * np.sinc(f * width) * np.sinc(f * ramp) * np.exp(-1j * np.pi * f * width)


def grid(step, window):
    """Sample count and frequencies of an FFT window."""
    count = int(round(window / step))
    if count < 16 or count % 2:
        raise ChannelModelError(f"a window of {count} samples does not make an even FFT of usable size")
    return count, np.fft.rfftfreq(count, step)


def pulse(f, transfer, step, width=UI, edge=transmitter.EDGE):
    """Response to one unit trapezoid launched at time zero, by inverse FFT over the rfft grid f."""
    f = np.asarray(f, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if transfer.shape != f.shape:
        raise ChannelModelError("transfer and frequencies differ in length")
    count = 2 * (f.size - 1)
    if not np.allclose(f, np.fft.rfftfreq(count, step)):
        raise ChannelModelError("the frequencies are not the rfft grid of the step")
    return np.fft.irfft(transfer * trapezoid_spectrum(f, width, edge) / step, count)


# ----------------------------------------------------------------------------
# Links
# ----------------------------------------------------------------------------

KINDS = ("board", "cable")


@functools.cache
def _own_length(size):
    return size()


def _route_size():
    return _own_length(physical.route_size)


def _cable_size():
    return _own_length(_cable("cable_size"))


def _cable(name):
    """A cable function of elbrx.channel, or a plain failure where the channel has none."""
    function = getattr(physical, name, None)
    if function is None:
        raise ChannelModelError(f"elbrx.channel has no {name}, so the cable cannot be modelled")
    return function


@dataclass(frozen=True)
class Link:
    """The channel from the far end's pins to the receiver's pins.

    length is the board route's or the twinax's length in m, None for the
    channel's own. delay=False leaves the twinax's lossless delay out, as the
    lane's transistor deck does.
    """
    kind:   str = "board"
    length: float | None = None
    delay:  bool = True

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ChannelModelError(f"a link is {' or '.join(KINDS)}, not {self.kind!r}")
        if self.length is not None:
            if (isinstance(self.length, bool) or not isinstance(self.length, Real) or not math.isfinite(self.length)
                    or not self.length > 0):
                raise ChannelModelError(f"a {self.kind} of {self.length!r} m has no length")
            object.__setattr__(self, "length", float(self.length))
        if not isinstance(self.delay, bool):
            raise ChannelModelError(f"delay is true or false, not {self.delay!r}")
        if self.kind == "board" and not self.delay:
            raise ChannelModelError("the board route always carries its delay")

    @property
    def name(self):
        return self.kind

    @property
    def length_m(self):
        """The length in m, the channel's own where none was given."""
        if self.length is not None:
            return self.length
        return _route_size() if self.kind == "board" else _cable_size()

    def abcd(self, f):
        """Differential 2x2 chain matrices; the DC bin is taken with the coupling caps shorted."""
        if self.kind == "board":
            return route_abcd(f, self.length_m)
        f = np.asarray(f, dtype=float)
        chain = _cable("cable_abcd")
        result = np.empty((f.size, 2, 2), dtype=complex)
        positive = f > 0
        for inside, coupling in ((positive, True), (~positive, False)):
            if inside.any():
                result[inside] = differential_abcd(chain(f[inside], self.length_m, coupling=coupling,
                                                         delay=self.delay))
        return result

    def twinax_delay_s(self):
        """The twinax's lossless delay in s, which delay=False leaves out; 0 on the board route."""
        return 0.0 if self.kind == "board" else float(_cable("twinax_delay")(self.length_m))

    def delay_s(self):
        """Propagation delay pin to pin in s, which every window of the model follows."""
        if self.kind == "board":
            return route_delay(self.length_m)
        total = float(_cable("cable_delay")(self.length_m))
        return total if self.delay else total - self.twinax_delay_s()

    def echo_s(self):
        """Round trip in s between the two ends of the line, after which its first echo arrives."""
        if self.kind == "board":
            return 2 * route_delay(self.length_m)
        return 2 * self.twinax_delay_s() if self.delay else 0.0

    def line_resistance(self):
        """DC resistance of one leg pin to pin in ohm."""
        if self.kind == "board":
            return physical.STRIPLINE.r_dc * (physical.BREAKOUT_LENGTH + self.length_m)
        return float(_cable("cable_resistance")(self.length_m))


def board(route_length=None):
    return Link("board", route_length)


def cable(twinax_length=None, delay=True):
    return Link("cable", twinax_length, delay)
