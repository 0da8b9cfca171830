# ============================================================================
# test_squelch.py   squelch burst and delay measurement
# ============================================================================
import numpy as np
import pytest

from elbrx import spice
from elbrx import squelch_measure as measure

VDD      = 0.7
STEP     = 5e-12
TONE     = 4e9
PERIOD   = 2e-9       # word clock
ALLOW    = 8e-9
LEVEL    = 0.0075


# ---- synthetic waveforms ---------------------------------------------------

def axis(stop):
    return np.arange(0.0, stop, STEP)


def tone(time, bursts):
    """Differential pins: bursts of (start, end, Vppd) of a 4 GHz tone."""
    pins = np.zeros_like(time)
    for start, end, swing in bursts:
        inside = (time >= start) & (time <= end)
        pins[inside] = 0.5 * swing * np.sin(2 * np.pi * TONE * (time[inside] - start))
    return pins


def word_clock(time, first=1e-9):
    phase = np.mod(time - first, PERIOD)
    return np.where(phase < PERIOD / 2, VDD, 0.0)


def output(time, windows):
    """Squelch output high during each (rise, fall) window, with 20 ps edges."""
    out = np.zeros_like(time)
    for rise, fall in windows:
        out += VDD * np.clip((time - rise) / 20e-12, 0, 1) * np.clip((fall - time) / 20e-12, 0, 1)
    return np.clip(out, 0, VDD)


def run(bursts, windows, amplitudes=None, flags=None, stop=120e-9, start=0.0):
    time = axis(stop)
    amplitudes = amplitudes or [swing for _, _, swing in bursts]
    flags = flags or [swing > 0.1 for _, _, swing in bursts]
    return measure.score(time, tone(time, bursts), output(time, windows), word_clock(time), VDD,
                         amplitudes, flags, ALLOW, LEVEL, scored_from=start)


# ---- primitives ------------------------------------------------------------

def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 1.0, 1.0, 0.0])
    assert measure.crossings(time, wave, 0.25, rising=True) == pytest.approx([0.25])
    assert measure.crossings(time, wave, 0.25, rising=False) == pytest.approx([2.75])


def test_bursts_are_found_at_their_edges():
    time = axis(60e-9)
    pins = tone(time, [(10e-9, 30e-9, 0.2), (40e-9, 50e-9, 0.05)])
    found = measure.find_bursts(time, pins, LEVEL, 1e-9)
    assert len(found) == 2
    assert found[0][0] == pytest.approx(10e-9, abs=10e-12)
    assert found[0][1] == pytest.approx(30e-9, abs=130e-12)
    assert found[1][0] == pytest.approx(40e-9, abs=30e-12)


def test_decisions_read_mid_period():
    time = axis(10e-9)
    out = output(time, [(4.1e-9, 6.1e-9)])
    samples, high = measure.decisions(time, word_clock(time), out, VDD / 2)
    assert samples[:3] == pytest.approx([2e-9, 4e-9, 6e-9], abs=STEP)
    assert list(high[:4]) == [False, False, True, False]


# ---- scoring ---------------------------------------------------------------

def test_on_and_off_delays_are_measured_from_the_pins():
    result = run([(10e-9, 40e-9, 0.2)], [(13e-9, 45e-9)])
    assert result["missed"] == 0
    assert result["on_delays"][0] == pytest.approx(3e-9, abs=30e-12)
    assert result["off_delays"][0] == pytest.approx(5e-9, abs=150e-12)
    assert result["false_flags"] == 0


def test_swapped_edges_are_told_apart():
    early = run([(10e-9, 40e-9, 0.2)], [(16e-9, 42e-9)])
    late = run([(10e-9, 40e-9, 0.2)], [(12e-9, 46e-9)])
    assert early["on_delays"][0] == pytest.approx(6e-9, abs=30e-12)
    assert early["off_delays"][0] == pytest.approx(2e-9, abs=150e-12)
    assert late["on_delays"][0] == pytest.approx(2e-9, abs=30e-12)
    assert late["off_delays"][0] == pytest.approx(6e-9, abs=150e-12)


def test_worst_of_unequal_delays_in_both_orders():
    bursts = [(10e-9, 30e-9, 0.2), (60e-9, 80e-9, 0.2)]
    first = run(bursts, [(12e-9, 33e-9), (67e-9, 84e-9)])
    second = run(bursts, [(17e-9, 34e-9), (62e-9, 83e-9)])
    assert max(first["on_delays"]) == pytest.approx(7e-9, abs=30e-12)
    assert max(second["on_delays"]) == pytest.approx(7e-9, abs=30e-12)
    assert max(first["off_delays"]) == pytest.approx(4e-9, abs=150e-12)
    assert max(second["off_delays"]) == pytest.approx(4e-9, abs=150e-12)


def test_missed_burst_and_dropout_count():
    bursts = [(10e-9, 30e-9, 0.2), (60e-9, 80e-9, 0.2)]
    never = run(bursts, [(12e-9, 33e-9)])
    dropout = run(bursts, [(12e-9, 33e-9), (63e-9, 70e-9), (74e-9, 82e-9)])
    assert never["missed"] == 1
    assert never["unreleased"] == 0
    assert dropout["missed"] == 1


def test_flags_in_weak_burst_and_idle_are_false():
    bursts = [(10e-9, 30e-9, 0.2), (50e-9, 70e-9, 0.05)]
    clean = run(bursts, [(12e-9, 33e-9)])
    noisy = run(bursts, [(12e-9, 33e-9), (55.1e-9, 59.1e-9), (90.1e-9, 92.1e-9)])
    assert clean["false_flags"] == 0
    assert noisy["false_flags"] == 3


def test_late_release_inside_allowance_is_no_false_flag():
    result = run([(10e-9, 30e-9, 0.2)], [(12e-9, 37e-9)])
    assert result["false_flags"] == 0
    assert result["off_delays"][0] == pytest.approx(7e-9, abs=150e-12)


def test_flags_before_the_start_are_not_scored():
    bursts = [(20e-9, 40e-9, 0.2)]
    settling = [(1e-9, 8.5e-9), (22e-9, 43e-9)]
    assert run(bursts, settling)["false_flags"] == 4
    counted = run(bursts, settling, start=6e-9)
    assert counted["false_flags"] == 1
    assert counted["quiet_decisions"] == run(bursts, settling)["quiet_decisions"] - 3
    assert run(bursts, settling, start=10e-9)["false_flags"] == 0


def test_burst_before_the_start_fails():
    with pytest.raises(measure.SquelchMeasureError, match="before scoring starts"):
        run([(10e-9, 30e-9, 0.2)], [(12e-9, 33e-9)], start=15e-9)


@pytest.mark.parametrize("start", [-1e-9, 130e-9, float("nan")])
def test_start_outside_the_run_fails(start):
    with pytest.raises(measure.SquelchMeasureError, match="outside the run"):
        run([(10e-9, 30e-9, 0.2)], [(12e-9, 33e-9)], start=start)


def test_stuck_output_is_unreleased():
    result = run([(10e-9, 30e-9, 0.2)], [(12e-9, 200e-9)])
    assert result["unreleased"] == 1
    assert result["off_delays"] == []


# ---- burst plan ------------------------------------------------------------

FIRST    = 1e-9       # word-clock edge of the burst runs
LENGTH   = 12e-9
SLOTS    = 24e-9
PHASES   = (0.125e-9, 0.125e-9, 0.625e-9, 1.125e-9, 1.625e-9)
FLAGS    = (True, False, True, True, True)


def plan(phases=PHASES, flags=FLAGS, slot=SLOTS, shift=0.0):
    return [(5e-9 + index * slot + phase + shift, 0.2 if flag else 0.05, flag)
            for index, (phase, flag) in enumerate(zip(phases, flags))]


def check(bursts, length=LENGTH, allowance=ALLOW, tail=SLOTS):
    measure.check_plan(bursts, length, bursts[-1][0] + tail, FIRST, allowance)


def test_plan_of_four_phases_and_a_quiet_burst_passes():
    check(plan())


def test_plan_edge_on_a_chop_edge_fails():
    with pytest.raises(measure.SquelchMeasureError, match="5.2500 ns .* halfway between chop edges"):
        check(plan(shift=0.125e-9))


def test_plan_edge_off_a_tone_zero_crossing_fails():
    with pytest.raises(measure.SquelchMeasureError, match="5.1850 ns is not on a tone zero crossing"):
        check(plan(shift=0.06e-9))


def test_plan_end_off_a_tone_zero_crossing_fails():
    with pytest.raises(measure.SquelchMeasureError, match="17.2250 ns"):
        check(plan(), length=LENGTH + 0.1e-9)


def test_plan_burst_shorter_than_a_doubled_allowance_fails():
    with pytest.raises(measure.SquelchMeasureError, match="burst of 12 ns is shorter than 16 ns"):
        check(plan(slot=40e-9), allowance=2 * ALLOW, tail=40e-9)


def test_plan_short_idle_between_bursts_fails():
    with pytest.raises(measure.SquelchMeasureError, match="burst at 5.125 ns lasts 8.000 ns"):
        check(plan(slot=20e-9))


def test_plan_short_idle_after_the_last_burst_fails():
    with pytest.raises(measure.SquelchMeasureError, match="burst at 102.625 ns lasts 9.000 ns"):
        check(plan(), tail=LENGTH + 9e-9)


def test_plan_of_three_phases_fails():
    with pytest.raises(measure.SquelchMeasureError, match="0.125, 0.625, 1.125 ns"):
        check(plan(phases=PHASES[:4] + (0.125e-9,)))


def test_plan_of_uneven_phases_fails():
    with pytest.raises(measure.SquelchMeasureError, match="evenly"):
        check(plan(phases=(0.125e-9, 0.125e-9, 0.375e-9, 1.125e-9, 1.625e-9)))


def test_plan_without_a_quiet_burst_fails():
    with pytest.raises(measure.SquelchMeasureError, match="stay quiet"):
        check(plan(flags=(True,) * 5))


def test_plan_with_a_garbled_start_fails():
    bursts = plan()
    bursts[2] = (float("nan"), 0.2, True)
    with pytest.raises(measure.SquelchMeasureError, match="not finite"):
        check(bursts)


def test_empty_plan_fails():
    with pytest.raises(measure.SquelchMeasureError, match="empty"):
        measure.check_plan([], LENGTH, 100e-9, FIRST, ALLOW)


# ---- bad input -------------------------------------------------------------

def test_wrong_burst_count_fails():
    with pytest.raises(measure.SquelchMeasureError, match="bursts"):
        run([(10e-9, 30e-9, 0.2)], [], amplitudes=[0.2, 0.05], flags=[True, False])


def test_wrong_swing_fails():
    with pytest.raises(measure.SquelchMeasureError, match="swings"):
        run([(10e-9, 30e-9, 0.1)], [], amplitudes=[0.2], flags=[True])


def test_garbled_waveform_fails():
    time = axis(20e-9)
    pins = tone(time, [(5e-9, 15e-9, 0.2)])
    pins[100] = np.nan
    with pytest.raises(measure.SquelchMeasureError, match="finite"):
        measure.score(time, pins, np.zeros_like(time), word_clock(time), VDD, [0.2], [True], ALLOW, LEVEL)


def test_missing_clock_fails():
    time = axis(20e-9)
    with pytest.raises(measure.SquelchMeasureError, match="word clock"):
        measure.decisions(time, np.zeros_like(time), np.zeros_like(time), VDD / 2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="not written"):
        spice.read_table(tmp_path / "bursts.txt")
