# ============================================================================
# test_channel.py   channel model, fitted subcircuit and pulse response
# ============================================================================
from pathlib import Path

import numpy as np
import pytest
import skrf

from elbrx import channel
from elbrx.channel import ChannelError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SUBCIRCUIT = ROOT / "bench" / "channel.sp"

UI = 62.5e-12
STEP = 0.5e-12


@pytest.fixture(scope="module")
def route():
    return channel.route_size()


# ----------------------------------------------------------------------------
# Model parts with known answers
# ----------------------------------------------------------------------------

def test_permittivity_meets_dk_and_df_at_reference():
    epsilon = channel.permittivity([1e9], channel.STRIPLINE)[0]
    assert epsilon.real == pytest.approx(3.8, rel=1e-9)
    assert -epsilon.imag / epsilon.real == pytest.approx(0.012, rel=1e-9)


def test_skin_resistance_rises_as_root_f():
    low, high = channel.internal_impedance([4e9, 16e9], channel.STRIPLINE).real
    assert high / low == pytest.approx(2.0, rel=0.01)
    assert channel.internal_impedance([0.0], channel.STRIPLINE)[0].real == pytest.approx(7.8)


def test_matched_lossless_line_is_pure_delay():
    line = channel.CoupledLine(z_odd=50.0, z_even=50.0, dk=4.0)
    f = np.array([1e9, 5e9])
    network = channel.abcd_to_network(f, channel.line_abcd(f, line, 0.1))
    delay = 0.1 * 2.0 / channel.LIGHT
    assert np.allclose(network.s[:, 2, 0], np.exp(-2j * np.pi * f * delay), atol=1e-9)
    assert np.allclose(network.s[:, 0, 0], 0.0, atol=1e-9)
    assert np.allclose(network.s[:, 3, 0], 0.0, atol=1e-9)


def test_mixed_mode_sign_and_scale():
    s = np.zeros((1, 4, 4))
    s[0, 2, 0] = s[0, 3, 1] = 1.0
    assert channel.mixed_mode(s)[1][0] == pytest.approx(1.0)
    s = np.zeros((1, 4, 4))
    s[0, 3, 0] = s[0, 2, 1] = 1.0
    assert channel.mixed_mode(s)[1][0] == pytest.approx(-1.0)
    with pytest.raises(ChannelError):
        channel.mixed_mode(np.zeros((3, 2, 2)))


def test_dc_gain_is_the_copper_divider(route):
    copper = channel.STRIPLINE.r_dc * (route + channel.BREAKOUT_LENGTH)
    assert channel.transfer([0.0], route)[0].real == pytest.approx(50 / (100 + copper), rel=1e-6)


# ----------------------------------------------------------------------------
# Insertion loss
# ----------------------------------------------------------------------------

def test_model_loses_8_db_at_8_ghz(route):
    assert channel.insertion_loss([8e9], route)[0] == pytest.approx(8.0, abs=0.3)


def test_subcircuit_loses_8_db_at_8_ghz(tmp_path):
    frequency, loss = channel.spice_loss(tmp_path, SUBCIRCUIT)
    assert frequency[-1] == pytest.approx(8e9)
    assert loss[-1] == pytest.approx(8.0, abs=0.3)
    assert np.all(np.diff(loss) > 0)


# ----------------------------------------------------------------------------
# Pulse response, subcircuit against the model
# ----------------------------------------------------------------------------
# One 62.5 ps symbol of 1 V differential EMF.  The fit's through error is below
# -55 dB (0.2%), and the subcircuit matched the model to 0.16% of the peak when
# it was generated, so 1% of the peak passes that with margin and still fails a
# lost connector, a wrong delay step or a scale error.

@pytest.mark.parametrize("pad", [0.0, 200e-15])
def test_pulse_matches_inverse_fft(tmp_path, route, pad):
    points = channel.pulse_points(1.0, UI, 15e-12, 50e-12)
    stop = 6e-9
    t, model = channel.model_response(points, STEP, stop, route, pad)
    spice_t, spice_v = channel.spice_response(points, STEP, stop, tmp_path, SUBCIRCUIT, pad)
    simulated = np.interp(t, spice_t, spice_v)

    peak = int(np.argmax(model))
    assert 0.25 < model[peak] < 0.35
    assert np.max(simulated) == pytest.approx(model[peak], rel=0.01)
    assert abs(t[np.argmax(simulated)] - t[peak]) <= 2e-12

    cursors = t[peak] + UI * np.arange(-2, 8)
    error = np.interp(cursors, t, simulated) - np.interp(cursors, t, model)
    assert np.max(np.abs(error)) < 0.01 * model[peak]
    assert np.max(np.abs(simulated - model)) < 0.01 * model[peak]


def test_pulse_response_keeps_its_sign(route):
    points = channel.pulse_points(-1.0, UI, 15e-12, 50e-12)
    _, received = channel.model_response(points, STEP, 4e-9, route)
    assert received.min() < -0.25 and received.max() < 0.01


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_touchstone_fails():
    with pytest.raises(ChannelError, match="no Touchstone file"):
        channel.read_network(CASES / "channel_absent.s4p")


def test_garbled_touchstone_fails():
    with pytest.raises(ChannelError, match="not a readable Touchstone"):
        channel.read_network(CASES / "channel_garbled.s4p")


def test_fit_refuses_a_two_port():
    frequency = skrf.Frequency(1, 10, 11, unit="ghz")
    with pytest.raises(ChannelError, match="4 ports"):
        channel.fit(skrf.Network(frequency=frequency, s=np.zeros((11, 2, 2)), z0=50))


def test_truncated_subcircuit_fails(tmp_path):
    with pytest.raises(ChannelError, match="fitted part"):
        channel.read_subcircuit(CASES / "channel_truncated.sp")
    with pytest.raises(ChannelError, match="no channel subcircuit"):
        channel.spice_response(channel.pulse_points(1.0, UI, 15e-12, 50e-12), STEP, 1e-9, tmp_path,
                               tmp_path / "channel.sp")
