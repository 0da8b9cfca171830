# ============================================================================
# test_measure.py   symbol comparison and eye measurement
# ============================================================================
import numpy as np
import pytest

from elbrx.measure import MeasurementError, alignment, best_of, compare, decode_gray, eye

UI = 62.5e-12


def pattern(count, seed=7):
    return np.random.default_rng(seed).integers(0, 4, count)


# ----------------------------------------------------------------------------
# Symbol comparison
# ----------------------------------------------------------------------------

def test_gray_decoding():
    assert decode_gray([0, 0, 1, 1], [0, 1, 1, 0]).tolist() == [0, 1, 2, 3]


def test_gray_rejects_garbled_bits():
    with pytest.raises(MeasurementError):
        decode_gray([0, 2], [0, 1])
    with pytest.raises(MeasurementError):
        decode_gray([0, 1, 1], [0, 1])


def test_clean_copy_has_no_error():
    sent = pattern(200)
    received = np.concatenate([pattern(9, seed=3), sent[20:190]])
    result = compare(sent, received, 30, 127)
    assert result["errors"] == 0 and result["checked"] == 127
    assert result["offset"] == 19


def test_planted_error_found_at_its_index():
    sent = pattern(200)
    received = np.concatenate([pattern(5, seed=4), sent[20:190]]).copy()
    received[5 + (77 - 20)] = (sent[77] + 1) % 4
    result = compare(sent, received, 30, 127)
    assert result["errors"] == 1
    assert result["error_index"] == [77]


def test_stream_that_matches_nowhere_fails():
    with pytest.raises(MeasurementError, match="nowhere"):
        compare(pattern(200), pattern(180, seed=11), 30, 127)


def test_short_stream_fails():
    with pytest.raises(MeasurementError):
        compare(pattern(200), pattern(50), 30, 127)


@pytest.mark.parametrize("order", [("good", "bad"), ("bad", "good")])
def test_best_candidate_in_both_orders(order):
    sent = pattern(200)
    good = sent[10:190].copy()
    bad = good.copy()
    bad[40] = (bad[40] + 1) % 4
    bad[60] = (bad[60] + 2) % 4
    streams = {"good": good, "bad": bad}
    result = best_of(sent, {name: streams[name] for name in order}, 30, 127)
    assert result["candidate"] == "good" and result["errors"] == 0


# ----------------------------------------------------------------------------
# Eye
# ----------------------------------------------------------------------------

def ramped(symbols, amplitude, rise, fall, shift=None, step=0.25e-12, delay=100e-12):
    """Levels of 2k-3 times amplitude, joined by straight ramps centred on the symbol boundaries."""
    levels = (2.0 * np.asarray(symbols) - 3.0) * amplitude
    if shift:
        for level, volts in shift.items():
            levels[np.asarray(symbols) == level] += volts
    time = np.arange(0, delay + (len(symbols) + 1) * UI, step)
    volts = np.full(time.size, levels[0])
    for k in range(1, len(symbols)):
        boundary = delay + k * UI
        length = rise if levels[k] > levels[k - 1] else fall
        start, end = boundary - length / 2, boundary + length / 2
        volts = np.where(time >= end, levels[k], volts)
        inside = (time > start) & (time < end)
        volts[inside] = levels[k - 1] + (levels[k] - levels[k - 1]) * (time[inside] - start) / length
    launch = np.arange(len(symbols)) * UI
    return time, volts, launch


def test_eye_of_symmetric_ramps():
    symbols = pattern(300)
    time, volts, launch = ramped(symbols, 0.1, 30e-12, 30e-12, shift={1: 0.02, 2: -0.02})
    result = eye(time, volts, symbols[2:-2], launch[2:-2], UI, delays=np.arange(100e-12, 170e-12, 0.25e-12))
    assert result["worst_eye"] == 1
    assert result["height"] == pytest.approx(0.16, rel=0.02)
    # Falls from level 3 and rises from level 0 cross zero 0.289 of their length from the boundary.
    assert result["width_ui"] == pytest.approx((UI - 2 * 0.3 / 0.38 * 30e-12 + 30e-12) / UI, abs=0.01)
    assert result["delay"] - 100e-12 == pytest.approx(UI / 2, abs=1e-12)


@pytest.mark.parametrize("shifted, smallest, sign", [(0, 0, 1), (3, 2, -1)])
def test_eye_edges_follow_their_own_transitions(shifted, smallest, sign):
    rise, fall = 12e-12, 36e-12
    symbols = pattern(300)
    time, volts, launch = ramped(symbols, 0.1, rise, fall, shift={shifted: 0.04 * sign})
    result = eye(time, volts, symbols[2:-2], launch[2:-2], UI, delays=np.arange(100e-12, 170e-12, 0.25e-12))
    assert result["worst_eye"] == smallest
    assert result["height"] == pytest.approx(0.16, rel=0.02)
    # An outer eye opens after the full-swing transition into its outer level crosses the threshold.
    fraction = 0.48 / 0.56 - 0.5
    opens, closes = (fall, rise) if shifted == 0 else (rise, fall)
    assert result["open_from"] - 100e-12 == pytest.approx(fraction * opens, abs=0.6e-12)
    assert result["open_to"] - 100e-12 == pytest.approx(UI - fraction * closes, abs=0.6e-12)
    assert result["width_ui"] == pytest.approx((UI - fraction * (rise + fall)) / UI, abs=0.01)


@pytest.mark.parametrize("shifted, smallest", [(2, 1), (1, 0)])
def test_smallest_eye_in_both_orders(shifted, smallest):
    symbols = pattern(300)
    time, volts, launch = ramped(symbols, 0.1, 20e-12, 20e-12, shift={shifted: -0.04})
    result = eye(time, volts, symbols[2:-2], launch[2:-2], UI, delays=np.arange(100e-12, 170e-12, 0.25e-12))
    assert result["worst_eye"] == smallest
    assert result["height"] == pytest.approx(0.16, rel=0.03)


def test_alignment_finds_the_channel_delay():
    symbols = pattern(200)
    time, volts, launch = ramped(symbols, 0.1, 20e-12, 20e-12, delay=400e-12)
    found = alignment(time, volts, symbols[2:-2], launch[2:-2], UI, longest=1e-9)
    assert abs(found - (400e-12 + UI / 2)) < UI / 2


def test_eye_rejects_garbled_waveform():
    symbols = pattern(100)
    time, volts, launch = ramped(symbols, 0.1, 20e-12, 20e-12)
    volts[50] = np.nan
    with pytest.raises(MeasurementError):
        eye(time, volts, symbols, launch, UI)
    with pytest.raises(MeasurementError):
        eye(time[:3], volts[:3], symbols, launch, UI)


def test_alignment_fails_on_unrelated_waveform():
    symbols = pattern(200)
    time, volts, launch = ramped(pattern(200, seed=99), 0.1, 20e-12, 20e-12)
    with pytest.raises(MeasurementError):
        alignment(time, volts, symbols, launch, UI, longest=300e-12)
