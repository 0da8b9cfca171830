# ============================================================================
# test_pin_timing.py   clock and data timing at the logic's pins
# ============================================================================
import numpy as np
import pytest

from elbrx import pin_timing

STEP   = 1e-12
SUPPLY = 0.7
EDGE   = 20e-12        # 0 to 100% ramp, so 16 ps from 10 to 90%


def square(time, period, delay, duty=0.5):
    """A clock of real edges: EDGE-long ramps starting at delay + k * period."""
    phase = np.mod(time - delay, period)
    high = duty * period
    volts = np.where(phase < high, 1.0, 0.0)
    volts = np.where(phase < EDGE, phase / EDGE, volts)
    volts = np.where((phase >= high) & (phase < high + EDGE), 1 - (phase - high) / EDGE, volts)
    return SUPPLY * volts


def table(divider=80e-12, early=300e-12, late=360e-12, order=(0, 1)):
    """CK2G at 2 GHz from 10 ps, CKW a quarter of it `divider` later, data pins toggling each CK2G cycle."""
    time = np.arange(0, 6e-9, STEP)
    found = {"time": time, "vdd": np.full_like(time, SUPPLY),
             "ck2_0": square(time, 500e-12, 10e-12),
             "ckw": square(time, 2000e-12, 10e-12 + divider)}
    delays = (early, late)
    for number, name in enumerate(pin_timing.DATA_PINS):
        delay = delays[order[0]] if number < 4 else delays[order[1]]
        found[name] = square(time, 1000e-12, 10e-12 + delay)
    return found


def test_crossings_of_a_ramp():
    time = np.arange(0, 100e-12, STEP)
    volts = np.clip((time - 30e-12) / 40e-12, 0, 1) * SUPPLY
    assert pin_timing.crossings(time, volts, SUPPLY / 2) == pytest.approx([50e-12], abs=0.01e-12)
    assert len(pin_timing.crossings(time, volts, SUPPLY / 2, rising=False)) == 0


def test_transitions_of_a_known_edge():
    time = np.arange(0, 2e-9, STEP)
    slews = pin_timing.transitions(time, square(time, 500e-12, 10e-12), SUPPLY, 0)
    assert len(slews) == 8
    assert slews == pytest.approx(0.8 * EDGE, abs=0.05e-12)


def test_divider_and_data_delays():
    found = pin_timing.pin_timing(table(), 1e-9)
    assert found["ckw_delay_min"] == pytest.approx(80, abs=0.2)
    assert found["ckw_delay_max"] == pytest.approx(80, abs=0.2)
    assert found["data_delay_min"] == pytest.approx(300, abs=0.5)
    assert found["data_delay_max"] == pytest.approx(360, abs=0.5)
    assert found["clock_slew"] == pytest.approx(16, abs=0.2)
    assert found["data_slew"] == pytest.approx(16, abs=0.2)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_earliest_and_latest_pins_in_either_order(order):
    found = pin_timing.pin_timing(table(order=order), 1e-9)
    assert found["data_delay_min"] == pytest.approx(300, abs=0.5)
    assert found["data_delay_max"] == pytest.approx(360, abs=0.5)


def test_a_doubled_divider_delay_reads_double():
    assert pin_timing.pin_timing(table(divider=160e-12), 1e-9)["ckw_delay_max"] == pytest.approx(160, abs=0.2)


def test_delay_counts_from_rising_clock_edges():
    # a data edge 100 ps after a rising CK2G edge sits 350 ps after its falling one
    found = pin_timing.pin_timing(table(early=100e-12, late=100e-12), 1e-9)
    assert found["data_delay_max"] == pytest.approx(100, abs=0.5)


def test_missing_waveform_fails():
    broken = table()
    del broken["ckw"]
    with pytest.raises(pin_timing.PinTimingError, match="ckw"):
        pin_timing.pin_timing(broken, 1e-9)


def test_idle_pin_fails():
    broken = table()
    broken["p1q2"] = np.zeros_like(broken["time"])
    with pytest.raises(pin_timing.PinTimingError, match="p1q2"):
        pin_timing.pin_timing(broken, 1e-9)


def test_garbled_waveform_fails():
    broken = table()
    broken["ck2_0"][100] = np.nan
    with pytest.raises(pin_timing.PinTimingError):
        pin_timing.pin_timing(broken, 1e-9)


def test_edge_before_every_clock_fails():
    with pytest.raises(pin_timing.PinTimingError, match="no clock edge"):
        pin_timing.since_edge([5e-12], [10e-12, 510e-12])
