# ============================================================================
# test_plot_training.py   training trace: its stages and its reading
# ============================================================================
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import plot_training  # noqa: E402
from elbrx.logic import LogicError  # noqa: E402


def row(time_ps, stage):
    return {"time_ps": time_ps, "stage": stage, "thr_code": [0] * 8, "threshold_mv": [0.0] * 8,
            "estimate_mv": [0.0] * 8, "levels_mv": [0.0] * 8}


def test_stage_spans():
    spans = plot_training.stage_spans([0.0, 1.0, 2.0, 3.0, 4.0, 5.0], [1, 1, 2, 8, 8, 10])
    assert spans == [(0.0, 1.0, 1), (2.0, 2.0, 2), (3.0, 4.0, 8), (5.0, 5.0, 10)]
    assert plot_training.stage_spans([0.0, 1.0], [9, 8]) == [(0.0, 0.0, 9), (1.0, 1.0, 8)]


def test_trace_is_read(tmp_path):
    path = tmp_path / "trace.json"
    path.write_text(json.dumps({"release_ps": 41700, "trained_ps": 12041700, "every_ckw": 8,
                                "rows": [row(41700, 0), row(57700, 1)]}))
    found = plot_training.read_trace(path)
    assert [entry["stage"] for entry in found["rows"]] == [0, 1]


@pytest.mark.parametrize("text", [
    "",
    "{not json",
    json.dumps({"release_ps": 0, "trained_ps": 1, "rows": []}),
    json.dumps({"release_ps": 0, "trained_ps": 1, "rows": [{"time_ps": 0, "stage": 1}]}),
    json.dumps({"release_ps": 0, "trained_ps": None, "rows": [row(0, 1)]}),
])
def test_garbled_trace_fails(tmp_path, text):
    path = tmp_path / "trace.json"
    path.write_text(text)
    with pytest.raises(LogicError):
        plot_training.read_trace(path)
    with pytest.raises(LogicError):
        plot_training.read_trace(tmp_path / "missing.json")
