# ============================================================================
# test_model_eye.py   waveform, lane eye and error rate of the model
# ============================================================================
import numpy as np
import pytest
from scipy.stats import norm

from elbrx import transmitter
from elbrx.model import eye
from elbrx.model.eye import EyeError

UI = transmitter.UI
STEP = UI / 32
LINEAR = ([-2000.0, 2000.0], [-2000.0, 2000.0])


def triangle(peak=0.4, centre=2.5 * UI):
    """A pulse with no interference at the symbol centres: a triangle of base two symbols."""
    time = np.arange(0, centre + 3.5 * UI, STEP)
    return eye.Pulse(np.clip(peak * (1 - np.abs(time - centre) / UI), 0, None), STEP, 0.0)


# ----------------------------------------------------------------------------
# Pulse and waveform
# ----------------------------------------------------------------------------

def test_pulse_samples_and_cursors():
    pulse = triangle()
    assert pulse(2.5 * UI) == pytest.approx(0.4)
    assert pulse(2.0 * UI) == pytest.approx(0.2, abs=1e-3)
    assert pulse(-UI) == 0.0 and pulse(10 * UI) == 0.0
    cursors, main = pulse.cursors(2.5 * UI)
    assert main == 2
    assert cursors[main] == pytest.approx(0.4)
    assert np.delete(cursors, main) == pytest.approx(0.0, abs=1e-9)


def test_garbled_pulse_fails():
    with pytest.raises(EyeError):
        eye.Pulse([1.0, 2.0], STEP, 0.0)
    with pytest.raises(EyeError):
        eye.Pulse(np.full(16, np.nan), STEP, 0.0)
    with pytest.raises(EyeError):
        eye.Pulse(np.ones(16), -STEP, 0.0)


def cursor_pulse(cursors, main=2, centre=2.5 * UI):
    """A pulse whose samples at centre + j*UI are the given cursors, cursors[main] at centre."""
    time = np.arange(0, (len(cursors) + 3) * UI, STEP)
    instants = centre + UI * (np.arange(len(cursors)) - main)
    return eye.Pulse(np.interp(time, instants, cursors, left=0.0, right=0.0), STEP, 0.0)


@pytest.mark.parametrize("first, second", [(0.05, -0.02), (-0.02, 0.05), (-0.03, -0.08)])
def test_post_cursors_are_shares_of_the_main_one(first, second):
    pulse = cursor_pulse([0.01, 0.04, 0.4, 0.4 * first, 0.4 * second, 0.003])
    assert eye.post_cursors(pulse, 2.5 * UI) == pytest.approx((first, second), abs=1e-9)
    # a symbol early the pre-cursor is taken for the main one
    assert eye.post_cursors(pulse, 1.5 * UI) == pytest.approx((10.0, 10 * first), abs=1e-9)


def test_post_cursors_need_a_main_cursor_and_two_after_it():
    with pytest.raises(EyeError):
        eye.post_cursors(cursor_pulse([0.01, 0.04, -0.4, 0.02, 0.01, 0.0]), 2.5 * UI)
    with pytest.raises(EyeError):
        eye.post_cursors(cursor_pulse([0.01, 0.04, 0.4, 0.02, 0.01]), 5.5 * UI)


@pytest.mark.parametrize("centre", [2.5 * UI, 60.5 * UI])
def test_alignment_search_follows_the_pulse_s_own_peak(centre):
    pulse = triangle(centre=centre)
    assert pulse.peak_time() == pytest.approx(centre)
    symbols, launch, emf = eye.lane_pattern()
    time, volts = eye.linear_waveform(pulse, emf, launch, stop=launch[-1] + centre + UI)
    assert eye.lane_eye(time, volts, symbols, launch, pulse.peak_time())["delay"] == pytest.approx(centre, abs=1e-12)
    # a search centred a symbol early or late still lands on the main cursor
    for shift in (-UI, UI):
        found = eye.lane_eye(time, volts, symbols, launch, pulse.peak_time() + shift)
        assert found["delay"] == pytest.approx(centre, abs=1e-12)


def test_alignment_search_that_misses_the_cursor_fails():
    pulse = triangle(centre=60.5 * UI)
    symbols, launch, emf = eye.lane_pattern()
    time, volts = eye.linear_waveform(pulse, emf, launch, stop=launch[-1] + 61 * UI)
    with pytest.raises(eye.measure.MeasurementError):
        eye.lane_eye(time, volts, symbols, launch, 30 * UI)


def test_waveform_holds_each_level_at_its_centre():
    emf = np.array([0.5, -0.5, 1 / 6, -1 / 6, 0.5])
    launch = 100e-12 + UI * np.arange(emf.size)
    time, volts = eye.linear_waveform(triangle(), emf, launch)
    centres = launch + 2.5 * UI
    assert np.interp(centres, time, volts) == pytest.approx(0.4 * emf, abs=1e-3)
    with pytest.raises(EyeError):
        eye.linear_waveform(triangle(), emf, launch + np.array([0, 0, 0, 0, 1e-12]))


def test_lane_eye_of_a_clean_pattern():
    symbols, launch, emf = eye.lane_pattern()
    time, volts = eye.linear_waveform(triangle(), emf, launch, stop=launch[-1] + UI)
    # An expanding curve makes the middle eye the smallest; it keeps the zero crossings.
    found = eye.lane_eye(time, volts + 3 * volts ** 3, symbols, launch, triangle().peak_time())
    # Levels sit at 0.4 V a volt of EMF with an outer EMF of 0.5 V, and the middle eye
    # closes at 1/4 UI either side. The eye is read on a 0.5 ps grid of delays, 0.25 ps off the apex.
    inner = 0.2 / 3
    assert found["worst_eye"] == 1
    assert found["height"] == pytest.approx(2 * (inner + 3 * inner ** 3), abs=2.5e-3)
    assert found["width_ui"] == pytest.approx(0.5, abs=0.02)
    assert found["delay"] == pytest.approx(2.5 * UI, abs=0.5e-12)


# ----------------------------------------------------------------------------
# Error rate
# ----------------------------------------------------------------------------

def test_interference_of_two_cursors():
    centres, probability = eye.interference([0.01, 0.1, 0.02], 1, [-1.0, 1.0])
    found = {round(float(value), 2): float(share) for value, share in zip(centres, probability) if share > 0}
    assert found == pytest.approx({-30.0: 0.25, -10.0: 0.25, 10.0: 0.25, 30.0: 0.25})


def test_error_rate_of_a_clean_eye():
    thresholds = [-400 / 3, 0.0, 400 / 3]
    rate = eye.log10_error_rate(triangle(), 2.5 * UI, thresholds, 20.0, 0.0, *LINEAR)
    assert rate == pytest.approx(np.log10(0.75 * norm.sf(200 / 3 / 20)), abs=0.01)


def test_error_rate_grows_with_a_moved_threshold_and_jitter():
    thresholds = [-400 / 3, 0.0, 400 / 3]
    clean = eye.log10_error_rate(triangle(), 2.5 * UI, thresholds, 10.0, 0.0, *LINEAR)
    moved = eye.log10_error_rate(triangle(), 2.5 * UI, [-400 / 3, 20.0, 400 / 3], 10.0, 0.0, *LINEAR)
    shaken = eye.log10_error_rate(triangle(), 2.5 * UI, thresholds, 10.0, 3e-12, *LINEAR)
    assert moved > clean + 1
    assert shaken > clean


def test_error_rate_refuses_garbled_input():
    with pytest.raises(EyeError):
        eye.log10_error_rate(triangle(), 2.5 * UI, [-100.0, 0.0, 100.0], 0.0, 0.0, *LINEAR)
    with pytest.raises(EyeError):
        eye.log10_error_rate(triangle(), 2.5 * UI, [100.0, 0.0, -100.0], 10.0, 0.0, *LINEAR)


def test_pulse_with_a_coarse_tail_lies_on_its_samples():
    fine = np.arange(10) * STEP
    tail = fine[-1] + 4 * STEP * np.arange(1, 6)
    times = np.concatenate([fine, tail])
    pulse = eye.Pulse(np.sin(times / (40 * STEP)), STEP, 0.0, fine=10, tail_step=4 * STEP)
    assert pulse.stop == pytest.approx(29 * STEP)
    assert pulse(times) == pytest.approx(np.sin(times / (40 * STEP)), abs=1e-12)
    # between the tail's samples it follows the smooth curve
    assert pulse(21 * STEP) == pytest.approx(np.sin(21 / 40), abs=1e-4)
    assert pulse(30 * STEP) == 0.0


@pytest.mark.parametrize("fine, tail_step", [(10, None), (10, 0.5 * STEP), (4, 4 * STEP), (True, 4 * STEP)])
def test_pulse_with_a_garbled_tail_fails(fine, tail_step):
    with pytest.raises(eye.EyeError):
        eye.Pulse(np.ones(15), STEP, 0.0, fine=fine, tail_step=tail_step)


def quantised_table(quantum, **more):
    samples = [0, 10, 40, 100, 40, 10, 0, -5, -2, 0]
    return {"pulse": {"peak0": samples, "step_s": STEP, "start_s": 0.0, "sample_quantum": quantum, **more}}


def test_stored_pulse_in_whole_quanta_is_scaled_by_its_quantum():
    pulse = eye.stored_pulse(quantised_table(1e-3), "peak0")
    assert pulse.samples.tolist() == pytest.approx([0.0, 0.01, 0.04, 0.1, 0.04, 0.01, 0.0, -0.005, -0.002, 0.0])
    assert pulse(3 * STEP) == pytest.approx(0.1)
    # a table without a quantum holds plain values
    plain = {"pulse": {"peak0": [0.0, 0.5, 1.0, 0.5, 0.0, 0.0, 0.0, 0.0], "step_s": STEP, "start_s": 0.0}}
    assert eye.stored_pulse(plain, "peak0")(2 * STEP) == pytest.approx(1.0)


@pytest.mark.parametrize("quantum", [0.0, -1e-8, float("nan"), float("inf"), True, "1e-8", None])
def test_stored_pulse_with_a_garbled_quantum_fails(quantum):
    with pytest.raises(EyeError):
        eye.stored_pulse(quantised_table(quantum), "peak0")
