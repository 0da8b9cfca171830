# ============================================================================
# test_model_budget.py   link budget lines of the model
# ============================================================================
import math

import numpy as np
import pytest

from elbrx import transmitter
from elbrx.model import budget
from elbrx.model.budget import BudgetError

UI   = transmitter.UI
STEP = UI / 32
Q    = 7.0344838      # Gaussian tail of 1e-12


def triangle(time, peak, centre):
    return peak * np.clip(1 - np.abs(time - centre) / UI, 0, None)


def synthetic(post=0.05):
    """A set whose slicer pulse has a main cursor of 0.45 and one post-cursor, and nodes of 0.3, 0.29 and 0.2."""
    time = np.arange(0, 8 * UI, STEP)
    noise, jitter = math.hypot(1.0, 4.0), math.hypot(0.1e-12, 0.3e-12)
    return {
        "channel":  {"outer_emf_v": 0.5, "ui_s": UI},
        "frontend": {"lane_peak": 2, "noise_mv": 1.0, "pair_noise_mv": [1.0] * 7 + [2.0] + [1.0] * 8},
        "slicer":   {"noise_mv": 4.0},
        "clocks":   {"jitter_s": 0.1e-12, "tx_jitter_s": 0.3e-12},
        "pulse":    {"step_s": STEP, "start_s": 0.0, "sample_s": 2.5 * UI,
                     "peak2": triangle(time, 0.45, 2.5 * UI) + triangle(time, post, 3.5 * UI),
                     "pins": triangle(time, 0.3, 2.0 * UI), "rx_term": triangle(time, 0.29, 2.0 * UI),
                     "ctle": triangle(time, 0.2, 2.25 * UI)},
        "eye":      {"height_mv": 100.0, "width_ui": 0.4, "noise_mv": noise, "jitter_s": jitter,
                     "ber_exponent": 20.0},
    }


def test_q_factor_of_the_target():
    assert budget.q_factor() == pytest.approx(Q, rel=1e-6)
    assert budget.q_factor(1e-6) == pytest.approx(4.753424, rel=1e-6)


def test_lines_of_a_known_set():
    found = budget.lines(synthetic())
    assert found["far_end_swing_mvppd"] == pytest.approx(500.0)
    assert found["far_end_spacing_mv"] == pytest.approx(500.0 / 3)
    assert found["pins_spacing_mv"] == pytest.approx(100.0, rel=1e-6)
    assert found["rx_term_spacing_mv"] == pytest.approx(0.29 * 1000 / 3, rel=1e-6)
    assert found["ctle_spacing_mv"] == pytest.approx(0.2 * 1000 / 3, rel=1e-6)
    assert found["slicer_spacing_mv"] == pytest.approx(150.0, rel=1e-6)
    assert found["isi_worst_mv"] == pytest.approx(50.0, rel=1e-6)
    assert found["isi_lane_mv"] == pytest.approx(50.0, rel=1e-6)
    assert found["noise_share_mv"] == pytest.approx(2 * Q * math.hypot(1.0, 4.0), rel=1e-6)
    assert found["height_after_noise_mv"] == pytest.approx(100.0 - 2 * Q * math.hypot(1.0, 4.0), rel=1e-6)
    assert found["jitter_ps"] == pytest.approx(math.hypot(0.1, 0.3), rel=1e-6)
    assert found["jitter_share_ui"] == pytest.approx(2 * Q * math.hypot(0.1, 0.3) / 62.5, rel=1e-6)
    assert found["width_after_jitter_ui"] == pytest.approx(0.4 - 2 * Q * math.hypot(0.1, 0.3) / 62.5, rel=1e-6)
    assert found["ber_exponent"] == 20.0


def test_interference_of_either_sign_closes_the_eye():
    assert budget.lines(synthetic(-0.05))["isi_worst_mv"] == pytest.approx(50.0, rel=1e-6)
    assert budget.lines(synthetic(0.1))["isi_worst_mv"] == pytest.approx(100.0, rel=1e-6)


def test_set_without_the_node_pulses_fails():
    params = synthetic()
    del params["pulse"]["rx_term"]
    with pytest.raises(BudgetError, match="rx_term"):
        budget.lines(params)


def test_garbled_or_inconsistent_set_fails():
    params = synthetic()
    params["eye"]["height_mv"] = float("nan")
    with pytest.raises(BudgetError):
        budget.lines(params)
    params = synthetic()
    params["eye"]["noise_mv"] = 4.0
    with pytest.raises(BudgetError, match="noise"):
        budget.lines(params)
    params = synthetic()
    params["eye"]["jitter_s"] = 0.3e-12
    with pytest.raises(BudgetError, match="jitter"):
        budget.lines(params)
    params = synthetic()
    del params["clocks"]
    with pytest.raises(BudgetError, match="clocks"):
        budget.lines(params)


def test_lines_at_another_pair_read_its_pulses_and_eye():
    params = synthetic()
    time = np.arange(0, 8 * UI, STEP)
    # pair 7 (ctle 3, ctle2 1): main cursor 0.6 a quarter symbol later, no post-cursor, front-end
    # noise 2 mV; the ctle node of its ctle code 3 peaks at 0.25
    params["pulse"]["peak7"] = triangle(time, 0.6, 2.75 * UI)
    params["pulse"]["ctle3"] = triangle(time, 0.25, 2.25 * UI)
    found = dict(params["eye"], height_mv=180.0, width_ui=0.5, delay_s=2.75 * UI, ber_exponent=30.0,
                 noise_mv=math.hypot(2.0, 4.0))
    lines = budget.lines(params, peak=7, found=found)
    assert lines["slicer_spacing_mv"] == pytest.approx(200.0, rel=1e-6)
    assert lines["ctle_spacing_mv"] == pytest.approx(0.25 * 1000 / 3, rel=1e-6)
    assert lines["frontend_noise_mv"] == 2.0
    assert lines["isi_worst_mv"] == pytest.approx(0.0, abs=1e-9)
    assert lines["isi_lane_mv"] == pytest.approx(20.0, rel=1e-6)
    assert lines["eye_height_mv"] == 180.0 and lines["eye_width_ui"] == 0.5 and lines["ber_exponent"] == 30.0
    # the set itself is left as it was
    assert params["eye"]["height_mv"] == 100.0
    assert budget.lines(params) == budget.lines(synthetic())


def test_lines_at_another_pair_need_its_eye_pulses_and_noise():
    params = synthetic()
    with pytest.raises(BudgetError, match="pair 3"):
        budget.lines(params, peak=3)
    found = dict(params["eye"], delay_s=2.5 * UI)
    with pytest.raises(BudgetError, match="ctle3"):
        budget.lines(params, peak=3, found=found)
    params["pulse"]["ctle3"] = params["pulse"]["ctle"]
    with pytest.raises(BudgetError, match="peak3"):
        budget.lines(params, peak=3, found=found)
    params["pulse"]["peak7"] = params["pulse"]["peak2"]
    with pytest.raises(BudgetError, match="noise"):
        budget.lines(params, peak=7, found=found)
    for pair in (16, -1, 2.0, True):
        with pytest.raises(BudgetError, match="code pair"):
            budget.lines(params, peak=pair, found=found)
    with pytest.raises(BudgetError, match="delay_s"):
        budget.lines(params, peak=2, found=params["eye"])
