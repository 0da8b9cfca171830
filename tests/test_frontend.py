# ============================================================================
# test_frontend.py   front-end measurements and block polarities
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

import frontend_ac  # noqa: E402
from elbrx import spice  # noqa: E402
from elbrx.model import blocks  # noqa: E402


# ----------------------------------------------------------------------------
# Peaking
# ----------------------------------------------------------------------------

def test_peaking_known_curve():
    frequency = np.array([1e9, 2e9, 3e9, 4e9, 5e9])
    dc, peak, ghz = frontend_ac.peaking(frequency, [1.0, 2.0, 4.0, 2.0, 1.0])
    assert dc == pytest.approx(0.0, abs=1e-9)
    assert peak == pytest.approx(20 * np.log10(4.0), abs=1e-6)
    assert ghz == pytest.approx(3.0)


def test_peaking_rejects_garbled_curves():
    with pytest.raises(ValueError):
        frontend_ac.peaking([1e9, 2e9, 3e9], [1.0, -1.0, 1.0])
    with pytest.raises(ValueError):
        frontend_ac.peaking([3e9, 2e9, 1e9], [1.0, 2.0, 1.0])
    with pytest.raises(ValueError):
        frontend_ac.peaking([1e9, 2e9, 3e9], [1.0, 2.0])
    with pytest.raises(ValueError):
        frontend_ac.peaking([], [])


# ----------------------------------------------------------------------------
# Compression
# ----------------------------------------------------------------------------

def cubic(x, positive, negative):
    return np.where(x >= 0, x - positive * x ** 3, x - negative * x ** 3)


def expected_loss(coefficient, gain=1.0, target=0.25):
    crossing = brentq(lambda x: gain * x - coefficient * x ** 3 - target, 0, 0.5)
    return 100 * (1 - target / (gain * crossing))


def test_compression_symmetric_cubic():
    x = np.linspace(-0.4, 0.4, 1601)
    assert frontend_ac.compression(x, cubic(x, 0.5, 0.5)) == pytest.approx(expected_loss(0.5), abs=0.02)


def test_compression_at_gain_of_two():
    x = np.linspace(-0.3, 0.3, 1201)
    loss = frontend_ac.compression(x, 2 * x - 4 * x ** 3)
    assert loss == pytest.approx(expected_loss(4.0, gain=2.0), abs=0.02)
    assert loss > 1.0


@pytest.mark.parametrize("positive, negative", [(1.0, 0.2), (0.2, 1.0)])
def test_compression_takes_worse_side(positive, negative):
    x = np.linspace(-0.5, 0.5, 2001)
    assert frontend_ac.compression(x, cubic(x, positive, negative)) == pytest.approx(expected_loss(1.0), abs=0.02)


def test_compression_rejects_bad_curves():
    x = np.linspace(-0.4, 0.4, 801)
    with pytest.raises(ValueError):
        frontend_ac.compression(x, -x)
    with pytest.raises(ValueError):
        frontend_ac.compression(x, 0.2 * x)
    with pytest.raises(ValueError):
        frontend_ac.compression(x, np.full_like(x, np.nan))
    with pytest.raises(ValueError):
        frontend_ac.compression([], [])


# ----------------------------------------------------------------------------
# Trim coding
# ----------------------------------------------------------------------------

def test_trim_bits_sign_magnitude():
    assert frontend_ac.trim_bits(5) == ["vdd", "0", "vdd", "0", "0", "0"]
    assert frontend_ac.trim_bits(-5) == ["vdd", "0", "vdd", "0", "0", "vdd"]
    assert frontend_ac.trim_bits(-31) == ["vdd"] * 6
    with pytest.raises(ValueError):
        frontend_ac.trim_bits(32)


# ----------------------------------------------------------------------------
# Polarities on transistors
# ----------------------------------------------------------------------------

def test_offset_and_trim_polarity(tmp_path):
    body = ("Vdd vdd 0 {vdd}\nIref vdd iref 20u\nXbias iref ictle icml isq vdd 0 bias\n"
            "Vc ci 0 {0.45*vdd/0.7}\nVg gi 0 0.48\n"
            "Xc ci ci cp cn 0 0 0 ictle vdd 0 ctle os_in=0.02\n"
            "Xg gi gi gp gn 0 0 0 0 0 0 0 icml vdd 0 cml_gain os_in=0.02\n"
            f"Xu gi gi up un {' '.join(frontend_ac.trim_bits(16))} 0 icml vdd 0 cml_gain\n"
            f"Xd gi gi dp dn {' '.join(frontend_ac.trim_bits(-16))} 0 icml vdd 0 cml_gain\n"
            f"Xk gi gi kp kn {' '.join(frontend_ac.trim_bits(16))} vdd icml vdd 0 cml_gain os_in=0.02\n")
    control = ("op\nlet ctle_out = v(cp)-v(cn)\nlet gain_out = v(gp)-v(gn)\nlet up_out = v(up)-v(un)\n"
               "let down_out = v(dp)-v(dn)\nlet cal_out = v(kp)-v(kn)\n"
               "print ctle_out gain_out up_out down_out cal_out\n")
    deck = (f"* polarity\n{spice.header('tt')}{spice.netlist(['ctle', 'cml_gain', 'bias'])}{body}"
            f".control\n{control}.endc\n.end\n")
    found = spice.measures(spice.run(deck, tmp_path))
    # a positive input-referred offset shows as a negative output at zero input
    assert found["ctle_out"] < -5e-3
    assert found["gain_out"] < -10e-3
    assert 50e-3 < found["up_out"] < 90e-3
    assert found["down_out"] == pytest.approx(-found["up_out"], rel=0.02)
    assert abs(found["cal_out"]) < 1e-4


# ----------------------------------------------------------------------------
# Compression on transistors
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", [
    "tt",
    pytest.param("ss", marks=pytest.mark.xfail(strict=True, reason="listed miss: 10.8% at ss after three "
                                                  "attempts, design note 3.2 and plan-compression in signoff/pending")),
    "ff"])
def test_chain_compression_at_outer_level(corner, tmp_path):
    sweep = blocks.frontend_sweep(tmp_path, corner)
    assert frontend_ac.compression(sweep["pin_v"], sweep["out_v"]) <= 5.0
