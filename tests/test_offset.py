# ============================================================================
# test_offset.py   residual measurements of the offset bench
# ============================================================================
import json
import re
from pathlib import Path

import numpy as np
import pytest

from elbrx import logic, mismatch, offset, slicer, spice
from elbrx.model import frontend
from elbrx.model import params as model_params
from elbrx.model.slice import SliceModel
from elbrx.model.line import Line

VDD     = 0.7
STEP_MV = 1.6              # DAC step of the stand-in slicer


# ----------------------------------------------------------------------------
# A stand-in for ngspice that decides as a slicer with a known threshold
# ----------------------------------------------------------------------------

def _pwl(text):
    numbers = re.findall(r"([-+0-9.eE]+)p ([-+0-9.eE]+)", text)
    return np.array([float(time) for time, _ in numbers]) * 1e-12, np.array([float(volt) for _, volt in numbers])


def _code(nets):
    word = sum(1 << bit for bit, net in enumerate(nets) if net == "vdd")
    return word - 512 if word >= 256 else word


class FakeSlicers:
    """Reads the threshold deck and writes the decisions that a slicer at code*STEP_MV + os_in + os_aux would give."""

    def __init__(self, shift=lambda index: 0.0):
        self.runs = []
        self.shift = shift

    def __call__(self, deck, folder, name="run", may_fail=()):
        sources, slicers = {}, {}
        for line in deck.splitlines():
            words = line.split()
            if words and re.fullmatch(r"V[pn]\d+", words[0]):
                sources[words[0]] = _pwl(line)
            elif words and re.fullmatch(r"Xs\d+", words[0]):
                found = dict(re.findall(r"(os_in|os_aux)=(\S+)", line))
                slicers[int(words[0][2:])] = (_code(words[4:13]), float(found.get("os_in", 0)),
                                              float(found.get("os_aux", 0)))
        stop = float(re.search(r"^\.tran 1p (\S+)p", deck, re.MULTILINE).group(1)) * 1e-12
        self.runs.append(len(slicers))
        time = np.arange(0.0, stop, 2e-12)
        edges = (slicer.FIRST_EDGE_PS + slicer.EDGE_PS / 2 + slicer.PERIOD_PS * np.arange(200)) * 1e-12
        edges = edges[edges < stop]
        phase = (time[:, None] - edges[None, :])
        clock = np.where(np.any((phase >= 0) & (phase < slicer.PERIOD_PS * 0.5e-12), axis=1), VDD, 0.0)
        columns = {"time": time}
        for index, (code, os_in, os_aux) in sorted(slicers.items()):
            threshold = 1e-3 * STEP_MV * code + os_in + os_aux + self.shift(index)
            p_time, p_volt = sources[f"Vp{index}"]
            n_time, n_volt = sources[f"Vn{index}"]
            high = np.interp(edges, p_time, p_volt) - np.interp(edges, n_time, n_volt) > threshold
            outp, outn = np.full(time.size, VDD), np.full(time.size, VDD)
            for edge, decided in zip(edges, high):
                window = (time >= edge + 20e-12) & (time < edge + (slicer.PERIOD_PS + 20) * 1e-12)
                (outp if decided else outn)[window] = 0.0
            columns |= {f"v(clk{index})": clock, f"v(outp{index})": outp, f"v(outn{index})": outn}
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        names = list(columns)
        rows = np.column_stack([columns[name] for name in names])
        (folder / "decisions.txt").write_text(" ".join(names) + "\n"
                                              + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows))
        return ""


@pytest.fixture
def fake(monkeypatch):
    stand_in = FakeSlicers()
    monkeypatch.setattr(spice, "run", stand_in)
    return stand_in


def search(tmp_path, parts, **settings):
    options = dict(corner="tt", span=offset.SPAN, points=offset.POINTS, resolution_mv=offset.RESOLUTION_MV,
                   common_mode=0.49, wide=offset.WIDE, rerun_done=False)
    options.update(settings)
    return slicer.search_thresholds(tmp_path, parts, **options)


# ---- threshold search --------------------------------------------------------

HALF_BRACKET = offset.RESOLUTION_MV / 2    # a found threshold lies within this of the true one


def test_search_finds_known_thresholds_of_both_signs(tmp_path, fake):
    found = search(tmp_path, [(0, 0.00123, 0.0), (0, 0.0, -0.00271)])
    assert found[0] == pytest.approx(1.23, abs=HALF_BRACKET)
    assert found[1] == pytest.approx(-2.71, abs=HALF_BRACKET)


def test_search_adds_code_and_both_offsets(tmp_path, fake):
    found = search(tmp_path, [(1, 0.0, 0.0), (2, -0.001, 0.0005), (-1, 0.0, 0.0)])
    assert found == pytest.approx([1.6, 2.7, -1.6], abs=HALF_BRACKET)


def test_search_centred_on_the_expected_thresholds_takes_one_run(tmp_path, fake):
    found = search(tmp_path, [(0, 0.0123, 0.0), (0, -0.0271, 0.0)], centres=[0.0125, -0.0266])
    assert found == pytest.approx([12.3, -27.1], abs=HALF_BRACKET)
    assert fake.runs == [2]


def test_search_centred_wrongly_still_finds_the_flip(tmp_path, fake):
    # expected +10 mV, true -5 mV: the first bracket holds no flip, the wide one does
    found = search(tmp_path, [(0, -0.005, 0.0), (0, 0.0004, 0.0)], centres=[0.010, 0.0])
    assert found == pytest.approx([-5.0, 0.4], abs=HALF_BRACKET)
    assert fake.runs[0] == 2 and len(fake.runs) > 1 and set(fake.runs[1:]) == {1}


@pytest.mark.parametrize("centres", [[0.0], [0.0, float("nan")], ["zero", 0.0]])
def test_search_needs_one_finite_centre_a_slicer(tmp_path, fake, centres):
    with pytest.raises(slicer.SlicerError, match="centre"):
        search(tmp_path, [(0, 0.0, 0.0), (0, 0.0, 0.0)], centres=centres)


def test_search_keeps_each_slicer_in_its_place(tmp_path, fake):
    parts = [(0, 0.0021, 0.0), (0, -0.0013, 0.0), (0, 0.0004, 0.0)]
    forward = search(tmp_path / "forward", parts)
    backward = search(tmp_path / "backward", parts[::-1])
    assert forward == pytest.approx(backward[::-1], abs=1e-9)
    assert forward == pytest.approx([2.1, -1.3, 0.4], abs=HALF_BRACKET)


def test_search_goes_wide_for_a_flip_beyond_the_span(tmp_path, fake):
    found = search(tmp_path, [(0, 0.045, 0.0), (0, -0.120, 0.0), (0, 0.0005, 0.0)])
    assert found == pytest.approx([45.0, -120.0, 0.5], abs=HALF_BRACKET)
    # the slicer inside the span leaves after its first run
    assert fake.runs[0] == 3 and set(fake.runs[1:]) == {2}


def test_search_follows_a_flip_that_moves_past_the_first_bracket(tmp_path, monkeypatch):
    # at 1.3 mV in the first run, inside the +-1.5 mV bracket, and at 2.0 mV after it
    runs = []
    stand_in = FakeSlicers(shift=lambda index: 0.0 if len(runs) <= 1 else 0.0007)
    monkeypatch.setattr(spice, "run", lambda *a, **k: (runs.append(1), stand_in(*a, **k))[1])
    found = search(tmp_path, [(0, 0.0013, 0.0)], rerun_done=True, resolution_mv=0.1)
    assert found[0] == pytest.approx(2.0, abs=HALF_BRACKET)


def test_search_reruns_every_slicer_when_asked(tmp_path, fake):
    search(tmp_path, [(0, 0.045, 0.0), (0, 0.0005, 0.0)], rerun_done=True)
    assert set(fake.runs) == {2}


def test_search_beyond_the_wide_bracket_raises(tmp_path, fake):
    with pytest.raises(slicer.SlicerError, match="seed 3 a_low"):
        search(tmp_path, [(0, 0.5, 0.0)], labels=["seed 3 a_low"])


def test_search_without_wide_raises_beyond_the_span(tmp_path, fake):
    with pytest.raises(slicer.SlicerError, match="no flip"):
        search(tmp_path, [(0, 0.01, 0.0)], wide=None)


@pytest.mark.parametrize("points", [1, (6, 1), ()])
def test_search_needs_two_points_a_run(tmp_path, fake, points):
    with pytest.raises(slicer.SlicerError, match="two points"):
        search(tmp_path, [(0, 0.0, 0.0)], points=points)


def test_search_without_a_settling_cycle_finds_the_same_thresholds_one_cycle_sooner(tmp_path, monkeypatch):
    stops = []
    stand_in = FakeSlicers()

    def recorded(deck, folder, name="run", may_fail=()):
        stops.append(float(re.search(r"(?m)^\.tran 1p (\S+?)p", deck).group(1)))
        return stand_in(deck, folder, name)

    monkeypatch.setattr(spice, "run", recorded)
    parts = [(0, 0.00123, 0.0), (3, 0.0, -0.0021)]
    settled = search(tmp_path / "settled", parts, settle=1)
    direct = search(tmp_path / "direct", parts, settle=0)
    assert direct == pytest.approx(settled, abs=1e-9)
    assert direct == pytest.approx([1.23, 3 * STEP_MV - 2.1], abs=HALF_BRACKET)
    assert stops[0] - stops[-1] == pytest.approx(slicer.PERIOD_PS)


@pytest.mark.parametrize("settle", [-1, 0.5, True])
def test_search_needs_a_whole_settling_count(tmp_path, fake, settle):
    with pytest.raises(slicer.SlicerError, match="settle"):
        search(tmp_path, [(0, 0.0, 0.0)], settle=settle)


def test_search_without_slicers_raises(tmp_path, fake):
    with pytest.raises(slicer.SlicerError, match="no slicers"):
        search(tmp_path, [])


def test_threshold_curve_still_takes_codes(tmp_path, fake):
    curve = slicer.threshold_curve(tmp_path, codes=[0, 64], corner="tt", span=0.3, points=6, resolution_mv=0.5)
    assert curve[0] == pytest.approx(0.0, abs=0.25)
    assert curve[64] == pytest.approx(64 * STEP_MV, abs=0.25)


def test_deck_carries_offsets_only_when_given():
    plain = slicer._deck("tt", [(0, "pwl(0 0.49)", "pwl(0 0.49)")], 3)
    mismatched = slicer._deck("tt", [(0, "pwl(0 0.49)", "pwl(0 0.49)", 0.012, -0.003)], 3, step_ps=2.0)
    assert "os_in" not in plain and re.search(r"^\.tran 1p \S+p$", plain, re.MULTILINE)
    assert "os_in=0.012 os_aux=-0.003" in mismatched
    assert re.search(r"^\.tran 1p \S+p 0 2p$", mismatched, re.MULTILINE)


# ---- slicer residuals of parts ---------------------------------------------

def test_residuals_come_back_under_their_seed_and_slicer(tmp_path, fake):
    parts = {seed: [(0, 1e-4 * (10 * seed + k), 0.0) for k in range(8)] for seed in (7, 2, 5)}
    found = offset.slicer_residuals(tmp_path, parts, "tt", 0.49, jobs=2, slicers_a_deck=3)
    assert list(found) == [7, 2, 5]
    for seed in parts:
        assert found[seed] == pytest.approx([0.1 * (10 * seed + k) for k in range(8)], abs=HALF_BRACKET)


def test_residuals_start_around_the_expected_thresholds(tmp_path, fake):
    parts = {seed: [(0, 1e-3 * (seed + 2 * k), 0.0) for k in range(8)] for seed in (3, 1)}
    expected = {seed: [seed + 2 * k + 0.3 for k in range(8)] for seed in parts}
    found = offset.slicer_residuals(tmp_path, parts, "tt", 0.49, jobs=1, expected=expected)
    for seed in parts:
        assert found[seed] == pytest.approx([seed + 2 * k for k in range(8)], abs=HALF_BRACKET)
    assert fake.runs == [1] * 16


def test_residuals_without_expected_thresholds_of_a_seed_raise(tmp_path, fake):
    parts = {seed: [(0, 0.0, 0.0)] * 8 for seed in (1, 2)}
    with pytest.raises(offset.OffsetError, match="seed 2 needs 8 expected"):
        offset.slicer_residuals(tmp_path, parts, "tt", 0.49, expected={1: [0.0] * 8})


def test_residuals_of_a_part_without_eight_slicers_raise(tmp_path, fake):
    with pytest.raises(offset.OffsetError, match="7 slicers"):
        offset.slicer_residuals(tmp_path, {1: [(0, 0.0, 0.0)] * 7}, "tt", 0.49)


def test_residuals_of_no_parts_raise(tmp_path, fake):
    with pytest.raises(offset.OffsetError):
        offset.slicer_residuals(tmp_path, {}, "tt", 0.49)


# ----------------------------------------------------------------------------
# Parts, trims, fail bits and the worst
# ----------------------------------------------------------------------------

def test_parts_pair_each_code_with_its_own_offsets():
    drawn = mismatch.offsets(4, 0.02)
    codes = [3, -7, 0, 12, -1, 5, 255, -256]
    parts = offset.slicer_parts(codes, drawn)
    assert [code for code, _, _ in parts] == codes
    assert parts[1][1:] == (drawn["a_mid"], drawn["a_mid_aux"])
    assert parts[7][1:] == (drawn["b_error"], drawn["b_error_aux"])


@pytest.mark.parametrize("codes", [[0] * 7, [0] * 7 + [256], [0] * 7 + [1.5], [0] * 7 + [True], "00000000"])
def test_parts_reject_garbled_codes(codes):
    with pytest.raises(offset.OffsetError):
        offset.slicer_parts(codes, mismatch.offsets(1, 0.02))


def test_parts_reject_missing_offsets():
    drawn = mismatch.offsets(1, 0.02)
    del drawn["b_high_aux"]
    with pytest.raises(offset.OffsetError, match="b_high_aux"):
        offset.slicer_parts([0] * 8, drawn)


@pytest.mark.parametrize("word, steps", [(0, 0), (6, 6), (32, 32), (63, 63), (64, 0), (66, -2), (96, -32),
                                         (127, -63)])
def test_trim_word_is_sign_magnitude(word, steps):
    assert offset.signed_trim(word) == steps


@pytest.mark.parametrize("word", [128, -1, "6", None, True])
def test_trim_word_out_of_range_raises(word):
    with pytest.raises(offset.OffsetError):
        offset.signed_trim(word)


def state(**changes):
    entry = {"slicer_fail": 0, "squelch_fail": False, "frontend_fail": False, "line_mismatch": False, "timeouts": 0}
    entry.update(changes)
    return entry


def test_fail_bits_name_each_slicer_and_flag():
    assert offset.fail_bits(state()) == []
    assert offset.fail_bits(state(slicer_fail=0b10)) == ["slicer a_mid"]
    assert offset.fail_bits(state(slicer_fail=0x81)) == ["slicer a_low", "slicer b_error"]
    assert offset.fail_bits(state(squelch_fail=True, frontend_fail=True)) == ["squelch_fail", "frontend_fail"]
    assert offset.fail_bits(state(timeouts=0x09)) == ["timeouts 0x09"]


@pytest.mark.parametrize("entry", [{"slicer_fail": 0}, state(slicer_fail="x"), None])
def test_fail_bits_of_a_garbled_status_raise(entry):
    with pytest.raises(offset.OffsetError):
        offset.fail_bits(entry)


def test_worst_picks_the_largest_magnitude_in_either_order():
    assert offset.worst({1: [0.5, -3.2, 1.0], 2: [2.9, 0.1, -0.2]}) == (pytest.approx(3.2), 1, 1)
    assert offset.worst({2: [2.9, 0.1, -0.2], 1: [0.5, -3.2, 1.0]}) == (pytest.approx(3.2), 1, 1)
    assert offset.worst({1: [0.5, 3.0], 2: [-4.0, 0.0]}) == (pytest.approx(4.0), 2, 0)
    assert offset.worst({2: [-4.0, 0.0], 1: [0.5, 3.0]}) == (pytest.approx(4.0), 2, 0)


def test_worst_of_single_values():
    assert offset.worst({3: -1.5, 8: 1.2}) == (pytest.approx(1.5), 3, None)
    assert offset.worst({8: 1.2, 3: -1.5}) == (pytest.approx(1.5), 3, None)


@pytest.mark.parametrize("table", [{}, {1: []}, {1: [0.2, float("nan")]}, {1: "x"}])
def test_worst_of_nothing_or_garbage_raises(table):
    with pytest.raises(offset.OffsetError):
        offset.worst(table)


# ----------------------------------------------------------------------------
# Front-end log
# ----------------------------------------------------------------------------

LOG = """Circuit: * front end at rest after calibration
fe_s1 = -7.97064e-04
fe_s2 = 3.5e-03
cm_cal = 4.928098e-01
null_cal = 1.462304e-06
"""


def test_frontend_log_in_millivolts():
    residual, common_mode, null = offset.read_frontend(LOG, [1, 2])
    assert residual == {1: pytest.approx(-0.797064), 2: pytest.approx(3.5)}
    assert common_mode == pytest.approx(0.4928098)
    assert null == pytest.approx(1.462304e-3)


@pytest.mark.parametrize("log", [LOG.replace("fe_s2 = 3.5e-03\n", ""), LOG.replace("3.5e-03", "nan?"),
                                 LOG.replace("cm_cal = 4.928098e-01", "cm_cal = -4.9e-01"), ""])
def test_frontend_log_missing_or_garbled_raises(log):
    with pytest.raises(offset.OffsetError):
        offset.read_frontend(log, [1, 2])


def test_frontend_deck_sets_trim_and_offsets_of_each_seed():
    deck = offset.frontend_deck("tt", {4: (-2, 0.011, -0.003, -0.007), 5: (33, 0.0, 0.004, 0.0)})
    lines = {line.split()[0]: line for line in deck.splitlines() if line.startswith("X")}
    gain, ctle, ctle2 = lines["Xs4g"], lines["Xs4c"], lines["Xs4c2"]
    assert "os_in=-0.007" in gain and "os_in=0.011" in ctle and "os_in=-0.003" in ctle2
    assert "os_in=0.004" in lines["Xs5c2"] and "os_in=0.004" not in lines["Xs5c"] + lines["Xs5g"]
    assert ctle.split()[3:5] == ctle2.split()[1:3] and ctle2.split()[3:5] == gain.split()[1:3]

    # both stages at CONTROL's first rung
    ctle_code, ctle2_code = frontend.pair_codes(frontend.LANE_PEAK)
    assert ctle.split()[5:7] == frontend.bits(ctle_code, 2) and ctle2.split()[5:7] == frontend.bits(ctle2_code, 2)
    # -2 steps: t1 set and the sign t6 set, sign-magnitude
    assert gain.split()[5:12] == ["0", "vdd", "0", "0", "0", "0", "vdd"]
    assert lines["Xs5g"].split()[5:12] == ["vdd"] + ["0"] * 4 + ["vdd", "0"]
    assert "let fe_s4 = v(s4op)-v(s4on)" in deck and "Xcalg" in deck


@pytest.mark.parametrize("part", [(0, 0.0, 0.0), (0, 0.0, 0.0, 0.0, 0.0), None])
def test_frontend_deck_of_a_garbled_part_raises(part):
    with pytest.raises(offset.OffsetError, match="seed 4"):
        offset.frontend_deck("tt", {4: part})


# ----------------------------------------------------------------------------
# Calibration entry of the logic
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("seeds, jobs", [([], 2), ([1, 1], 2), ([1, 2], 0), ([1, 2], 1.5)])
def test_calibrate_rejects_bad_requests(tmp_path, seeds, jobs):
    with pytest.raises(logic.LogicError):
        logic.calibrate(logic.PARAMS, seeds, tmp_path, jobs=jobs)


def test_calibrate_without_a_parameter_set_raises(tmp_path):
    with pytest.raises(logic.LogicError, match="missing"):
        logic.calibrate(tmp_path / "none.toml", [1], tmp_path)


def part(seed):
    return {"zero_code": [seed] * 8, "fe_trim": seed, "sq_trim": 30, "status": 24,
            "state": {"stage": "wait"}, "finished": True}


def fake_cases(monkeypatch, reply):
    asked = []
    monkeypatch.setattr(logic, "build", lambda folder: Path(folder) / "sim_build")

    def side_by_side(runs, build_dir, jobs):
        asked.append({key: value[3] for key, value in runs.items()})
        return {key: reply(value[3]) for key, value in runs.items()}
    monkeypatch.setattr(logic, "_run_side_by_side", side_by_side)
    return asked


def test_calibrate_deals_seeds_and_gathers_parts(monkeypatch, tmp_path):
    asked = fake_cases(monkeypatch, lambda options: {
        "case": "calibration_run", "passed": True, "ran": True, "message": "",
        "figures": {"parts": {str(seed): part(seed) for seed in options["seeds"]}}})
    found = logic.calibrate(logic.PARAMS, [5, 1, 9], tmp_path, jobs=2, sigma=0.02)
    assert [options["seeds"] for options in asked[0].values()] == [[5, 9], [1]]
    assert asked[0][0]["offsets"]["9"] == mismatch.offsets(9, 0.02)
    assert {seed: found[seed]["zero_code"][0] for seed in found} == {5: 5, 1: 1, 9: 9}


def test_calibrate_with_a_part_missing_raises(monkeypatch, tmp_path):
    fake_cases(monkeypatch, lambda options: {
        "case": "calibration_run", "passed": False, "ran": True, "message": "AssertionError",
        "figures": {"parts": {str(seed): part(seed) for seed in options["seeds"][:1]}}})
    with pytest.raises(logic.LogicError, match="seed 9"):
        logic.calibrate(logic.PARAMS, [5, 1, 9], tmp_path, jobs=2)


def test_calibrate_with_a_case_that_did_not_run_raises(monkeypatch, tmp_path):
    fake_cases(monkeypatch, lambda options: {"case": "calibration_run", "passed": False, "ran": False,
                                             "message": "simulator failed", "figures": {}})
    with pytest.raises(logic.LogicError, match="could not run"):
        logic.calibrate(logic.PARAMS, [1], tmp_path, jobs=1)


def test_calibrate_with_a_garbled_part_raises(monkeypatch, tmp_path):
    fake_cases(monkeypatch, lambda options: {
        "case": "calibration_run", "passed": True, "ran": True, "message": "",
        "figures": {"parts": {"1": {"zero_code": [0] * 8}}}})
    with pytest.raises(logic.LogicError, match="seed 1"):
        logic.calibrate(logic.PARAMS, [1], tmp_path, jobs=1)


# ----------------------------------------------------------------------------
# On the simulators
# ----------------------------------------------------------------------------

def test_calibration_on_the_model_cancels_each_offset(tmp_path):
    """Zero codes of two parts from the logic on the model against the codes the model itself puts nearest 0 mV."""
    found = logic.calibrate(logic.PARAMS, [3, 11], tmp_path, jobs=1)
    params = model_params.load(logic.PARAMS)
    for seed in (3, 11):
        assert found[seed]["finished"] and not offset.fail_bits(found[seed]["state"])
        model = SliceModel(params, mismatch.offsets(seed, logic.SIGMA), Line.idle())
        expected = [min(range(-256, 256), key=lambda code: abs(model.threshold_mv(k, code))) for k in range(8)]
        assert np.abs(np.subtract(found[seed]["zero_code"], expected)).max() <= 2, (found[seed], expected)
    assert json.loads((tmp_path / "parts0" / "settings.json").read_text())["seeds"] == [3, 11]


def test_slicer_threshold_follows_os_in_on_transistors(tmp_path):
    found = slicer.search_thresholds(tmp_path, [(0, 0.002, 0.0), (0, -0.002, 0.0)], corner="tt",
                                     span=offset.SPAN, points=offset.POINTS, resolution_mv=offset.RESOLUTION_MV,
                                     common_mode=0.49, wide=offset.WIDE, rerun_done=False, step_ps=offset.STEP_PS,
                                     options=offset.OPTIONS, centres=[0.002, -0.002])
    # the input pair's offset moves the threshold by its own value
    assert found[0] - found[1] == pytest.approx(4.0, abs=0.6)
    assert abs(found[0] + found[1]) / 2 < 1.7


def test_frontend_at_rest_follows_trim_and_offset(tmp_path):
    parts = {1: (0, 0.0, 0.0, 0.0), 2: (16, 0.0, 0.0, 0.0), 3: (-16, 0.0, 0.0, 0.0), 4: (63, 0.0, 0.0, 0.0),
             5: (0, 0.0, 0.0, 0.02), 6: (0, 0.0, 0.0, -0.02), 7: (0, 0.0, 0.02, 0.0), 8: (0, 0.0, -0.02, 0.0),
             9: (0, 0.02, 0.0, 0.0)}
    residual, common_mode, null = offset.frontend_residuals(tmp_path, "tt", parts)
    assert abs(residual[1]) < 0.5 and abs(null) < 0.1

    # t6 clear moves the output positive, 3 to 4 mV a step, and the full code reaches past 175 mV
    assert 40.0 < residual[2] < 80.0
    assert residual[3] == pytest.approx(-residual[2], rel=0.1)
    assert 175.0 < residual[4] < 320.0

    # a positive os_in on any pair moves the output down by its DC gain to the slicers: about 1.5 mV a mV
    # on cml_gain, 1.3 on ctle2 and 0.8 on the ctle
    assert -45.0 < residual[5] < -20.0
    assert residual[6] == pytest.approx(-residual[5], rel=0.1)
    assert -45.0 < residual[7] < -18.0
    assert residual[8] == pytest.approx(-residual[7], rel=0.1)
    assert -30.0 < residual[9] < -10.0
    assert 0.6 * VDD < common_mode < 0.8 * VDD
