# ============================================================================
# test_transmitter.py   PRBS7 Gray PAM4 far-end bench transmitter
# ============================================================================
import re

import numpy as np
import pytest

from elbrx import spice, transmitter
from elbrx.transmitter import TransmitterError

UI = 62.5e-12

# First 40 bits of x^7 + x^6 + 1 from the all-ones register
FIRST_BITS = "0000001000001100001010001111001000101100"


def pwl_of(text, source):
    """(time, value) pairs of one PWL source in the transmitter's text."""
    body = re.search(rf"(?ms)^{source}\s.*?pwl\((.*?)\)", text).group(1)
    numbers = body.replace("+", " ").split()
    times = [float(value[:-1]) * 1e-12 for value in numbers[0::2]]
    return np.array(times), np.array([float(value) for value in numbers[1::2]])


# ----------------------------------------------------------------------------
# Pattern
# ----------------------------------------------------------------------------

def test_prbs7_first_bits():
    assert "".join(map(str, transmitter.prbs7(40))) == FIRST_BITS


def test_prbs7_recurrence_and_period():
    bits = transmitter.prbs7(400)
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 400))
    assert np.array_equal(bits[:127], bits[127:254])
    windows = {tuple(bits[n:n + 7]) for n in range(127)}
    assert len(windows) == 127 and bits[:127].sum() == 64


def test_gray_mapping_takes_msb_first():
    assert transmitter.gray_symbols([0, 0, 0, 1, 1, 1, 1, 0]).tolist() == [0, 1, 2, 3]
    assert transmitter.gray_symbols([1, 0, 0, 1]).tolist() == [3, 1]


def test_pattern_is_127_symbols_from_254_bits():
    symbols = transmitter.pattern()
    bits = transmitter.prbs7(254)
    assert symbols.size == 127
    assert symbols[:4].tolist() == transmitter.gray_symbols(bits[:8]).tolist() == [0, 0, 0, 3]
    assert np.bincount(symbols).tolist() == [31, 32, 32, 32]


def test_level_values():
    assert transmitter.level_voltage([0, 1, 2, 3]) == pytest.approx([-0.25, -0.25 / 3, 0.25 / 3, 0.25])


# ----------------------------------------------------------------------------
# Bench source
# ----------------------------------------------------------------------------

def test_symbols_sent_and_their_times():
    _, sent = transmitter.far_end(lead=5, trail=3, start=100e-12)
    pattern = transmitter.pattern()
    assert len(sent) == 5 + 127 + 3
    assert [symbol.index for symbol in sent[:6]] == [-5, -4, -3, -2, -1, 0]
    assert [symbol.level for symbol in sent[:5]] == pattern[-5:].tolist()
    assert [symbol.level for symbol in sent[5:132]] == pattern.tolist()
    assert [symbol.level for symbol in sent[132:]] == pattern[:3].tolist()
    assert sent[5].time == pytest.approx(100e-12 + 5 * UI)
    assert np.allclose(np.diff([symbol.time for symbol in sent]), UI)
    assert all(transmitter.GRAY[(symbol.msb, symbol.lsb)] == symbol.level for symbol in sent)


def test_pwl_edges_at_stated_times():
    text, sent = transmitter.far_end(lead=4, trail=2, start=100e-12, edge=15e-12)
    times, plus = pwl_of(text, "Vtxp")
    _, minus = pwl_of(text, "Vtxn")
    assert np.all(np.diff(times) > 0)
    assert np.allclose(plus + minus, 2 * transmitter.COMMON_MODE)
    assert plus[0] == pytest.approx(transmitter.COMMON_MODE)

    launched = transmitter.level_voltage([symbol.level for symbol in sent])
    for j in (0, 1, 7, 40, 100):
        before = launched[j - 1] if j else 0.0
        if launched[j] == before:
            continue
        middle = sent[j].time
        step = launched[j] - before
        assert np.interp(middle, times, plus) == pytest.approx(
            transmitter.COMMON_MODE + before + 0.5 * step, abs=1e-6)
        twenty = np.interp(middle - 7.5e-12, times, plus) - transmitter.COMMON_MODE - before
        eighty = np.interp(middle + 7.5e-12, times, plus) - transmitter.COMMON_MODE - before
        assert twenty / step == pytest.approx(0.2, abs=1e-3)
        assert eighty / step == pytest.approx(0.8, abs=1e-3)
    for j in range(len(sent)):
        centre = sent[j].time + UI / 2
        assert np.interp(centre, times, plus) - transmitter.COMMON_MODE == pytest.approx(launched[j], abs=1e-6)


def test_levels_launched_into_matched_loads(tmp_path):
    text, sent = transmitter.far_end(lead=2, trail=0)
    deck = "\n".join(["* transmitter into 50 ohm loads", text,
                      "Rlp  tp  0  50", "Rln  tn  0  50",
                      ".tran 0.5p 1.5n",
                      ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
                      "linearize v(tp) v(tn)", "let vd = v(tp) - v(tn)", "wrdata tx.txt vd", ".endc", ".end", ""])
    spice.run(deck, tmp_path, name="tx")
    table = spice.read_table(tmp_path / "tx.txt")
    for symbol in sent[2:18]:
        measured = np.interp(symbol.time + 0.7 * UI, table["time"], table["vd"])
        assert measured == pytest.approx(transmitter.level_voltage(symbol.level), abs=2e-3)


@pytest.mark.parametrize("arguments", [
    {"lead": -1}, {"trail": 2.5}, {"lead": True}, {"edge": 0.0}, {"edge": 40e-12},
    {"ui": -62.5e-12}, {"start": -1e-12}, {"start": 10e-12}, {"seed": 0}, {"seed": 128}, {"tp": "t p"},
])
def test_wrong_argument_fails(arguments):
    with pytest.raises(TransmitterError):
        transmitter.far_end(**arguments)


def test_garbled_bits_fail():
    with pytest.raises(TransmitterError):
        transmitter.gray_symbols([0, 1, 1])
    with pytest.raises(TransmitterError):
        transmitter.gray_symbols([0, 2])
    with pytest.raises(TransmitterError):
        transmitter.level_voltage([4])
