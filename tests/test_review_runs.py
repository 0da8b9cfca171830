# ============================================================================
# test_review_runs.py   design-review runs DR1 and DR9 on transistors
# ============================================================================
import pytest

from elbrx import deck, spice

EVALUATION_PS = 62.5


def run(bench, corner, tmp_path):
    log = spice.run(deck.prepared(spice.ROOT / "bench" / f"{bench}.sp", corner), tmp_path / corner, name=bench)
    return spice.measures(log)


def test_slicer_decides_inside_its_evaluation_at_ss(tmp_path):
    figures = run("slicer_timing", "ss", tmp_path)
    assert figures["decision_ps"] <= 35.0
    assert figures["latch_set_ps"] < EVALUATION_PS
    # DR23's precharge bound, here with the stated wire loads; make margins runs the
    # deck with doubled loads
    assert figures["precharge_pct"] <= 5.0


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_dividers_start_from_the_chip_reset(corner, tmp_path):
    figures = run("clock_startup", corner, tmp_path)
    assert 0 < figures["ckw_first_edge_ns"] < 2.0
    assert figures["ck4_skew_ps"] == pytest.approx(62.5, abs=3.0)
    assert figures["ck2_skew_ps"] == pytest.approx(62.5, abs=3.0)
