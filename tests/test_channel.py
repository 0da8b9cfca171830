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
CABLE = ROOT / "bench" / "cable.sp"

UI = 62.5e-12
STEP = 0.5e-12
CABLE_STEP = 1e-12


@pytest.fixture(scope="module")
def route():
    return channel.route_size()


@pytest.fixture(scope="module")
def twinax():
    return channel.cable_size()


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

def assert_pulse_agrees(t, model, simulated, low, high):
    """ngspice's pulse against the inverse FFT's: peak height, place, cursors and every sample within 1%."""
    peak = int(np.argmax(model))
    assert low < model[peak] < high
    assert np.max(simulated) == pytest.approx(model[peak], rel=0.01)
    assert abs(t[np.argmax(simulated)] - t[peak]) <= 2e-12

    cursors = t[peak] + UI * np.arange(-2, 8)
    error = np.interp(cursors, t, simulated) - np.interp(cursors, t, model)
    assert np.max(np.abs(error)) < 0.01 * model[peak]
    assert np.max(np.abs(simulated - model)) < 0.01 * model[peak]


@pytest.mark.parametrize("pad", [0.0, 200e-15])
def test_pulse_matches_inverse_fft(tmp_path, route, pad):
    points = channel.pulse_points(1.0, UI, 15e-12, 50e-12)
    stop = 6e-9
    t, model = channel.model_response(points, STEP, stop, route, pad)
    spice_t, spice_v = channel.spice_response(points, STEP, stop, tmp_path, SUBCIRCUIT, pad)
    simulated = np.interp(t, spice_t, spice_v)

    assert_pulse_agrees(t, model, simulated, 0.25, 0.35)


def test_pulse_response_keeps_its_sign(route):
    points = channel.pulse_points(-1.0, UI, 15e-12, 50e-12)
    _, received = channel.model_response(points, STEP, 4e-9, route)
    assert received.min() < -0.25 and received.max() < 0.01


# ----------------------------------------------------------------------------
# Cable model
# ----------------------------------------------------------------------------

def test_cable_loses_14_db_at_8_ghz(twinax):
    assert channel.cable_insertion_loss([8e9], twinax)[0] == pytest.approx(14.0, abs=0.005)
    assert 2.0 < twinax < 8.0
    assert 10e-9 < channel.twinax_delay(twinax) < 20e-9


def test_cable_dc_gain_is_its_copper_divider(twinax):
    copper = channel.TWINAX.r_dc * twinax + channel.STRIPLINE.r_dc * 2 * channel.CABLE_END_LENGTH
    assert channel.cable_resistance(twinax) == pytest.approx(copper, rel=1e-12)
    gain = channel.transfer([0.0], twinax, cable=True)[0].real
    assert gain == pytest.approx(50 / (100 + channel.cable_resistance(twinax)), rel=1e-6)


def test_cable_delay_is_the_group_delay(twinax):
    # The ends add 0.21 ns to the twinax's 19 ns, so 0.5% tells them apart
    f = np.array([8e9 - 1e6, 8e9 + 1e6])
    _, sdd21 = channel.mixed_mode(channel.cable_network(f, twinax).s)
    group = -np.diff(np.unwrap(np.angle(sdd21)))[0] / (2 * np.pi * 2e6)
    assert group == pytest.approx(channel.cable_delay(twinax), rel=0.005)
    assert channel.cable_delay(twinax) - channel.twinax_delay(twinax) == pytest.approx(0.21e-9, abs=0.01e-9)


def test_twinax_delay_is_the_subcircuit_line(twinax):
    expected = twinax * np.sqrt(channel.delay_line(channel.TWINAX).dk) / channel.LIGHT
    assert channel.twinax_delay(twinax) == pytest.approx(expected, rel=1e-12)
    lines = [line.split() for line in CABLE.read_text().splitlines() if line.startswith("Td")]
    assert len(lines) == 3
    for fields in lines:
        assert float(fields[6].removeprefix("td=").removesuffix("p")) * 1e-12 == pytest.approx(expected, abs=1e-16)


def test_no_delay_chain_is_the_whole_chain_advanced(twinax):
    # What is left is the echo between the ends, at most 0.26% of SDD21 here
    f = np.array([1e9, 4e9, 8e9])
    _, whole = channel.mixed_mode(channel.cable_network(f, twinax).s)
    _, advanced = channel.mixed_mode(channel.cable_network(f, twinax, delay=False).s)
    turn = np.exp(2j * np.pi * f * channel.twinax_delay(twinax))
    assert np.all(np.abs(advanced - whole * turn) < 0.01 * np.abs(whole))
    assert np.all(np.abs(advanced - whole / turn) > 0.2 * np.abs(whole))


# ----------------------------------------------------------------------------
# Cable fit, a cascade held to the board route's fit
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def board_errors(route):
    network, _ = channel.fit_network(route)
    vf, _ = channel.fit(network)
    return channel.fit_errors(vf, network)


@pytest.fixture(scope="module")
def cable_parts(twinax):
    parts, _ = channel.fit_cable(twinax)
    return parts


@pytest.mark.parametrize("part", list(channel.CABLE_POLES))
def test_cable_part_fits_as_well_as_the_board_route(board_errors, cable_parts, part):
    vf, network = cable_parts[part]
    errors = channel.fit_errors(vf, network)
    worse = {name: (round(value, 5), round(board_errors[name], 5)) for name, value in errors.items()
             if value > board_errors[name]}
    assert not worse, f"{part} fits worse than the board route (cable, board): {worse}"


@pytest.mark.parametrize("part", list(channel.CABLE_POLES))
def test_cable_part_spans_under_1_ns(cable_parts, part):
    _, network = cable_parts[part]
    band = (network.f >= 1e9) & (network.f <= 20e9)
    _, sdd21 = channel.mixed_mode(network.s[band])
    group = -np.diff(np.unwrap(np.angle(sdd21))) / (2 * np.pi * np.diff(network.f[band]))
    assert np.all(np.abs(group) < 1e-9)


@pytest.mark.parametrize("delay", [True, False])
def test_joined_cable_fit_is_passive(cable_parts, twinax, delay):
    f = channel.cable_passivity_frequencies()
    cascade = channel.cable_cascade(cable_parts, f, twinax, delay)
    assert np.linalg.svd(cascade.s, compute_uv=False).max() <= 1.0


def test_joined_cable_fit_matches_the_whole_chain(cable_parts, twinax):
    # The fitted parts joined with their line, against the chain, SDD21 to 0.1%
    f = np.linspace(100e6, 20e9, 200)
    _, fitted = channel.mixed_mode(channel.cable_cascade(cable_parts, f, twinax).s)
    _, whole = channel.mixed_mode(channel.cable_network(f, twinax, coupling=False).s)
    assert np.max(np.abs(fitted - whole)) < 1e-3


def test_junction_is_its_own_inverse_and_fades_with_frequency():
    f = np.array([1e5, 1e7, 1e10])
    both = channel.junction_abcd(f) @ channel.junction_abcd(f, inverse=True)
    assert np.allclose(both, np.eye(4), atol=1e-12)
    chain = channel.junction_abcd(f)
    odd = chain[:, 0, 0] - chain[:, 0, 1]
    assert np.abs(odd - 1) == pytest.approx([0.109, 0.0266, 0.00087], rel=0.02)


# ----------------------------------------------------------------------------
# Cable subcircuit against the whole chain
# ----------------------------------------------------------------------------
# One 62.5 ps symbol of 1 V differential EMF, held to 1% of the peak as the
# board route is.  The cable subcircuit matched the model to 0.19% of the peak
# when it was generated.  Without its delay line the pulse differs from the
# whole cable's, advanced by the line's delay, by 8.1e-4 of the peak at 0.47 ns,
# on ngspice and on the model alike, which is the echo between the two ends.
# A 1 ps error in the shift would add about 2.5%.  SDD22 at the receive pins
# is held to the board route's own agreement, 0.031 at 112 MHz, and the cable
# gave 0.0054 at 10 MHz.

@pytest.fixture(scope="module")
def cable_pulses(tmp_path_factory, twinax):
    points = channel.pulse_points(1.0, UI, 15e-12, 50e-12)
    delay = channel.twinax_delay(twinax)
    folder = tmp_path_factory.mktemp("cable_pulse")
    whole = channel.spice_response(points, CABLE_STEP, delay + 6e-9, folder / "whole", CABLE, subcircuit="cable")
    advanced = channel.spice_response(points, CABLE_STEP, 6e-9, folder / "advanced", CABLE,
                                      subcircuit="cable_no_delay")
    model = channel.model_response(points, CABLE_STEP, delay + 6e-9, twinax, cable=True)
    return {"points": points, "whole": whole, "advanced": advanced, "model": model}


def test_cable_pulse_matches_inverse_fft(cable_pulses):
    t, model = cable_pulses["model"]
    spice_t, spice_v = cable_pulses["whole"]
    simulated = np.interp(t, spice_t, spice_v)

    assert_pulse_agrees(t, model, simulated, 0.15, 0.22)


def test_cable_without_delay_is_the_cable_advanced(cable_pulses, twinax):
    delay = channel.twinax_delay(twinax)
    spice_t, spice_v = cable_pulses["whole"]
    t, advanced = cable_pulses["advanced"]
    shifted = np.interp(t, spice_t - delay, spice_v)
    peak = np.max(shifted)
    assert 0.15 < peak < 0.22
    assert np.max(np.abs(advanced - shifted)) < 1.2e-3 * peak

    # The same echo on the model, with the delay taken off exactly
    model_t, whole = channel.model_response(cable_pulses["points"], CABLE_STEP, delay + 6e-9, twinax, cable=True)
    _, model = channel.model_response(cable_pulses["points"], CABLE_STEP, 6e-9, twinax, cable=True, delay=False)
    spectrum = np.fft.rfft(whole) * np.exp(2j * np.pi * np.fft.rfftfreq(len(whole), CABLE_STEP) * delay)
    exact = np.fft.irfft(spectrum, len(whole))[:len(model)]
    assert np.max(np.abs(model - exact)) < 1.2e-3 * peak


def test_cable_receive_reflection_held_to_the_board_route(tmp_path, route, twinax):
    frequency, board = channel.spice_reflection(tmp_path / "board", SUBCIRCUIT, "channel")
    board_error = np.max(np.abs(board - channel.receive_reflection(channel.channel_network(frequency, route).s)))
    for name in ("cable", "cable_no_delay"):
        frequency, reflection = channel.spice_reflection(tmp_path / name, CABLE, name)
        model = channel.receive_reflection(channel.cable_network(frequency, twinax, delay=(name == "cable")).s)
        error = np.abs(reflection - model)
        assert np.max(error) <= board_error, (
            f"{name}: SDD22 off by {np.max(error):.4f} at {frequency[np.argmax(error)] / 1e6:.1f} MHz, "
            f"the board route by {board_error:.4f}")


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


@pytest.mark.parametrize("length", [0.0, -1.0, float("nan")])
def test_wrong_twinax_length_fails(length):
    f = np.array([1e9, 8e9])
    for call in (lambda: channel.cable_abcd(f, length), lambda: channel.cable_insertion_loss(f, length),
                 lambda: channel.twinax_delay(length), lambda: channel.cable_delay(length),
                 lambda: channel.cable_resistance(length), lambda: channel.cable_fit_networks(length),
                 lambda: channel.cable_cascade({}, f, length)):
        with pytest.raises(ChannelError, match="not a cable"):
            call()


def test_cable_file_must_hold_both_fitted_parts(tmp_path):
    text = CABLE.read_text()
    broken = tmp_path / "cable.sp"
    broken.write_text(text[:text.index(".SUBCKT twinax_fit")])
    with pytest.raises(ChannelError, match="fitted part \\(twinax_fit\\)"):
        channel.read_subcircuit(broken, "cable")
    with pytest.raises(ChannelError, match="no '.subckt channel"):
        channel.read_subcircuit(CABLE, "channel")
    with pytest.raises(ChannelError, match="no channel subcircuit is named"):
        channel.read_subcircuit(CABLE, "cable_fit")


def test_board_delay_cannot_be_left_out(route):
    with pytest.raises(ChannelError, match="only the cable"):
        channel.transfer([1e9], route, delay=False)


# ----------------------------------------------------------------------------
# Receive reflection measurement
# ----------------------------------------------------------------------------

def test_receive_reflection_sign_and_scale():
    s = np.zeros((1, 4, 4))
    s[0, 2, 2] = s[0, 3, 3] = 0.4
    assert channel.receive_reflection(s)[0] == pytest.approx(0.4)
    s = np.zeros((1, 4, 4))
    s[0, 2, 3] = s[0, 3, 2] = 0.4
    assert channel.receive_reflection(s)[0] == pytest.approx(-0.4)
    s = np.zeros((1, 4, 4))
    s[0, 0, 0] = s[0, 1, 1] = 0.4
    assert channel.receive_reflection(s)[0] == pytest.approx(0.0)
    with pytest.raises(ChannelError):
        channel.receive_reflection(np.zeros((3, 2, 2)))


@pytest.mark.parametrize("load, expected", [(150.0, 0.5), (25.0, -1 / 3)])
def test_spice_reflection_of_a_resistive_load(tmp_path, load, expected):
    deck = tmp_path / "load.sp"
    deck.write_text("\n".join([
        ".subckt channel tp tn rp rn line_cm=0",
        f"Rp  rp  0  {load}",
        f"Rn  rn  0  {load}",
        "Xfit  tp  tn  rp  rn  channel_fit",
        ".ends channel",
        ".subckt channel_fit p1 p2 p3 p4",
        "R1  p1  p2  1meg",
        ".ends channel_fit",
        ""]))
    frequency, reflection = channel.spice_reflection(tmp_path, deck, points=2, low=1e8, high=1e9)
    assert len(frequency) >= 2
    assert np.allclose(reflection, expected, atol=1e-6)


def test_spice_reflection_needs_its_subcircuit(tmp_path):
    with pytest.raises(ChannelError, match="no channel subcircuit"):
        channel.spice_reflection(tmp_path, tmp_path / "cable.sp", "cable")
