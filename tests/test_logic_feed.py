# ============================================================================
# test_logic_feed.py   the closed loop's buses to elbrx_feed
# ============================================================================
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

import harness  # noqa: E402
import loop  # noqa: E402
from elbrx.model import frontend  # noqa: E402

FEED  = (ROOT / "tb" / "elbrx_feed.sv").read_text()
PORTS = {name: int(top) + 1 if top else 1 for top, name in re.findall(
    r"^\s*(?:input|output)\s+logic\s+(?:\[(\d+):0\]\s+)?(\w+)", (ROOT / "rtl" / "elbrx_logic.sv").read_text(),
    re.MULTILINE)}


def seen_fields():
    """(port, width) of the seen bus, most significant first, as elbrx_feed.sv concatenates them."""
    body = re.search(r"wire\s+\[(\d+):0\]\s+seen\s*=\s*\{(.*?)\};", FEED, re.DOTALL)
    assert body, "elbrx_feed.sv has no seen bus"
    names = re.findall(r"elbrx_logic\.(\w+)", body.group(2))
    assert sum(PORTS[name] for name in names) == int(body.group(1)) + 1
    return [(name, PORTS[name]) for name in names]


def pack(values):
    word = 0
    for name, width in seen_fields():
        word = word << width | values[name] & ((1 << width) - 1)
    return word


def thr_code(codes):
    return sum((code & 0x1FF) << (9 * index) for index, code in enumerate(codes))


@pytest.mark.parametrize("flags", [(1, 0, 1), (0, 1, 0)])
def test_seen_bus_decodes_every_field(flags):
    codes = [-256, 255, -1, 0, 1, 100, -100, 37]
    values = {"thr_code": thr_code(codes), "fe_trim": 64 | 23, "sq_trim": 22, "sq_ref": 1, "cal_slc": flags[0],
              "cal_fe": flags[1], "cal_sq": flags[2], "ctle_peak": 2, "ctle2_peak": 3, "oob_detect": flags[0],
              "oob_class": flags[1], "trained": flags[2]}
    word = pack(values)
    found = loop.seen_controls(word)
    assert found.thr_code == codes
    assert (frontend.trim_value(found.fe_trim), found.sq_trim, found.sq_ref, found.ctle_peak) == (-23, 22, 1, 2)
    assert getattr(found, "ctle2_peak", None) == (3 if loop.SECOND_STAGE else None)
    assert (found.cal_slc, found.cal_fe, found.cal_sq) == tuple(bool(flag) for flag in flags)
    assert loop.seen_flags(word) == flags


def test_seen_bus_keeps_the_two_peaking_codes_apart():
    found = loop.seen_controls(pack(dict.fromkeys(PORTS, 0) | {"ctle_peak": 1, "ctle2_peak": 2}))
    assert found.ctle_peak == 1 and getattr(found, "ctle2_peak", 2) == 2


def test_seen_bus_keeps_codes_in_slicer_order():
    forward = loop.seen_controls(pack(dict.fromkeys(PORTS, 0) | {"thr_code": thr_code(range(8))}))
    backward = loop.seen_controls(pack(dict.fromkeys(PORTS, 0) | {"thr_code": thr_code(range(7, -1, -1))}))
    assert forward.thr_code == list(range(8)) and backward.thr_code == list(range(7, -1, -1))


def test_feed_depth_and_entry_match_the_loop():
    depth = re.search(r"localparam int DEPTH\s*=\s*(\d+);", FEED)
    entry = re.search(r"localparam int ENTRY\s*=\s*(\d+);", FEED)
    assert depth and entry
    assert (int(depth.group(1)), int(entry.group(1))) == (loop.DEPTH, loop.ENTRY)
    assert re.search(r"logic\s+\[DEPTH \* ENTRY \+ 23:0\]\s+load;", FEED)


def test_load_bus_matches_the_slices_that_elbrx_feed_drives():
    # entry i's word k at bits 97 i + 24 (k - 1), its squelch decision at bit 97 i + 96
    assert re.findall(r"load\[ENTRY \* index(?: \+ (\d+))? \+: 24\]", FEED) == ["", "24", "48", "72"]
    assert "load[ENTRY * index + 96]" in FEED and "load[DEPTH * ENTRY +: 24]" in FEED
    entries = [(index % 2, [(index, 0x10 + later, 0x80 | later) for later in range(1, 5)])
               for index in range(loop.DEPTH)]
    load = loop.feed_load((0x01, 0x02, 0x03), entries)
    assert load >> (loop.DEPTH * loop.ENTRY) == 0x030201
    for index, (decision, words) in enumerate(entries):
        entry = load >> (loop.ENTRY * index) & ((1 << loop.ENTRY) - 1)
        assert entry >> 96 == decision
        for later, (msb, lsb, err) in enumerate(words):
            assert entry >> (24 * later) & 0xFFFFFF == msb | lsb << 8 | err << 16
    assert loop.feed_load((0, 0, 0), entries[:3]) == load & ((1 << (3 * loop.ENTRY)) - 1)
    for wrong in ([], entries + entries[:1]):
        with pytest.raises(ValueError):
            loop.feed_load((0, 0, 0), wrong)
    assert re.search(r"next < count", FEED) and re.search(r"logic\s+\[4:0\]\s+count;", FEED)


def test_case_settings_from_one_case_or_from_a_group(monkeypatch, tmp_path):
    path = tmp_path / "settings.json"
    monkeypatch.setenv(harness.SETTINGS, str(path))
    path.write_text('{"seed": 4}')
    assert harness.settings("training_run") == {"seed": 4}
    path.write_text('{"cases": {"training_run": {"seed": 5}, "calibration_run": {"seed": 6}}}')
    assert harness.settings("training_run") == {"seed": 5}
    assert harness.settings("calibration_run") == {"seed": 6}
    assert harness.settings("other") == {}


# ---- registers that firmware writes ------------------------------------------

def firmware_writes(monkeypatch, options, control, writes=None):
    """CONTROL writes that write_firmware_registers makes from options, CONTROL reading control."""
    import asyncio
    writes = [] if writes is None else writes

    async def read(dut, address):
        assert address == harness.CONTROL
        return control

    async def write(dut, address, value):
        writes.append((address, value))
    monkeypatch.setattr(harness, "read", read)
    monkeypatch.setattr(harness, "write", write)
    fields = asyncio.run(harness.write_firmware_registers(None, options))
    return fields, writes


# reset value with a restart pending: sq_ref 2, OOB mode 1, pair count 4, first rung 2
CONTROL_WORD = 1 | 2 << 3 | 1 << 5 | 4 << 6 | 2 << 11


def test_first_rung_goes_to_bits_13_to_11_alone(monkeypatch):
    fields, writes = firmware_writes(monkeypatch, {"first_rung": 5, "params": "p.toml"}, CONTROL_WORD)
    assert fields == {"first_rung": 5}
    assert writes == [(harness.CONTROL, CONTROL_WORD & ~1 & ~(7 << 11) | 5 << 11)]
    assert harness.control(writes[0][1]) == {"sq_ref": 2, "oob_mode": 1, "peak_fixed": False, "first_rung": 5}


def test_squelch_reference_goes_to_bits_4_to_3_alone(monkeypatch):
    _, writes = firmware_writes(monkeypatch, {"sq_ref": 1}, CONTROL_WORD)
    assert harness.control(writes[0][1]) == {"sq_ref": 1, "oob_mode": 1, "peak_fixed": False, "first_rung": 2}
    assert writes[0][1] >> 6 & 15 == 4 and not writes[0][1] & 1
    _, writes = firmware_writes(monkeypatch, {"sq_ref": 0, "first_rung": 0}, CONTROL_WORD)
    assert harness.control(writes[0][1])["sq_ref"] == 0 and harness.control(writes[0][1])["first_rung"] == 0


def test_no_register_option_writes_nothing(monkeypatch):
    assert firmware_writes(monkeypatch, {"params": "p.toml"}, CONTROL_WORD) == ({}, [])


@pytest.mark.parametrize("options", [{"first_rung": 7}, {"first_rung": -1}, {"sq_ref": 4}, {"sq_ref": "1"},
                                     {"first_rung": 3, "sq_ref": 9}])
def test_register_option_out_of_range_fails_before_a_write(monkeypatch, options):
    writes = []
    with pytest.raises(harness.logic.LogicError):
        firmware_writes(monkeypatch, options, CONTROL_WORD, writes)
    assert not writes
