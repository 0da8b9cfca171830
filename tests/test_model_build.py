# ============================================================================
# test_model_build.py   block readings turned into the parameter set
# ============================================================================
from pathlib import Path

import numpy as np
import pytest

from elbrx import channel as board
from elbrx import transmitter
from elbrx.model import blocks, build, params
from elbrx.model.build import BuildError
from test_offset import FakeSlicers

UI = transmitter.UI


# ----------------------------------------------------------------------------
# Pulse responses
# ----------------------------------------------------------------------------

def flat_ac(frequency):
    """A front end of unit gain whose pins load the route with 50 ohm and the pad on each side."""
    pad = 1 / (2j * np.pi * frequency * transmitter.PAD)
    load = 2 / (1 / 50.0 + 1 / pad)
    ac = {"frequency_hz": frequency, "zin_re": load.real, "zin_im": load.imag,
          "zin_f_re": load.real, "zin_f_im": load.imag}
    for name, gain in [(f"k{peak}_fe", 1.0) for peak in range(4)] + [("f_fe", 0.8), ("gate", 0.5)]:
        ac[f"{name}_re"] = np.full(frequency.size, gain)
        ac[f"{name}_im"] = np.zeros(frequency.size)
    return ac


def test_pulse_of_a_flat_front_end_is_the_route_s():
    frequency = np.geomspace(1e7, 1e11, 161)
    route = board.route_size()
    found = build.pulses(flat_ac(frequency), route, 3)
    step, start = found["step_s"], found["start_s"]
    ramp = transmitter.EDGE / 0.6
    points = board.pulse_points(1.0, UI, transmitter.EDGE, ramp)
    time, expected = board.model_response(points, step, 6e-9, route, pad=transmitter.PAD)
    ours = np.asarray(found["peak3"])
    mine = np.interp(time - ramp, start + step * np.arange(ours.size), ours, left=0.0, right=0.0)
    keep = (time - ramp >= start) & (time - ramp <= start + step * (ours.size - 1))
    assert np.max(np.abs(mine[keep] - expected[keep])) < 0.01 * np.max(expected)
    assert np.max(found["shunt3"]) == pytest.approx(0.8 * np.max(ours), rel=1e-6)
    assert np.max(found["gate"]) == pytest.approx(0.5 * np.max(ours), rel=1e-6)
    assert found["leakage"] == pytest.approx(0.8, rel=1e-3)


def test_pulses_need_every_response():
    ac = flat_ac(np.geomspace(1e7, 1e11, 41))
    del ac["zin_f_re"]
    with pytest.raises(BuildError):
        build.pulses(ac, board.route_size(), 3)


# ----------------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------------

def synthetic_sweeps():
    pins = np.linspace(-0.4, 0.4, 81)
    cms = np.array([0.30, 0.35, 0.40, 0.45, 0.50])
    cm_pin = np.tile([-0.01, 0.0, 0.01], cms.size)
    gain = np.repeat(0.97 * cms / 0.45, 3)
    offset = np.repeat(0.002 * (0.45 - cms) / 0.1, 3)
    sweep = {"pin_v": pins, "out_v": 0.3 * np.tanh(0.97 * pins / 0.3), "null_v": np.full(81, 2e-5),
             "cm_pin_v": cm_pin, "cm_out_v": gain * cm_pin + offset, "cm_v": np.repeat(cms, 3)}
    dc = {"trim_values": [-31, -1, 0, 1, 31], "trim_mv": [-130.0, -4.6, 0.0, 4.7, 133.0],
          "os_values": [0.02, -0.06], "ctle_os_mv": [-19.4, 58.2], "cml_os_mv": [-26.7, 79.9],
          "cm_open_v": 0.45, "cm_resistance": 587.5}
    return sweep, dc


def test_front_end_section_from_known_sweeps():
    sweep, dc = synthetic_sweeps()
    ac = {"frequency_hz": np.geomspace(1e7, 1e11, 41)}
    section = build.frontend_section(ac, sweep, dc, 1.1e-3, 0.3, 3)
    assert section["dc_gain"] == pytest.approx(0.97, rel=1e-3)
    assert np.interp(0.35, section["cm_v"], section["cm_gain"]) == pytest.approx(0.35 / 0.45, rel=1e-6)
    assert np.interp(0.45, section["cm_v"], section["cm_offset_mv"]) == pytest.approx(0.0, abs=1e-9)
    assert np.interp(0.35, section["cm_v"], section["cm_offset_mv"]) == pytest.approx(2.0, rel=1e-6)
    assert section["ctle_offset_gain"] == pytest.approx(-0.97, abs=0.02)
    assert section["cml_offset_gain"] == pytest.approx(-1.34, abs=0.03)
    assert section["trim_positive_mv"] == [0.0, 4.7, 133.0]
    assert section["trim_negative_mv"] == [0.0, -4.6, -130.0]
    assert section["noise_mv"] == pytest.approx(1.1)
    assert section["cal_null_mv"] == pytest.approx(0.02)
    assert section["power_up_final_v"] == pytest.approx(0.45)
    assert section["power_up_start_v"] < 0.45


@pytest.mark.parametrize("decisions, expected", [
    ({-0.002: True, -0.001: True, 0.0: True, 0.001: False, 0.002: False}, 0.001 + 0.1 / 31 - 0.0005),
    ({0.002: False, -0.002: True}, 0.001 + 0.1 / 31),
    ({-0.003: True, -0.002: False}, 0.001 + 0.1 / 31 + 0.0025),
])
def test_comparator_threshold_from_its_offsets(decisions, expected):
    assert build.comparator_threshold(0.001, [0, 32, 63], [-0.1, 0.0, 0.1], 32, 33, decisions) == pytest.approx(expected)


@pytest.mark.parametrize("decisions", [
    {-0.001: False, 0.001: False},
    {-0.001: True, 0.001: True},
    {-0.001: False, 0.001: True},
    {-0.002: True, -0.001: False, 0.0: True, 0.001: False},
    {},
])
def test_comparator_threshold_needs_one_clean_flip(decisions):
    with pytest.raises(BuildError):
        build.comparator_threshold(0.0, [0, 32, 63], [-0.1, 0.0, 0.1], 32, 33, decisions)


# ----------------------------------------------------------------------------
# Slicer offset sensitivity on a stand-in simulator
# ----------------------------------------------------------------------------

def test_slicer_offsets_find_each_pair_s_threshold_in_a_deck_of_its_own(monkeypatch, tmp_path):
    stand_in = FakeSlicers()
    monkeypatch.setattr(blocks.spice, "run", stand_in)
    found = blocks.slicer_offsets(tmp_path, "tt", offsets=(0.031, -0.017))
    # one run of 14 inputs 0.77 mV apart places each within 0.39 mV
    assert found["os_in"] == {0.031: pytest.approx(31.0, abs=0.39), -0.017: pytest.approx(-17.0, abs=0.39)}
    assert found["os_aux"] == {0.031: pytest.approx(31.0, abs=0.39), -0.017: pytest.approx(-17.0, abs=0.39)}
    assert stand_in.runs == [1, 1, 1, 1]


def test_slicer_offsets_with_the_flip_outside_the_window_fail(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks.spice, "run", FakeSlicers(shift=lambda index: 0.006))
    with pytest.raises(blocks.BlockError, match="no flip"):
        blocks.slicer_offsets(tmp_path, "tt")


# ----------------------------------------------------------------------------
# Short transistor runs
# ----------------------------------------------------------------------------

def test_front_end_operating_points_have_their_signs(tmp_path):
    found = blocks.frontend_dc(tmp_path, "tt")
    trims = dict(zip(found["trim_values"], found["trim_mv"]))
    assert 4.0 < trims[1] < 5.5 and -5.5 < trims[-1] < -4.0
    assert trims[31] > 100 and trims[-31] < -100
    assert found["ctle_os_mv"][0] < -10 and found["ctle_os_mv"][1] > 30
    assert found["cml_os_mv"][0] < -15 and found["cml_os_mv"][1] > 50
    assert 500 < found["cm_resistance"] < 700
    assert found["cm_open_v"] == pytest.approx(0.45, abs=0.01)


def test_slicer_noise_run_reads_positive_values(tmp_path):
    found = blocks.slicer_noise(tmp_path, "tt")
    assert 1e-17 < found["capacitance_f"] < 1e-14
    assert 1e-6 < found["current_a"] < 1e-3
    assert 1e-9 < found["density_v"] < 1e-6


# ----------------------------------------------------------------------------
# Orchestration
# ----------------------------------------------------------------------------

def test_run_all_bounds_codes_beyond_the_dac(monkeypatch, tmp_path):
    def curve(folder, codes, corner=None, **settings):
        if abs(codes[0]) > 200:
            raise blocks.slicer.SlicerError(f"code {codes[0]}: no flip")
        return {code: 1.3 * code for code in codes}

    monkeypatch.setattr(blocks.slicer, "threshold_curve", curve)
    monkeypatch.setattr(blocks.slicer, "sample_delay_ps", lambda folder, corner=None, **settings: 1.4)
    for name in ("frontend_ac", "frontend_noise", "frontend_sweep", "frontend_dc", "slicer_offsets", "slicer_noise",
                 "clock_insertion", "clock_noise", "squelch_all"):
        monkeypatch.setattr(blocks, name, lambda folder, corner, name=name: {"from": name})
    lines = []
    raw = blocks.run_all(tmp_path, "tt", workers=1, report=lines.append)
    assert raw["slicer_skipped"] == [-256, 255]
    assert raw["slicer_curve"][-256] == -600.0 and raw["slicer_curve"][255] == 600.0
    assert raw["slicer_curve"][192] == pytest.approx(1.3 * 192)
    assert raw["slicer_curve"][-192] == pytest.approx(-1.3 * 192)
    assert raw["slicer_sample_ps"] == 1.4
    assert raw["frontend_dc"] == {"from": "frontend_dc"}
    assert len(lines) == 2 and "beyond" in lines[0]


def test_run_all_fails_with_a_failed_run(monkeypatch, tmp_path):
    def broken(folder, corner):
        raise blocks.spice.SimulationError("ngspice failed")

    monkeypatch.setattr(blocks.slicer, "threshold_curve", lambda *args, **kwargs: {0: 0.5})
    monkeypatch.setattr(blocks.slicer, "sample_delay_ps", lambda *args, **kwargs: 1.4)
    for name in ("frontend_ac", "frontend_noise", "frontend_sweep", "frontend_dc", "slicer_offsets", "slicer_noise",
                 "clock_insertion", "clock_noise", "squelch_all"):
        monkeypatch.setattr(blocks, name, lambda folder, corner: {})
    monkeypatch.setattr(blocks, "clock_noise", broken)
    with pytest.raises(blocks.spice.SimulationError):
        blocks.run_all(tmp_path, "tt", workers=1, report=lambda line: None)


# ----------------------------------------------------------------------------
# Eye at a peaking code
# ----------------------------------------------------------------------------

TB_PARAMS = Path(__file__).resolve().parent.parent / "tb" / "model_tt.toml"


@pytest.fixture(scope="module")
def tt_set():
    return params.load(TB_PARAMS)


def test_eye_at_the_lane_s_code_is_the_set_s_eye(tt_set):
    lane_peak = tt_set["frontend"]["lane_peak"]
    found = build.eye_section(tt_set, lane_peak)
    stored = tt_set["eye"]
    assert set(found) == set(stored)
    # the stored pulses and eye carry seven digits
    for key in ("height_mv", "width_ui", "delay_s", "noise_mv", "jitter_s", "ber_exponent"):
        assert found[key] == pytest.approx(stored[key], rel=1e-5), key
    for key in ("levels_mv", "thresholds_mv"):
        assert found[key] == pytest.approx(stored[key], rel=1e-5, abs=1e-4), key
    assert found["delay_s"] == pytest.approx(tt_set["pulse"]["sample_s"], rel=1e-6)


def test_eye_at_another_code_is_its_own(tt_set):
    lane_peak = tt_set["frontend"]["lane_peak"]
    other = 3 if lane_peak != 3 else 1
    found = build.eye_section(tt_set, other)
    stored = tt_set["eye"]
    assert abs(found["delay_s"] - stored["delay_s"]) >= 0.5e-12
    assert abs(found["height_mv"] - stored["height_mv"]) > 1.0
    # noise and jitter are the chain's, whatever the code
    assert found["noise_mv"] == pytest.approx(stored["noise_mv"], rel=1e-5)
    _, _, rate = build.error_rate(tt_set, {"delay": found["delay_s"],
                                           "thresholds": [1e-3 * value for value in found["thresholds_mv"]]}, other)
    assert -rate == pytest.approx(found["ber_exponent"], rel=1e-9)


@pytest.mark.parametrize("code", [4, -1, 2.0, True, "2", None])
def test_eye_at_a_garbled_code_fails(tt_set, code):
    with pytest.raises(BuildError, match="peaking code"):
        build.eye_section(tt_set, code)


def test_settings_name_what_differs_from_the_locked_corner(monkeypatch):
    for name in ("SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_RES_SCALE", "SIGNOFF_CAP_SCALE",
                 "SIGNOFF_WIRE_SCALE", "SIGNOFF_VTH_SIGMA"):
        monkeypatch.delenv(name, raising=False)
    assert build.settings(build.corner_facts("ss")) == "as locked"
    monkeypatch.setenv("SIGNOFF_RES_SCALE", "0.85")
    monkeypatch.setenv("SIGNOFF_CAP_SCALE", "0.90")
    assert build.settings(build.corner_facts("ss")) == "res_scale=0.85 cap_scale=0.9"
