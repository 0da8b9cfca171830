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


@pytest.mark.parametrize("name", ["ctle_peak", "ctle2_peak"])
@pytest.mark.parametrize("code", [4, -1, True, "3", None, 2.0])
def test_train_raises_on_a_garbled_peaking_code(monkeypatch, tmp_path, name, code):
    figures = {key: 0 for key in logic.TRAIN_FIGURES} | {"thr_code": [0] * 8, name: code}
    done = {"case": "training_run", "passed": True, "ran": True, "figures": figures, "message": ""}
    monkeypatch.setattr(logic, "run", lambda *args, **kwargs: {"training_run": done})
    with pytest.raises(logic.LogicError, match=name):
        logic.train(tmp_path / "p.toml", 1, tmp_path)


def test_train_returns_both_peaking_codes_in_use(monkeypatch, tmp_path):
    figures = {name: 0 for name in logic.TRAIN_FIGURES} | {"thr_code": [0] * 8, "ctle_peak": 3, "ctle2_peak": 1}
    done = {"case": "training_run", "passed": True, "ran": True, "figures": figures, "message": ""}
    monkeypatch.setattr(logic, "run", lambda *args, **kwargs: {"training_run": done})
    found = logic.train(tmp_path / "p.toml", 1, tmp_path)
    assert (found["ctle_peak"], found["ctle2_peak"]) == (3, 1)


def captured_options(monkeypatch, figures=None):
    """The options that train() and oob() hand to the runner, with results that pass."""
    seen = {}

    def results(names, folder, jobs, options):
        seen.update(options)
        found = figures or {"sequences": 4, "misclassified": 0}
        return {name: {"case": name, "passed": True, "ran": True, "message": "", "figures": found} for name in names}
    monkeypatch.setattr(logic, "run", results)
    return seen


def trained_figures(**changes):
    return {name: 0 for name in logic.TRAIN_FIGURES} | {"thr_code": [0] * 8} | changes


def test_train_writes_the_first_rung_given(monkeypatch, tmp_path):
    seen = captured_options(monkeypatch, trained_figures(first_rung=5))
    found = logic.train(tmp_path / "p.toml", 1, tmp_path, first_rung=5)
    assert seen["first_rung"] == 5 and found["first_rung"] == 5


def test_train_without_a_first_rung_leaves_the_key_out(monkeypatch, tmp_path):
    seen = captured_options(monkeypatch, trained_figures(first_rung=logic.FIRST_RUNG))
    logic.train(tmp_path / "p.toml", 1, tmp_path)
    assert "first_rung" not in seen and "sq_ref" not in seen


@pytest.mark.parametrize("rung", [-1, len(logic.LADDER), 7, True, 2.0, "4"])
def test_train_refuses_a_first_rung_off_the_ladder(monkeypatch, tmp_path, rung):
    seen = captured_options(monkeypatch, trained_figures())
    with pytest.raises(logic.LogicError, match="first rung"):
        logic.train(tmp_path / "p.toml", 1, tmp_path, first_rung=rung)
    assert not seen


@pytest.mark.parametrize("rung", [8, -1, None, False, "2"])
def test_train_raises_on_a_garbled_first_rung_figure(monkeypatch, tmp_path, rung):
    captured_options(monkeypatch, trained_figures(first_rung=rung))
    with pytest.raises(logic.LogicError, match="first_rung"):
        logic.train(tmp_path / "p.toml", 1, tmp_path)


def test_oob_writes_the_squelch_reference_given(monkeypatch, tmp_path):
    seen = captured_options(monkeypatch)
    logic.oob(tmp_path / "p.toml", tmp_path, sq_ref=1)
    assert seen["sq_ref"] == 1
    seen.clear()
    logic.oob(tmp_path / "p.toml", tmp_path, sq_ref=0)
    assert seen["sq_ref"] == 0


def test_oob_without_a_squelch_reference_leaves_the_key_out(monkeypatch, tmp_path):
    seen = captured_options(monkeypatch)
    logic.oob(tmp_path / "p.toml", tmp_path)
    assert seen and "sq_ref" not in seen and "first_rung" not in seen


@pytest.mark.parametrize("code", [4, -1, True, 1.0, "0"])
def test_oob_refuses_a_squelch_reference_out_of_range(monkeypatch, tmp_path, code):
    seen = captured_options(monkeypatch)
    with pytest.raises(logic.LogicError, match="squelch reference"):
        logic.oob(tmp_path / "p.toml", tmp_path, sq_ref=code)
    assert not seen


def test_cable_register_values_are_in_range():
    assert logic.first_rung_code(logic.CABLE_FIRST_RUNG) == logic.CABLE_FIRST_RUNG
    assert logic.sq_ref_code(logic.CABLE_SQ_REF) == logic.CABLE_SQ_REF
    assert logic.register_options(0, 3) == {"first_rung": 0, "sq_ref": 3}


def test_oob_sums_both_modes(monkeypatch, tmp_path):
    def results(names, folder, jobs, options):
        counts = {"oob_run_spacing": (4, 0), "oob_run_timing": (4, 1)}
        return {name: {"case": name, "passed": counts[name][1] == 0, "ran": True, "message": "",
                       "figures": {"sequences": counts[name][0], "misclassified": counts[name][1]}}
                for name in names}
    monkeypatch.setattr(logic, "run", results)
    assert logic.oob(tmp_path / "p.toml", tmp_path) == {"sequences": 8, "misclassified": 1}


def test_case_options_make_every_parameter_file_absolute(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    found = logic.case_options({"params_tt_cable": "sets/tt.toml", "seed": 3, "line": {"kind": "data"}})
    assert found["params"] == str(logic.PARAMS.resolve())
    assert found["params_tt_cable"] == str(tmp_path / "sets" / "tt.toml")
    assert found["seed"] == 3 and found["line"] == {"kind": "data"}
    assert logic.case_options({"params": "p.toml"})["params"] == str(tmp_path / "p.toml")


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


# ---- peaking ladder and reset values in the RTL ------------------------------

def test_ladder_matches_the_rtl():
    ladder, first = logic.rtl_ladder()
    assert ladder == logic.LADDER, f"elbrx_train.sv walks {ladder}, elbrx/logic.py holds {logic.LADDER}"
    assert first == logic.FIRST_RUNG


def test_reset_rung_is_the_models_lane_pair():
    from elbrx.model import frontend
    ctle, ctle2 = logic.LADDER[logic.FIRST_RUNG]
    assert frontend.LANE_PEAK == ctle + 4 * ctle2


LADDER_TEXT = """
    localparam int          LADDER_TOP  = 3;
    localparam logic [2:0]  FIRST_RESET = 3'd1;
    localparam logic [31:0] LADDER = {
            2'd0,  2'd3,    //  7
            2'd0,  2'd3,    //  6
            2'd0,  2'd3,    //  5
            2'd0,  2'd3,    //  4
            2'd0,  2'd3,    //  3
            2'd1,  2'd2,    //  2
            2'd0,  2'd1,    //  1, ctle 1
            2'd3,  2'd0     //  0, ctle2 3
    };
"""


def test_ladder_read_from_a_known_table(tmp_path):
    path = tmp_path / "train.sv"
    path.write_text(LADDER_TEXT)
    assert logic.rtl_ladder(path) == ([(0, 3), (1, 0), (2, 1), (3, 0)], 1)


def test_ladder_of_one_rung_changed_differs(tmp_path):
    path = tmp_path / "train.sv"
    path.write_text(LADDER_TEXT.replace("2'd1,  2'd2,    //  2", "2'd2,  2'd1,    //  2"))
    assert logic.rtl_ladder(path)[0] == [(0, 3), (1, 0), (1, 2), (3, 0)]


@pytest.mark.parametrize("change", [
    ("2'd3,  2'd0     //  0, ctle2 3\n", ""),                  # seven rungs
    ("2'd0,  2'd1,", "2'd0,"),                                 # a rung of one code
    ("LADDER_TOP  = 3", "LADDER_TOP  = 0"),
    ("FIRST_RESET = 3'd1", "FIRST_RESET = 3'd5"),
    ("localparam int          LADDER_TOP  = 3;", ""),
    ("[31:0] LADDER", "[27:0] LADDER"),
])
def test_garbled_ladder_raises(tmp_path, change):
    path = tmp_path / "train.sv"
    path.write_text(LADDER_TEXT.replace(*change))
    with pytest.raises(logic.LogicError):
        logic.rtl_ladder(path)


def test_missing_rtl_raises(tmp_path):
    with pytest.raises(logic.LogicError, match="missing"):
        logic.rtl_ladder(tmp_path / "absent.sv")
    with pytest.raises(logic.LogicError, match="missing"):
        logic.localparam(tmp_path / "absent.sv", "FE_STEP_RESET")


def test_localparam_values(tmp_path):
    path = tmp_path / "regs.sv"
    path.write_text("    localparam logic [7:0] FE_STEP_RESET = 8'd27;   // 1/8 mV\n"
                    "    localparam int SPAN = 4;\n    localparam logic [7:0] TWICE = 8'd1;\n"
                    "    localparam logic [7:0] TWICE = 8'd2;\n")
    assert logic.localparam(path, "FE_STEP_RESET") == 27
    assert logic.localparam(path, "SPAN") == 4
    for name in ("TWICE", "ABSENT", "FE_STEP"):
        with pytest.raises(logic.LogicError, match=name):
            logic.localparam(path, name)


def test_trim_step_reset_is_read_from_the_register_block():
    assert 0 < logic.localparam(logic.RTL / "elbrx_regs.sv", "FE_STEP_RESET") < 256


# ---- peaking walk -----------------------------------------------------------

def valley(bottom, first=40):
    """Counts whose sum of magnitudes falls to a minimum at rung bottom, the first count's sign pointing there."""
    return {rung: (first if rung < bottom else -first if rung > bottom else 5, 10 * abs(rung - bottom))
            for rung in range(len(logic.LADDER))}


@pytest.mark.parametrize("bottom, tried, kept", [
    (2, [2, 3, 1], 2),               # a first count of 5 points up, and the step raises the sum
    (3, [2, 3, 4], 3),
    (4, [2, 3, 4, 5], 4),
    (6, [2, 3, 4, 5], 5),            # four trials at most
    (1, [2, 1], 1),                  # the first count turned positive on the way down
    (0, [2, 1, 0], 0),               # end of the ladder
])
def test_walk_to_the_minimum(bottom, tried, kept):
    assert logic.walk(2, valley(bottom)) == (tried, kept)


def test_first_step_that_raises_the_sum_tries_the_other_side_once():
    counts = {2: (30, 40), 3: (20, 60), 1: (-10, 30), 0: (-5, 1)}
    assert logic.walk(2, counts) == ([2, 3, 1], 1)
    counts[1] = (-10, 70)
    assert logic.walk(2, counts) == ([2, 3, 1], 2)
    down = {2: (-30, 40), 1: (20, 60), 3: (10, 30)}
    assert logic.walk(2, down) == ([2, 1, 3], 3)


def test_first_step_of_equal_sum_stops_at_the_first_rung():
    assert logic.walk(2, {2: (30, 40), 3: (40, 30)}) == ([2, 3], 2)


def test_walk_at_an_end_of_the_ladder():
    top = len(logic.LADDER) - 1
    assert logic.walk(top, {top: (50, 0)}) == ([top], top)
    assert logic.walk(0, {0: (-50, 0)}) == ([0], 0)
    assert logic.walk(0, {0: (50, 10), 1: (60, 10)}) == ([0, 1], 0)
    assert logic.walk(7, {top: (-50, 0), top - 1: (-20, 0), top - 2: (-10, 0), top - 3: (30, 0)}) == \
        ([top, top - 1, top - 2, top - 3], top - 2)


def test_first_count_turned_against_the_walk_stops_it():
    # the sums still fall beyond the turn, as they do when a closing eye dilutes the counts
    down = {2: (-216, -532), 1: (532, 100), 0: (326, 268)}
    assert logic.walk(2, down) == ([2, 1], 1)
    up = {2: (300, 100), 3: (-100, 50), 4: (-50, 20)}
    assert logic.walk(2, up) == ([2, 3], 3)
    assert logic.walk(2, {2: (300, 100), 3: (100, 50), 4: (60, 20), 5: (-10, 20)}) == ([2, 3, 4, 5], 5)


def test_walk_with_a_first_count_of_zero_keeps_the_first_rung():
    assert logic.walk(2, {2: (0, 90)}) == ([2], 2)


def test_walk_follows_the_first_count_not_the_second():
    assert logic.walk(2, {2: (30, -90), 3: (10, -40), 4: (5, -60)}) == ([2, 3, 4], 3)
    assert logic.walk(2, {2: (-30, 90), 1: (-10, 40), 0: (-5, 60)}) == ([2, 1, 0], 1)


def test_walk_on_a_rung_without_counts_raises():
    with pytest.raises(KeyError):
        logic.walk(2, {2: (30, 40)})


def test_every_listed_miss_is_a_case_with_a_reason():
    table = logic.cases()
    assert logic.MISSES and all(name in table and reason.strip() for name, reason in logic.MISSES.items())


def test_tally_keeps_listed_misses_out_of_failures_and_fails_a_stale_one():
    results = {"a": {"passed": False}, "b": {"passed": False}, "c": {"passed": True}, "d": {"passed": True}}
    misses = {"b": "reason", "d": "reason"}
    assert logic.tally(results, ["a", "b", "c", "d"], misses) == (["a"], ["b"], ["d"])
    assert logic.tally(results, ["d", "c", "b", "a"], misses) == (["a"], ["b"], ["d"])
    with pytest.raises(KeyError):
        logic.tally(results, ["e"], misses)
