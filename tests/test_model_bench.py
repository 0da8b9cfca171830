# ============================================================================
# test_model_bench.py   the model bench's kept pairs, tables and printed figures
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import model as bench  # noqa: E402


def result(trained=True, peak=3, peak2=0, error=2.5, training=12.0):
    return {"thr_code": [0] * 8, "fe_trim": 5, "sq_trim": 30, "ctle_peak": peak, "ctle2_peak": peak2,
            "status": 0x2B, "trained": trained, "threshold_error_mv": error,
            "training_us": training if trained else None, "run_us": 40.0, "passed": trained, "message": ""}


def test_each_seed_prints_its_kept_pair_and_an_untrained_one_control_s(monkeypatch, capsys, tmp_path):
    results = {1: result(peak=3, peak2=1), 2: result(peak=2, error=4.0), 3: result(trained=False, peak=1),
               4: result(peak=1, peak2=3)}
    monkeypatch.setattr(bench.logic, "train", lambda path, seed, folder, first_rung=None: results[seed])
    error, duration, untrained, peaks = bench.train(tmp_path / "model_params.toml", tmp_path)
    assert (error, duration, untrained) == (4.0, 40.0, [3])
    # the part that did not train kept no rung and runs at CONTROL's
    assert peaks == {1: 7, 2: 2, 3: bench.CONTROL, 4: 13} and bench.CONTROL == 8
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("# seed 1: trained in 12.00 us")
    assert "pair 7 (ctle_peak 3, ctle2_peak 1) kept" in lines[0]
    assert lines[2].startswith("# seed 3: NOT trained") and "no pair kept, so CONTROL's pair 8" in lines[2]


def test_a_result_without_the_second_code_fails(monkeypatch, tmp_path):
    broken = result()
    del broken["ctle2_peak"]
    monkeypatch.setattr(bench.logic, "train", lambda path, seed, folder, first_rung=None: broken)
    with pytest.raises(bench.logic.LogicError, match="ctle2_peak"):
        bench.train(tmp_path / "model_params.toml", tmp_path)


def test_figures_are_at_the_smallest_eye_of_the_kept_pairs():
    eyes = {pair: {"height_mv": 90.0 + pair} for pair in range(16)}
    eyes |= {9: {"height_mv": 60.0}, 6: {"height_mv": 70.0}, 0: {"height_mv": 1.0}}
    kept, worst = bench.worst_eye(eyes, {1: 6, 2: 9, 3: 6, 4: 14})
    assert list(kept) == [6, 9, 14] and worst == 9
    kept, worst = bench.worst_eye(eyes, {1: 14, 2: 6, 3: 6, 4: 14})
    assert list(kept) == [6, 14] and worst == 6


def row(pair, first, second, boost):
    return {"pair": pair, "codes": (pair % 4, pair // 4), "first": first, "second": second,
            "sum": abs(first) + abs(second), "ber_exponent": 20.0, "height_mv": 100.0, "width_ui": 0.5,
            "boost_db": boost, "peak_ghz": 8.0 + pair / 4, "noise_mv": 1.0 + pair / 100}


def test_table_prints_every_pair_as_percent(monkeypatch, capsys):
    monkeypatch.setattr(bench.build, "eye_section", lambda model, pair: {"height_mv": 100.0})
    monkeypatch.setattr(bench.build, "pair_row", lambda model, pair, found: row(pair, 0.05 - 0.01 * pair, -0.02, pair))
    eyes, rows = bench.pair_table({})
    assert len(eyes) == 16 and [found["pair"] for found in rows] == list(range(16))
    lines = [line for line in capsys.readouterr().out.splitlines() if line[2:].split()[0].isdigit()]
    assert len(lines) == 16
    assert lines[9].split()[1:7] == ["9", "1", "2", "-4.00", "-2.00", "6.00"]


def test_ladder_figures_are_printed_by_name(capsys):
    rows = [row(pair, 0.05 - 0.01 * pair, -0.02, 0.5 * pair) for pair in range(16)]
    bench.ladder_report(rows, [(0, 0), (1, 0), (2, 0), (2, 1)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert printed == {"ladder_top_boost_db": "3.000", "ladder_boost_rise_min_db": "0.500",
                       "ladder_peak_min_ghz": "8.000", "ladder_peak_max_ghz": "9.500", "ladder_sum_minima": "1",
                       "frontend_noise_max_mv": "1.150"}


# ----------------------------------------------------------------------------
# The cable
# ----------------------------------------------------------------------------

def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def test_cable_parts_start_from_the_rung_firmware_writes(monkeypatch, capsys, tmp_path):
    asked = []

    def train(path, seed, folder, first_rung=None):
        asked.append(first_rung)
        return result(trained=seed != 2, peak=1, peak2=3)

    monkeypatch.setattr(bench.logic, "train", train)
    trained = bench.train(tmp_path / "model_params_cable.toml", tmp_path, first_rung=4, control=5)
    assert asked == [4, 4, 4, 4]
    assert trained[3] == {1: 13, 2: 5, 3: 13, 4: 13}
    capsys.readouterr()
    bench.training_figures(trained, 0.02, prefix="cable_")
    assert printed(capsys) == {"cable_threshold_error_mv": "2.500", "cable_training_us": "40.000",
                               "cable_ctle_peak": "1", "cable_ctle2_peak": "3"}


def test_cable_pair_is_the_ladder_s_rung():
    assert bench.CABLE_PAIR == bench.pair_index(*bench.LADDER[bench.logic.CABLE_FIRST_RUNG])


def test_cable_ladder_figures_carry_the_prefix_and_leave_the_front_end_s_noise(capsys):
    rows = [row(pair, 0.05 - 0.01 * pair, -0.02, 0.5 * pair) for pair in range(16)]
    bench.ladder_report(rows, [(0, 0), (1, 0), (2, 0), (2, 1)], prefix="cable_")
    assert printed(capsys) == {"cable_ladder_top_boost_db": "3.000", "cable_ladder_boost_rise_min_db": "0.500",
                               "cable_ladder_peak_min_ghz": "8.000", "cable_ladder_peak_max_ghz": "9.500",
                               "cable_ladder_sum_minima": "1"}


def squelch_set(gain, name="cable"):
    return {"pulse": {"pin_tone_gain": gain}, "channel": {"name": name},
            "squelch": {"threshold_ppd": [0.060, 0.085, 0.110, 0.140]}}


def test_burst_at_the_pins_is_twice_the_swing_through_the_link():
    # a 400 mVppd burst into a matched line has an EMF of 800 mVppd
    assert bench.BURST_VPPD == 0.4
    assert bench.burst_pins_mvppd(squelch_set(0.25)) == pytest.approx(200.0)
    assert bench.burst_pins_mvppd(squelch_set(0.16), swing_vppd=0.5) == pytest.approx(160.0)


@pytest.mark.parametrize("gain", [0.0, -0.2, 1.5])
def test_burst_of_a_garbled_gain_fails(gain):
    with pytest.raises(bench.build.BuildError):
        bench.burst_pins_mvppd(squelch_set(gain))


def test_squelch_line_sets_the_burst_against_the_code_in_use(capsys):
    bench.squelch_line(squelch_set(0.1625), 0, prefix="cable_")
    out = capsys.readouterr().out
    assert "cable_oob_burst_pins_mvppd = 130.0" in out
    assert "130.0 mVppd on the cable: 2.17 times the squelch threshold at sq_ref 0" in out
    bench.squelch_line(squelch_set(0.1625), 3)
    assert "0.93 times the squelch threshold at sq_ref 3" in capsys.readouterr().out
    with pytest.raises(bench.build.BuildError):
        bench.squelch_line(squelch_set(0.1625), 4)


@pytest.mark.parametrize("with_delay, without_delay, expected", [(50.0, 49.7, "0.300"), (49.7, 50.0, "-0.300")])
def test_delay_effect_is_with_less_without(monkeypatch, capsys, with_delay, without_delay, expected):
    monkeypatch.setattr(bench.build, "eye_section", lambda model, pair: {"height_mv": model, "width_ui": 0.4})
    found = bench.delay_effect({"height_mv": with_delay, "width_ui": 0.41}, without_delay, 9)
    assert found == pytest.approx(float(expected))
    assert printed(capsys) == {"cable_delay_effect_mv": expected}


def test_channel_line_names_the_twinax_delay():
    model = {"channel": {"name": "cable", "length_m": 4.6588, "delay_s": 19.24e-9, "twinax_delay_s": 19.03e-9,
                         "delay_included": True},
             "frontend": {"line_resistance_ohm": 1.148}, "pulse": {"pin_tone_gain": 0.163}}
    line = bench.channel_line(model)
    assert line.startswith("# cable: 4.6588 m, 19.24 ns pin to pin (twinax 19.03 ns), 1.148 ohm a leg")
    model["channel"]["delay_included"] = False
    assert "(twinax 19.03 ns, left out)" in bench.channel_line(model)
