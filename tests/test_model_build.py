# ============================================================================
# test_model_build.py   block readings turned into the parameter set
# ============================================================================
from pathlib import Path

import numpy as np
import pytest

from elbrx.model.frontend import LANE_PEAK

from elbrx import channel as board
from elbrx import transmitter
from elbrx.model import blocks, build, channel, eye, params
from elbrx.model.build import BuildError
from elbrx.model.frontend import PAIRS
from test_offset import FakeSlicers

UI = transmitter.UI


# ----------------------------------------------------------------------------
# Pulse responses
# ----------------------------------------------------------------------------

def flat_ac(frequency, gain=lambda pair: 1.0):
    """A front end of a flat gain at each pair whose pins load the route with 50 ohm and the pad on each side."""
    pad = 1 / (2j * np.pi * frequency * transmitter.PAD)
    load = 2 / (1 / 50.0 + 1 / pad)
    ac = {"frequency_hz": frequency, "zin_re": load.real, "zin_im": load.imag,
          "zin_f_re": load.real, "zin_f_im": load.imag}
    for name, value in [(f"k{pair}_fe", gain(pair)) for pair in range(PAIRS)] + [("f_fe", 0.8), ("gate", 0.5)]:
        ac[f"{name}_re"] = np.full(frequency.size, value)
        ac[f"{name}_im"] = np.zeros(frequency.size)
    return ac


def peaking_ac(frequency):
    """flat_ac with a zero and two poles at each pair, the zero falling as the pair rises."""
    ac = flat_ac(frequency)
    s = 2j * np.pi * frequency
    for pair in range(PAIRS):
        zero = 2 * np.pi * 3e9 / (1 + pair / 4)
        response = (1 + s / zero) / ((1 + s / (2 * np.pi * 12e9)) * (1 + s / (2 * np.pi * 20e9)))
        ac[f"k{pair}_fe_re"], ac[f"k{pair}_fe_im"] = response.real, response.imag
    return ac


def test_pulse_of_a_flat_front_end_is_the_route_s():
    frequency = np.geomspace(1e7, 1e11, 161)
    route = board.route_size()
    found = build.pulses(flat_ac(frequency), route, 3)
    ramp = transmitter.EDGE / 0.6
    points = board.pulse_points(1.0, UI, transmitter.EDGE, ramp)
    time, expected = board.model_response(points, found["step_s"], 6e-9, route, pad=transmitter.PAD)
    ours = eye.stored_pulse({"pulse": found}, "peak3")
    keep = (time - ramp >= ours.start) & (time - ramp <= ours.stop)
    assert np.max(np.abs(ours(time[keep] - ramp) - expected[keep])) < 0.01 * np.max(expected)
    assert found["fine_count"] <= len(found["peak3"]) and found["tail_step_s"] == 4 * found["step_s"]
    assert np.max(found["shunt3"]) == pytest.approx(0.8 * np.max(found["peak3"]), rel=1e-4)
    assert np.max(found["gate"]) == pytest.approx(0.5 * np.max(found["peak3"]), rel=1e-4)
    assert found["leakage"] == pytest.approx(0.8, rel=1e-3)


def test_every_pair_has_its_own_pulse():
    found = build.pulses(flat_ac(np.geomspace(1e7, 1e11, 61), gain=lambda pair: 1 + pair / 10), board.route_size(), 2)
    tops = [np.max(found[f"peak{pair}"]) for pair in range(PAIRS)]
    # each sample is stored to five digits
    assert tops == pytest.approx([(1 + pair / 10) * tops[0] for pair in range(PAIRS)], rel=1e-4)
    # every pair takes the lane pair's ratio of shunted to plain response, 0.8 to 1.2
    assert [np.max(found[f"shunt{pair}"]) for pair in range(PAIRS)] == pytest.approx([top * 0.8 / 1.2 for top in tops],
                                                                                      rel=1e-4)


@pytest.mark.parametrize("missing", ["zin_f_re", "k15_fe_im", "k0_fe_re"])
def test_pulses_need_every_response(missing):
    ac = flat_ac(np.geomspace(1e7, 1e11, 41))
    del ac[missing]
    with pytest.raises(BuildError):
        build.pulses(ac, board.route_size(), 3)


# ----------------------------------------------------------------------------
# Windows that follow the channel's delay
# ----------------------------------------------------------------------------

def test_pulse_window_follows_the_channel_s_delay_and_echo():
    route = board.route_size()
    assert build.window(route) == 8192
    assert build.window(channel.board()) == 8192
    longer = channel.board(4.0)
    assert longer.delay_s() > 20e-9
    span = longer.delay_s() + longer.echo_s() + build.TAIL
    assert span <= build.window(longer) * build.STEP < 2 * span
    assert build.window(4.0) == build.window(longer)


class LateCable:
    """A cable of the board route at 8 dB with a lossless twinax of 15 ns between its connector and the route."""

    TWINAX = board.CoupledLine(z_odd=board.STRIPLINE.z_odd, z_even=board.STRIPLINE.z_even, dk=1.5)
    DELAY = 15e-9

    def __init__(self, monkeypatch):
        self.route = board.route_size()
        for name in ("cable_abcd", "twinax_delay", "cable_delay", "cable_resistance", "cable_size"):
            monkeypatch.setattr(board, name, getattr(self, name), raising=False)

    def cable_size(self):
        return self.DELAY * board.LIGHT / np.sqrt(self.TWINAX.dk)

    def cable_abcd(self, f, twinax_length, coupling=True, delay=True):
        chain = board.channel_abcd(f, self.route, coupling=False)
        if delay:
            chain = chain @ board.line_abcd(f, self.TWINAX, twinax_length)
        if coupling:
            chain = chain @ board.series_abcd(1 / (2j * np.pi * f * board.COUPLING_CAP))
        return chain

    def twinax_delay(self, twinax_length):
        return twinax_length * np.sqrt(self.TWINAX.dk) / board.LIGHT

    def cable_delay(self, twinax_length):
        return channel.route_delay(self.route) + self.twinax_delay(twinax_length)

    def cable_resistance(self, twinax_length):
        return 2.5


def test_window_doubles_until_the_pulse_has_settled():
    frequency = np.geomspace(1e7, 1e11, 61)
    ac = flat_ac(frequency)
    route = channel.board()
    assert build.fft_points(ac, route, 3) == build.window(route)
    # a pole at 4 ns leaves 1e-4 of the peak some 20 ns on, so the window doubles past 32 ns
    slow = flat_ac(frequency)
    tail = 1 / (1 + 2j * np.pi * frequency * 4e-9)
    slow["k3_fe_re"], slow["k3_fe_im"] = (0.2 + 0.8 * tail).real, (0.2 + 0.8 * tail).imag
    points = build.fft_points(slow, route, 3)
    assert 2 * build.window(route) <= points <= build.LONGEST


def test_a_pulse_that_never_settles_fails(monkeypatch):
    monkeypatch.setattr(build, "LONGEST", 8192)
    frequency = np.geomspace(1e7, 1e11, 61)
    slow = flat_ac(frequency)
    tail = 1 / (1 + 2j * np.pi * frequency * 20e-9)
    slow["k3_fe_re"], slow["k3_fe_im"] = tail.real, tail.imag
    with pytest.raises(BuildError, match="not settled"):
        build.fft_points(slow, channel.board(), 3)


def test_settled_reads_the_quarter_after_the_peak():
    samples = np.zeros(1024)
    samples[100] = 1.0
    assert build.settled(samples)
    samples[100 + 300] = 1e-4
    assert not build.settled(samples)
    samples[400] = 0.0
    samples[100 + 700] = 1e-4           # in the last quarter, where the folded precursors lie
    assert build.settled(samples)


@pytest.mark.parametrize("loss_db", [8.0, 11.0])
def test_alignment_finds_the_main_cursor_after_the_route_s_own_delay(loss_db):
    route = board.route_size(target=loss_db)
    delay = channel.route_delay(route)
    pulses = build.pulses(peaking_ac(np.geomspace(1e7, 1e11, 61)), route, 2)
    model = {"frontend": {"lane_peak": 2, "compression_in_mv": [-2000.0, 2000.0],
                          "compression_out_mv": [-2000.0, 2000.0]},
             "pulse": pulses}
    found, _, _ = build.lane_eye(model)
    # the main cursor of a pulse launched over one symbol sits half a symbol after the route's delay
    assert found["delay"] == pytest.approx(delay + UI / 2, abs=UI / 2)
    assert found["height"] > 0.05 and found["width_ui"] > 0.3
    if loss_db > 8:
        # the search of the board route's 2.6 ns ended before this cursor
        assert found["delay"] > 2.6e-9


def test_alignment_finds_the_main_cursor_of_a_pulse_15_ns_late(monkeypatch):
    late = LateCable(monkeypatch)
    ac = peaking_ac(np.geomspace(1e7, 1e11, 61))
    found = {}
    for delay in (True, False):
        link = channel.cable(delay=delay)
        model = {"frontend": {"lane_peak": 2, "compression_in_mv": [-2000.0, 2000.0],
                              "compression_out_mv": [-2000.0, 2000.0]},
                 "pulse": build.pulses(ac, link, 2)}
        found[delay], _, _ = build.lane_eye(model)
        assert model["pulse"]["start_s"] > link.delay_s() - 2e-9
    assert found[True]["delay"] == pytest.approx(late.cable_delay(late.cable_size()) + UI / 2, abs=UI / 2)
    assert found[True]["delay"] - found[False]["delay"] == pytest.approx(15e-9, abs=2e-12)
    # the echo between the pins and the twinax's far end arrives 30 ns later, after the lane's pattern
    assert found[True]["height"] > 0.05 and found[True]["height"] == pytest.approx(found[False]["height"], rel=0.05)


def test_kept_span_ends_at_a_quiet_gap_round_the_peak():
    samples = np.zeros(4000)
    samples[1000:1100] = np.hanning(100)
    samples[1100:1200] = 2e-3
    samples[3000:3010] = 5e-4           # a late echo more than gap after the pulse
    samples[400:410] = -3e-4            # and an early one
    first, last = build.kept_span(samples, margin=10, gap=512 * build.STEP)
    assert (first, last) == (991, 1209)
    # an echo inside the gap joins the pulse
    samples[1300:1305] = 4e-4
    assert build.kept_span(samples, margin=10, gap=512 * build.STEP) == (991, 1314)
    # the board route's own echoes lie within GAP of each other
    assert build.GAP > 2 * channel.route_delay(board.route_size(target=14.0))


def test_stored_pulse_keeps_its_head_and_every_fourth_tail_sample_in_whole_quanta():
    samples = 0.1 + np.arange(20) / 3
    found = build.stored(samples, 9)
    assert found.dtype.kind == "i"
    assert (found * build.QUANTUM).tolist() == pytest.approx(
        [0.1 + index / 3 for index in [0, 1, 2, 3, 4, 5, 6, 7, 8, 12, 16]], abs=build.QUANTUM / 2)
    assert found[1] == 43333333 and found[-1] == 543333333
    assert build.stored(samples, 30).size == 20
    # small and negative samples round to the nearest quantum, not to a share of themselves
    assert build.stored([2.4e-8, -2.6e-8, -4e-9, 0.0] * 2, 8).tolist() == [2, -3, 0, 0] * 2


@pytest.mark.parametrize("samples", [np.zeros(100), np.full(100, np.nan), np.ones(1)])
def test_kept_span_of_an_empty_pulse_fails(samples):
    with pytest.raises(BuildError):
        build.kept_span(samples)


@pytest.mark.parametrize("link", ["board", -0.2, True, None])
def test_garbled_link_of_a_build_fails(link):
    with pytest.raises(BuildError):
        build.link_of(link) if link is not None else build.link_of(channel.board(), route_length=0.2)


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
    dc = {"trim_values": [-63, -1, 0, 1, 63], "trim_mv": [-190.0, -3.6, 0.0, 3.7, 194.0],
          "os_values": [0.02, -0.06], "ctle_os_mv": [-19.4, 58.2], "ctle2_os_mv": [-23.3, 69.8],
          "cml_os_mv": [-26.7, 79.9], "cm_open_v": 0.45, "cm_resistance": 587.5,
          "power_mw": {"ctle2_mw": 2.4}, "ctle2_cm_v": 0.476}
    return sweep, dc


def test_front_end_section_from_known_sweeps():
    sweep, dc = synthetic_sweeps()
    ac = flat_ac(np.geomspace(1e7, 1e11, 41), gain=lambda pair: 1 + pair / 10)
    noise = [1e-3 + 1e-5 * pair for pair in range(PAIRS)]
    section = build.frontend_section(ac, sweep, dc, noise, 0.3, 3)
    assert section["dc_gain"] == pytest.approx(0.97, rel=1e-3)
    assert np.interp(0.35, section["cm_v"], section["cm_gain"]) == pytest.approx(0.35 / 0.45, rel=1e-6)
    assert np.interp(0.45, section["cm_v"], section["cm_offset_mv"]) == pytest.approx(0.0, abs=1e-9)
    assert np.interp(0.35, section["cm_v"], section["cm_offset_mv"]) == pytest.approx(2.0, rel=1e-6)
    assert section["ctle_offset_gain"] == pytest.approx(-0.97, abs=0.02)
    assert section["ctle2_offset_gain"] == pytest.approx(-1.165, abs=0.03)
    assert section["cml_offset_gain"] == pytest.approx(-1.34, abs=0.03)
    assert section["trim_magnitude"] == [0, 1, 63]
    assert section["trim_positive_mv"] == [0.0, 3.7, 194.0]
    assert section["trim_negative_mv"] == [0.0, -3.6, -190.0]
    assert section["noise_mv"] == pytest.approx(1.03)
    assert section["pair_noise_mv"] == pytest.approx([1.0 + 0.01 * pair for pair in range(PAIRS)])
    # a flat front end boosts nothing and peaks at its first point
    assert section["pair_boost_db"] == pytest.approx([0.0] * PAIRS, abs=1e-9)
    assert section["pair_peak_ghz"] == pytest.approx([0.01] * PAIRS)
    assert section["cal_null_mv"] == pytest.approx(0.02)
    assert section["power_up_final_v"] == pytest.approx(0.45)
    assert section["power_up_start_v"] < 0.45


def test_front_end_that_never_reaches_250_mv_has_no_compression():
    sweep, dc = synthetic_sweeps()
    sweep["out_v"] = 0.24 * np.tanh(0.97 * sweep["pin_v"] / 0.24)
    section = build.frontend_section(flat_ac(np.geomspace(1e7, 1e11, 41)), sweep, dc, [1e-3] * PAIRS, 0.3, 3)
    assert "compression_pct" not in section
    assert section["reach_mv"] == pytest.approx(240 * np.tanh(0.97 * 0.4 / 0.24), rel=1e-6)
    sweep, dc = synthetic_sweeps()
    section = build.frontend_section(flat_ac(np.geomspace(1e7, 1e11, 41)), sweep, dc, [1e-3] * PAIRS, 0.3, 3)
    assert section["compression_pct"] > 0 and section["reach_mv"] > 250


def test_front_end_section_needs_noise_at_every_pair():
    sweep, dc = synthetic_sweeps()
    with pytest.raises(BuildError):
        build.frontend_section(flat_ac(np.geomspace(1e7, 1e11, 41)), sweep, dc, [1e-3] * (PAIRS - 1), 0.3, 3)


@pytest.mark.parametrize("decisions, expected", [
    ({-0.002: True, -0.001: True, 0.0: True, 0.001: False, 0.002: False}, 0.0042 - 0.0005),
    ({0.002: False, -0.002: True}, 0.0042),
    ({-0.003: True, -0.002: False}, 0.0042 + 0.0025),
    ({-0.002: False, -0.003: True}, 0.0042 + 0.0025),
])
def test_comparator_threshold_from_its_offsets(decisions, expected):
    assert build.comparator_threshold(0.0042, decisions) == pytest.approx(expected)


def test_comparator_threshold_needs_a_read_input():
    with pytest.raises(BuildError):
        build.comparator_threshold(float("nan"), {-0.001: True, 0.001: False})


@pytest.mark.parametrize("decisions", [
    {-0.001: False, 0.001: False},
    {-0.001: True, 0.001: True},
    {-0.001: False, 0.001: True},
    {-0.002: True, -0.001: False, 0.0: True, 0.001: False},
    {},
])
def test_comparator_threshold_needs_one_clean_flip(decisions):
    with pytest.raises(BuildError):
        build.comparator_threshold(0.0, decisions)


def test_window_mean_of_a_ramp_on_uneven_steps():
    time = np.array([0.0, 1e-9, 1.5e-9, 4e-9, 6e-9, 7e-9, 10e-9])
    ramp = 2e6 * time - 0.005
    assert blocks.window_mean(time, ramp, 4e-9, 10e-9) == pytest.approx(2e6 * 7e-9 - 0.005)
    assert blocks.window_mean(time, -ramp, 0.0, 6e-9) == pytest.approx(-(2e6 * 3e-9 - 0.005))


def test_window_mean_without_samples_fails():
    time = np.linspace(0.0, 2e-9, 5)
    with pytest.raises(blocks.BlockError):
        blocks.window_mean(time, time, 2.1e-9, 3e-9)


TRIM_DC = {"t16": np.array([-0.060, -0.054, -0.060]), "t48": np.array([0.045, 0.054, 0.045])}


@pytest.mark.parametrize("swapped", [{16: -0.0405, 48: 0.0405}, {48: 0.0405, 16: -0.0405}])
def test_swap_gain_over_the_dc_runs(swapped):
    # 81 mV between the two codes with the pairs swapping against 108 mV at rest
    assert build.swap_gain(TRIM_DC, 1, swapped) == pytest.approx(0.75)


@pytest.mark.parametrize("swapped", [{16: 0.0405, 48: -0.0405}, {16: -0.01, 48: 0.01}, {16: -0.08, 48: 0.08},
                                     {16: -0.0405}, {16: -0.0405, 32: 0.0, 48: 0.0405}, {16: -0.04, 40: 0.04}])
def test_implausible_or_garbled_swap_gain_fails(swapped):
    with pytest.raises(BuildError):
        build.swap_gain(TRIM_DC, 1, swapped)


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
    assert 2.5 < trims[1] < 5.0 and -5.0 < trims[-1] < -2.5
    assert trims[63] > 150 and trims[-63] < -150
    assert found["ctle_os_mv"][0] < -10 and found["ctle_os_mv"][1] > 30
    assert found["ctle2_os_mv"][0] < -15 and found["ctle2_os_mv"][1] > 50
    assert found["cml_os_mv"][0] < -15 and found["cml_os_mv"][1] > 50
    assert 1.0 < found["power_mw"]["ctle2_mw"] < 3.5 and 0.4 < found["ctle2_cm_v"] < 0.6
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
    for name in ("frontend_sweep", "frontend_dc", "slicer_offsets", "slicer_noise", "clock_insertion", "clock_noise",
                 "squelch_all"):
        monkeypatch.setattr(blocks, name, lambda folder, corner, name=name: {"from": name})
    monkeypatch.setattr(blocks, "frontend_ac", lambda folder, corner, pairs: {
        "frequency_hz": [1.0, 2.0], **{f"k{pair}_fe_re": [float(pair)] * 2 for pair in pairs}})
    monkeypatch.setattr(blocks, "frontend_noise", lambda folder, corner, pair: 1e-3 + 1e-6 * pair)
    lines = []
    raw = blocks.run_all(tmp_path, "tt", workers=1, report=lines.append)
    merged = raw["frontend_ac"]
    assert list(merged.pop("frequency_hz")) == [1.0, 2.0]
    assert merged == {f"k{pair}_fe_re": [float(pair)] * 2 for pair in range(PAIRS)}
    assert raw["frontend_noise_v"] == pytest.approx([1e-3 + 1e-6 * pair for pair in range(PAIRS)])
    assert raw["slicer_skipped"] == [-256, 255]
    assert raw["slicer_curve"][-256] == -600.0 and raw["slicer_curve"][255] == 600.0
    assert raw["slicer_curve"][192] == pytest.approx(1.3 * 192)
    assert raw["slicer_curve"][-192] == pytest.approx(-1.3 * 192)
    assert raw["slicer_sample_ps"] == 1.4
    assert raw["frontend_dc"] == {"from": "frontend_dc"}
    assert len(lines) == 2 and "beyond" in lines[0]


def test_ac_decks_must_share_their_frequencies():
    with pytest.raises(blocks.BlockError):
        blocks.merged_ac([{"frequency_hz": [1.0, 2.0], "a": [0, 0]}, {"frequency_hz": [1.0, 3.0], "b": [0, 0]}])


def test_ac_decks_cover_every_pair_once():
    groups = blocks.ac_groups()
    assert sorted(pair for group in groups for pair in group) == list(range(PAIRS))
    decks = [blocks.frontend_ac_deck("tt", group) for group in groups]
    # only the deck of the lane's pair carries the shunted chain and the lane's own vectors
    lane = [LANE_PEAK in group for group in groups]
    assert sum(lane) == 1
    assert [("zin_f" in deck, " ctle2 os_in" in deck) for deck in decks] == [(own, True) for own in lane]


def test_chain_sets_both_codes_and_seven_trim_bits():
    text = blocks.chain("x", peak=9, trim=-37, os_ctle2=0.01, loads=False)
    ctle = next(line for line in text.splitlines() if line.startswith("Xxc "))
    ctle2 = next(line for line in text.splitlines() if line.startswith("Xxc2 "))
    gain = next(line for line in text.splitlines() if line.startswith("Xxg "))
    # pair 9 is ctle_peak 1 and ctle2_peak 2; trim -37 is magnitude 100101 with t6 set
    assert ctle.split()[5:7] == ["vdd", "0"]
    assert ctle2.split()[1:8] == ["xcp", "xcn", "xc2p", "xc2n", "0", "vdd", "ictle"]
    assert ctle2.endswith("ctle2 os_in=0.01")
    assert gain.split()[1:3] == ["xc2p", "xc2n"]
    assert gain.split()[5:12] == ["vdd", "0", "vdd", "0", "0", "vdd", "vdd"]
    with pytest.raises(ValueError):
        blocks.chain("x", peak=16)
    with pytest.raises(ValueError):
        blocks.chain("x", trim=64)


def test_run_all_fails_with_a_failed_run(monkeypatch, tmp_path):
    def broken(folder, corner):
        raise blocks.spice.SimulationError("ngspice failed")

    monkeypatch.setattr(blocks.slicer, "threshold_curve", lambda *args, **kwargs: {0: 0.5})
    monkeypatch.setattr(blocks.slicer, "sample_delay_ps", lambda *args, **kwargs: 1.4)
    for name in ("frontend_ac", "frontend_noise", "frontend_sweep", "frontend_dc", "slicer_offsets", "slicer_noise",
                 "clock_insertion", "clock_noise", "squelch_all"):
        monkeypatch.setattr(blocks, name, lambda folder, corner, *pair: {"frequency_hz": [1.0]})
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


def test_eye_at_another_pair_is_its_own(tt_set):
    lane_peak = tt_set["frontend"]["lane_peak"]
    other = 9 if lane_peak != 9 else 6
    found = build.eye_section(tt_set, other)
    stored = tt_set["eye"]
    assert abs(found["delay_s"] - stored["delay_s"]) >= 0.5e-12
    assert abs(found["height_mv"] - stored["height_mv"]) > 1.0
    # the front end's noise is the pair's own, the slicer's and the jitter the chain's
    assert found["noise_mv"] == pytest.approx(np.hypot(tt_set["frontend"]["pair_noise_mv"][other],
                                                       tt_set["slicer"]["noise_mv"]), rel=1e-9)
    assert found["jitter_s"] == pytest.approx(stored["jitter_s"], rel=1e-5)
    _, _, rate = build.error_rate(tt_set, {"delay": found["delay_s"],
                                           "thresholds": [1e-3 * value for value in found["thresholds_mv"]]}, other)
    assert -rate == pytest.approx(found["ber_exponent"], rel=1e-9)


@pytest.mark.parametrize("pair", [16, -1, 2.0, True, "2", None])
def test_eye_at_a_garbled_pair_fails(tt_set, pair):
    with pytest.raises(BuildError, match="code pair"):
        build.eye_section(tt_set, pair)


def test_row_of_a_pair_reads_its_own_eye_and_curves(tt_set):
    lane_peak = tt_set["frontend"]["lane_peak"]
    row = build.pair_row(tt_set, lane_peak)
    first, second = eye.post_cursors(eye.stored_pulse(tt_set, f"peak{lane_peak}"), tt_set["eye"]["delay_s"])
    assert (row["first"], row["second"]) == pytest.approx((first, second), rel=1e-4)
    assert row["sum"] == pytest.approx(abs(first) + abs(second))
    assert row["height_mv"] == pytest.approx(tt_set["eye"]["height_mv"], rel=1e-5)
    assert row["boost_db"] == tt_set["frontend"]["pair_boost_db"][lane_peak]
    assert row["codes"] == (lane_peak % 4, lane_peak // 4)


# ----------------------------------------------------------------------------
# Parameter sets of both channels
# ----------------------------------------------------------------------------

@pytest.fixture
def one_block_run(monkeypatch, tt_set):
    """Block results of a peaking front end, counted, with every section but the pulses and eye from the tt set."""
    ac = peaking_ac(np.geomspace(1e7, 1e11, 61))
    for name in [f"k{pair}_ct" for pair in range(PAIRS)] + ["term_out"]:
        ac[f"{name}_re"], ac[f"{name}_im"] = np.ones(ac["frequency_hz"].size), np.zeros(ac["frequency_hz"].size)
    runs = []

    def run_all(folder, corner, workers, report):
        runs.append((corner, workers))
        return {"frontend_ac": ac, "frontend_sweep": None, "frontend_dc": None, "frontend_noise_v": None,
                "clock_insertion": None, "clock_noise": None, "slicer_curve": None, "slicer_skipped": None,
                "slicer_offsets": None, "slicer_noise": None, "slicer_sample_ps": None, "squelch_dc": None,
                "squelch_ac": None, "squelch_code": None, "squelch_decisions": None, "squelch_decision_z": None,
                "squelch_swapped_z": None,
                "squelch_middle": None,
                "cpu_s": 12.0, "task_s": {"frontend_ac": 3.0}}

    monkeypatch.setattr(build.blocks, "run_all", run_all)
    monkeypatch.setattr(build, "frontend_section", lambda ac, sweep, dc, noise, link, lane_peak: dict(
        tt_set["frontend"], lane_peak=lane_peak, line_resistance_ohm=build.link_of(link).line_resistance()))
    monkeypatch.setattr(build, "clock_section", lambda *args: dict(tt_set["clocks"]))
    monkeypatch.setattr(build, "slicer_section", lambda *args: dict(tt_set["slicer"]))
    monkeypatch.setattr(build, "squelch_section", lambda *args: dict(tt_set["squelch"]))
    return runs


def test_corner_models_build_both_channels_from_one_block_run(monkeypatch, tmp_path, one_block_run):
    late = LateCable(monkeypatch)
    lines = []
    found = build.corner_models(tmp_path, "tt", "tests", workers=1, report=lines.append)
    assert one_block_run == [("tt", 1)] and len(lines) == 2
    assert sorted(found) == ["board", "cable"]
    board_set, cable_set = (params.load(found[name][1]) for name in ("board", "cable"))
    assert [found[name][1].name for name in ("board", "cable")] == ["model_params.toml", "model_params_cable.toml"]
    assert found["cable"][1].read_text().startswith("# generated by tests from the block simulations in ")
    assert ", channel cable, " in found["cable"][1].read_text().splitlines()[0]
    assert board_set["channel"]["name"] == "board" and "twinax_delay_s" not in board_set["channel"]
    assert board_set["channel"]["length_m"] == board.route_size()
    table = cable_set["channel"]
    assert (table["name"], table["delay_included"]) == ("cable", True)
    assert table["twinax_delay_s"] == pytest.approx(15e-9)
    assert table["delay_s"] == pytest.approx(channel.route_delay(late.route) + 15e-9)
    # the cable's pulses, eye and sampling instant sit 15 ns after the board route's
    assert cable_set["pulse"]["pin_delay_s"] - board_set["pulse"]["pin_delay_s"] == pytest.approx(15e-9, abs=4e-12)
    assert cable_set["pulse"]["sample_s"] - board_set["pulse"]["sample_s"] == pytest.approx(15e-9, abs=4e-12)
    assert cable_set["frontend"]["line_resistance_ohm"] == 2.5
    assert board_set["run"]["block_cpu_s"] == cable_set["run"]["block_cpu_s"] == 12.0


def test_corner_model_keeps_to_the_board_route(monkeypatch, tmp_path, one_block_run):
    model, path = build.corner_model(tmp_path, "tt", "tests", workers=1, report=lambda line: None)
    assert path == tmp_path / "model_params.toml" and model["channel"]["name"] == "board"
    assert not (tmp_path / "model_params_cable.toml").exists()
    with pytest.raises(BuildError, match="wire"):
        build.corner_models(tmp_path, "tt", "tests", workers=1, report=lambda line: None,
                            links={"wire": channel.board()})
    assert len(one_block_run) == 1


# ----------------------------------------------------------------------------
# The ladder
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values, minima", [
    ([5.0, 3.0, 1.0, 2.0, 4.0], 1),
    ([1.0, 2.0, 3.0], 1),
    ([3.0, 2.0, 1.0], 1),
    ([3.0, 2.0, 2.0, 4.0], 1),
    ([1.0, 2.0, 1.0], 2),
    ([4.0, 1.0, 3.0, 2.0, 5.0], 2),
    ([2.0, 5.0, 1.0, 4.0, 3.0], 3),
    ([2.0, 2.0], 1),
])
def test_minima_along_a_ladder(values, minima):
    assert build.valleys(values) == minima


def rows_of(boost, peak, sums):
    return [{"pair": pair, "boost_db": boost(pair), "peak_ghz": peak(pair), "sum": sums(pair)} for pair in range(PAIRS)]


def test_ladder_figures_of_known_rows():
    rows = rows_of(lambda pair: 0.7 * pair, lambda pair: 16.0 - 0.5 * pair, lambda pair: abs(pair - 6) / 100)
    found = build.ladder_figures(rows, [(0, 0), (1, 0), (2, 0), (2, 1), (2, 2), (2, 3), (3, 3)])
    assert found["ladder_top_boost_db"] == pytest.approx(0.7 * 15)
    # the smallest step is pair 1 to 2, the largest 2 to 6
    assert found["ladder_boost_rise_min_db"] == pytest.approx(0.7)
    assert (found["ladder_peak_min_ghz"], found["ladder_peak_max_ghz"]) == pytest.approx((8.5, 16.0))
    assert found["ladder_sum_minima"] == 1


def test_ladder_figures_read_a_fall_and_a_second_minimum():
    rows = rows_of(lambda pair: [0.0, 3.0, 2.0, 4.0][pair % 4] + pair // 4, lambda pair: 9.0,
                   lambda pair: [0.1, 0.05, 0.2, 0.01][pair % 4])
    found = build.ladder_figures(rows, [(0, 0), (1, 0), (2, 0), (3, 0)])
    assert found["ladder_boost_rise_min_db"] == pytest.approx(-1.0)
    assert found["ladder_sum_minima"] == 2
    reversed_rungs = build.ladder_figures(rows, [(3, 0), (2, 0), (1, 0), (0, 0)])
    assert reversed_rungs["ladder_boost_rise_min_db"] == pytest.approx(-3.0)
    assert reversed_rungs["ladder_top_boost_db"] == pytest.approx(0.0)


@pytest.mark.parametrize("ladder", [[(0, 0)], [(0, 0), (4, 0)], [(0, 0), (1,)], "ab"])
def test_garbled_ladder_fails(ladder):
    rows = rows_of(lambda pair: pair, lambda pair: 9.0, lambda pair: 0.1)
    with pytest.raises(BuildError):
        build.ladder_figures(rows, ladder)


def test_ladder_needs_every_row():
    rows = rows_of(lambda pair: pair, lambda pair: 9.0, lambda pair: 0.1)
    with pytest.raises(BuildError):
        build.ladder_figures(rows[:-1], [(0, 0), (1, 0)])
    with pytest.raises(BuildError):
        build.ladder_figures(rows[::-1], [(0, 0), (1, 0)])


def test_settings_name_what_differs_from_the_locked_corner(monkeypatch):
    for name in ("SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_RES_SCALE", "SIGNOFF_CAP_SCALE",
                 "SIGNOFF_WIRE_SCALE", "SIGNOFF_VTH_SIGMA"):
        monkeypatch.delenv(name, raising=False)
    assert build.settings(build.corner_facts("ss")) == "as locked"
    monkeypatch.setenv("SIGNOFF_RES_SCALE", "0.85")
    monkeypatch.setenv("SIGNOFF_CAP_SCALE", "0.90")
    assert build.settings(build.corner_facts("ss")) == "res_scale=0.85 cap_scale=0.9"
