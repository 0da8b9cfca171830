# ============================================================================
# test_model_bench.py   the model bench's kept peaking codes and the eye it prints
# ============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import model as bench  # noqa: E402


def result(trained=True, peak=3, error=2.5, training=12.0):
    return {"thr_code": [0] * 8, "fe_trim": 5, "sq_trim": 30, "ctle_peak": peak, "status": 0x2B,
            "trained": trained, "threshold_error_mv": error, "training_us": training if trained else None,
            "run_us": 40.0, "passed": trained, "message": ""}


def test_each_seed_prints_its_kept_code_and_an_untrained_one_control_s(monkeypatch, capsys, tmp_path):
    results = {1: result(peak=3), 2: result(peak=2, error=4.0), 3: result(trained=False, peak=1), 4: result(peak=3)}
    monkeypatch.setattr(bench.logic, "train", lambda path, seed, folder: results[seed])
    error, duration, untrained, peaks = bench.train(tmp_path / "model_params.toml", tmp_path)
    assert (error, duration, untrained) == (4.0, 40.0, [3])
    # the part that did not train kept no code and runs at CONTROL's
    assert peaks == {1: 3, 2: 2, 3: bench.CONTROL, 4: 3} and bench.CONTROL == 2
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("# seed 1: trained in 12.00 us") and "ctle_peak 3 kept" in lines[0]
    assert lines[2].startswith("# seed 3: NOT trained") and "no ctle_peak kept, so CONTROL's 2" in lines[2]


def test_figures_are_at_the_smallest_eye_of_the_kept_codes(monkeypatch):
    heights = {0: 1.0, 1: 80.0, 2: 60.0, 3: 70.0}
    monkeypatch.setattr(bench.build, "eye_section", lambda model, peak: {"height_mv": heights[peak]})
    eyes, worst = bench.worst_eye({}, {1: 3, 2: 2, 3: 3, 4: 1})
    assert list(eyes) == [1, 2, 3] and worst == 2
    eyes, worst = bench.worst_eye({}, {1: 3, 2: 3, 3: 3, 4: 3})
    assert list(eyes) == [3] and worst == 3
