# ============================================================================
# test_model_slice.py   the logic-facing slice model on a known set
# ============================================================================
import time

import numpy as np
import pytest

from elbrx import mismatch, transmitter
from elbrx.model.frontend import PAIRS
from elbrx.model.line import Line, LineError
from elbrx.model.slice import LATENCY, Controls, SliceError, SliceModel, runs_of_state

UI   = transmitter.UI
MAIN = 0.4                  # V a volt of EMF, the only cursor
T2G  = 500e-12


def synthetic_params(noise_mv=0.0, fe_noise_mv=0.0, leakage=0.8):
    """A parameter set with one cursor at every code pair, no compression, a 1 mV step and a square-law squelch."""
    step = UI / 32
    pulse = np.zeros(32 * 8)
    pulse[64:96] = MAIN
    gate = np.linspace(-0.3, 0.3, 61)
    return {
        "run": {"corner": "tt", "vdd": 0.7, "temp": 25.0},
        "channel": {"ui_s": UI, "outer_emf_v": 0.5},
        "frontend": {
            "lane_peak": 3, "compression_in_mv": [-2000.0, 2000.0], "compression_out_mv": [-2000.0, 2000.0],
            "ctle_offset_gain": -1.0, "ctle2_offset_gain": -1.2, "cml_offset_gain": -1.5,
            "trim_magnitude": [0, 63], "trim_positive_mv": [0.0, 252.0], "trim_negative_mv": [0.0, -252.0],
            "noise_mv": fe_noise_mv, "pair_noise_mv": [fe_noise_mv] * PAIRS,
            "pair_boost_db": [0.5 * pair for pair in range(PAIRS)], "pair_peak_ghz": [8.0] * PAIRS,
            "cm_v": [0.35, 0.45], "cm_gain": [0.5, 1.0], "cm_offset_mv": [0.0, 0.0],
            "power_up_start_v": 0.35, "power_up_final_v": 0.45, "power_up_tau_s": 100e-6, "cal_offset_mv": 0.0},
        "pulse": {
            "step_s": step, "start_s": 0.0, "sample_s": 2.5 * UI, "pin_delay_s": 2 * UI,
            **{f"peak{pair}": pulse.tolist() for pair in range(PAIRS)},
            **{f"shunt{pair}": (leakage * pulse).tolist() for pair in range(PAIRS)},
            "gate": pulse.tolist(), "tone_gain": MAIN, "tone_phase": 0.0, "gate_tone_gain": 1.0,
            "pin_tone_gain": 0.5, "leakage": leakage},
        "slicer": {"codes": [-256, 255], "threshold_mv": [-256.0, 255.0], "offset_gain": 1.0, "aux_offset_gain": 1.0,
                   "noise_mv": noise_mv},
        "squelch": {
            "gate_v": gate.tolist(),
            **{f"z_ref{ref}": (gate ** 2 - level).tolist() for ref, level in enumerate((0.0, 6e-4, 1.2e-3, 2e-3))},
            "trim_codes": [0, 32, 63], "trim_z_v": [-0.096, 0.0, 0.093], "middle_code": 32, "cal_z_v": 0.0,
            "comparator_v": 0.0015, "tau_s": 1.5e-9, "cm_v": [0.35, 0.45],
            **{f"cm_z_ref{ref}": [-0.2, 0.0] for ref in range(4)}},
    }


NOMINAL = mismatch.offsets(0, 0.02)
DATA_CODES = [-133, 0, 133, 200]


def controls(codes=DATA_CODES, odd=None, **changes):
    return Controls(thr_code=list(codes) + list(odd or codes), **changes)


def decode(words):
    """Symbols in arrival order from (msb, lsb, err) words, bit 0 first."""
    gray = {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 3}
    return [gray[((msb >> bit) & 1, (lsb >> bit) & 1)] for msb, lsb, _ in words for bit in range(8)]


def aligned(received, count=254):
    pattern = np.tile(transmitter.pattern(), 4)
    received = np.asarray(received[:count])
    return min(np.count_nonzero(received != pattern[shift:shift + count]) for shift in range(127))


# ----------------------------------------------------------------------------
# Data path
# ----------------------------------------------------------------------------

def test_data_is_decoded_in_order():
    model = SliceModel(synthetic_params(), NOMINAL, Line.data(start=0.0))
    words = [model.ck2g(n * T2G, controls()) for n in range(10, 50)]
    assert aligned(decode(words)) == 0


def test_levels_follow_the_cursor():
    model = SliceModel(synthetic_params(), NOMINAL, Line.data(start=0.0))
    levels = model.levels_mv(0)
    assert levels == pytest.approx([-200.0, -200 / 3, 200 / 3, 200.0], abs=1e-6)
    assert model.levels_mv(1) == pytest.approx(levels)
    with pytest.raises(SliceError):
        model.levels_mv(2)


def test_phase_180_takes_the_odd_bits():
    model = SliceModel(synthetic_params(), NOMINAL, Line.data(start=0.0))
    words = [model.ck2g(n * T2G, controls(odd=[255, 255, 255, 255])) for n in range(10, 30)]
    for msb, lsb, err in words:
        assert msb & 0xAA == 0 and lsb & 0xAA == 0 and err & 0xAA == 0
    even = decode([(msb & 0x55, lsb & 0x55, err) for msb, lsb, err in words])[0::2]
    pattern = np.tile(transmitter.pattern(), 4)
    assert min(np.count_nonzero(np.array(even[:80]) != pattern[shift:shift + 160:2]) for shift in range(127)) == 0


def test_latency_of_a_code_change():
    model = SliceModel(synthetic_params(), NOMINAL, Line.idle())
    low = Controls(thr_code=[-100] * 8, cal_slc=True)
    high = Controls(thr_code=[100] * 8, cal_slc=True)
    seen = [model.ck2g(n * T2G, low) for n in range(5)]
    seen += [model.ck2g(n * T2G, high) for n in range(5, 10)]
    assert seen[4] == (255, 0, 255)
    assert seen[5 + LATENCY - 1] == (255, 0, 255)
    assert seen[5 + LATENCY] == (0, 0, 0)


def test_calibration_decides_on_offset_and_noise():
    offsets = dict(NOMINAL, a_mid=0.004)
    model = SliceModel(synthetic_params(noise_mv=2.0, fe_noise_mv=50.0), offsets, Line.data(start=0.0))
    ones = {code: 0 for code in (-8, -4, 0)}
    for code in ones:
        for n in range(400):
            msb, _, _ = model.ck2g(n * T2G, Controls(thr_code=[0, code, 0, 0, 0, 0, 0, 0], cal_slc=True))
            if n >= LATENCY:
                ones[code] += bin(msb & 0x55).count("1")
    # threshold of a_mid is code + 4 mV; noise 2 mV, and the line and front-end noise are held off
    assert ones[-4] / (4 * 398) == pytest.approx(0.5, abs=0.04)
    assert ones[-8] / (4 * 398) == pytest.approx(0.977, abs=0.02)
    assert ones[0] / (4 * 398) == pytest.approx(0.023, abs=0.02)


def test_trim_moves_levels_with_its_sign():
    model = SliceModel(synthetic_params(), NOMINAL, Line.data(start=0.0))
    base = model.levels_mv(0)
    model.ck2g(0.0, controls(fe_trim=5))
    assert np.subtract(model.levels_mv(0), base) == pytest.approx([20.0] * 4)
    model.ck2g(T2G, controls(fe_trim=64 + 5))
    assert np.subtract(model.levels_mv(0), base) == pytest.approx([-20.0] * 4)
    model.ck2g(2 * T2G, controls(fe_trim=63))
    assert np.subtract(model.levels_mv(0), base) == pytest.approx([252.0] * 4)
    model.ck2g(3 * T2G, controls(fe_trim=64))
    assert np.subtract(model.levels_mv(0), base) == pytest.approx([0.0] * 4)


@pytest.mark.parametrize("ctle_peak, ctle2_peak, main", [(1, 2, 0.2), (2, 1, 0.4), (3, 3, 0.3)])
def test_each_code_pair_takes_its_own_pulse(ctle_peak, ctle2_peak, main):
    params = synthetic_params()
    params["pulse"]["peak9"] = (0.5 * np.asarray(params["pulse"]["peak9"])).tolist()
    params["pulse"]["peak15"] = (0.75 * np.asarray(params["pulse"]["peak15"])).tolist()
    model = SliceModel(params, NOMINAL, Line.data(start=0.0))
    model.ck2g(0.0, controls(ctle_peak=ctle_peak, ctle2_peak=ctle2_peak))
    assert model.levels_mv(0)[3] == pytest.approx(500 * main)


def test_front_end_noise_is_the_code_pair_s_own():
    params = synthetic_params()
    params["frontend"]["pair_noise_mv"][9] = 50.0
    model = SliceModel(params, NOMINAL, Line.idle())

    def share_high(ctle_peak, ctle2_peak):
        ones = 0
        for n in range(200):
            msb, _, _ = model.ck2g(n * T2G, Controls(thr_code=[0, -1, 0, 0] * 2, ctle_peak=ctle_peak,
                                                     ctle2_peak=ctle2_peak))
            ones += bin(msb & 0x55).count("1") if n >= LATENCY else 0
        return ones / (4 * (200 - LATENCY))

    # the idle line sits 1 mV above the threshold, so only pair 9's 50 mV of noise turns decisions
    assert share_high(2, 1) == 1.0
    assert share_high(1, 2) == pytest.approx(0.5, abs=0.08)


@pytest.mark.parametrize("pair, shift", [("ctle", -10.0), ("ctle2", -12.0), ("cml_gain", -15.0)])
def test_front_end_offsets_shift_levels(pair, shift):
    base = SliceModel(synthetic_params(), NOMINAL, Line.data(start=0.0)).levels_mv(0)
    moved = SliceModel(synthetic_params(), dict(NOMINAL, **{pair: 0.01}), Line.data(start=0.0)).levels_mv(0)
    assert np.subtract(moved, base) == pytest.approx([shift] * 4)


def test_threshold_carries_its_slicer_offset():
    model = SliceModel(synthetic_params(), dict(NOMINAL, b_mid=0.003, a_mid=-0.002), Line.idle())
    assert model.threshold_mv(5, 10) == pytest.approx(13.0)
    assert model.threshold_mv(1, 10) == pytest.approx(8.0)
    with pytest.raises(SliceError):
        model.threshold_mv(8, 0)
    with pytest.raises(SliceError):
        model.threshold_mv(0, 256)


@pytest.mark.parametrize("null_mv", [3.0, -3.0])
def test_calibration_sinks_carry_their_own_offset(null_mv):
    params = synthetic_params(noise_mv=0.5)
    params["frontend"]["cal_offset_mv"] = null_mv
    model = SliceModel(params, NOMINAL, Line.data(start=0.0))
    high = {}
    for code in (-6, 0, 6):
        ones = 0
        for n in range(100):
            msb, _, _ = model.ck2g(n * T2G, Controls(thr_code=[0, code, 0, 0, 0, 0, 0, 0], cal_slc=True))
            if n >= LATENCY:
                ones += bin(msb & 0x55).count("1")
        high[code] = ones / (4 * (100 - LATENCY))
    # a positive null reads above a threshold at 0 mV and below one at +6 mV
    assert high[0] == (1.0 if null_mv > 0 else 0.0)
    assert high[6] == 0.0 and high[-6] == 1.0


def test_front_end_shunt_leaves_its_leakage():
    model = SliceModel(synthetic_params(), NOMINAL, Line.data(start=0.0))

    def ones(code, cal_fe):
        total = 0
        for n in range(40):
            msb, _, _ = model.ck2g(n * T2G, Controls(thr_code=[0, code, 0, 0] * 2, cal_fe=cal_fe))
            total += bin(msb).count("1") if n >= LATENCY else 0
        return total

    assert ones(150, True) > 0 and ones(170, True) == 0
    assert ones(170, False) > 0


def test_power_up_scales_the_signal():
    model = SliceModel(synthetic_params(), NOMINAL, Line.data(start=0.0, power_up=0.0))
    model.ck2g(0.0, controls())
    assert model.levels_mv(0)[3] == pytest.approx(100.0, rel=1e-3)
    model.ck2g(5e-3, controls())
    assert model.levels_mv(0)[3] == pytest.approx(200.0, rel=1e-3)


def test_garbled_controls_and_inputs_fail():
    model = SliceModel(synthetic_params(), NOMINAL, Line.idle())
    with pytest.raises(SliceError):
        model.ck2g(0.0, Controls(thr_code=[0] * 7))
    with pytest.raises(SliceError):
        model.ck2g(0.0, Controls(thr_code=[300] + [0] * 7))
    with pytest.raises(SliceError):
        model.ck2g(0.0, Controls(fe_trim=128))
    with pytest.raises(SliceError):
        model.ck2g(0.0, Controls(ctle2_peak=4))
    with pytest.raises(SliceError):
        model.ck2g(0.0, Controls(ctle_peak=-1))
    with pytest.raises(SliceError):
        SliceModel(synthetic_params(), {"ctle": 0.0}, Line.idle())
    with pytest.raises(SliceError):
        SliceModel(synthetic_params(), NOMINAL, "data")
    params = synthetic_params()
    del params["squelch"]["tau_s"]
    with pytest.raises(ValueError):
        SliceModel(params, NOMINAL, Line.idle())


def test_calls_are_fast():
    model = SliceModel(synthetic_params(noise_mv=1.0), NOMINAL, Line.data(start=0.0))
    begin = time.perf_counter()
    for n in range(5000):
        model.ck2g(n * T2G, controls())
    assert (time.perf_counter() - begin) / 5000 < 100e-6


LINES = {
    "data": lambda: Line.data(start=0.0),
    "idle": lambda: Line.idle(),
    "bursts then data": lambda: Line.oob([(10e-9, 30e-9), (60e-9, 75e-9), (1.2e-6, 1.25e-6)], data_from=1.3e-6),
    "power-up": lambda: Line.data(start=0.0, power_up=0.0),
}


@pytest.mark.parametrize("kind", LINES)
def test_cycles_at_once_match_one_at_a_time(kind):
    params = synthetic_params(noise_mv=1.5, fe_noise_mv=2.0)
    params["frontend"]["pair_noise_mv"][13] = 3.0
    single = SliceModel(params, NOMINAL, LINES[kind]())
    batched = SliceModel(params, NOMINAL, LINES[kind]())
    settings = [controls(), controls(codes=[-20, 10, 40, 200]), Controls(thr_code=[5] * 8, cal_slc=True),
                controls(fe_trim=3, cal_fe=True), controls(ctle_peak=1, ctle2_peak=3)]

    # one call first, so that batches of four straddle a noise block's end, which
    # falls in the long stretch of one setting
    expected = [single.ck2g(0.0, settings[0])]
    found = [batched.ck2g(0.0, settings[0])]
    for batch in range(1100):
        times = [(1 + 4 * batch + later) * T2G for later in range(4)]
        setting = settings[0] if 300 <= batch < 1050 else settings[batch // 3 % len(settings)]
        expected += [single.ck2g(time, setting) for time in times]
        found += batched.ck2g_cycles(times, setting)
    assert found == expected
    assert batched.levels_mv(0) == single.levels_mv(0)


@pytest.mark.parametrize("kind", LINES)
def test_restore_returns_to_the_checkpoint(kind):
    params = synthetic_params(noise_mv=1.5, fe_noise_mv=2.0)
    straight = SliceModel(params, NOMINAL, LINES[kind]())
    guessed = SliceModel(params, NOMINAL, LINES[kind]())
    held, changed = controls(), controls(codes=[-20, 10, 40, 200])

    # run ahead on a guess across a noise block's end, then take the other branch
    expected, found = [], []
    for batch in range(1035):
        times = [(4 * batch + later) * T2G for later in range(4)]
        expected += straight.ck2g_cycles(times, held if batch < 1027 else changed)
        expected.append(straight.ckw(times[0] + 30e-12, held))
        if batch == 1022:
            state = guessed.checkpoint()
        if batch < 1030:
            found += guessed.ck2g_cycles(times, held)
            found.append(guessed.ckw(times[0] + 30e-12, held))
    guessed.restore(state)
    found = found[:5 * 1022]
    for batch in range(1022, 1035):
        times = [(4 * batch + later) * T2G for later in range(4)]
        found += guessed.ck2g_cycles(times, held if batch < 1027 else changed)
        found.append(guessed.ckw(times[0] + 30e-12, held))
    assert found == expected
    assert guessed.levels_mv(0) == straight.levels_mv(0)


def test_levels_until_take_the_cycle_then():
    ahead = SliceModel(synthetic_params(), NOMINAL, Line.data(start=0.0, power_up=0.0))
    behind = SliceModel(synthetic_params(), NOMINAL, Line.data(start=0.0, power_up=0.0))
    times = [0.0, 50e-6, 100e-6, 150e-6]
    ahead.ck2g_cycles(times, controls())
    behind.ck2g_cycles(times[:2], controls())
    # the pins charge with a 100 us time constant, so the levels grow from call to call
    assert ahead.levels_mv(0, until=60e-6) == behind.levels_mv(0)
    assert ahead.levels_mv(0, until=50e-6) == behind.levels_mv(0)
    assert ahead.levels_mv(0)[3] > behind.levels_mv(0)[3] + 5.0
    with pytest.raises(SliceError):
        ahead.levels_mv(0, until=-1e-9)


# ----------------------------------------------------------------------------
# Squelch
# ----------------------------------------------------------------------------

def test_squelch_tells_data_from_idle():
    assert SliceModel(synthetic_params(), NOMINAL, Line.idle()).ckw(1e-6, Controls()) == 0
    assert SliceModel(synthetic_params(), NOMINAL, Line.data(start=0.0)).ckw(1e-6, Controls()) == 1


def test_squelch_follows_a_burst_with_its_filter():
    model = SliceModel(synthetic_params(), NOMINAL, Line.oob([(100e-9, 200e-9)]))
    times = np.arange(0.0, 300e-9, 2e-9)
    active = np.array([model.ckw(when, Controls()) for when in times])
    rise = times[np.argmax(active)]
    fall = times[len(active) - np.argmax(active[::-1])]
    start, stop = 100e-9 + 2 * UI, 200e-9 + 2 * UI
    # square law: burst 0.2 V peak at the gates gives 0.02 against 0.0012 + 0.0015 of threshold
    on = 1.5e-9 * np.log(0.02 / (0.02 - 0.0027))
    off = 1.5e-9 * np.log(0.02 / 0.0027)
    assert start + on <= rise < start + on + 2e-9
    assert stop + off <= fall < stop + off + 2e-9


def test_squelch_calibration_and_its_offset_sign():
    def flips(offsets):
        model = SliceModel(synthetic_params(), offsets, Line.data(start=0.0))
        for code in range(28, 40):
            decided = [model.ckw((10 * code + step) * 2e-9, Controls(sq_ref=0, sq_trim=code, cal_sq=True))
                       for step in range(10)]
            if decided[-1]:
                return code
        return None

    assert flips(NOMINAL) == 33
    assert flips(dict(NOMINAL, squelch_cmp=0.003)) == 34
    assert flips(dict(NOMINAL, squelch_cmp=-0.003)) == 32


def test_squelch_time_must_not_run_back():
    model = SliceModel(synthetic_params(), NOMINAL, Line.idle())
    model.ckw(10e-9, Controls())
    with pytest.raises(SliceError):
        model.ckw(8e-9, Controls())


# ----------------------------------------------------------------------------
# Line
# ----------------------------------------------------------------------------

def test_line_bursts_and_edges():
    line = Line.oob([(1e-6, 1.1e-6), (2e-6, 2.1e-6)], data_from=3e-6)
    assert line.burst_at(1.05e-6) == (1e-6, 1.1e-6)
    assert line.burst_at(1.5e-6) is None
    assert line.edges() == [1e-6, 1.1e-6, 2e-6, 2.1e-6, 3e-6]


@pytest.mark.parametrize("make", [
    lambda: Line.data(levels=(0.0, 1.0)),
    lambda: Line.data(levels=(-1, float("nan"), 0.3, 1)),
    lambda: Line.data(gain=0.0),
    lambda: Line.data(seed=0),
    lambda: Line.data(start="now"),
    lambda: Line.oob([(2e-6, 1e-6)]),
    lambda: Line.oob([(1e-6, 2e-6), (1.5e-6, 3e-6)]),
    lambda: Line.oob([(1e-6, 2e-6)], data_from=1.5e-6),
    lambda: Line.oob([(1e-6, 2e-6)], swing_vppd=-0.1),
])
def test_garbled_line_fails(make):
    with pytest.raises(LineError):
        make()


def test_runs_of_state_splits_on_each_new_state_object():
    first, second = {"n": 1}, {"n": 1}      # equal but not the same object: two runs
    cycles = [(0.0, first), (1.0, first), (2.0, second), (3.0, first)]
    assert list(runs_of_state(cycles)) == [(0, 2, first), (2, 3, second), (3, 4, first)]
    assert list(runs_of_state([])) == []
