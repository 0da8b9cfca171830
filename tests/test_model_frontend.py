# ============================================================================
# test_model_frontend.py   front-end equations and their measurements
# ============================================================================
import numpy as np
import pytest

from elbrx.model import frontend
from elbrx.model.frontend import FrontEndError


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("word, value", [(0, 0), (5, 5), (37, 37), (63, 63), (64, 0), (69, -5), (101, -37),
                                         (127, -63)])
def test_trim_word_is_sign_magnitude(word, value):
    assert frontend.trim_value(word) == value


@pytest.mark.parametrize("word", [128, -1, 1.5, True, "5"])
def test_garbled_trim_word_fails(word):
    with pytest.raises(FrontEndError):
        frontend.trim_value(word)


def test_trim_bits_put_the_sign_in_t6():
    assert frontend.trim_bits(5) == ["vdd", "0", "vdd", "0", "0", "0", "0"]
    assert frontend.trim_bits(-5) == ["vdd", "0", "vdd", "0", "0", "0", "vdd"]
    assert frontend.trim_bits(-63) == ["vdd"] * 7
    assert frontend.trim_bits(32) == ["0"] * 5 + ["vdd", "0"]
    for value in (64, -64, 1.0, True):
        with pytest.raises(FrontEndError):
            frontend.trim_bits(value)


@pytest.mark.parametrize("ctle_peak, ctle2_peak, pair", [(0, 0, 0), (2, 0, 2), (0, 2, 8), (1, 2, 9), (2, 1, 6),
                                                         (3, 3, 15)])
def test_code_pair_is_ctle_plus_four_ctle2(ctle_peak, ctle2_peak, pair):
    assert frontend.pair_index(ctle_peak, ctle2_peak) == pair
    assert frontend.pair_codes(pair) == (ctle_peak, ctle2_peak)


@pytest.mark.parametrize("codes", [(4, 0), (0, 4), (-1, 0), (1.0, 0), (True, 1), (0, None)])
def test_garbled_codes_of_a_pair_fail(codes):
    with pytest.raises(FrontEndError):
        frontend.pair_index(*codes)


@pytest.mark.parametrize("pair", [16, -1, 2.0, True, "2", None])
def test_garbled_pair_fails(pair):
    with pytest.raises(FrontEndError):
        frontend.pair_codes(pair)


# ----------------------------------------------------------------------------
# Linear response
# ----------------------------------------------------------------------------

def one_pole(f, corner=5e9, delay=20e-12):
    return np.exp(-2j * np.pi * f * delay) / (1 + 1j * f / corner)


def test_response_carries_a_pole_and_a_delay():
    measured = np.geomspace(1e7, 1e11, 81)
    values = one_pole(measured)
    f = np.linspace(0, 1.2e11, 601)
    carried = frontend.response(measured, values.real, values.imag, f)
    inside = (f >= 1e7) & (f <= 1e11)
    assert carried[inside] == pytest.approx(one_pole(f[inside]), rel=0.01, abs=1e-3)
    assert carried[0] == pytest.approx(1.0, rel=1e-3)
    assert np.all(carried[f > 1e11] == 0)


def test_response_refuses_garbled_input():
    with pytest.raises(FrontEndError):
        frontend.response([2e9, 1e9, 3e9], [1, 1, 1], [0, 0, 0], [1e9])
    with pytest.raises(FrontEndError):
        frontend.response([1e9, 2e9, 3e9], [1, np.nan, 1], [0, 0, 0], [1e9])
    with pytest.raises(FrontEndError):
        frontend.response([1e9, 2e9], [1, 1], [0, 0], [1e9])


def test_peaking_of_a_known_curve():
    dc, peak, ghz = frontend.peaking([1e9, 2e9, 3e9, 4e9], [1.0, 2.0, 4.0, 1.0])
    assert (dc, peak, ghz) == pytest.approx((0.0, 20 * np.log10(4.0), 3.0))
    with pytest.raises(FrontEndError):
        frontend.peaking([1e9, 2e9, 3e9], [1.0, -1.0, 1.0])


def resonance(f, peak=9e9, damping=0.3, zero=2e9):
    """A zero at DC gain 1 and a two-pole resonance at peak: a CTLE-like curve whose figures are known."""
    s = 2j * np.pi * f
    w = 2 * np.pi * peak
    return np.abs((1 + s / (2 * np.pi * zero)) / (1 + 2 * damping * s / w + (s / w) ** 2))


def test_boost_and_peak_of_a_known_curve():
    f = np.geomspace(1e7, 1e11, 61)
    exact = np.geomspace(1e9, 3e10, 20001)
    curve = resonance(exact)
    gain = resonance(f)
    assert frontend.boost_db(f, gain) == pytest.approx(20 * np.log10(resonance(np.array([8e9]))[0]), abs=0.02)
    assert frontend.peak_ghz(f, gain) == pytest.approx(exact[np.argmax(curve)] / 1e9, rel=0.01)
    # the sweep's own points miss the peak by more than 2%
    assert abs(frontend.peaking(f, gain)[2] - exact[np.argmax(curve)] / 1e9) > 0.02 * frontend.peak_ghz(f, gain)


@pytest.mark.parametrize("peak", [6e9, 12e9])
def test_peak_frequency_follows_the_curve(peak):
    f = np.geomspace(1e7, 1e11, 61)
    exact = np.geomspace(1e9, 3e10, 20001)
    found = frontend.peak_ghz(f, resonance(f, peak=peak))
    assert found == pytest.approx(exact[np.argmax(resonance(exact, peak=peak))] / 1e9, rel=0.01)


def test_a_curve_that_only_falls_peaks_at_its_first_point():
    f = np.geomspace(1e7, 1e11, 61)
    gain = 1 / np.abs(1 + 1j * f / 3e9)
    assert frontend.peak_ghz(f, gain) == pytest.approx(0.01)
    assert frontend.boost_db(f, gain) == pytest.approx(-20 * np.log10(np.abs(1 + 8j / 3)), abs=0.05)


@pytest.mark.parametrize("frequency, gain", [
    ([1e7, 1e8, 1e9], [1.0, 1.0, 1.0]),
    ([1e7, 1e9, 1e10, 1e11], [1.0, 1.0, -1.0, 1.0]),
    ([1e7, 1e10, 1e9, 1e11], [1.0, 1.0, 1.0, 1.0]),
    ([1e7, 1e10, 1e11], [1.0, np.nan, 1.0]),
    ([1e7, 1e10], [1.0, 1.0]),
])
def test_boost_of_a_garbled_or_short_curve_fails(frequency, gain):
    with pytest.raises(FrontEndError):
        frontend.boost_db(frequency, gain)


def test_leakage_is_the_ratio_of_responses():
    f = np.array([1e8, 1e9, 1e10])
    assert frontend.leakage(f, 0.8 * np.ones(3), 2 * np.ones(3), at=1e9) == pytest.approx(0.4)


# ----------------------------------------------------------------------------
# Compression
# ----------------------------------------------------------------------------

def test_compression_table_of_a_tanh():
    x = np.linspace(-0.5, 0.5, 201)
    y = 0.3 * np.tanh(2 * x / 0.3)
    slope, table_in, table_out = frontend.compression_table(x, y)
    assert slope == pytest.approx(2.0, rel=1e-3)
    assert frontend.compress(300.0, table_in, table_out) == pytest.approx(300 * np.tanh(1.0), rel=2e-3)
    assert frontend.compress(-150.0, table_in, table_out) == pytest.approx(-300 * np.tanh(0.5), rel=2e-3)
    assert frontend.expand(frontend.compress(200.0, table_in, table_out), table_in, table_out) == pytest.approx(200.0)


def test_compression_table_takes_off_the_output_at_zero():
    x = np.linspace(-0.2, 0.2, 41)
    _, table_in, table_out = frontend.compression_table(x, x + 0.01)
    assert frontend.compress(0.0, table_in, table_out) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("low, high", [(0.3, 0.24), (0.24, 0.3)])
def test_reach_is_the_smaller_swing(low, high):
    x = np.linspace(-0.8, 0.8, 161)
    y = np.where(x < 0, low * np.tanh(x / low), high * np.tanh(x / high))
    assert frontend.reach(x, y) == pytest.approx(0.24 * np.tanh(0.8 / 0.24), rel=1e-9)
    with pytest.raises(FrontEndError):
        frontend.compression(x, y)


@pytest.mark.parametrize("positive, negative", [(1.0, 0.2), (0.2, 1.0)])
def test_compression_percent_takes_the_worse_side(positive, negative):
    x = np.linspace(-0.5, 0.5, 2001)
    y = np.where(x >= 0, x - positive * x ** 3, x - negative * x ** 3)
    crossing = np.interp(0.25, x - x ** 3, x)
    assert frontend.compression(x, y) == pytest.approx(100 * (1 - 0.25 / crossing), abs=0.05)


@pytest.mark.parametrize("y", [lambda x: -x, lambda x: np.where(x > 0.1, 0.1 - x, x), lambda x: 0 * x])
def test_garbled_transfer_curve_fails(y):
    x = np.linspace(-0.4, 0.4, 81)
    with pytest.raises(FrontEndError):
        frontend.compression_table(x, y(x))


# ----------------------------------------------------------------------------
# Offsets and trim
# ----------------------------------------------------------------------------

def test_offset_gain_comes_back_through_the_compression():
    x = np.linspace(-0.5, 0.5, 201)
    _, table_in, table_out = frontend.compression_table(x, 0.3 * np.tanh(x / 0.3))
    outputs = [frontend.compress(-1.3 * 20.0, table_in, table_out), frontend.compress(1.3 * 60.0, table_in, table_out)]
    assert frontend.offset_gain([0.02, -0.06], outputs, table_in, table_out) == pytest.approx(-1.3, rel=1e-3)
    with pytest.raises(FrontEndError):
        frontend.offset_gain([0.0], [1.0], table_in, table_out)


def test_input_offset_adds_every_pair():
    offsets = {"ctle": 0.01, "ctle2": 0.004, "cml_gain": -0.02}
    assert frontend.input_offset_mv(offsets, -1.0, -1.4, -1.5) == pytest.approx(20.0 - 5.6)
    assert frontend.input_offset_mv(dict(offsets, ctle2=-0.004), -1.0, -1.4, -1.5) == pytest.approx(20.0 + 5.6)
    for missing in offsets:
        with pytest.raises(FrontEndError):
            frontend.input_offset_mv({key: value for key, value in offsets.items() if key != missing}, -1.0, -1.4, -1.5)


def test_trim_curve_keeps_its_sign():
    magnitudes, positive, negative = frontend.trim_table([-16, -1, 0, 1, 16], [-70.0, -4.6, 0.0, 4.7, 72.0])
    assert magnitudes == [0, 1, 16]
    assert frontend.trim_mv(16, magnitudes, positive, negative) == pytest.approx(72.0)
    assert frontend.trim_mv(64 + 16, magnitudes, positive, negative) == pytest.approx(-70.0)
    assert frontend.trim_mv(64, magnitudes, positive, negative) == pytest.approx(0.0)
    assert frontend.trim_mv(8, magnitudes, positive, negative) == pytest.approx(4.7 + 7 * (72.0 - 4.7) / 15)
    with pytest.raises(FrontEndError):
        frontend.trim_table([0, 1, 16, -16], [0.0, 4.7, 72.0, -70.0])


# ----------------------------------------------------------------------------
# Power-up
# ----------------------------------------------------------------------------

def test_charging_of_the_coupling_capacitors():
    start, final, tau = frontend.charging(0.45, 587.5, 5.0, 100e-9, source_v=0.35, source_resistance=50.0)
    far = (50.0 + 5.0) / 2
    assert start == pytest.approx((0.45 * far + 0.35 * 587.5) / (far + 587.5))
    assert final == pytest.approx(0.45)
    assert tau == pytest.approx(200e-9 * (587.5 + far))
    with pytest.raises(FrontEndError):
        frontend.charging(0.45, 0.0, 5.0, 100e-9)


def test_pins_common_mode_after_power_up():
    assert frontend.pin_common_mode(1e-3, None, 0.35, 0.45, 1e-4) == pytest.approx(0.45)
    assert frontend.pin_common_mode(-1e-6, 0.0, 0.35, 0.45, 1e-4) == pytest.approx(0.35)
    assert frontend.pin_common_mode(2e-4, 1e-4, 0.35, 0.45, 1e-4) == pytest.approx(0.45 - 0.1 / np.e)


def test_common_mode_effect_interpolates():
    gain, offset = frontend.common_mode_effect(0.40, [0.35, 0.45], [0.5, 1.0], [-10.0, 0.0])
    assert (gain, offset) == pytest.approx((0.75, -5.0))
