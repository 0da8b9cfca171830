# ============================================================================
# test_model_slicer.py   slicer and clock equations
# ============================================================================
import numpy as np
import pytest

from elbrx import mismatch
from elbrx.model import clocks, slicer
from elbrx.model.clocks import ClockModelError
from elbrx.model.slicer import SlicerModelError

LINEAR = ([-256, 0, 255], [-512.0, 0.0, 510.0])
BENT = ([-192, -64, 0, 64, 192], [-300.0, -80.0, 0.0, 80.0, 300.0])


# ----------------------------------------------------------------------------
# Threshold against code
# ----------------------------------------------------------------------------

def test_threshold_of_a_straight_curve():
    assert slicer.threshold_mv(100, *LINEAR) == pytest.approx(200.0)
    assert slicer.threshold_mv(-37, *LINEAR) == pytest.approx(-74.0)
    assert slicer.threshold_mv(np.array([0, 255]), *LINEAR) == pytest.approx([0.0, 510.0])


def test_threshold_follows_a_bent_curve_and_carries_on_beyond_it():
    assert slicer.threshold_mv(64, *BENT) == pytest.approx(80.0)
    assert 80.0 < slicer.threshold_mv(128, *BENT) < 190.0
    assert slicer.threshold_mv(255, *BENT) == pytest.approx(300.0 + 63 * 220.0 / 128)
    assert slicer.threshold_mv(-256, *BENT) == pytest.approx(-300.0 - 64 * 220.0 / 128)
    every = slicer.threshold_mv(np.arange(-256, 256), *BENT)
    assert np.all(np.diff(every) > 0)


def test_step_is_the_local_slope():
    assert slicer.step_mv(*BENT, code=10) == pytest.approx(1.25)
    assert slicer.step_mv(*BENT, code=100) == pytest.approx(220.0 / 128)


@pytest.mark.parametrize("curve", [
    ([0], [0.0]),
    ([0, 10], [5.0, 1.0]),
    ([10, 0], [0.0, 5.0]),
    ([0, 300], [0.0, 600.0]),
    ([0, 10], [0.0, float("nan")]),
    (["a", 10], [0.0, 1.0]),
])
def test_garbled_curve_fails(curve):
    with pytest.raises(SlicerModelError):
        slicer.threshold_mv(0, *curve)


def test_code_outside_nine_bits_fails():
    with pytest.raises(SlicerModelError):
        slicer.threshold_mv(256, *LINEAR)


# ----------------------------------------------------------------------------
# Offset and noise
# ----------------------------------------------------------------------------

def test_offset_of_each_slicer_by_index():
    offsets = dict(mismatch.offsets(0, 0.02), a_low=0.010, b_mid=-0.004)
    assert slicer.offset_mv(offsets, 0, 1.0, 1.0) == pytest.approx(10.0)
    assert slicer.offset_mv(offsets, 5, 1.0, 1.0) == pytest.approx(-4.0)
    assert slicer.offset_mv(offsets, 5, 0.5, 1.0) == pytest.approx(-2.0)
    with pytest.raises(SlicerModelError):
        slicer.offset_mv(offsets, 8, 1.0, 1.0)
    with pytest.raises(SlicerModelError):
        slicer.offset_mv({"a_low": 0.0}, 1, 1.0, 1.0)


def test_threshold_pair_offset_adds_with_its_own_gain():
    offsets = dict(mismatch.offsets(0, 0.02), a_high=0.010, a_high_aux=-0.004, b_error_aux=0.006)
    assert slicer.offset_mv(offsets, 2, 1.0, 1.0) == pytest.approx(6.0)
    assert slicer.offset_mv(offsets, 2, 1.0, 0.5) == pytest.approx(8.0)
    assert slicer.offset_mv(offsets, 7, 1.0, 2.0) == pytest.approx(12.0)
    assert slicer.offset_mv(offsets, 3, 1.0, 2.0) == pytest.approx(0.0)
    with pytest.raises(SlicerModelError):
        slicer.offset_mv({"a_high": 0.01}, 2, 1.0, 1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_offset_gain_in_both_orders(order):
    os_in = [0.04, -0.04][::order]
    thresholds = [40.4, -39.6][::order]
    assert slicer.offset_gain(os_in, thresholds) == pytest.approx(1.0)
    assert slicer.offset_gain(os_in, [value / 2 for value in thresholds]) == pytest.approx(0.5)
    with pytest.raises(SlicerModelError):
        slicer.offset_gain([0.04, 0.04], thresholds)


def test_integration_window_on_the_clock_ramp():
    # 1 fF taken down 0.2 V by 100 uA whose tail ramps up over 28 ps
    window = slicer.integration_window(1e-15, 100e-6, 0.7 / 28e-12, 0.7)
    assert window == pytest.approx(np.sqrt(2 * 0.2e-15 * 28e-12 / 100e-6))
    # a node too large for the ramp finishes on the full current
    assert slicer.integration_window(20e-15, 100e-6, 0.7 / 28e-12, 0.7) == pytest.approx(14e-12 + 40e-12)
    with pytest.raises(SlicerModelError):
        slicer.integration_window(0.0, 100e-6, 1e10, 0.7)


def test_decision_noise_over_the_window():
    assert slicer.decision_noise_mv(20e-9, 10e-12) == pytest.approx(1e3 * 20e-9 * np.sqrt(5e10))
    assert slicer.decision_noise_mv(20e-9, 40e-12) == pytest.approx(slicer.decision_noise_mv(20e-9, 10e-12) / 2)
    with pytest.raises(SlicerModelError):
        slicer.decision_noise_mv(0.0, 10e-12)


# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

def test_clock_source_placed_for_a_sampling_instant():
    td = clocks.source_delay(2e-9, 30e-12, 1e-12)
    assert 150e-12 <= td < 275e-12
    assert ((2e-9 - 31e-12 - td) / 125e-12) == pytest.approx(round((2e-9 - 31e-12 - td) / 125e-12))
    assert clocks.source_delay(2e-9 + 10e-12, 30e-12, 1e-12) == pytest.approx(td + 10e-12)
    assert clocks.source_delay(2e-9, 40e-12, 1e-12) == pytest.approx(td - 10e-12)


def test_jitter_of_a_buffer():
    # 10 nV/rtHz over half of 1/20 ps, at 35 V/ns
    assert clocks.jitter_s(10e-9, 35e9, 0.7) == pytest.approx(10e-9 * np.sqrt(1 / 40e-12) / 35e9)
    with pytest.raises(ClockModelError):
        clocks.jitter_s(10e-9, 0.0, 0.7)
