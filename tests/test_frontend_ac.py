# ============================================================================
# test_frontend_ac.py   two-stage front-end figures and ctle2 polarity
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

import frontend_ac  # noqa: E402
from elbrx import spice  # noqa: E402

FREQUENCY = np.logspace(7, 11, 401)


def stage(f, dc=1.0, zero=2e9, pole=12e9, output=20e9):
    """One zero, two poles: the shape of a degenerated stage."""
    s = 1j * f
    return np.abs(dc * (1 + s / zero) / ((1 + s / pole) * (1 + s / output)))


def dense_peak(function):
    f = np.logspace(9, 11, 200001)
    return f[np.argmax(function(f))] / 1e9


# ----------------------------------------------------------------------------
# Response figures
# ----------------------------------------------------------------------------

def test_figures_of_a_known_stage():
    found = frontend_ac.curve_figures(FREQUENCY, stage(FREQUENCY, dc=0.5))
    assert found["dc_db"] == pytest.approx(20 * np.log10(0.5), abs=0.01)
    assert found["boost_db"] == pytest.approx(20 * np.log10(stage(8e9) / stage(1e7)), abs=0.01)
    assert found["peak_ghz"] == pytest.approx(dense_peak(stage), rel=0.003)


def test_boost_of_a_low_pass_is_negative():
    found = frontend_ac.curve_figures(FREQUENCY, 1 / np.abs(1 + 1j * FREQUENCY / 8e9))
    assert found["boost_db"] == pytest.approx(-3.01, abs=0.01)


def test_peak_lies_between_grid_points():
    coarse = np.logspace(7, 11, 61)

    def bump(f):
        return stage(f, zero=1e9, pole=9.3e9, output=9.3e9)

    found = frontend_ac.curve_figures(coarse, bump(coarse))
    assert found["peak_ghz"] == pytest.approx(dense_peak(bump), rel=0.02)
    assert abs(found["peak_ghz"] - coarse[np.argmax(bump(coarse))] / 1e9) > 0.05


def test_figures_reject_garbled_curves():
    with pytest.raises(ValueError):
        frontend_ac.curve_figures(FREQUENCY, -stage(FREQUENCY))
    with pytest.raises(ValueError):
        frontend_ac.curve_figures(FREQUENCY[::-1], stage(FREQUENCY))
    with pytest.raises(ValueError):
        frontend_ac.curve_figures(FREQUENCY, stage(FREQUENCY)[:-1])
    with pytest.raises(ValueError):
        frontend_ac.curve_figures(FREQUENCY[:200], stage(FREQUENCY[:200]))


# ----------------------------------------------------------------------------
# Ladder figures
# ----------------------------------------------------------------------------

def boost_table(smallest_at, smallest=0.2):
    table = {(ctle, ctle2): 3.0 * ctle + 2.0 * ctle2 for ctle, ctle2 in frontend_ac.PAIRS}
    ctle, ctle2 = smallest_at
    for code in range(ctle2 + 1, 4):
        table[(ctle, code)] += smallest - 2.0
    return table


@pytest.mark.parametrize("where", [(0, 0), (3, 2), (1, 1)])
def test_smallest_rise_is_found_wherever_it_lies(where):
    assert frontend_ac.smallest_rise(boost_table(where)) == pytest.approx(0.2)


def test_smallest_rise_reads_a_fall_as_negative():
    assert frontend_ac.smallest_rise(boost_table((2, 1), smallest=-0.5)) == pytest.approx(-0.5)


def test_smallest_rise_rejects_a_missing_or_garbled_table():
    table = boost_table((0, 0))
    del table[(2, 3)]
    with pytest.raises(ValueError):
        frontend_ac.smallest_rise(table)
    table = boost_table((0, 0))
    table[(1, 1)] = float("nan")
    with pytest.raises(ValueError):
        frontend_ac.smallest_rise(table)


# ----------------------------------------------------------------------------
# Saturation margin
# ----------------------------------------------------------------------------

def test_saturation_margin_takes_the_worse_device_in_either_order():
    assert frontend_ac.saturation_margin([0.20, 0.18], [0.10, 0.12]) == pytest.approx(0.06)
    assert frontend_ac.saturation_margin([0.18, 0.20], [0.12, 0.10]) == pytest.approx(0.06)
    assert frontend_ac.saturation_margin([0.10, 0.20], [0.12, 0.10]) == pytest.approx(-0.02)


def test_saturation_margin_rejects_missing_or_garbled_values():
    with pytest.raises(ValueError):
        frontend_ac.saturation_margin([0.2], [0.1])
    with pytest.raises(ValueError):
        frontend_ac.saturation_margin([0.2, float("nan")], [0.1, 0.1])
    with pytest.raises(ValueError):
        frontend_ac.saturation_margin([0.2, 0.2], [0.1, 0.0])


# ----------------------------------------------------------------------------
# Trim ports of the gain stage
# ----------------------------------------------------------------------------

def test_trim_pins_follow_the_subcircuit_line():
    six = ".subckt cml_gain inp inn outp outn t0 t1 t2 t3 t4 t5 cal ibias vdd vss os_in=0\n"
    seven = ".SUBCKT cml_gain inp inn outp outn t0 t1 t2\n+ t3 t4 t5 t6 cal ibias vdd vss os_in=0\n"
    assert frontend_ac.trim_pins(six) == ["t0", "t1", "t2", "t3", "t4", "t5"]
    assert frontend_ac.trim_pins(seven) == ["t0", "t1", "t2", "t3", "t4", "t5", "t6"]


def test_trim_pins_reject_a_missing_or_garbled_line():
    with pytest.raises(ValueError):
        frontend_ac.trim_pins(".subckt ctle inp inn outp outn pk0 pk1 cal ibias vdd vss\n")
    with pytest.raises(ValueError):
        frontend_ac.trim_pins(".subckt cml_gain inp inn outp outn cal ibias vdd vss\n")


# ----------------------------------------------------------------------------
# ctle2 on transistors
# ----------------------------------------------------------------------------

def test_ctle2_offset_polarity_and_output_common_mode(tmp_path):
    body = ("Vdd vdd 0 {vdd}\nIref vdd iref 20u\nXbias iref ictle icml isq vdd 0 bias\n"
            "Vi ci 0 {0.68*vdd}\n"
            "Xo ci ci op on 0 0 ictle vdd 0 ctle2 os_in=0.02\n"
            "Xz ci ci zp zn 0 0 ictle vdd 0 ctle2\n")
    control = ("op\nlet offset_out = v(op)-v(on)\nlet zero_out = v(zp)-v(zn)\nlet common = (v(zp)+v(zn))/2\n"
               "print offset_out zero_out common\n")
    deck = (f"* ctle2 polarity\n{spice.header('tt')}{spice.netlist(['ctle2', 'bias'])}{body}"
            f".control\n{control}.endc\n.end\n")
    found = spice.measures(spice.run(deck, tmp_path))
    # about unity gain, so 20 mV of positive input offset reads near -20 mV at zero input
    assert -26e-3 < found["offset_out"] < -14e-3
    assert abs(found["zero_out"]) < 1e-4
    assert found["common"] == pytest.approx(0.68 * 0.70, abs=0.015)
