# ============================================================================
# test_sweep.py   reading the figures that signoff sim prints
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import sweep  # noqa: E402

PRINTED = """\
return_loss ss wire_scale=2.0: rl_worst_db=9.4481
slicer_timing ff temp=105.0 vdd=0.665: decision_ps=21.015, latch_set_ps=35.017
row return_loss, met on the schematic: 9.4481 dB (at least 8) at ss wire_scale=2.0
Not a sign-off. Schematic of bias, rx_term; runs in build/x/spec
"""


def test_figures_of_each_run():
    rows = sweep.parse(PRINTED, ["return_loss", "slicer_timing"])
    assert rows == [("return_loss", "ss wire_scale=2.0", "rl_worst_db", "9.4481"),
                    ("slicer_timing", "ff temp=105.0 vdd=0.665", "decision_ps", "21.015"),
                    ("slicer_timing", "ff temp=105.0 vdd=0.665", "latch_set_ps", "35.017")]


def test_ranges_and_empty_measures_are_kept():
    rows = sweep.parse("deser_margin ss: tnext=none, tedge=1.4e-09..3.8e-09, setup_margin_ps=41.2\n",
                       ["deser_margin"])
    assert [value for *_, value in rows] == ["none", "1.4e-09..3.8e-09", "41.2"]


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        sweep.parse("return_loss tt: rl_worst_db=twelve\n", ["return_loss"])


def test_run_without_figures_is_listed():
    rows = sweep.parse(PRINTED, ["return_loss", "slicer_timing"])
    assert sweep.missing(rows, ["return_loss", "slicer_timing"], ["ss", "ff"]) == [
        ("return_loss", "ff"), ("slicer_timing", "ss")]


def test_failed_run_keeps_its_reason():
    printed = ("slicer_timing ss wire_scale=2.0: the measure tmsb4 found nothing, and other figures "
               "rest on it; see run.log\n")
    rows = sweep.parse(printed, ["slicer_timing"])
    assert len(rows) == 1 and rows[0][2] == "run_failed" and "tmsb4" in rows[0][3]


def test_figures_of_a_finished_run(tmp_path):
    (tmp_path / "spec" / "lane" / "ss").mkdir(parents=True)
    (tmp_path / "spec" / "lane" / "ss" / "command.log").write_text("training done\neye_height_mv = 63.70\n")
    (tmp_path / "spec" / "lane" / "ss_wire_scale_2.0").mkdir()
    (tmp_path / "spec" / "lane" / "ss_wire_scale_2.0" / "command.log").write_text("Error: aborted\n")
    assert sweep.collected(tmp_path) == [("lane", "ss", "eye_height_mv", "63.70"),
                                         ("lane", "ss_wire_scale_2.0", "run_failed", "no figures in command.log")]


def test_missing_run_fails(tmp_path):
    with pytest.raises(ValueError):
        sweep.collected(tmp_path)


def test_machine_paths_are_cut_to_the_project():
    assert sweep.relative("ngspice failed on /tmp/w_x/build/decks/a/run.sp") == "ngspice failed on build/decks/a/run.sp"
    assert sweep.relative("logs in /tmp/tmp.Ab12/build/signoff/elbrx") == "logs in build/signoff/elbrx"
    assert sweep.relative("eye_height_mv") == "eye_height_mv"
