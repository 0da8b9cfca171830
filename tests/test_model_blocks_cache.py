# ============================================================================
# test_model_blocks_cache.py   cache of the block results
# ============================================================================
import json
import multiprocessing
import os
import pickle
import shutil
import threading

import numpy as np
import pytest

from elbrx import spice
from elbrx.model import blocks

FILES = {
    "netlist/amp.sp":         ".subckt amp in out\nR1 in out {1k*res_scale}\n.ends amp\n",
    "elbrx/__init__.py":      "",
    "elbrx/model/__init__.py": "",
    "elbrx/model/blocks.py":  "from elbrx import slicer\n",
    "elbrx/slicer.py":        "STEP = 1\n",
    "elbrx/logic.py":         "LADDER = []\n",
    "kit/model.pm":           ".model nch nmos level=1 vto=0.3\n",
    "run/header.spice":       "* tt\n.include ../kit/model.pm\n.temp 25\n.param res_scale=1.0\n",
    "run/cells.spice":        "* The cells of bench model\n.subckt amp in out\nR1 in out {1k*res_scale}\n.ends amp\n",
}


@pytest.fixture
def tree(tmp_path, monkeypatch):
    """A small project tree with a kit, a sign-off header and netlist, and the sign-off settings of tt."""
    root = tmp_path / "tree"
    for name, text in FILES.items():
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(text)
    (root / "kit" / "model.osdi").write_bytes(bytes(range(256)))
    (root / "bin").mkdir()
    (root / "bin" / "ngspice").write_text("#!/bin/sh\necho '** ngspice-45 : Circuit level simulation program'\n")
    (root / "bin" / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{root / 'bin'}{os.pathsep}{os.environ['PATH']}")
    (root / "init").mkdir()
    (root / "init" / ".spiceinit").write_text(f"set num_threads=1\nosdi {root / 'kit' / 'model.osdi'}\n")
    settings = {"CORNER": "tt", "PROCESS": "tt", "VDD": "0.7", "TEMP": "25", "RES_SCALE": "1.0", "CAP_SCALE": "1.0",
                "SEED": "1", "DIR": str(root / "run"), "HEADER": str(root / "run" / "header.spice"),
                "NETLIST": str(root / "run" / "cells.spice")}
    for name, value in settings.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(root / "init"))
    monkeypatch.setattr(blocks, "TREE", root)
    return root


def key(corner="tt"):
    return blocks.cache_key(blocks.key_sources(corner))


def fake_raw():
    frequency = np.logspace(7, 11, 61)
    return {"frontend_ac": {"frequency_hz": frequency, "k0_fe_re": np.cos(frequency / 1e10)},
            "squelch_decisions": {0.0012: True, -0.0012: False}, "slicer_curve": {-256: -600.0, 0: 0.4, 128: 201.7},
            "slicer_skipped": [-256], "frontend_noise_v": [1.41e-3, 1.52e-3], "squelch_code": 31,
            "cpu_s": 156.25, "task_s": {"ac0": 6.0, "squelch": 23.0}}


class Counted:
    """A stand-in for simulate_all that counts its calls and can hold them until a second bench queues."""

    def __init__(self, hold=None, fail=False):
        self.calls, self.hold, self.fail = [], hold, fail

    def __call__(self, folder, corner, workers=blocks.WORKERS, report=print):
        self.calls.append(folder)
        report("# code -256 lies beyond the DAC's usable range here")
        if self.hold is not None:
            assert self.hold.wait(60), "the second bench never queued on the lock"
        if self.fail:
            raise spice.SimulationError("ngspice failed on frontend_dc")
        return fake_raw()


def entries(root):
    return sorted((root / "build" / "cache" / "blocks").glob("*.entry"))


# ----------------------------------------------------------------------------
# Key
# ----------------------------------------------------------------------------

def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


CHANGES = {
    "corner":          lambda root, monkeypatch: "ss",
    "res_scale":       lambda root, monkeypatch: monkeypatch.setenv("SIGNOFF_RES_SCALE", "0.85"),
    "vdd":             lambda root, monkeypatch: monkeypatch.setenv("SIGNOFF_VDD", "0.665"),
    "vth_sigma":       lambda root, monkeypatch: monkeypatch.setenv("SIGNOFF_VTH_SIGMA", "0.03"),
    "header":          lambda root, monkeypatch: edit(root / "run" / "header.spice", ".temp 25", ".temp 105"),
    "kit model":       lambda root, monkeypatch: edit(root / "kit" / "model.pm", "vto=0.3", "vto=0.31"),
    "cells":           lambda root, monkeypatch: edit(root / "run" / "cells.spice", "{1k*", "{2k*"),
    "project netlist": lambda root, monkeypatch: edit(root / "netlist" / "amp.sp", "{1k*", "{2k*"),
    "new netlist":     lambda root, monkeypatch: (root / "netlist" / "extra.sp").write_text("R2 a b 1\n"),
    "imported module": lambda root, monkeypatch: edit(root / "elbrx" / "slicer.py", "STEP = 1", "STEP = 2"),
    "compact model":   lambda root, monkeypatch: (root / "kit" / "model.osdi").write_bytes(bytes(range(255, -1, -1))),
    "ngspice program": lambda root, monkeypatch: edit(root / "bin" / "ngspice", "echo", "true\necho"),
    "spiceinit":       lambda root, monkeypatch: edit(root / "init" / ".spiceinit", "=1\n", "=1\nset numdgt=10\n"),
}


@pytest.mark.parametrize("change", CHANGES)
def test_a_changed_input_gives_a_new_key(tree, monkeypatch, change):
    before = key()
    corner = CHANGES[change](tree, monkeypatch)
    after = key(corner if isinstance(corner, str) else "tt")
    assert after != before


def test_paths_comments_and_other_modules_keep_the_key(tree, monkeypatch):
    before = key()
    edit(tree / "run" / "cells.spice", "bench model", "bench lane")
    edit(tree / "elbrx" / "logic.py", "[]", "[0, 1]")
    monkeypatch.setenv("SIGNOFF_DIR", str(tree / "elsewhere"))
    shutil.copytree(tree / "run", tree / "other" / "run")
    shutil.copytree(tree / "kit", tree / "other" / "kit")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tree / "other" / "run" / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tree / "other" / "run" / "cells.spice"))
    assert key() == before


def test_python_sources_follow_the_imports_of_blocks():
    found = {path.relative_to(spice.ROOT).as_posix() for path in blocks.python_sources(spice.ROOT)}
    assert {"elbrx/model/blocks.py", "elbrx/spice.py", "elbrx/slicer.py", "elbrx/squelch_measure.py",
            "elbrx/model/frontend.py", "elbrx/__init__.py"} <= found
    assert not {"elbrx/logic.py", "elbrx/model/build.py"} & found


def test_a_relative_import_fails(tree):
    (tree / "elbrx" / "slicer.py").write_text("from . import logic\n")
    with pytest.raises(blocks.BlockError, match="relatively"):
        key()


MISSING = {
    "header":         lambda root, monkeypatch: monkeypatch.setenv("SIGNOFF_HEADER", str(root / "run" / "gone.spice")),
    "included model": lambda root, monkeypatch: (root / "kit" / "model.pm").unlink(),
    "compact model":  lambda root, monkeypatch: (root / "kit" / "model.osdi").unlink(),
    "ngspice":        lambda root, monkeypatch: monkeypatch.setenv("PATH", str(root / "init")),
    "netlists":       lambda root, monkeypatch: shutil.rmtree(root / "netlist"),
}


@pytest.mark.parametrize("missing", MISSING)
def test_a_missing_input_fails_before_any_run(tree, monkeypatch, missing):
    MISSING[missing](tree, monkeypatch)
    simulate = Counted()
    monkeypatch.setattr(blocks, "simulate_all", simulate)
    with pytest.raises(blocks.BlockError, match="needs|no ngspice|no netlists"):
        blocks.run_all(tree / "blocks", "tt", report=lambda line: None)
    assert simulate.calls == [] and entries(tree) == []


# ----------------------------------------------------------------------------
# Reading and writing
# ----------------------------------------------------------------------------

def test_second_run_reads_identical_results_and_says_so(tree, monkeypatch):
    simulate = Counted()
    monkeypatch.setattr(blocks, "simulate_all", simulate)
    first, second = [], []
    computed = blocks.run_all(tree / "run1" / "blocks", "tt", report=first.append)
    read = blocks.run_all(tree / "run2" / "blocks", "tt", report=second.append)

    assert len(simulate.calls) == 1
    assert pickle.dumps(read) == pickle.dumps(computed) == pickle.dumps(fake_raw())
    assert type(next(iter(read["squelch_decisions"]))) is float
    assert first[-1] == f"# block simulations computed in run1/blocks with 156 CPU s, kept in the cache as {key()}"
    assert second == ["# code -256 lies beyond the DAC's usable range here",
                      f"# block simulations read from the cache as {key()}, computed in run1/blocks with 156 CPU s"]
    listing = json.loads((tree / "build" / "cache" / "blocks" / f"{key()}.json").read_text())
    assert listing["sources"]["corner"] == "tt" and listing["sources"]["SIGNOFF_RES_SCALE"] == "1.0"


def test_another_key_computes_again(tree, monkeypatch):
    simulate = Counted()
    monkeypatch.setattr(blocks, "simulate_all", simulate)
    blocks.run_all(tree / "blocks", "tt", report=lambda line: None)
    monkeypatch.setenv("SIGNOFF_CAP_SCALE", "0.9")
    blocks.run_all(tree / "blocks", "tt", report=lambda line: None)
    assert len(simulate.calls) == 2 and len(entries(tree)) == 2


def test_a_copy_of_the_tree_keeps_its_own_results(tree, monkeypatch):
    simulate = Counted()
    monkeypatch.setattr(blocks, "simulate_all", simulate)
    blocks.run_all(tree / "blocks", "tt", report=lambda line: None)
    copy = tree.parent / "copy"
    shutil.copytree(tree, copy, ignore=shutil.ignore_patterns("build"))
    monkeypatch.setattr(blocks, "TREE", copy)
    blocks.run_all(copy / "blocks", "tt", report=lambda line: None)
    assert len(simulate.calls) == 2 and len(entries(copy)) == 1 and len(entries(tree)) == 1


def test_outside_signoff_nothing_is_kept(tree, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER")
    simulate = Counted()
    monkeypatch.setattr(blocks, "simulate_all", simulate)
    for _ in range(2):
        blocks.run_all(tree / "blocks", "tt", report=lambda line: None)
    assert len(simulate.calls) == 2
    assert not (tree / "build").exists()


def flip_payload(data):
    return data[:-5] + bytes([data[-5] ^ 1]) + data[-4:]


def other_key(data):
    line, _, payload = data.partition(b"\n")
    meta = json.loads(line) | {"key": "0" * blocks.KEY_LENGTH}
    return json.dumps(meta).encode() + b"\n" + payload


GARBLES = {
    "flipped byte":   flip_payload,
    "cut short":      lambda data: data[:len(data) // 2],
    "empty":          lambda data: b"",
    "no header line": lambda data: b"garbage" + data,
    "another key":    other_key,
}


@pytest.mark.parametrize("garble", GARBLES)
def test_a_garbled_entry_fails_and_is_never_replaced(tree, monkeypatch, garble):
    simulate = Counted()
    monkeypatch.setattr(blocks, "simulate_all", simulate)
    blocks.run_all(tree / "blocks", "tt", report=lambda line: None)
    [entry] = entries(tree)
    garbled = GARBLES[garble](entry.read_bytes())
    entry.write_bytes(garbled)
    for _ in range(2):
        with pytest.raises(blocks.BlockError, match="garbled"):
            blocks.run_all(tree / "blocks", "tt", report=lambda line: None)
    assert len(simulate.calls) == 1 and entry.read_bytes() == garbled


# ----------------------------------------------------------------------------
# Benches side by side
# ----------------------------------------------------------------------------

def side_by_side(tree, simulate):
    """Two benches in threads; the one that computes holds until the other has queued on the lock."""
    results, lines = {}, {"a": [], "b": []}

    def bench(name):
        def report(line):
            lines[name].append(line)
            if "waiting" in line:
                simulate.hold.set()
        try:
            results[name] = blocks.run_all(tree / name / "blocks", "tt", report=report)
        except Exception as error:
            results[name] = error

    threads = [threading.Thread(target=bench, args=(name,)) for name in lines]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(120)
    assert not any(thread.is_alive() for thread in threads)
    return results, lines


def test_two_threads_compute_once(tree, monkeypatch):
    simulate = Counted(hold=threading.Event())
    monkeypatch.setattr(blocks, "simulate_all", simulate)
    results, lines = side_by_side(tree, simulate)

    assert len(simulate.calls) == 1
    assert pickle.dumps(results["a"]) == pickle.dumps(results["b"])
    computed = [name for name in lines if lines[name][-1].startswith("# block simulations computed in")]
    read = [name for name in lines if "read from the cache" in lines[name][-1]]
    assert len(computed) == 1 and len(read) == 1 and computed != read
    assert f"computed in {computed[0]}/blocks" in lines[read[0]][-1]


def test_a_failed_run_keeps_nothing_and_both_benches_fail(tree, monkeypatch):
    simulate = Counted(hold=threading.Event(), fail=True)
    monkeypatch.setattr(blocks, "simulate_all", simulate)
    results, _ = side_by_side(tree, simulate)

    assert len(simulate.calls) == 1 and entries(tree) == []
    failures = sorted(type(result).__name__ for result in results.values())
    assert failures == ["BlockError", "SimulationError"]
    waited = next(result for result in results.values() if isinstance(result, blocks.BlockError))
    assert f"failed in {simulate.calls[0].relative_to(tree)}" in str(waited)

    monkeypatch.setattr(blocks, "simulate_all", Counted())
    assert pickle.dumps(blocks.run_all(tree / "c", "tt", report=lambda line: None)) == pickle.dumps(fake_raw())
    assert len(entries(tree)) == 1


def test_two_processes_compute_once(tree, monkeypatch):
    context = multiprocessing.get_context("fork")
    queued, answers = context.Event(), context.Queue()
    count = tree / "calls.txt"
    parent = os.getpid()

    def other_bench():
        try:
            raw = blocks.run_all(tree / "b" / "blocks", "tt", report=lambda line: "waiting" in line and queued.set())
            answers.put(pickle.dumps(raw))
        except Exception as error:
            answers.put(repr(error))

    def simulate(folder, corner, workers=blocks.WORKERS, report=print):
        with count.open("a") as file:
            file.write(f"{folder}\n")
        if os.getpid() == parent:
            process = context.Process(target=other_bench)
            process.start()
            simulate.process = process
            assert queued.wait(60), "the other process never queued on the lock"
        return fake_raw()

    monkeypatch.setattr(blocks, "simulate_all", simulate)
    computed = blocks.run_all(tree / "a" / "blocks", "tt", report=lambda line: None)
    answer = answers.get(timeout=60)
    simulate.process.join(60)

    assert simulate.process.exitcode == 0
    assert answer == pickle.dumps(computed)
    assert count.read_text().splitlines() == [str(tree / "a" / "blocks")]
