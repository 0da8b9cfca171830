# ============================================================================
# test_mismatch.py   fixed-seed offsets of the input pairs
# ============================================================================
import numpy as np
import pytest

from elbrx import mismatch
from elbrx.mismatch import MismatchError


def test_same_seed_same_part():
    assert mismatch.offsets(7, 0.02) == mismatch.offsets(7, 0.02)
    assert mismatch.offsets(7, 0.02) != mismatch.offsets(8, 0.02)


def test_seed_zero_has_no_mismatch():
    assert set(mismatch.offsets(0, 0.02).values()) == {0.0}


def test_every_pair_drawn_once():
    drawn = mismatch.offsets(3, 0.02)
    assert list(drawn) == list(mismatch.PAIRS)
    assert len(set(drawn.values())) == len(mismatch.PAIRS)
    assert set(mismatch.SLICERS) | set(mismatch.THRESHOLD_PAIRS) <= set(drawn)


def test_offsets_scale_with_sigma():
    small, large = mismatch.offsets(5, 0.01), mismatch.offsets(5, 0.02)
    for pair in mismatch.PAIRS:
        assert large[pair] == pytest.approx(2 * small[pair])


def test_sigma_of_many_draws():
    values = np.array([list(mismatch.offsets(seed, 0.02).values()) for seed in range(1, 201)])
    assert values.std() == pytest.approx(0.02, rel=0.1)
    assert abs(values.mean()) < 0.003


def test_pairs_added_at_the_end_keep_the_earlier_draws():
    first = np.random.default_rng(4).normal(0.0, 0.02, 13)
    drawn = mismatch.offsets(4, 0.02)
    assert [drawn[pair] for pair in mismatch.PAIRS[:13]] == pytest.approx(first.tolist())


def test_second_ctle_stage_is_drawn_last():
    assert mismatch.PAIRS[-1] == "ctle2" and mismatch.PAIRS.count("ctle2") == 1
    before = np.random.default_rng(9).normal(0.0, 0.02, len(mismatch.PAIRS) - 1)
    drawn = mismatch.offsets(9, 0.02)
    assert [drawn[pair] for pair in mismatch.PAIRS[:-1]] == pytest.approx(before.tolist())
    assert drawn["ctle2"] != 0.0


@pytest.mark.parametrize("seed", [-1, 1.5, "3", True, None])
def test_bad_seed_raises(seed):
    with pytest.raises(MismatchError):
        mismatch.offsets(seed, 0.02)


@pytest.mark.parametrize("sigma", [-0.01, float("nan"), 0.5, "x"])
def test_bad_sigma_raises(sigma):
    with pytest.raises((MismatchError, ValueError)):
        mismatch.offsets(1, sigma)
