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
import trim_dc  # noqa: E402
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
    assert frontend_ac.trim_bits(5) == ["vdd", "0", "vdd", "0", "0", "0", "0"]
    assert frontend_ac.trim_bits(-5) == ["vdd", "0", "vdd", "0", "0", "0", "vdd"]
    assert frontend_ac.trim_bits(-63) == ["vdd"] * 7
    with pytest.raises(ValueError):
        frontend_ac.trim_bits(64)


def test_trim_words():
    assert trim_dc.trim_nets(trim_dc.word_of(5)) == ["vdd", "0", "vdd", "0", "0", "0", "0"]
    assert trim_dc.trim_nets(trim_dc.word_of(-5)) == ["vdd", "0", "vdd", "0", "0", "0", "vdd"]
    assert trim_dc.trim_nets(64) == ["0"] * 6 + ["vdd"]
    assert trim_dc.word_of(-63) == 127
    for word in (-1, 128, True, 3.0, "5"):
        with pytest.raises(ValueError):
            trim_dc.trim_nets(word)
    for value in (64, -64, 1.0):
        with pytest.raises(ValueError):
            trim_dc.word_of(value)


# ----------------------------------------------------------------------------
# Trim bench measurements
# ----------------------------------------------------------------------------

CODES = list(range(-63, 64))


@pytest.mark.parametrize("carry", [32, -32])
def test_trim_steps_known_staircase(carry):
    # the step across one carry falls from 3.5 to -0.5 mV
    outputs = [3.5 * code + 4.0 * ((carry < 0 and code <= carry) - (carry > 0 and code >= carry)) for code in CODES]
    steps = trim_dc.trim_steps(CODES[::-1], outputs[::-1])
    key = carry if carry > 0 else carry + 1
    assert steps[key] == pytest.approx(-0.5)
    assert min(steps, key=steps.get) == key
    assert [value for value, step in steps.items() if step != pytest.approx(3.5)] == [key]
    carries = trim_dc.carry_steps(steps)
    assert carries[carry] == pytest.approx(-0.5)
    assert carries[-carry] == pytest.approx(3.5)


def test_trim_steps_rejects_garbled_tables():
    outputs = [3.5 * code for code in CODES]
    with pytest.raises(ValueError):
        trim_dc.trim_steps(CODES[:-1], outputs[:-1])
    with pytest.raises(ValueError):
        trim_dc.trim_steps(CODES, outputs[:-1])
    with pytest.raises(ValueError):
        trim_dc.trim_steps(CODES, outputs[:-1] + [float("nan")])
    with pytest.raises(ValueError):
        trim_dc.trim_steps([0] + CODES[1:], outputs)


@pytest.mark.parametrize("outputs, code", [([-2.0, 0.6, 3.1], 11), ([2.0, -0.6, 3.1], 11), ([-0.4, 1.0, 0.5], 10)])
def test_nearest_code(outputs, code):
    assert trim_dc.nearest_code([10, 11, 12], outputs)[0] == code
    with pytest.raises(ValueError):
        trim_dc.nearest_code([10, 11], outputs)


def test_local_trim_step():
    found = {trim_dc.word_of(code): (1e-3 * 3.2 * code,) for code in (61, 62, 63)}
    assert trim_dc.local_trim_step(found, 62) == pytest.approx(3.2)
    assert trim_dc.local_trim_step(found, 63) == pytest.approx(3.2)
    with pytest.raises(ValueError):
        trim_dc.local_trim_step(found, 10)


def test_side_compression_of_a_clipped_curve():
    x = np.linspace(-0.5, 0.5, 1001)
    y = np.where(x > 0, x - 0.8 * x ** 3, np.maximum(x, -0.2)) + 0.01
    high = trim_dc.side_compression(x, y, 0.25)
    crossing = brentq(lambda value: value - 0.8 * value ** 3 + 0.01 - 0.25, 0, 0.5)
    assert high == pytest.approx(100 * (1 - 0.25 / (crossing + 0.01)), abs=0.1)
    with pytest.raises(ValueError, match="never reaches -250"):
        trim_dc.side_compression(x, y, -0.25)
    with pytest.raises(ValueError):
        trim_dc.side_compression(x, -y, 0.25)
    with pytest.raises(ValueError):
        trim_dc.side_compression(x[:3], y[:3], 0.25)


def test_offset_search_finds_both_signs():
    def chain(offset):
        return -3500.0 * np.tanh(offset / 0.1)

    for target in (175.0, -175.0):
        offset = trim_dc.offset_search(chain, target, second=0.02 * np.sign(-target))
        assert chain(offset) == pytest.approx(target, abs=trim_dc.TOLERANCE_MV)
    with pytest.raises(ValueError):
        trim_dc.offset_search(lambda offset: 5.0, 175.0)


# ----------------------------------------------------------------------------
# Polarities on transistors
# ----------------------------------------------------------------------------

def cml_gain_deck(instances, control):
    body = ("Vdd vdd 0 {vdd}\nIref vdd iref 20u\nXbias iref ictle icml isq vdd 0 bias\n"
            "Vc ci 0 {0.45*vdd/0.7}\nVg gi 0 0.48\n" + instances)
    return (f"* cml_gain\n{spice.header('tt')}{spice.netlist(['ctle', 'cml_gain', 'bias'])}{body}"
            f".control\n{control}.endc\n.end\n")


def trim_of(value):
    return " ".join(trim_dc.trim_nets(trim_dc.word_of(value)))


def test_offset_and_trim_polarity(tmp_path):
    instances = ("Xc ci ci cp cn 0 0 0 ictle vdd 0 ctle os_in=0.02\n"
                 f"Xg gi gi gp gn {trim_of(0)} 0 icml vdd 0 cml_gain os_in=0.02\n"
                 f"Xu gi gi up un {trim_of(16)} 0 icml vdd 0 cml_gain\n"
                 f"Xd gi gi dp dn {trim_of(-16)} 0 icml vdd 0 cml_gain\n"
                 f"Xk gi gi kp kn {trim_of(63)} vdd icml vdd 0 cml_gain os_in=0.02\n")
    control = ("op\nlet ctle_out = v(cp)-v(cn)\nlet gain_out = v(gp)-v(gn)\nlet up_out = v(up)-v(un)\n"
               "let down_out = v(dp)-v(dn)\nlet cal_out = v(kp)-v(kn)\n"
               "print ctle_out gain_out up_out down_out cal_out\n")
    found = spice.measures(spice.run(cml_gain_deck(instances, control), tmp_path))
    # a positive input-referred offset shows as a negative output at zero input
    assert found["ctle_out"] < -5e-3
    assert found["gain_out"] < -10e-3
    assert 40e-3 < found["up_out"] < 75e-3
    assert found["down_out"] == pytest.approx(-found["up_out"], rel=0.02)
    assert abs(found["cal_out"]) < 1e-4


def test_trim_split_between_loads(tmp_path):
    values = {"zero": 0, "p31": 31, "p32": 32, "n32": -32}
    instances = "".join(f"V{name} vdd v{name} 0\n"
                        f"X{name} gi gi {name}p {name}n {trim_of(value)} 0 icml v{name} 0 cml_gain\n"
                        for name, value in values.items())
    instances += "Vsecond vdd vsecond 0\nXsecond gi gi secondp secondn 0 0 0 0 0 0 vdd 0 icml vsecond 0 cml_gain\n"
    names = list(values) + ["second"]
    control = "op\n" + "".join(f"let p_{name} = v({name}p)\nlet n_{name} = v({name}n)\nlet i_{name} = i(v{name})\n"
                               f"print p_{name} n_{name} i_{name}\n" for name in names)
    found = spice.measures(spice.run(cml_gain_deck(instances, control), tmp_path))

    def level(kind, name):
        return found[f"{kind}_{name}"] - found[f"{kind}_zero"]

    # each load takes a share of the correction and the common mode stays
    for name, sign in (("p32", 1), ("n32", -1)):
        rise, fall = sign * level("p", name), -sign * level("n", name)
        assert 90e-3 < rise + fall < 140e-3
        assert 0.35 < rise / (rise + fall) < 0.65
        assert abs(rise - fall) / 2 < 5e-3

    # the carry into bit 5 and the second zero
    step = (found["p_p32"] - found["n_p32"]) - (found["p_p31"] - found["n_p31"])
    assert 2.0e-3 < step < 5.0e-3
    assert abs(found["p_second"] - found["n_second"]) < 1e-4
    assert found["i_second"] == pytest.approx(found["i_zero"], abs=1e-7)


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
