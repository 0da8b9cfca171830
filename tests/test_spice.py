# ============================================================================
# test_spice.py   ngspice runs fail loudly
# ============================================================================
import subprocess
import sys

import pytest

from elbrx import deck, spice

DIVIDER = """divider
V1 top 0 1
R1 top mid 1k
R2 mid 0 1k
C1 mid 0 1p
{extra}
.tran 1p 10p uic
.control
run
print v(mid)[0]
.endc
.end
"""


def test_clean_run_passes(tmp_path):
    log = spice.run(DIVIDER.format(extra=".ic v(mid)=0.5"), tmp_path)
    assert "v(mid)[0]" in log


def test_initial_condition_on_a_missing_node_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(DIVIDER.format(extra=".ic v(xlane.gone)=0.5"), tmp_path)


def test_unknown_subcircuit_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(DIVIDER.format(extra="X1 mid 0 nothing_here"), tmp_path)


# ----------------------------------------------------------------------------
# Measures a bench expects to fail
# ----------------------------------------------------------------------------

PULSE = """pulse
V1 a 0 pulse(0 1 1n 1n 1n 1n 4n)
R1 a 0 1k
.control
tran 0.1n 10n
let tedge = -1
meas tran tedge when v(a)=2 rise=1
meas tran {second} when v(a)=0.5 rise=1
print tedge
.endc
.end
"""


def test_listed_failed_measure_passes(tmp_path):
    log = spice.run(PULSE.format(second="tok"), tmp_path, may_fail=["tedge"])
    assert spice.measures(log)["tok"] == pytest.approx(1.5e-9)
    assert spice.measures(log)["tedge"] == -1


def test_unlisted_failed_measure_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="tedge"):
        spice.run(PULSE.format(second="tok"), tmp_path, may_fail=["tpin"])


def test_listing_one_measure_lets_no_other_fail(tmp_path):
    with pytest.raises(spice.SimulationError, match="tlate"):
        spice.run(PULSE.format(second="tlate").replace("v(a)=0.5", "v(a)=3"), tmp_path, may_fail=["tedge"])


def test_failed_measure_line_is_read_by_name():
    line = "Error: measure  tedge  when(WHEN) : out of interval"
    assert spice.tolerated(line, ["TEDGE"])
    assert not spice.tolerated(line, ["tedg"])
    assert not spice.tolerated("Error: RHS \"tedge\" invalid", ["tedge"])
    assert not spice.tolerated("", ["tedge"])


def test_deck_takes_its_benchs_may_fail():
    assert deck.may_fail(spice.ROOT / "bench" / "deser_margin.sp") == ["tedge", "tpin", "tnode", "tnext"]
    assert deck.may_fail(spice.ROOT / "bench" / "return_loss.sp") == []
    assert deck.may_fail(spice.ROOT / "bench" / "junction_cap.sp") == []


def test_cpu_seconds_count_a_finished_child():
    # the child spins until its own CPU clock reads 0.4 s, then exits and is waited for
    spin = "import time\nwhile time.process_time() < 0.4:\n    pass\n"
    before = spice.cpu_seconds()
    subprocess.run([sys.executable, "-c", spin], check=True)
    assert 0.4 <= spice.cpu_seconds() - before < 0.8


# ---- a second run after a collapsed time step ----------------------------------

COLLAPSE = "ngspice failed on run.sp: ['doAnalyses: TRAN:  Timestep too small; time = 7.6e-10']"


def fake_runs(monkeypatch, failures):
    """spice.run replaced: it raises each of failures in turn, then passes; the (name, deck) pairs it saw."""
    seen = []

    def fake(text, folder, name="run", may_fail=()):
        seen.append((name, text))
        if len(seen) <= len(failures):
            raise spice.SimulationError(failures[len(seen) - 1])
        return "done"

    monkeypatch.setattr(spice, "run", fake)
    return seen


def test_collapsed_step_runs_the_gentler_deck(monkeypatch, tmp_path):
    seen = fake_runs(monkeypatch, [COLLAPSE])
    assert spice.run_or_again("first", "gentle", tmp_path, "bursts") == "done"
    assert seen == [("bursts", "first"), ("bursts_again", "gentle")]


def test_clean_run_is_not_run_again(monkeypatch, tmp_path):
    seen = fake_runs(monkeypatch, [])
    spice.run_or_again("first", "gentle", tmp_path, "bursts")
    assert seen == [("bursts", "first")]


def test_other_failure_is_not_run_again(monkeypatch, tmp_path):
    seen = fake_runs(monkeypatch, ["ngspice failed on run.sp: ['Error: no such vector out']"])
    with pytest.raises(spice.SimulationError, match="no such vector"):
        spice.run_or_again("first", "gentle", tmp_path, "bursts")
    assert len(seen) == 1


def test_second_collapse_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, [COLLAPSE, COLLAPSE])
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        spice.run_or_again("first", "gentle", tmp_path, "bursts")


def test_second_run_is_said_without_ngspices_words(monkeypatch, tmp_path, capsys):
    fake_runs(monkeypatch, [COLLAPSE])
    spice.run_or_again("first", "gentle", tmp_path, "bursts")
    said = capsys.readouterr().err
    assert "bursts_again" in said and "Timestep" not in said and "fail" not in said.lower()


def test_same_deck_is_not_run_again(monkeypatch, tmp_path):
    seen = fake_runs(monkeypatch, [COLLAPSE])
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        spice.run_or_again("first", "first", tmp_path, "bursts")
    assert len(seen) == 1


def test_header_of_another_corner_under_signoff(monkeypatch, tmp_path):
    own = tmp_path / "header.sp"
    own.write_text("* signoff's own header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(own))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert str(own) in spice.header()
    assert str(own) in spice.header("tt")
    other = spice.header("ss")
    assert str(own) not in other
    assert "7nm_SS.pm" in other and ".temp 105" in other


SIGNOFF_HEADER_TEXT = """* ss cap_scale=0.9 res_scale=0.85
.include /kit/7nm_SS.pm
.option seed=1
.temp 105
.param vdd=0.665
.param res_scale=0.85
.param cap_scale=0.9
.param wire_scale=2.0
"""


def test_moved_temperature_keeps_the_runs_settings(monkeypatch, tmp_path):
    own = tmp_path / "header.spice"
    own.write_text(SIGNOFF_HEADER_TEXT)
    monkeypatch.setenv("SIGNOFF_HEADER", str(own))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    for temp, other in ((0, 105), (105, 0)):
        text = spice.header(changes={"temp": temp})
        assert f".temp {temp}\n" in text and f".temp {other}\n" not in text
        for kept in (".param res_scale=0.85", ".param cap_scale=0.9", ".param wire_scale=2.0",
                     ".param vdd=0.665", ".option seed=1", "/kit/7nm_SS.pm"):
            assert kept in text
    text = spice.header(changes={"vdd": 0.7})
    assert ".param vdd=0.7\n" in text and "vdd=0.665" not in text and ".temp 105" in text


def test_moved_setting_missing_from_the_header_fails(monkeypatch, tmp_path):
    own = tmp_path / "header.spice"
    monkeypatch.setenv("SIGNOFF_HEADER", str(own))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    own.write_text(SIGNOFF_HEADER_TEXT.replace(".temp 105\n", ""))
    with pytest.raises(spice.SimulationError, match="temp"):
        spice.header(changes={"temp": 0})
    own.write_text(SIGNOFF_HEADER_TEXT)
    with pytest.raises(spice.SimulationError, match="res_slope"):
        spice.header(changes={"res_slope": 1})
    own.unlink()
    with pytest.raises(FileNotFoundError):
        spice.header(changes={"temp": 0})


def test_spiceinit_from_threads_side_by_side(monkeypatch, tmp_path):
    from concurrent.futures import ThreadPoolExecutor
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    made = tmp_path / "build" / "spiceinit" / ".spiceinit"
    for _ in range(20):
        made.unlink(missing_ok=True)
        with ThreadPoolExecutor(max_workers=8) as pool:
            folders = list(pool.map(lambda _: spice.spiceinit_folder(), range(16)))
        assert set(folders) == {str(made.parent)}
        assert "bsimcmg.osdi" in made.read_text()
