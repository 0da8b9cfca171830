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
from elbrx import measure, mismatch  # noqa: E402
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


def test_control_pins_follow_the_trained_codes():
    nets = lane.controls({"fe_trim": 0b100101, "sq_trim": 0b000011, "ctle_peak": 2})
    assert len(nets) == 19
    assert nets[:6] == ["vdd", "0", "vdd", "0", "0", "vdd"]
    # ctle_peak 2: pk0 low, pk1 high
    assert nets[6:8] == ["0", "vdd"]
    assert nets[8:11] == ["vss"] * 3
    assert nets[11:17] == ["vdd", "vdd", "0", "0", "0", "0"]
    assert nets[17:] == ["0", "vdd"]
    with pytest.raises(FrontEndError):
        lane.controls({"fe_trim": 64, "sq_trim": 0, "ctle_peak": 2})


def test_control_pins_take_the_kept_peaking_code():
    assert lane.controls({"fe_trim": 0, "sq_trim": 0, "ctle_peak": 3})[6:8] == ["vdd", "vdd"]
    assert lane.controls({"fe_trim": 0, "sq_trim": 0, "ctle_peak": 1})[6:8] == ["vdd", "0"]
    with pytest.raises(FrontEndError):
        lane.controls({"fe_trim": 0, "sq_trim": 0, "ctle_peak": 4})
    with pytest.raises(KeyError):
        lane.controls({"fe_trim": 0, "sq_trim": 0})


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
    trained = {"fe_trim": 7, "sq_trim": 28, "ctle_peak": 3}
    deck = lane.lane_deck("* transmitter", [0] * 8, trained, mismatch.offsets(1, 0.02),
                          175e-12, 12e-9, probes, (".ic v(slp)=0.45", 0.45)).splitlines()
    assert deck[deck.index("Xlane padp padn ck0 ck180 rst_n iref") + 1] == "+ " + " ".join(lane.controls(trained))
    assert ".save v(slp) i(vdd) v(a_msb0)" in deck
    assert "wrdata lane.txt v(slp) i(vdd) v(a_msb0)" in deck
    assert ".tran 1p 1.2000e-08 0 1.25e-12 uic" in deck
    assert deck.index(".save v(slp) i(vdd) v(a_msb0)") < deck.index(".tran 1p 1.2000e-08 0 1.25e-12 uic")
