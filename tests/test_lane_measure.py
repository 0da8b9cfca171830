# ============================================================================
# test_lane_measure.py   readings of the lane bench on known waveforms
# ============================================================================
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import lane  # noqa: E402
from elbrx import channel, logic, measure, mismatch, spice, transmitter  # noqa: E402
from elbrx.model.frontend import FrontEndError  # noqa: E402

VDD = 0.7
WORD = 8 * lane.UI
LEVEL_TO_GRAY = {0: (0, 0), 1: (0, 1), 2: (1, 1), 3: (1, 0)}


def test_crossings_of_a_ramp():
    time = np.linspace(0, 100e-12, 101)
    volts = np.clip((time - 20e-12) / 40e-12, 0, 1) * VDD
    assert lane.crossings(time, volts, VDD / 2, rising=True) == pytest.approx([40e-12])
    assert lane.crossings(time, volts, VDD / 2, rising=False).size == 0
    assert lane.crossings(time, VDD - volts, VDD / 2, rising=False) == pytest.approx([40e-12])


def test_supply_power():
    time = np.linspace(0, 10e-9, 1001)
    table = {"time": time, "i(vdd)": np.where(time < 5e-9, -2e-3, -4e-3)}
    assert lane.supply_power(table, 0, 10e-9, VDD) == pytest.approx(VDD * 3e-3, rel=0.01)
    assert lane.supply_power(table, 6e-9, 9e-9, VDD) == pytest.approx(VDD * 4e-3, rel=0.01)
    with pytest.raises(measure.MeasurementError):
        lane.supply_power(table, 1e-9, 1.001e-9, VDD)


def ammeter_table():
    """Each ammeter of the lane carries its own steady current, 0.1 mA apart, the main supply their sum and 1 mA."""
    time = np.linspace(0, 10e-9, 1001)
    table = {"time": time}
    for index, name in enumerate(lane.AMMETERS):
        table[name] = np.full(time.size, (index + 1) * 0.1e-3)
    table["i(vdd)"] = -np.full(time.size, sum((index + 1) * 0.1e-3 for index in range(len(lane.AMMETERS))) + 1e-3)
    return table


def test_group_power_sums_both_phases():
    power = lane.group_power(ammeter_table(), 1e-9, 9e-9, VDD)
    assert list(power) == ["frontend", "bias", "slicers", "latches", "clock_buffers", "dividers", "deserialisers",
                           "squelch"]
    assert power["frontend"] == pytest.approx(VDD * 0.1e-3, rel=1e-6)
    assert power["bias"] == pytest.approx(VDD * 0.2e-3, rel=1e-6)
    assert power["slicers"] == pytest.approx(VDD * (0.3e-3 + 0.4e-3), rel=1e-6)
    assert power["latches"] == pytest.approx(VDD * (0.5e-3 + 0.6e-3), rel=1e-6)
    assert power["clock_buffers"] == pytest.approx(VDD * 0.7e-3, rel=1e-6)
    assert power["dividers"] == pytest.approx(VDD * 0.8e-3, rel=1e-6)
    assert power["deserialisers"] == pytest.approx(VDD * (0.9e-3 + 1.0e-3), rel=1e-6)
    assert power["squelch"] == pytest.approx(VDD * 1.1e-3, rel=1e-6)


def test_groups_and_the_rest_make_the_supply():
    table = ammeter_table()
    total = lane.supply_power(table, 1e-9, 9e-9, VDD)
    groups = lane.group_power(table, 1e-9, 9e-9, VDD)
    assert total == pytest.approx(VDD * 7.6e-3, rel=1e-6)
    assert lane.outside_power(total, groups) == pytest.approx(VDD * 1e-3, rel=1e-6)
    with pytest.raises(measure.MeasurementError, match="counted twice"):
        lane.outside_power(total, groups | {"squelch": groups["squelch"] + VDD * 1.2e-3})


def test_group_power_follows_the_window():
    table = ammeter_table()
    time = table["time"]
    table["i(v.xlane.vbias)"] = np.where(time < 5e-9, 1e-3, 3e-3)
    assert lane.group_power(table, 6e-9, 9e-9, VDD)["bias"] == pytest.approx(VDD * 3e-3, rel=1e-6)
    assert lane.group_power(table, 0, 10e-9, VDD)["bias"] == pytest.approx(VDD * 2e-3, rel=0.01)


@pytest.mark.parametrize("fault", ["missing", "reversed", "zero", "not a number", "short"])
def test_a_bad_ammeter_fails(fault):
    table = ammeter_table()
    name = "i(v.xphase_b.vslicers)"
    if fault == "missing":
        del table[name]
    elif fault == "reversed":
        table[name] = -table[name] * 10
    elif fault == "zero":
        table[name] = -table["i(v.xphase_a.vslicers)"]
    elif fault == "not a number":
        table[name][500] = np.nan
    else:
        table[name] = table[name][:-1]
    with pytest.raises(measure.MeasurementError):
        lane.group_power(table, 1e-9, 9e-9, VDD)


def test_supply_power_needs_its_probe():
    table = ammeter_table()
    del table["i(vdd)"]
    with pytest.raises(measure.MeasurementError, match="no i\\(vdd\\)"):
        lane.supply_power(table, 1e-9, 9e-9, VDD)


def supplies_of(level):
    """Each subcircuit instance of a level file with the net on its supply port, and its 0 V sources."""
    text = (lane.ROOT / "netlist" / f"{level}.sp").read_text().replace("\n+", " ")
    instances, sources = {}, {}
    for line in text.splitlines():
        words = [word for word in line.split("$")[0].split() if "=" not in word]
        if words and words[0][0] == "X":
            instances[words[0].lower()] = words[-3]
        elif words and words[0][0] == "V":
            sources["v" + words[0][1:].lower()] = words[1:]
    return instances, sources


def test_every_block_of_the_levels_is_on_an_ammeter():
    levels = {"xlane": "rx_lane", "xclocks": "rx_clocks", "xphase_a": "rx_phase", "xphase_b": "rx_phase"}
    metered = {}
    for sources in lane.SUPPLY_GROUPS.values():
        for source in sources:
            *path, name = source.split(".")[1:]
            _, found = supplies_of(levels[path[-1]])
            assert found[name][0] == "vdd" and found[name][2] == "0", source
            metered.setdefault(levels[path[-1]], set()).add(found[name][1])
    assert len(lane.AMMETERS) == 11
    for level, nets in metered.items():
        instances, _ = supplies_of(level)
        assert {net for name, net in instances.items() if name != "xclocks"} == nets, level
    assert supplies_of("rx_lane")[0]["xclocks"] == "vdd"


def output_table(symbols, lag_b=0.0, start=1.3e-9, words=None):
    """Deserialiser outputs of both phases: word w holds symbols 8w..8w+7, even ones on phase 0."""
    words = words or len(symbols) // 8
    time = np.arange(0, start + (words + 1) * WORD, 1e-12)
    table = {"time": time}
    for phase, offset, lag in (("a", 0, 0.0), ("b", 1, lag_b)):
        for index in range(4):
            msb = np.zeros(time.size)
            lsb = np.zeros(time.size)
            for word in range(words):
                level = symbols[8 * word + 2 * index + offset]
                begin = start + lag + word * WORD
                inside = (time >= begin) & (time < begin + WORD)
                msb[inside], lsb[inside] = (VDD * bit for bit in LEVEL_TO_GRAY[level])
            table[f"v({phase}_msb{index})"] = msb
            table[f"v({phase}_lsb{index})"] = lsb
            table[f"v({phase}_err{index})"] = np.where(np.sin(time / 37e-12) > 0, VDD, 0.0)
    return table


def test_streams_recover_the_sent_symbols():
    symbols = np.random.default_rng(5).integers(0, 4, 8 * 24)
    streams = lane.received_streams(output_table(symbols, lag_b=62.5e-12), VDD)
    result = measure.best_of(symbols, streams, 16, 127)
    assert result["errors"] == 0
    assert result["candidate"] == "0 first, word shift 0"


def test_streams_find_phase_180_first():
    symbols = np.random.default_rng(6).integers(0, 4, 8 * 24)
    swapped = symbols.reshape(-1, 2)[:, ::-1].ravel()
    streams = lane.received_streams(output_table(swapped), VDD)
    result = measure.best_of(symbols, streams, 16, 127)
    assert result["errors"] == 0
    assert result["candidate"].startswith("180 first")


def test_streams_report_a_flipped_bit():
    symbols = np.random.default_rng(7).integers(0, 4, 8 * 24)
    wrong = symbols.copy()
    wrong[8 * 10 + 2] = (wrong[8 * 10 + 2] + 1) % 4
    streams = lane.received_streams(output_table(wrong), VDD)
    result = measure.best_of(symbols, streams, 16, 127)
    assert result["errors"] == 1
    assert result["error_index"] == [8 * 10 + 2]


def test_still_outputs_fail():
    symbols = np.random.default_rng(8).integers(0, 4, 8 * 24)
    table = output_table(symbols)
    for name in list(table):
        if name != "time":
            table[name] = np.zeros_like(table[name])
    with pytest.raises(measure.MeasurementError, match="not running"):
        lane.received_streams(table, VDD)


def trained(**changes):
    return {"fe_trim": 0, "sq_trim": 0, "ctle_peak": 2, "ctle2_peak": 0} | changes


def test_control_pins_follow_the_trained_codes():
    nets = lane.controls(trained(fe_trim=0b1100101, sq_trim=0b000011, ctle_peak=2, ctle2_peak=1))
    assert len(nets) == 22
    # t6 is the sign, set here
    assert nets[:7] == ["vdd", "0", "vdd", "0", "0", "vdd", "vdd"]
    assert nets[7:9] == ["0", "vdd"]
    assert nets[9:11] == ["vdd", "0"]
    assert nets[11:14] == ["vss"] * 3
    assert nets[14:20] == ["vdd", "vdd", "0", "0", "0", "0"]
    assert nets[20:] == ["0", "vdd"]
    assert lane.controls(trained(fe_trim=0b0100000))[:7] == ["0"] * 5 + ["vdd", "0"]
    with pytest.raises(FrontEndError):
        lane.controls(trained(fe_trim=128))


def test_control_pins_take_both_kept_peaking_codes_in_place():
    assert lane.controls(trained(ctle_peak=3, ctle2_peak=1))[7:11] == ["vdd", "vdd", "vdd", "0"]
    assert lane.controls(trained(ctle_peak=1, ctle2_peak=3))[7:11] == ["vdd", "0", "vdd", "vdd"]
    with pytest.raises(FrontEndError):
        lane.controls(trained(ctle2_peak=4))
    with pytest.raises(KeyError):
        lane.controls({"fe_trim": 0, "sq_trim": 0, "ctle_peak": 2})


def lane_ports():
    """Ports and parameters of rx_lane's subcircuit line."""
    text = (lane.ROOT / "netlist" / "rx_lane.sp").read_text().replace("\n+", " ")
    words = next(line for line in text.splitlines() if line.lower().startswith(".subckt rx_lane")).split()[2:]
    return [word for word in words if "=" not in word], {word.split("=")[0] for word in words if "=" in word}


def test_control_pins_fill_the_ports_of_rx_lane():
    ports, _ = lane_ports()
    controls = ports[ports.index("iref") + 1:ports.index("slp")]
    assert controls == ([f"t{bit}" for bit in range(7)] + ["pk0", "pk1", "pk2_0", "pk2_1", "cal_slc", "cal_fe",
                                                           "cal_sq"] + [f"s{bit}" for bit in range(6)] + ["r0", "r1"])
    assert len(lane.controls(trained())) == len(controls)


def test_front_offsets_reach_each_pair_of_rx_lane():
    offsets = mismatch.offsets(0, 0.02) | {"ctle": 0.011, "ctle2": -0.004, "cml_gain": 0.007, "squelch_cmp": 0.002}
    text = lane.front_offsets(offsets)
    assert "os_ctle=0.011 os_ctle2=-0.004 os_gain=0.007" in text and "os_cmp=0.002" in text
    assert {word.split("=")[0] for word in text.split()} == lane_ports()[1]
    del offsets["ctle2"]
    with pytest.raises(KeyError):
        lane.front_offsets(offsets)


@pytest.mark.parametrize("ctle, ctle2, pair", [(2, 1, 6), (1, 2, 9), (0, 0, 0), (3, 3, 15), (3, 0, 3), (0, 3, 12)])
def test_kept_pair_numbers_the_pulses_as_the_model(ctle, ctle2, pair):
    assert lane.kept_pair(trained(ctle_peak=ctle, ctle2_peak=ctle2)) == pair


@pytest.mark.parametrize("code", [4, -1, True, 1.0, "2", None])
def test_kept_pair_of_a_garbled_code_fails(code):
    with pytest.raises(FrontEndError):
        lane.kept_pair(trained(ctle2_peak=code))
    with pytest.raises(FrontEndError):
        lane.kept_pair(trained(ctle_peak=code))


def test_model_eye_is_taken_at_the_kept_pair(monkeypatch):
    asked = []

    def waveform(params, emf, launch, pair, offset_mv, trim_mv):
        asked.append((pair, offset_mv, trim_mv))
        return None, None

    monkeypatch.setattr(lane.eye, "model_waveform", waveform)
    monkeypatch.setattr(lane, "lane_eye", lambda time, volts, symbols, launch, around, lead: {"delay": around,
                                                                                               "lead": lead})
    model = {"frontend": {"ctle_offset_gain": -1.0, "ctle2_offset_gain": -1.4, "cml_offset_gain": -1.3,
                          "trim_magnitude": [0, 63], "trim_positive_mv": [0.0, 220.0],
                          "trim_negative_mv": [0.0, -220.0]}}
    offsets = mismatch.offsets(0, 0.02) | {"ctle": 0.010, "ctle2": 0.005}
    found = lane.model_eye(model, offsets, trained(ctle_peak=1, ctle2_peak=2, fe_trim=0b1111111), [], [], [],
                           1.9e-9, 42)
    lane.model_eye(model, offsets, trained(ctle_peak=2, ctle2_peak=1), [], [], [], 2e-9)
    assert [entry[0] for entry in asked] == [9, 6]
    assert asked[0][1:] == (pytest.approx(-10.0 - 7.0), pytest.approx(-220.0))
    assert asked[1][2] == pytest.approx(0.0)
    assert found == {"delay": 1.9e-9, "lead": 42}


def test_quiet_deck_builds_the_front_end_of_rx_lane(monkeypatch):
    """Every front-end instance of the quiet deck as rx_lane has it, on one supply with calibration off."""
    monkeypatch.setenv("PDK_ROOT", "/kit")
    offsets = mismatch.offsets(1, 0.02)
    deck = lane.quiet_deck("* transmitter", [0] * 8, trained(fe_trim=0b1000011, ctle2_peak=3), offsets)
    body = deck[deck.index(".subckt front_only"):deck.index(".ends front_only")].replace("\n+", " ")
    quiet = {line.split()[0]: line.split() for line in body.splitlines()[1:] if line.startswith("X")}
    text = (lane.ROOT / "netlist" / "rx_lane.sp").read_text().replace("\n+", " ")
    mapped = {"vdd_frontend": "vdd", "vdd_bias": "vdd", "cal_fe": "vss", "cal_slc": "vss"}
    lines = [line.split("$")[0].split() for line in text.splitlines()]
    built = {words[0]: [mapped.get(word, word) for word in words] for words in lines if words and words[0] in quiet}
    assert set(quiet) == {"Xterm", "Xctle", "Xctle2", "Xgain", "Xbias"}
    assert built == quiet
    instance = next(line for line in deck.splitlines() if line.startswith("Xlane "))
    assert instance.split()[3:14] == ["vdd", "vdd", "0", "0", "0", "0", "vdd", "0", "vdd", "vdd", "vdd"]
    assert f"os_ctle2={offsets['ctle2']:.6g}" in instance


def test_each_phase_takes_its_own_codes_and_offsets():
    codes = [-90, 1, 88, 140, -92, 2, 91, 137]
    assert lane.phase_codes(codes, "a") == [-90, 1, 88, 140]
    assert lane.phase_codes(codes, "b") == [-92, 2, 91, 137]
    offsets = mismatch.offsets(0, 0.02) | {"b_mid": 0.012, "a_mid": -0.003, "b_error_aux": 0.007}
    text = lane.slicer_offsets(offsets, "b")
    assert "os_mid=0.012" in text and "aux_error=0.007" in text and "os_low=0 " in text
    assert "os_mid=-0.003" in lane.slicer_offsets(offsets, "a")


def test_transistor_thresholds_add_both_pairs_offsets():
    model = {"slicer": {"codes": [-256, 0, 255], "threshold_mv": [-400.0, 0.0, 398.4375], "offset_gain": 1.0,
                        "aux_offset_gain": 0.5}}
    offsets = mismatch.offsets(0, 0.02) | {"a_low": 0.010, "a_low_aux": 0.004, "b_high": -0.006}
    found = lane.slicer_thresholds_mv(model, [-128, 0, 0, 0, 0, 0, 64, 0], offsets)
    assert found[0] == pytest.approx(-200.0 + 10.0 + 2.0)
    assert found[6] == pytest.approx(398.4375 * 64 / 255 - 6.0, rel=1e-3)
    assert found[1] == pytest.approx(0.0)


def busy(seconds):
    start = time.process_time()
    while time.process_time() - start < seconds:
        pass


def test_cpu_clock_splits_own_and_child_time():
    cpu = lane.CpuClock()
    cpu.last = cpu.now()
    busy(0.3)
    cpu.lap("own")
    subprocess.run([sys.executable, "-c", "import time\nstart = time.process_time()\n"
                    "while time.process_time() - start < 0.6:\n    pass"], check=True)
    cpu.lap("child")
    busy(0.1)
    cpu.lap("own")
    assert list(cpu.parts) == ["own", "child"]
    assert 0.38 <= cpu.parts["own"] < 0.7
    assert 0.58 <= cpu.parts["child"] < 1.0
    line = cpu.line()
    assert line.startswith("# CPU s: own ") and ", child " in line
    assert float(line.rsplit("total ", 1)[1]) == pytest.approx(sum(cpu.parts.values()), abs=0.1)


def test_cpu_clock_counts_from_the_process_start():
    cpu = lane.CpuClock()
    cpu.lap("start")
    assert cpu.parts["start"] == pytest.approx(lane.CpuClock.now(), abs=0.05)
    assert cpu.parts["start"] > 0


def test_deck_keeps_exactly_its_probes_and_caps_the_step(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    probes = ["v(slp)", "i(vdd)", "v(a_msb0)"]
    codes = trained(fe_trim=7, sq_trim=28, ctle_peak=3, ctle2_peak=2)
    deck = lane.lane_deck("* transmitter", [0] * 8, codes, mismatch.offsets(1, 0.02),
                          175e-12, 12e-9, probes, (".ic v(slp)=0.45", 0.45)).splitlines()
    assert deck[deck.index("Xlane padp padn ck0 ck180 rst_n iref") + 1] == "+ " + " ".join(lane.controls(codes))
    assert ".save v(slp) i(vdd) v(a_msb0)" in deck
    assert "wrdata lane.txt v(slp) i(vdd) v(a_msb0)" in deck
    assert ".tran 1p 1.2000e-08 0 1.25e-12 uic" in deck
    assert deck.index(".save v(slp) i(vdd) v(a_msb0)") < deck.index(".tran 1p 1.2000e-08 0 1.25e-12 uic")


# ----------------------------------------------------------------------------
# Channels and windows
# ----------------------------------------------------------------------------

def test_windows_on_the_board_route():
    # the model's centre at tt, 1972.5 ps after launch
    assert lane.windows(1.9725e-9) == (16, 53)
    lead, trail = lane.windows(1.9725e-9)
    assert (trail + 1) * lane.UI >= 1.9725e-9 + lane.UI + lane.READ_LATENCY > trail * lane.UI
    assert lane.START + lead * lane.UI + 1.9725e-9 >= lane.POWER_UP


def test_windows_on_the_cable_without_its_delay():
    # the model's centre on the whole cable less the twinax, 279.3 ps
    lead, trail = lane.windows(0.2793e-9)
    assert (lead, trail) == (42, 26)
    assert lane.START + lead * lane.UI + 0.2793e-9 >= lane.POWER_UP > lane.START + (lead - 1) * lane.UI + 0.2793e-9
    assert (trail + 1) * lane.UI >= 0.2793e-9 + lane.UI + lane.READ_LATENCY > trail * lane.UI


def test_windows_move_with_the_centre_either_way():
    early, late = lane.windows(0.5e-9), lane.windows(1.5e-9)
    assert early[0] - late[0] == 16 and late[1] - early[1] == 16
    assert lane.windows(4e-9)[0] == lane.LEAD


@pytest.mark.parametrize("centre", [0.0, -1e-9, float("nan"), float("inf"), None, True, "2e-9"])
def test_windows_of_a_garbled_centre_fail(centre):
    with pytest.raises(measure.MeasurementError):
        lane.windows(centre)


def cable_model(**changes):
    length = 4.6588
    table = {"name": "cable", "length_m": length, "delay_s": 1.92354e-08,
             "twinax_delay_s": channel.twinax_delay(length), "delay_included": True}
    return {"channel": table | changes, "clocks": {"source_to_slicer_s": 41e-12},
            "slicer": {"sample_delay_s": 12e-12}}


def test_cable_shift_is_the_twinax_delay():
    shift = lane.twinax_shift(cable_model())
    assert shift == pytest.approx(channel.twinax_delay(4.6588), abs=1e-15)
    assert 10e-9 < shift < 20e-9
    assert lane.twinax_shift(cable_model(delay_included=False)) == 0.0
    found = lane.cable_channel(cable_model())
    assert (found.subcircuit, found.shift, found.sq_ref, found.first_rung) == \
        ("cable_no_delay", shift, logic.CABLE_SQ_REF, logic.CABLE_FIRST_RUNG)
    assert found.include.name == "cable.sp" and found.prefix == "cable_" and found.suffix == "_cable"
    assert (lane.BOARD.prefix, lane.BOARD.suffix, lane.BOARD.shift, lane.BOARD.first_rung) == ("", "", 0.0, None)


@pytest.mark.parametrize("fault", ["no table", "board", "no length", "no delay", "no flag", "flag a number",
                                   "delay doubled", "length halved"])
def test_a_missing_or_garbled_cable_table_fails(fault):
    model = cable_model()
    table = model["channel"]
    if fault == "no table":
        del model["channel"]
    elif fault == "board":
        table["name"] = "board"
    elif fault == "no length":
        del table["length_m"]
    elif fault == "no delay":
        del table["twinax_delay_s"]
    elif fault == "no flag":
        del table["delay_included"]
    elif fault == "flag a number":
        table["delay_included"] = 1
    elif fault == "delay doubled":
        table["twinax_delay_s"] *= 2
    else:
        table["length_m"] /= 2
    with pytest.raises(measure.MeasurementError):
        lane.twinax_shift(model)


def staircase(symbols, launch, delay, step=1e-12):
    """The PAM4 levels of each symbol held for one UI from launch + delay, with 10 ps edges."""
    time = np.arange(0, launch[-1] + delay + 2 * lane.UI, step)
    index = np.clip(np.floor((time - launch[0] - delay) / lane.UI).astype(int), 0, len(symbols) - 1)
    level = np.where(time < launch[0] + delay, 1.5, np.asarray(symbols)[index])
    kernel = np.ones(10) / 10
    return time, 0.1 * (np.convolve(level, kernel, mode="same") - 1.5)


def test_the_cable_window_is_shifted_by_the_twinax_delay():
    model = cable_model()
    cable = lane.cable_channel(model)
    arrival = 250e-12
    predicted = {"delay": arrival + lane.UI / 2 + cable.shift}
    lead, trail = lane.windows(predicted["delay"] - cable.shift)
    _, sent = transmitter.far_end(lead=lead, trail=trail, start=lane.START, tp="txp", tn="txn")
    symbols = np.array([symbol.level for symbol in sent])
    launch = np.array([symbol.time for symbol in sent])
    centre, sampling, clock_delay = lane.placement(model, predicted, launch, lead, cable)
    assert centre == pytest.approx(arrival + lane.UI / 2, abs=1e-15)
    assert sampling == pytest.approx(lane.START + lead * lane.UI + centre, abs=1e-15)
    assert 150e-12 <= clock_delay < 275e-12
    periods = (sampling - 41e-12 - 12e-12 - clock_delay) / (2 * lane.UI)
    assert periods == pytest.approx(round(periods), abs=1e-6)

    time, volts = staircase(symbols, launch, arrival)
    found = lane.lane_eye(time, volts, symbols, launch, centre, lead)
    assert found["delay"] == pytest.approx(arrival + lane.UI / 2, abs=3e-12)
    assert found["height"] == pytest.approx(0.1, abs=0.005)
    with pytest.raises(measure.MeasurementError):
        lane.lane_eye(time, volts, symbols, launch, predicted["delay"], lead)


def test_the_board_window_is_not_shifted():
    model = cable_model()
    predicted = {"delay": 1.9725e-9}
    launch = lane.START + lane.UI * np.arange(200)
    centre, sampling, _ = lane.placement(model, predicted, launch, 16, lane.BOARD)
    assert centre == predicted["delay"]
    assert sampling == pytest.approx(lane.START + 16 * lane.UI + 1.9725e-9, abs=1e-15)


def test_line_node_of_each_channel_file():
    board = (lane.ROOT / "bench" / "channel.sp").read_text()
    cable = (lane.ROOT / "bench" / "cable.sp").read_text()
    assert lane.line_node(board, "channel") == "bp"
    assert lane.line_node(cable, "cable") == "bp"
    assert lane.line_node(cable, "cable_no_delay") is None
    with pytest.raises(spice.SimulationError, match="no subcircuit cable"):
        lane.line_node(board, "cable")


def test_nodes_between_fitted_ports_take_no_initial_condition():
    board = (lane.ROOT / "bench" / "channel.sp").read_text()
    cable = (lane.ROOT / "bench" / "cable.sp").read_text()
    assert lane.joined_nodes(board, "channel") == set()
    assert lane.joined_nodes(cable, "cable") == {"np", "nn"}
    assert lane.joined_nodes(cable, "cable_no_delay") == {"np", "nn", "bp", "bn"}
    text = """.subckt link tp tn rp rn line_cm=0
* the far end's ports
Xa   tp tn mp mn
+    fit
Xb   mp mn qp qn fit
Rq   qp 0 1meg
Cq   qn rn 1n
Xc   qp qn rp rn fit
.ends link"""
    assert lane.joined_nodes(text, "link") == {"mp", "mn"}


def fake_quiet(monkeypatch, nodes):
    def run(deck, folder, name):
        (Path(folder) / "quiet.ic").write_text("".join(f".ic v({node}) = {value}\n" for node, value in nodes.items()))
    monkeypatch.setattr(lane.spice, "run", run)
    monkeypatch.setattr(lane, "quiet_deck", lambda *arguments: "")


def quiet_nodes(*channel_nodes):
    nodes = {f"xphase_a.n{index}": 0.1 for index in range(120)} | {"padp": 0.45, "xlane.isq": 0.3}
    return nodes | {node: 0.43 + 0.001 * index for index, node in enumerate(channel_nodes)}


def test_quiet_conditions_take_each_channel_line_level(monkeypatch, tmp_path):
    fake_quiet(monkeypatch, quiet_nodes("xchannel.ap", "xchannel.bp"))
    conditions, line = lane.quiet_conditions(tmp_path, "", [], {}, {}, lane.BOARD)
    assert line == pytest.approx(0.431)
    assert ".ic v(xchannel.bp)=0.431" in conditions and "xlane.isq" not in conditions
    cable = lane.cable_channel(cable_model())
    fake_quiet(monkeypatch, quiet_nodes("xchannel.xnear.x1_re_a1", "xchannel.bp", "xchannel.pp"))
    conditions, line = lane.quiet_conditions(tmp_path, "", [], {}, {}, cable)
    assert line == 0.0 and ".ic v(xchannel.xnear.x1_re_a1)=0.43" in conditions
    assert "v(xchannel.bp)" not in conditions and ".ic v(xchannel.pp)=0.432" in conditions


@pytest.mark.parametrize("nodes", [("xchannel.ap",), ()])
def test_quiet_conditions_without_the_channel_fail(monkeypatch, tmp_path, nodes):
    fake_quiet(monkeypatch, quiet_nodes(*nodes))
    with pytest.raises(spice.SimulationError, match="channel"):
        lane.quiet_conditions(tmp_path, "", [], {}, {}, lane.BOARD)
    if not nodes:
        with pytest.raises(spice.SimulationError, match="channel"):
            lane.quiet_conditions(tmp_path, "", [], {}, {}, lane.cable_channel(cable_model()))


def test_decks_place_the_cable_without_its_delay(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    cable = lane.cable_channel(cable_model())
    codes = trained(fe_trim=7, sq_trim=28, ctle_peak=3, ctle2_peak=2)
    offsets = mismatch.offsets(1, 0.02)
    quiet = lane.quiet_deck("* transmitter", [0] * 8, codes, offsets, cable).splitlines()
    deck = lane.lane_deck("* transmitter", [0] * 8, codes, offsets, 175e-12, 12e-9, ["v(slp)"],
                          (".ic v(slp)=0.45", 0.0), cable).splitlines()
    for text in (quiet, deck):
        assert f'.include "{lane.ROOT / "bench" / "cable.sp"}"' in text
        assert not any("channel.sp" in line for line in text)
    assert "Xchannel txp txn padp padn cable_no_delay" in quiet
    assert "Xchannel txp txn padp padn cable_no_delay line_cm=0.000000" in deck
    pins = deck[deck.index("Xlane padp padn ck0 ck180 rst_n iref") + 1].split()
    assert pins[-2:] == lane.bits(logic.CABLE_SQ_REF, 2)
    assert lane.controls(codes, 3)[-2:] == ["vdd", "vdd"] and lane.controls(codes)[-2:] == ["0", "vdd"]


def test_the_cable_runs_at_the_locked_corner_only(monkeypatch):
    monkeypatch.delenv("SIGNOFF_WIRE_SCALE", raising=False)
    assert lane.cable_wanted("ss")
    monkeypatch.setenv("SIGNOFF_WIRE_SCALE", "2.0")
    assert not lane.cable_wanted("ss")
    monkeypatch.setenv("SIGNOFF_WIRE_SCALE", "1.0")
    assert lane.cable_wanted("ss")
