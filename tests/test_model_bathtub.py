# ============================================================================
# test_model_bathtub.py   bathtub scan and its opening at a target rate
# ============================================================================
import itertools

import numpy as np
import pytest
from scipy.stats import norm

from elbrx import transmitter
from elbrx.model import eye
from elbrx.model.eye import EyeError

UI         = transmitter.UI
STEP       = UI / 32
LINEAR     = ([-2000.0, 2000.0], [-2000.0, 2000.0])
THRESHOLDS = [-400 / 3, 0.0, 400 / 3]
PHASES     = np.linspace(-0.5, 0.5, 41)


def triangle(peak=0.4, centre=2.5 * UI):
    time = np.arange(0, 6 * UI, STEP)
    return eye.Pulse(np.clip(peak * (1 - np.abs(time - centre) / UI), 0, None), STEP, 0.0)


def reference(phase, noise_mv, peak=0.4):
    """log10 bit error rate of the triangle at a phase (UI) off its apex: one neighbour reaches the sample."""
    emf = 2 * transmitter.level_voltage(np.arange(4))
    main, neighbour = 1e3 * peak * (1 - abs(phase)), 1e3 * peak * abs(phase)
    total = 0.0
    for (level, own), other in itertools.product(enumerate(emf), emf):
        sample = main * own + neighbour * other
        if level > 0:
            total += norm.cdf((THRESHOLDS[level - 1] - sample) / noise_mv)
        if level < 3:
            total += norm.sf((THRESHOLDS[level] - sample) / noise_mv)
    return np.log10(total / 16 / 2)


# ----------------------------------------------------------------------------
# Scan
# ----------------------------------------------------------------------------

def test_bathtub_of_the_triangle():
    phases = [-0.15, 0.0, 0.1]
    rates = eye.bathtub(triangle(), 2.5 * UI, phases, THRESHOLDS, 10.0, 0.0, *LINEAR)
    assert rates == pytest.approx([reference(phase, 10.0) for phase in phases], abs=0.02)
    # a phase taken in the wrong unit, or its sign swapped, lands elsewhere on the curve
    assert abs(rates[0] - reference(0.3, 10.0)) > 1
    assert abs(rates[2] - reference(0.2, 10.0)) > 1


def test_bathtub_at_zero_matches_the_error_rate():
    pulse = triangle()
    rates = eye.bathtub(pulse, 2.5 * UI, [0.0], THRESHOLDS, 10.0, 2e-12, *LINEAR)
    assert rates[0] == eye.log10_error_rate(pulse, 2.5 * UI, THRESHOLDS, 10.0, 2e-12, *LINEAR)


def test_bathtub_refuses_garbled_phases():
    for phases in ([], [0.0, np.nan], [[0.0, 0.1]]):
        with pytest.raises(EyeError):
            eye.bathtub(triangle(), 2.5 * UI, phases, THRESHOLDS, 10.0, 0.0, *LINEAR)


# ----------------------------------------------------------------------------
# Opening
# ----------------------------------------------------------------------------

def test_opening_of_a_known_tub():
    # falls twice as fast on the left: the edges sit at -0.1 and +0.2 UI
    rates = np.where(PHASES < 0, -20 - 80 * PHASES, -20 + 40 * PHASES)
    found = eye.bathtub_opening(PHASES, rates, -12.0)
    assert found["left"] == pytest.approx(-0.1, abs=1e-9)
    assert found["right"] == pytest.approx(0.2, abs=1e-9)
    assert found["width"] == pytest.approx(0.3, abs=1e-9)
    assert found["floor"] == -20.0
    assert eye.bathtub_opening(PHASES, rates, -16.0)["width"] == pytest.approx(0.15, abs=1e-9)


def test_opening_interpolates_between_samples():
    phases = np.array([-0.5, -0.25, 0.0, 0.25, 0.5])
    found = eye.bathtub_opening(phases, [-1.0, -9.0, -17.0, -9.0, -1.0], -12.0)
    assert found["left"] == pytest.approx(-0.25 + 0.25 * 3 / 8)
    assert found["width"] == pytest.approx(2 * 0.25 * 5 / 8)


@pytest.mark.parametrize("deeper_first", [True, False])
def test_opening_around_the_deeper_dip(deeper_first):
    deep = -20 + 40 * np.abs(PHASES + 0.25)
    shallow = -14 + 40 * np.abs(PHASES - 0.25)
    if not deeper_first:
        deep, shallow = -20 + 40 * np.abs(PHASES - 0.25), -14 + 40 * np.abs(PHASES + 0.25)
    found = eye.bathtub_opening(PHASES, np.minimum(np.minimum(deep, shallow), -0.5), -12.0)
    centre = -0.25 if deeper_first else 0.25
    assert found["floor"] == pytest.approx(-20.0)
    assert (found["left"] + found["right"]) / 2 == pytest.approx(centre, abs=1e-9)
    assert found["width"] == pytest.approx(0.4, abs=1e-9)


def test_closed_opening_has_no_width():
    found = eye.bathtub_opening(PHASES, -6 + 20 * np.abs(PHASES), -12.0)
    assert found == {"left": None, "right": None, "width": 0.0, "floor": -6.0}


def test_opening_refuses_garbled_input():
    rates = -20 + 40 * np.abs(PHASES)
    with pytest.raises(EyeError):
        eye.bathtub_opening(PHASES[:-1], rates)
    with pytest.raises(EyeError):
        eye.bathtub_opening(PHASES[::-1], rates)
    with pytest.raises(EyeError):
        eye.bathtub_opening(PHASES, np.where(PHASES == 0, np.nan, rates))
    with pytest.raises(EyeError):
        eye.bathtub_opening([0.0, 0.1], [-20.0, -1.0])
    # an opening that runs off the scan has no width to give
    with pytest.raises(EyeError):
        eye.bathtub_opening(PHASES, -20 + 10 * np.abs(PHASES), -12.0)
    with pytest.raises(EyeError):
        eye.bathtub_opening(PHASES, -20 + 40 * PHASES.clip(0), -12.0)


# ----------------------------------------------------------------------------
# Scan at the pair kept
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def bathtub_script():
    import sys
    from pathlib import Path

    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
    import plot_bathtub

    return plot_bathtub


@pytest.fixture(scope="module")
def tt_params():
    from pathlib import Path

    from elbrx.model import params

    return params.load(Path(__file__).resolve().parent.parent / "tb" / "model_tt.toml")


def test_scan_follows_the_pair_given(bathtub_script, tt_params):
    from elbrx.model import build

    phases = np.linspace(-0.5, 0.5, 11)
    for pair in (8, 2):
        found = bathtub_script.scan(tt_params, pair, phases)
        assert found["pair"] == pair
        assert -found["centre_rate"] == pytest.approx(build.eye_section(tt_params, pair)["ber_exponent"], abs=1e-9)
        assert found["rates"][5] == pytest.approx(found["centre_rate"], abs=1e-9)
    assert bathtub_script.scan(tt_params, 8, phases)["centre_rate"] != bathtub_script.scan(tt_params, 2, phases)["centre_rate"]


def test_scan_refuses_a_pair_off_the_table(bathtub_script, tt_params):
    from elbrx.model.build import BuildError

    for pair in (16, -1, True, 2.0):
        with pytest.raises(BuildError):
            bathtub_script.scan(tt_params, pair)
