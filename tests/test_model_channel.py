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
