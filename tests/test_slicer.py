# ============================================================================
# test_slicer.py   slicer measurement functions
# ============================================================================
import math
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from elbrx import slicer, spice
from elbrx.slicer import SlicerError

CURVE = {-256: -512.0, -128: -256.0, 0: 0.0, 128: 256.0, 255: 510.0}


# ---- code pins ---------------------------------------------------------------

def test_code_pins_twos_complement():
    assert slicer.code_pins(0) == " ".join(["vss"] * 9)
    assert slicer.code_pins(-1) == " ".join(["vdd"] * 9)
    assert slicer.code_pins(-256) == " ".join(["vss"] * 8 + ["vdd"])
    assert slicer.code_pins(5).split()[:4] == ["vdd", "vss", "vdd", "vss"]


@pytest.mark.parametrize("code", [256, -257, 1.5, "3"])
def test_code_pins_rejects_bad_code(code):
    with pytest.raises(SlicerError):
        slicer.code_pins(code)


# ---- code from a curve ---------------------------------------------------------

def test_code_for_interpolates_both_signs():
    assert slicer.code_for(100.0, CURVE) == 50
    assert slicer.code_for(-100.0, CURVE) == -50
    assert slicer.code_for(509.0, CURVE) == 254


def test_code_for_rounds_to_nearest():
    assert slicer.code_for(2.9, CURVE) == 1
    assert slicer.code_for(3.1, CURVE) == 2


@pytest.mark.parametrize("target", [600.0, -520.0])
def test_code_for_out_of_range(target):
    with pytest.raises(SlicerError, match="outside"):
        slicer.code_for(target, CURVE)


@pytest.mark.parametrize("curve", [
    {0: 0.0},
    {0: 0.0, 10: float("nan")},
    {0: 5.0, 10: 1.0},
    {"a": 1.0, 10: 2.0},
    {0: 0.0, 300: 600.0},
    [(0, 0.0), (10, 20.0)],
])
def test_code_for_garbled_curve(curve):
    with pytest.raises(SlicerError):
        slicer.code_for(10.0, curve)


def test_step_is_the_fitted_slope():
    assert slicer.step_mv(CURVE) == pytest.approx(2.0, rel=1e-3)


# ---- range and local steps -----------------------------------------------------

# 1.5 mV a code up to 0, then 3 mV a code, listed out of order
BENT = {64: 192.0, -256: -384.0, 0: 0.0, -128: -192.0, 32: 96.0, 255: 765.0}


def test_range_is_the_end_thresholds():
    assert slicer.dac_range_mv(CURVE) == (-512.0, 510.0)
    assert slicer.dac_range_mv(BENT) == (-384.0, 765.0)


def test_local_steps_divide_by_the_code_spacing():
    steps = slicer.local_steps_mv(BENT)
    assert list(steps) == [(-256, -128), (-128, 0), (0, 32), (32, 64), (64, 255)]
    assert steps[(-256, -128)] == pytest.approx(1.5)
    assert steps[(-128, 0)] == pytest.approx(1.5)
    assert steps[(0, 32)] == pytest.approx(3.0)
    assert steps[(64, 255)] == pytest.approx(3.0)
    assert min(steps.values()) == pytest.approx(1.5) and max(steps.values()) == pytest.approx(3.0)


def test_local_steps_keep_pairs_reaching_into_the_window():
    steps = slicer.local_steps_mv(BENT, within_mv=150.0)
    assert list(steps) == [(-256, -128), (-128, 0), (0, 32), (32, 64), (64, 255)][1:4]
    assert list(slicer.local_steps_mv(BENT, within_mv=50.0)) == [(-128, 0), (0, 32)]


@pytest.mark.parametrize("window", [0.0, -10.0, float("nan"), "wide"])
def test_local_steps_bad_window(window):
    with pytest.raises(SlicerError):
        slicer.local_steps_mv(BENT, within_mv=window)


@pytest.mark.parametrize("curve", [
    {0: 0.0},
    {0: 0.0, 10: float("inf")},
    {0: 5.0, 10: 1.0},
    {0: 5.0, 10: 5.0},
    {"a": 1.0, 10: 2.0},
    {-300: -600.0, 0: 0.0},
    None,
])
def test_range_and_steps_garbled_curve(curve):
    with pytest.raises(SlicerError):
        slicer.dac_range_mv(curve)
    with pytest.raises(SlicerError):
        slicer.local_steps_mv(curve)


# ---- decisions from waveforms --------------------------------------------------

def _waves(first_high):
    """Two clock cycles; outp falls in the cycles where first_high says so."""
    time = np.arange(0, 300e-12, 0.5e-12)
    clock = np.where((time % 125e-12) >= 50e-12, 0.7, 0.0)
    outp = np.full_like(time, 0.7)
    outn = np.full_like(time, 0.7)
    for cycle, high in enumerate(first_high):
        start = 50e-12 + cycle * 125e-12 + 20e-12
        span = (time > start) & (time < start + 40e-12)
        (outp if high else outn)[span] = 0.0
    return time, clock, outp, outn


def test_decisions_follow_the_falling_output():
    _, high_low = slicer.decisions(*_waves([True, False]), vdd=0.7)
    _, low_high = slicer.decisions(*_waves([False, True]), vdd=0.7)
    assert high_low.tolist() == [1, 0]
    assert low_high.tolist() == [0, 1]


def test_decisions_unresolved_when_outputs_stay_together():
    time, clock, outp, _ = _waves([False, False])
    _, result = slicer.decisions(time, clock, outp, outp, vdd=0.7)
    assert result.tolist() == [-1, -1]


def test_rising_edges_interpolate():
    time = np.array([0.0, 10e-12, 20e-12, 30e-12])
    clock = np.array([0.0, 0.2, 0.6, 0.7])
    assert slicer.rising_edges(time, clock, 0.7)[0] == pytest.approx(10e-12 + 0.15 / 0.4 * 10e-12)


def test_decisions_without_clock_fail():
    time, clock, outp, outn = _waves([True, True])
    with pytest.raises(SlicerError):
        slicer.decisions(time, np.zeros_like(clock), outp, outn, vdd=0.7)


# ---- flip search ---------------------------------------------------------------

def test_flip_interval_clean_turn():
    points = [0.0, 1.0, 2.0, 3.0]
    assert slicer.flip_interval(points, [0, 0, 1, 1]) == (1.0, 2.0)
    assert slicer.flip_interval(points, [0, 1, 1, 1]) == (0.0, 1.0)


def test_flip_interval_widens_over_doubt():
    points = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    assert slicer.flip_interval(points, [0, 0, -1, 1, 1, 1]) == (1.0, 3.0)
    assert slicer.flip_interval(points, [0, 0, 1, 0, 1, 1]) == (1.0, 4.0)


@pytest.mark.parametrize("decided", [[0, 0, 0, 0], [1, 1, 1, 1], [1, 0, 0, 0], [0, 0, 1, -1]])
def test_flip_interval_without_turn_fails(decided):
    with pytest.raises(SlicerError):
        slicer.flip_interval([0.0, 1.0, 2.0, 3.0], decided)


# ---- sampling instant ----------------------------------------------------------

def _source(deck, name):
    line = next(line for line in deck.splitlines() if line.split()[:1] == [name])
    pairs = re.findall(r"([-+0-9.eE]+)p ([-+0-9.eE]+)", line)
    return np.array([float(time) for time, _ in pairs]), np.array([float(volt) for _, volt in pairs])


class FakeSampler:
    """Stands in for ngspice: one slicer that takes its input delay_ps after its clock pin crosses vdd/2.

    The pin crosses pin_ps after the source's own crossing, and with short
    the run ends before its last decision.
    """

    def __init__(self, delay_ps, pin_ps=0.0, short=False):
        self.delay, self.pin, self.short = delay_ps, pin_ps, short
        self.slicers = []

    def __call__(self, deck, folder, name="run"):
        self.slicers.append(len(re.findall(r"(?m)^Xs\d+", deck)))
        stop = float(re.search(r"(?m)^\.tran 1p (\S+?)p", deck).group(1))
        if self.short:
            stop -= slicer.PERIOD_PS
        time = np.arange(0.0, stop, 0.25)
        edges = slicer.FIRST_EDGE_PS + slicer.EDGE_PS / 2 + self.pin + slicer.PERIOD_PS * np.arange(100)
        edges = edges[edges < stop]
        phase = (time - edges[0] + slicer.PERIOD_PS / 4) % slicer.PERIOD_PS - slicer.PERIOD_PS / 4
        clock = 0.7 * np.clip(np.minimum(phase / 10 + 0.5, (slicer.PERIOD_PS / 2 - phase) / 10 + 0.5), 0.0, 1.0)
        positive, negative = _source(deck, "Vp0"), _source(deck, "Vn0")
        sampled = edges + self.delay
        high = np.interp(sampled, *positive) - np.interp(sampled, *negative) > 0
        outp, outn = np.full(time.size, 0.7), np.full(time.size, 0.7)
        for edge, decided in zip(edges, high):
            window = (time >= edge + 20) & (time < edge + slicer.PERIOD_PS / 2)
            (outp if decided else outn)[window] = 0.0
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        rows = np.column_stack([time * 1e-12, clock, outp, outn])
        (folder / "decisions.txt").write_text("time v(clk0) v(outp0) v(outn0)\n"
                                              + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows))
        return ""


def _sample(monkeypatch, tmp_path, stand_in, **settings):
    monkeypatch.setattr(slicer.spice, "run", stand_in)
    options = dict(corner="tt", points=8, resolution_ps=0.2) | settings
    return slicer.sample_delay_ps(tmp_path, **options)


@pytest.mark.parametrize("delay", [2.4, -7.3, 31.6])
def test_sample_delay_finds_a_known_instant(monkeypatch, tmp_path, delay):
    stand_in = FakeSampler(delay)
    assert _sample(monkeypatch, tmp_path, stand_in) == pytest.approx(delay, abs=0.11)
    assert set(stand_in.slicers) == {1} and len(stand_in.slicers) == 3


def test_sample_delay_is_taken_from_the_clock_pin(monkeypatch, tmp_path):
    late = _sample(monkeypatch, tmp_path, FakeSampler(2.4, pin_ps=3.0))
    assert late == pytest.approx(2.4, abs=0.11)


def test_sample_delay_outside_the_span_fails(monkeypatch, tmp_path):
    with pytest.raises(SlicerError, match="no flip"):
        _sample(monkeypatch, tmp_path, FakeSampler(55.0))


def test_sample_delay_with_a_decision_missing_fails(monkeypatch, tmp_path):
    with pytest.raises(SlicerError, match="decisions were read"):
        _sample(monkeypatch, tmp_path, FakeSampler(2.4, short=True))


@pytest.mark.parametrize("span", [(-60.0, 50.0), (-30.0, 75.0), (10.0, -10.0)])
def test_sample_delay_span_clear_of_the_input_return(monkeypatch, tmp_path, span):
    with pytest.raises(SlicerError, match="span"):
        _sample(monkeypatch, tmp_path, FakeSampler(2.4), span_ps=span)


# ---- on the simulator ------------------------------------------------------------

needs_spice = pytest.mark.skipif(shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"),
                                 reason="ngspice and the kit are needed")


@needs_spice
def test_threshold_rises_with_code(tmp_path):
    curve = slicer.threshold_curve(tmp_path, codes=[0, 64], corner="tt", span=0.3, points=6, resolution_mv=5.0)
    assert abs(curve[0]) < 30.0
    assert 40.0 < curve[64] - curve[0] < 250.0


@needs_spice
def test_threshold_reaches_the_outer_level_with_offset(tmp_path):
    curve = slicer.threshold_curve(tmp_path, codes=[-256, -192, 192, 255], corner="tt", span=0.6, points=6,
                                   resolution_mv=4.0, common_mode=0.49)
    low, high = slicer.dac_range_mv(curve)
    assert low < -320.0 and high > 320.0
    assert all(1.3 < step < 3.0 for step in slicer.local_steps_mv(curve).values())


@needs_spice
def test_threshold_does_not_remember_the_last_decision(tmp_path):
    # Three decisions far below or far above the threshold, then three inputs 1.5 mV
    # to either side of it: each must be decided by its own input. Before the
    # slicer's precharge was made complete (design note 10.7) the previous
    # decisions moved the threshold by about 2 mV at ss.
    corner, code = "ss", -128
    threshold = slicer.threshold_curve(tmp_path / "search", codes=[code], corner=corner, span=0.25, points=7,
                                       resolution_mv=1.0)[code] * 1e-3
    trials = [(history, offset) for history in (-0.25, 0.25) for offset in (-1.5e-3, 1.5e-3)]
    parts = [slicer.input_pins(code, [history] * 3 + [threshold + offset] * 3) for history, offset in trials]
    spice.run(slicer._deck(corner, parts, 6), tmp_path / "history", name="history")
    table = spice.read_table(tmp_path / "history" / "decisions.txt")
    vdd = spice.corner(corner)["vdd"]
    for column, (history, offset) in enumerate(trials):
        _, decided = slicer.decisions(table["time"], table[f"v(clk{column})"], table[f"v(outp{column})"],
                                      table[f"v(outn{column})"], vdd, margin=0.1)
        assert decided[:3].tolist() == [int(history > 0)] * 3
        assert decided[3:6].tolist() == [int(offset > 0)] * 3, (history, offset)


def test_threshold_search_offers_a_1_ps_deck(monkeypatch, tmp_path):
    seen = []

    def fake(deck, again, folder, name="run", may_fail=()):
        seen.append((deck, again))
        raise spice.SimulationError("stop after the first run")

    monkeypatch.setattr(spice, "run_or_again", fake)
    with pytest.raises(spice.SimulationError):
        slicer.search_thresholds(tmp_path, [(0, 0.0, 0.0)], corner="tt", step_ps=3.0)
    (deck, again), = seen
    assert re.search(r"(?m)^\.tran 1p \S+ 0 3p$", deck) and re.search(r"(?m)^\.tran 1p \S+$", again)
