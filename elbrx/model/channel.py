# ============================================================================
# channel.py   route transfer and pulse response to the pins
# ============================================================================
import numpy as np

from elbrx import channel as board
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
    route_length = route_length or board.route_size()
    result = np.empty((f.size, 2, 2), dtype=complex)
    positive = f > 0
    if positive.any():
        result[positive] = differential_abcd(board.channel_abcd(f[positive], route_length, coupling=True))
    if (~positive).any():
        result[~positive] = differential_abcd(board.channel_abcd(f[~positive], route_length, coupling=False))
    return result


def route_delay(route_length=None):
    """Propagation delay in s of breakout, connector and route, each at its stated permittivity."""
    route_length = route_length or board.route_size()
    if not route_length > 0:
        raise ChannelModelError(f"a route of {route_length!r} m has no delay")
    stripline = (board.BREAKOUT_LENGTH + route_length) * np.sqrt(board.STRIPLINE.dk)
    return float((stripline + board.CONNECTOR_LENGTH * np.sqrt(board.CONNECTOR.dk)) / board.LIGHT)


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
