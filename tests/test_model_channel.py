# ============================================================================
# test_model_channel.py   route transfer and pulse response
# ============================================================================
import numpy as np
import pytest

from elbrx import channel as board
from elbrx import transmitter
from elbrx.model import channel
from elbrx.model.channel import ChannelModelError

UI = transmitter.UI


def identity(count):
    return np.broadcast_to(np.eye(2, dtype=complex), (count, 2, 2)).copy()


# ----------------------------------------------------------------------------
# Chain matrices
# ----------------------------------------------------------------------------

def test_series_legs_add_in_the_differential_mode():
    impedance = np.array([10.0 + 5j, 3.0])
    result = channel.differential_abcd(board.series_abcd(impedance))
    assert result[:, 0, 1] == pytest.approx(2 * impedance)
    assert result[:, 0, 0] == pytest.approx([1, 1])
    assert result[:, 1, 0] == pytest.approx([0, 0])


def test_shunt_legs_halve_in_the_differential_mode():
    admittance = 0.02
    chain = np.zeros((1, 4, 4), dtype=complex)
    chain[0] = np.eye(4)
    chain[0, 2:, :2] = admittance * np.eye(2)
    assert channel.differential_abcd(chain)[0, 1, 0] == pytest.approx(admittance / 2)


def test_differential_abcd_refuses_two_ports():
    with pytest.raises(ChannelModelError):
        channel.differential_abcd(np.zeros((3, 2, 2)))


# ----------------------------------------------------------------------------
# Transfer to the pins
# ----------------------------------------------------------------------------

def test_source_into_a_load_through_no_route():
    f = np.array([1e6, 4e9, 16e9])
    load = np.full(f.shape, 100.0, dtype=complex)
    pad = 1 / (2j * np.pi * f * transmitter.PAD / 2)
    parallel = 1 / (1 / load + 1 / pad)
    expected = parallel / (2 * transmitter.SOURCE + parallel)
    assert channel.pin_transfer(f, load, chain=identity(f.size)) == pytest.approx(expected)
    assert abs(channel.pin_transfer([1e3], [100.0], chain=identity(1))[0]) == pytest.approx(0.5, abs=1e-6)


def test_matches_the_board_model_with_pads_at_both_ends():
    f = np.array([1e8, 2e9, 8e9, 14e9])
    route = board.route_size()
    pad = 1 / (2j * np.pi * f * transmitter.PAD)
    load = 2 / (1 / 50.0 + 1 / pad)
    ours = channel.pin_transfer(f, load, route)
    theirs = board.transfer(f, route, pad=transmitter.PAD)
    assert ours == pytest.approx(theirs, rel=1e-6)


@pytest.mark.parametrize("load", [[100.0, -5.0], [100.0], [100.0, np.nan]])
def test_garbled_load_fails(load):
    with pytest.raises(ChannelModelError):
        channel.pin_transfer([1e9, 2e9], load, chain=identity(2))


# ----------------------------------------------------------------------------
# Pulse response
# ----------------------------------------------------------------------------

def test_trapezoid_spectrum_has_its_area_at_dc():
    assert channel.trapezoid_spectrum([0.0])[0] == pytest.approx(UI)
    with pytest.raises(ChannelModelError):
        channel.trapezoid_spectrum([0.0], width=UI, edge=UI)


def test_pulse_of_a_delay_and_a_gain():
    step = UI / 32
    count, f = channel.grid(step, 4096 * step)
    delay = 10 * UI
    shaped = channel.pulse(f, 2.0 * np.exp(-2j * np.pi * f * delay), step)
    time = np.arange(count) * step
    assert np.interp(delay + UI / 2, time, shaped) == pytest.approx(2.0, abs=0.01)
    assert np.interp(delay - UI / 2, time, shaped) == pytest.approx(0.0, abs=0.01)
    assert np.interp(delay + 1.5 * UI, time, shaped) == pytest.approx(0.0, abs=0.01)
    assert np.interp(delay, time, shaped) == pytest.approx(1.0, abs=0.01)
    assert np.sum(shaped) * step == pytest.approx(2 * UI, rel=1e-3)


def test_pulse_of_one_pole():
    step = UI / 32
    count, f = channel.grid(step, 4096 * step)
    tau = 20e-12
    shaped = channel.pulse(f, 1 / (1 + 2j * np.pi * f * tau), step, edge=1e-13)
    time = np.arange(count) * step
    rising = 1 - np.exp(-UI / tau)
    assert np.interp(UI, time, shaped) == pytest.approx(rising, abs=0.01)
    assert np.interp(2 * UI, time, shaped) == pytest.approx(rising * np.exp(-UI / tau), abs=0.01)


def test_pulse_refuses_a_foreign_grid():
    with pytest.raises(ChannelModelError):
        channel.pulse(np.linspace(0, 1e11, 100), np.ones(100), 1e-12)
    with pytest.raises(ChannelModelError):
        channel.grid(1e-12, 15e-12)


# ----------------------------------------------------------------------------
# Links
# ----------------------------------------------------------------------------

FAST = board.CoupledLine(z_odd=49.0, z_even=56.0, dk=3.7)


class FakeCable:
    """A cable of a board route of the twinax's length, whose delay line is a lossless copy of the route."""

    def __init__(self):
        self.calls = []

    def install(self, monkeypatch):
        for name in ("cable_abcd", "twinax_delay", "cable_delay", "cable_resistance", "cable_size"):
            monkeypatch.setattr(board, name, getattr(self, name), raising=False)

    def cable_size(self):
        return 0.5

    def cable_abcd(self, f, twinax_length, coupling=True, delay=True):
        self.calls.append((twinax_length, coupling, delay))
        chain = board.channel_abcd(f, twinax_length, coupling=coupling)
        return chain if delay else chain @ board.line_abcd(f, FAST, -twinax_length)

    def twinax_delay(self, twinax_length):
        return twinax_length * np.sqrt(FAST.dk) / board.LIGHT

    def cable_delay(self, twinax_length):
        return channel.route_delay(twinax_length)

    def cable_resistance(self, twinax_length):
        return 3.0 * twinax_length


def test_board_link_is_the_route_s_chain():
    f = np.array([0.0, 1e9, 8e9])
    link = channel.board(0.2)
    assert (link.name, link.kind, link.length_m, link.delay) == ("board", "board", 0.2, True)
    assert link.abcd(f) == pytest.approx(channel.route_abcd(f, 0.2))
    assert link.abcd(f[1:]) == pytest.approx(channel.differential_abcd(board.channel_abcd(f[1:], 0.2)))
    assert link.delay_s() == channel.route_delay(0.2)
    assert link.twinax_delay_s() == 0.0
    assert link.line_resistance() == pytest.approx(board.STRIPLINE.r_dc * (board.BREAKOUT_LENGTH + 0.2))
    assert channel.board().length_m == board.route_size()


def test_cable_link_reads_the_cable_s_functions(monkeypatch):
    fake = FakeCable()
    fake.install(monkeypatch)
    f = np.array([0.0, 2e9])
    link = channel.cable()
    assert (link.name, link.length, link.length_m) == ("cable", None, 0.5)
    assert link.abcd(f)[1] == pytest.approx(channel.differential_abcd(board.channel_abcd(f[1:], 0.5))[0])
    # the DC bin is taken with the coupling caps shorted
    assert fake.calls == [(0.5, True, True), (0.5, False, True)]
    assert link.delay_s() == pytest.approx(channel.route_delay(0.5))
    assert channel.cable(delay=False).delay_s() == pytest.approx(channel.route_delay(0.5) - fake.twinax_delay(0.5))
    assert channel.cable(0.7).line_resistance() == pytest.approx(2.1)
    assert channel.cable(0.7, delay=False).echo_s() == 0.0
    assert channel.cable(0.7).echo_s() == pytest.approx(2 * fake.twinax_delay(0.7))


def test_leaving_the_delay_out_moves_the_pulse_earlier_by_the_twinax_s_delay(monkeypatch):
    FakeCable().install(monkeypatch)
    step = UI / 16
    count, f = channel.grid(step, 8192 * step)
    load = np.full(f.size, 100.0, dtype=complex)
    peaks = {}
    for delay in (True, False):
        chain = channel.cable(0.6, delay=delay).abcd(f)
        peaks[delay] = step * np.argmax(channel.pulse(f, channel.pin_transfer(f, load, chain=chain), step))
    assert peaks[True] - peaks[False] == pytest.approx(FakeCable().twinax_delay(0.6), abs=step)
    assert peaks[True] > 3e-9 and peaks[False] < 1e-9


@pytest.mark.parametrize("kind, length, delay", [
    ("twinax", None, True), ("Board", None, True), ("board", 0.0, True), ("cable", -1.0, True),
    ("cable", float("nan"), True), ("cable", "2", True), ("cable", True, True), ("cable", None, 1),
    ("board", None, False),
])
def test_garbled_link_fails(kind, length, delay):
    with pytest.raises(ChannelModelError):
        channel.Link(kind, length, delay)


def test_cable_without_its_functions_fails_plainly(monkeypatch):
    for name in ("cable_abcd", "cable_size"):
        monkeypatch.delattr(board, name, raising=False)
    with pytest.raises(ChannelModelError, match="cable_size"):
        channel.cable().delay_s()
    with pytest.raises(ChannelModelError, match="cable_abcd"):
        channel.cable(1.0).abcd([1e9])


def test_the_cable_s_own_link_leaves_exactly_the_twinax_delay_out():
    step = UI / 16
    count, f = channel.grid(step, 16384 * step)
    load = np.full(f.size, 100.0, dtype=complex)
    link = channel.cable()
    assert link.length_m == board.cable_size()
    assert 10e-9 < link.twinax_delay_s() < link.delay_s() < 20e-9
    peaks = {}
    for delay in (True, False):
        chain = channel.cable(delay=delay).abcd(f)
        peaks[delay] = step * np.argmax(channel.pulse(f, channel.pin_transfer(f, load, chain=chain), step))
    assert peaks[True] - peaks[False] == pytest.approx(link.twinax_delay_s(), abs=2 * step)
    assert channel.cable(delay=False).delay_s() == pytest.approx(link.delay_s() - link.twinax_delay_s())
    assert link.line_resistance() == pytest.approx(board.cable_resistance())
