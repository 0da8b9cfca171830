# ============================================================================
# test_logic.py   logic runner: results, cases and synthesis log
# ============================================================================
import json
from pathlib import Path

import pytest

from elbrx import logic


def record(**changes):
    entry = {"case": "some_case", "passed": True, "figures": {"x": 1}, "message": ""}
    entry.update(changes)
    return entry


# ---- result files ----------------------------------------------------------

def test_result_read(tmp_path):
    path = tmp_path / "result.json"
    path.write_text(json.dumps(record(figures={"threshold_error_mv": 2.5})))
    result = logic.read_result(path)
    assert result["passed"] is True
    assert result["figures"]["threshold_error_mv"] == 2.5


def test_missing_result_raises(tmp_path):
    with pytest.raises(logic.LogicError, match="no result file"):
        logic.read_result(tmp_path / "result.json")


def test_garbled_result_raises(tmp_path):
    path = tmp_path / "result.json"
    path.write_text('{"case": "some_case", "passed": tr')
    with pytest.raises(logic.LogicError, match="garbled"):
        logic.read_result(path)


@pytest.mark.parametrize("entry", [record(passed="yes"), record(figures=[1, 2]), {"case": "x"}, [1, 2]])
def test_result_of_wrong_shape_raises(tmp_path, entry):
    path = tmp_path / "result.json"
    path.write_text(json.dumps(entry))
    with pytest.raises(logic.LogicError):
        logic.read_result(path)


# ---- case runs that go wrong ------------------------------------------------

class FakeRunner:
    def __init__(self, action):
        self.action = action

    def test(self, **arguments):
        self.action(arguments)


def fake_runner(monkeypatch, action):
    import cocotb_tools.runner
    monkeypatch.setattr(cocotb_tools.runner, "get_runner", lambda name: FakeRunner(action))


def test_case_without_result_fails(monkeypatch, tmp_path):
    fake_runner(monkeypatch, lambda arguments: None)
    result = logic._run_case("some_case", "test_logic", tmp_path / "case", tmp_path, {})
    assert result["ran"] is False and result["passed"] is False
    assert "no result file" in result["message"]


def test_case_with_garbled_result_fails(monkeypatch, tmp_path):
    def garble(arguments):
        (tmp_path / "case" / "result.json").write_text("passed = true")
    fake_runner(monkeypatch, garble)
    result = logic._run_case("some_case", "test_logic", tmp_path / "case", tmp_path, {})
    assert result["ran"] is False and result["passed"] is False


def test_crashed_simulator_fails_even_with_an_old_result(monkeypatch, tmp_path):
    folder = tmp_path / "case"
    folder.mkdir()
    (folder / "result.json").write_text(json.dumps(record()))

    def crash(arguments):
        raise SystemExit(1)
    fake_runner(monkeypatch, crash)
    result = logic._run_case("some_case", "test_logic", folder, tmp_path, {})
    assert result["ran"] is False and result["passed"] is False


def test_case_result_and_settings_pass_through(monkeypatch, tmp_path):
    def write(arguments):
        settings = json.loads((tmp_path / "case" / "settings.json").read_text())
        assert settings["seed"] == 7
        (tmp_path / "case" / "result.json").write_text(json.dumps(record(passed=False, message="off")))
    fake_runner(monkeypatch, write)
    result = logic._run_case("some_case", "test_logic", tmp_path / "case", tmp_path, {"seed": 7})
    assert result["ran"] is True and result["passed"] is False and result["message"] == "off"


def test_group_names_each_case_in_one_settings_file(monkeypatch, tmp_path):
    seen = {}

    def write(arguments):
        seen.update(json.loads(Path(arguments["extra_env"][logic.SETTINGS]).read_text()))
        seen["filter"] = arguments["test_filter"]
        for name, options in seen["cases"].items():
            Path(options["result"]).write_text(json.dumps(record(case=name)))
    fake_runner(monkeypatch, write)
    results = logic._run_group(["first", "second"], "test_training", tmp_path / "group", tmp_path, {"seed": 3})
    assert seen["filter"] == r"^test_training\.(first|second)$"
    assert seen["cases"]["first"]["seed"] == 3
    assert seen["cases"]["first"]["result"] != seen["cases"]["second"]["result"]
    assert all(results[name]["ran"] and results[name]["passed"] for name in ("first", "second"))


def test_group_crash_fails_every_case(monkeypatch, tmp_path):
    def crash(arguments):
        cases = json.loads(Path(arguments["extra_env"][logic.SETTINGS]).read_text())["cases"]
        Path(cases["first"]["result"]).write_text(json.dumps(record(case="first")))
        raise SystemExit("vvp died")
    fake_runner(monkeypatch, crash)
    results = logic._run_group(["first", "second"], "test_training", tmp_path / "group", tmp_path, {})
    assert not results["first"]["passed"] and not results["first"]["ran"]
    assert "after the case wrote its result" in results["first"]["message"]
    assert not results["second"]["passed"] and not results["second"]["ran"]
    assert "no result file" in results["second"]["message"]


def test_groups_deal_shared_cases_and_leave_the_rest_alone():
    table = {"a": "test_training", "b": "test_reset", "c": "test_training", "d": "test_logic",
             "e": "test_training", "f": "test_reset"}
    units = logic.groups(list(table), table, 2)
    assert units == [(["a", "e"], "test_training"), (["c"], "test_training"), (["d"], "test_logic"),
                     (["b"], "test_reset"), (["f"], "test_reset")]
    assert logic.groups(["e", "a"], table, 1) == [(["e", "a"], "test_training")]
    assert "test_reset" not in logic.SHARED


def test_train_raises_when_the_case_could_not_run(monkeypatch, tmp_path):
    broken = {"case": "training_run", "passed": False, "ran": False, "figures": {}, "message": "crash"}
    monkeypatch.setattr(logic, "run", lambda *args, **kwargs: {"training_run": broken})
    with pytest.raises(logic.LogicError, match="could not run"):
        logic.train(tmp_path / "p.toml", 1, tmp_path)


def test_train_raises_on_missing_figures(monkeypatch, tmp_path):
    partial = {"case": "training_run", "passed": False, "ran": True, "figures": {"thr_code": [0] * 8},
               "message": "AssertionError"}
    monkeypatch.setattr(logic, "run", lambda *args, **kwargs: {"training_run": partial})
    with pytest.raises(logic.LogicError, match="gave no"):
        logic.train(tmp_path / "p.toml", 1, tmp_path)


@pytest.mark.parametrize("code", [4, -1, True, "3", None, 2.0])
def test_train_raises_on_a_garbled_peaking_code(monkeypatch, tmp_path, code):
    figures = {name: 0 for name in logic.TRAIN_FIGURES} | {"thr_code": [0] * 8, "ctle_peak": code}
    done = {"case": "training_run", "passed": True, "ran": True, "figures": figures, "message": ""}
    monkeypatch.setattr(logic, "run", lambda *args, **kwargs: {"training_run": done})
    with pytest.raises(logic.LogicError, match="ctle_peak"):
        logic.train(tmp_path / "p.toml", 1, tmp_path)


def test_train_returns_the_peaking_code_in_use(monkeypatch, tmp_path):
    figures = {name: 0 for name in logic.TRAIN_FIGURES} | {"thr_code": [0] * 8, "ctle_peak": 3}
    done = {"case": "training_run", "passed": True, "ran": True, "figures": figures, "message": ""}
    monkeypatch.setattr(logic, "run", lambda *args, **kwargs: {"training_run": done})
    assert logic.train(tmp_path / "p.toml", 1, tmp_path)["ctle_peak"] == 3


def test_oob_sums_both_modes(monkeypatch, tmp_path):
    def results(names, folder, jobs, options):
        counts = {"oob_run_spacing": (4, 0), "oob_run_timing": (4, 1)}
        return {name: {"case": name, "passed": counts[name][1] == 0, "ran": True, "message": "",
                       "figures": {"sequences": counts[name][0], "misclassified": counts[name][1]}}
                for name in names}
    monkeypatch.setattr(logic, "run", results)
    assert logic.oob(tmp_path / "p.toml", tmp_path) == {"sequences": 8, "misclassified": 1}


def test_run_rejects_unknown_case_and_bad_jobs(tmp_path):
    with pytest.raises(logic.LogicError, match="no such case"):
        logic.run(["no_such_case"], tmp_path)
    with pytest.raises(logic.LogicError, match="jobs"):
        logic.run(["training_run"], tmp_path, jobs=0)


def test_longest_cases_are_sent_first():
    names = ["registers_reset_write_and_read", "training_run", "outputs_known_in_reset_before_clocks",
             "top_level_beyond_the_error_slicer_is_flagged", "calibration_run"]
    assert logic.longest_first(names) == ["top_level_beyond_the_error_slicer_is_flagged", "training_run",
                                          "registers_reset_write_and_read", "outputs_known_in_reset_before_clocks",
                                          "calibration_run"]
    assert logic.longest_first(list(reversed(names)))[:2] == names[3:0:-2]
    assert set(logic.LONGEST) <= set(logic.cases())


def test_shared_cases_are_dealt_to_the_lighter_group(monkeypatch):
    monkeypatch.setattr(logic, "LONGEST", {"a": 10.0, "c": 4.0, "e": 3.0, "g": 2.0})
    table = dict.fromkeys("aceg", "test_training")
    assert logic.groups(list("aceg"), table, 2) == [(["a"], "test_training"), (["c", "e", "g"], "test_training")]
    monkeypatch.setattr(logic, "LONGEST", {"a": 1.0, "c": 4.0, "e": 3.0, "g": 2.0})
    assert logic.groups(list("ceag"), table, 2) == [(["c", "g"], "test_training"), (["e", "a"], "test_training")]


# ---- case discovery ---------------------------------------------------------

def test_cases_found_in_every_module():
    table = logic.cases()
    assert table["nominal_training_meets_thresholds"] == "test_training"
    assert table["outputs_known_in_reset_before_clocks"] == "test_reset"
    assert table["prbs_locks_at_every_alignment"] == "test_logic"
    assert len(table) == len(set(table))


def test_duplicate_case_raises(monkeypatch, tmp_path):
    text = "@case\nasync def same(dut, options, figures):\n    pass\n"
    for module in ("one", "two"):
        (tmp_path / f"{module}.py").write_text(text)
    monkeypatch.setattr(logic, "TB", tmp_path)
    monkeypatch.setattr(logic, "MODULES", ("one", "two"))
    with pytest.raises(logic.LogicError, match="both"):
        logic.cases()


def test_missing_module_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(logic, "TB", tmp_path)
    monkeypatch.setattr(logic, "MODULES", ("absent",))
    with pytest.raises(logic.LogicError, match="missing"):
        logic.cases()


# ---- synthesis log ----------------------------------------------------------

CLEAN_LOG = """
6. Printing statistics.

=== elbrx_logic ===

        +----------Local Count, excluding submodules.
       27 ports
    15363 cells
     1243   $_DFFE_PN0P_
"""


def test_synth_log_cell_count():
    assert logic.check_synth_log(CLEAN_LOG) == 15363


@pytest.mark.parametrize("fault", [
    "Warning: found logic loop in module elbrx_logic:",
    "     2   $_DLATCH_P_",
    "Latch inferred for signal `\\elbrx_train.$1' from process",
    "u.sv:2:3: error: unknown module 'missing_thing'",
    "ERROR: Found 1 problems in 'check -assert'.",
])
def test_synth_log_faults_raise(fault):
    with pytest.raises(logic.LogicError, match="synthesis log reports"):
        logic.check_synth_log(CLEAN_LOG + fault + "\n")


def test_synth_log_without_count_raises():
    with pytest.raises(logic.LogicError, match="no cell count"):
        logic.check_synth_log("3.8. Executing PROC_DLATCH pass (convert process syncs to latches).\n")


def test_synth_log_count_of_the_module_asked_for():
    text = CLEAN_LOG.replace("elbrx_logic", "elbrx_oob").replace("15363", "746")
    assert logic.check_synth_log(text, "elbrx_oob") == 746
    with pytest.raises(logic.LogicError, match="no cell count for elbrx_prbs"):
        logic.check_synth_log(text, "elbrx_prbs")
