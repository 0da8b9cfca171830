# ============================================================================
# test_model_squelch.py   squelch comparator-input equations
# ============================================================================
import numpy as np
import pytest

from elbrx.model import squelch
from elbrx.model.squelch import SquelchModelError

GATE = np.linspace(-0.3, 0.3, 601)
SQUARE = GATE ** 2


def test_tone_average_of_a_square_law():
    # the mean of (g A/2 sin)^2 is g^2 A^2 / 8
    assert squelch.tone(GATE, SQUARE, 0.2, 0.5) == pytest.approx(0.5 ** 2 * 0.2 ** 2 / 8, rel=1e-3)
    assert squelch.tone(GATE, SQUARE, 0.4, 1.0) == pytest.approx(0.02, rel=1e-3)


def test_offsets_of_the_two_pairs_pull_apart():
    assert squelch.rectifier_shift(GATE, SQUARE, 0.03) == pytest.approx(9e-4, rel=1e-3)
    assert squelch.replica_shift(GATE, SQUARE, 0.03) == pytest.approx(-9e-4, rel=1e-3)
    lopsided = np.where(GATE > 0, GATE ** 2, 0.5 * GATE ** 2)
    assert squelch.rectifier_shift(GATE, lopsided, 0.02) == pytest.approx(0.5 * 4e-4, rel=1e-3)
    assert squelch.rectifier_shift(GATE, lopsided, -0.02) == pytest.approx(4e-4, rel=1e-3)


def test_swapped_pairs_cancel_their_offsets():
    lopsided = np.where(GATE > 0, GATE ** 2, 0.5 * GATE ** 2)
    for curve in (SQUARE, lopsided):
        for offsets in ((0.03, -0.02), (-0.04, 0.0)):
            assert squelch.swapped(GATE, curve, curve, [0.0], offsets) == pytest.approx(0.0, abs=1e-12)
    burst = squelch.tone_samples(0.2, 0.5)
    assert squelch.swapped(GATE, SQUARE, SQUARE, burst, (0.03, -0.02)) == pytest.approx(
        squelch.tone(GATE, SQUARE, 0.2, 0.5), rel=1e-3)


def test_swapped_pairs_average_each_pair_on_both_sides():
    # pair 0.02 on a lopsided rectifier curve against a square replica: (0.5 - 1) * 4e-4 / 2 for the one pair
    lopsided = np.where(GATE > 0, GATE ** 2, 0.5 * GATE ** 2)
    assert squelch.swapped(GATE, lopsided, SQUARE, [0.0], (0.02, 0.0)) == pytest.approx(-1e-4, rel=1e-3)
    assert squelch.swapped(GATE, lopsided, SQUARE, [0.0], (0.0, 0.02)) == pytest.approx(-1e-4, rel=1e-3)


@pytest.mark.parametrize("offsets", [(0.01,), (0.01, float("nan")), (0.01, 0.02, 0.03)])
def test_swapped_pairs_need_two_offsets(offsets):
    with pytest.raises(SquelchModelError):
        squelch.swapped(GATE, SQUARE, SQUARE, [0.0], offsets)


def test_threshold_of_a_square_law():
    # g^2 A^2 / 8 = 0.0012 at g = 0.9
    assert squelch.threshold_ppd(GATE, SQUARE - 0.0012, 0.9) == pytest.approx(np.sqrt(8 * 0.0012) / 0.9, rel=1e-3)
    assert squelch.threshold_ppd(GATE, SQUARE - 0.0012, 0.9, shift=0.0006) == pytest.approx(
        np.sqrt(8 * 0.0006) / 0.9, rel=1e-3)
    assert squelch.threshold_ppd(GATE, SQUARE + 0.001, 0.9) == 0.0
    assert squelch.threshold_ppd(GATE, SQUARE - 1.0, 0.9) == 1.0


def test_trim_shift_from_the_middle_code():
    codes, z = [0, 32, 63], [-0.096, 0.0, 0.093]
    assert squelch.trim_shift(40, codes, z, 32) == pytest.approx(8 * 0.003)
    assert squelch.trim_shift(16, codes, z, 32) == pytest.approx(-16 * 0.003)
    with pytest.raises(SquelchModelError):
        squelch.trim_shift(64, codes, z, 32)
    with pytest.raises(SquelchModelError):
        squelch.trim_shift(10, [0, 32, 63], [0.1, 0.0, -0.1], 32)


@pytest.mark.parametrize("gate, z", [
    (np.linspace(0.1, 0.3, 10), np.zeros(10)),
    (np.linspace(-0.3, 0.3, 10)[::-1], np.zeros(10)),
    (np.linspace(-0.3, 0.3, 10), np.full(10, np.nan)),
    (np.linspace(-0.3, 0.3, 3), np.zeros(3)),
])
def test_garbled_curve_fails(gate, z):
    with pytest.raises(SquelchModelError):
        squelch.tone(gate, z, 0.1, 1.0)


def test_first_order_edges():
    assert squelch.settle(-1.0, 3.0, 2e-9, 1e-9) == pytest.approx(3.0 - 4.0 * np.exp(-2))
    assert squelch.crossing_delay(-1.0, 3.0, 1e-9) == pytest.approx(1e-9 * np.log(4 / 3))
    assert squelch.crossing_delay(3.0, -1.0, 1e-9) == pytest.approx(1e-9 * np.log(4.0))
    assert squelch.crossing_delay(1.0, 3.0, 1e-9) == float("inf")
    on, off = squelch.switching_delays(-0.01, 0.03, 1e-9)
    assert on == pytest.approx(1e-9 * np.log(4 / 3) + 2.1e-9)
    assert off == pytest.approx(1e-9 * np.log(4.0) + 2.1e-9)
    with pytest.raises(SquelchModelError):
        squelch.settle(0.0, 1.0, -1e-9, 1e-9)


def test_time_constant_of_one_pole():
    f = np.geomspace(1e6, 1e10, 161)
    tau = 1.4e-9
    assert squelch.time_constant(f, 2.0 / np.abs(1 + 2j * np.pi * f * tau)) == pytest.approx(tau, rel=0.01)
    with pytest.raises(SquelchModelError):
        squelch.time_constant(f, np.ones(f.size))
    with pytest.raises(SquelchModelError):
        squelch.time_constant(f[::-1], np.ones(f.size))
