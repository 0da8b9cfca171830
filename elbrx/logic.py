# ============================================================================
# logic.py   runner of the logic testbench and synthesis check
# ============================================================================
import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
RTL       = ROOT / "rtl"
TB        = ROOT / "tb"
TOP       = "elbrx_logic"
PARAMS    = TB / "model_tt.toml"
SOURCES   = ("elbrx_reset.sv", "elbrx_deser.sv", "elbrx_search.sv", "elbrx_train.sv",
             "elbrx_oob.sv", "elbrx_prbs.sv", "elbrx_regs.sv", "elbrx_logic.sv")
MODULES   = ("test_reset", "test_logic", "test_training")
FEED      = "elbrx_feed"         # second top level, the closed loop's input driver
SHARED    = ("test_training", "test_logic")   # modules whose cases share a simulation a worker
SETTINGS  = "ELBRX_CASE_SETTINGS"
SIGMA     = 0.020          # V, threshold offset of each input pair
CASE_LINE = re.compile(r"^@case\s*\n\s*async\s+def\s+(\w+)\s*\(", re.MULTILINE)

# numpy's thread pool would spin on every core of a shared machine for no gain
ONE_THREAD = {"OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1", "MKL_NUM_THREADS": "1"}

# cocotb's default pattern has pytest rewrite the asserts of every module the
# case imports, scipy included, which costs seconds at each start
REWRITE = {"COCOTB_REWRITE_ASSERTION_FILES": "test_*.py"}

# Yosys log lines that fail synthesis whatever its exit code. read_slang turns
# an incomplete always_comb into a logic loop, not a $dlatch.
SYNTH_FAULTS = re.compile(r"Latch inferred|\$_?DLATCH|\$_?ADLATCH|\$dlatch|\$adlatch|found logic loop|"
                          r"is not part of the design|referenced in module .* is not|"
                          r"unknown module|Build failed|^ERROR|\berror:", re.MULTILINE | re.IGNORECASE)
RTL_MODULES = tuple(name.removesuffix(".sv") for name in SOURCES)

# The peaking ladder, as (ctle_peak, ctle2_peak) of rungs 0 upward, and
# CONTROL's first rung at reset. elbrx_train.sv holds the same table.
LADDER     = [(0, 0), (1, 0), (0, 2), (0, 3), (3, 1), (3, 2), (3, 3)]
FIRST_RUNG = 2
LADDER_RTL = RTL / "elbrx_train.sv"

# CONTROL's first rung and squelch reference code that firmware writes for the cable
CABLE_FIRST_RUNG = 4
CABLE_SQ_REF     = 1
SQ_REF_BITS      = 2

# Cases that fail on the design as built, each kept in the bench with its
# reason. The bench prints them and leaves them out of its failures, and a
# listed case that passes counts as a failure, so the list cannot go stale.
MISSES = {
    "front_end_offset_plus_170_mv":
        "the cml_gain pair is fully steered at a 4-sigma front-end offset, so the top level falls below the "
        "preset and the first level pass times out (design note 12.9); the case at -170 mV trains",
    "front_end_trim_step_set_low":
        "the 7-bit trim's step falls from about 4.1 to 2.7 mV over its range, so the data passes end one step "
        "from the expected code (design note 12.10)",
    "peaking_kept_at_tt":
        "no ladder with a rising 8 GHz boost holds pair 2 (tt, ff) and pair 8 (ss) together; the rung kept at tt "
        "is 3.1 decades below the best pair, not within 0.5 (design note 12.11)",
    "peaking_kept_at_ff":
        "as peaking_kept_at_tt, 9.9 decades below the best pair (design note 12.11)",
    "peaking_kept_at_the_crossing":
        "as peaking_kept_at_tt, 6.1 decades below the best pair; the walk's counts stop it below the sum's "
        "minimum (design note 12.11)",
}


def tally(results, names, misses=None):
    """Failed cases, listed misses that failed, and listed misses that now pass, in that order."""
    misses = MISSES if misses is None else misses
    failed = [name for name in names if not results[name]["passed"] and name not in misses]
    missed = [name for name in names if not results[name]["passed"] and name in misses]
    stale = [name for name in names if results[name]["passed"] and name in misses]
    return failed, missed, stale


class LogicError(RuntimeError):
    pass


def first_rung_code(value):
    """value as CONTROL's first rung: a whole number that indexes LADDER."""
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < len(LADDER):
        raise LogicError(f"first rung {value!r} is not a rung of the ladder, 0 to {len(LADDER) - 1}")
    return value


def sq_ref_code(value):
    """value as CONTROL's squelch reference code."""
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < 1 << SQ_REF_BITS:
        raise LogicError(f"squelch reference {value!r} is not a code from 0 to {(1 << SQ_REF_BITS) - 1}")
    return value


def register_options(first_rung=None, sq_ref=None):
    """Case options for the registers that firmware writes, each left out when None."""
    found = {}
    if first_rung is not None:
        found["first_rung"] = first_rung_code(first_rung)
    if sq_ref is not None:
        found["sq_ref"] = sq_ref_code(sq_ref)
    return found


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def sources():
    paths = [RTL / name for name in SOURCES]
    missing = [path.name for path in paths if not path.is_file()]
    if missing:
        raise LogicError(f"RTL sources missing: {', '.join(missing)}")
    return paths


def cases():
    """Every case of the testbench as {name: test module}, in file order."""
    found = {}
    for module in MODULES:
        path = TB / f"{module}.py"
        if not path.is_file():
            raise LogicError(f"testbench module {path} is missing")
        for name in CASE_LINE.findall(path.read_text()):
            if name in found:
                raise LogicError(f"case {name} is defined in both {found[name]} and {module}")
            found[name] = module
    if not found:
        raise LogicError("the testbench defines no cases")
    return found


def read_result(path):
    """The result a case wrote: a dict with case, passed, figures and message."""
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"case wrote no result file {path}")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise LogicError(f"result file {path} is garbled: {error}") from error
    if (not isinstance(record, dict) or not isinstance(record.get("case"), str)
            or not isinstance(record.get("passed"), bool) or not isinstance(record.get("figures"), dict)
            or not isinstance(record.get("message"), str)):
        raise LogicError(f"result file {path} lacks case, passed, figures or message")
    return record


def walk(first, counts, top=None):
    """Rungs that the peaking walk tries, in order, and the rung it keeps.

    counts maps each rung that the walk reaches to its (first, second)
    post-cursor counts; top is the ladder's highest rung, LADDER's unless
    given. The walk starts at first (above top, at top), moves up on a
    positive first count and down on a negative one, and keeps the smallest
    sum of magnitudes. It stops at the first trial whose sum is not below
    the best, except that a first step which raises the sum is followed by
    one trial on the other side of the first rung, and it ends at an end of
    the ladder, at a first count whose sign turned against the walk, or
    after four trials.
    """
    top = len(LADDER) - 1 if top is None else top
    rung = min(first, top)
    one, two = counts[rung]
    tried, best, least = [rung], rung, abs(one) + abs(two)
    step = 1 if one > 0 else -1
    if one == 0 or rung + step not in range(top + 1):
        return tried, rung
    rung += step
    while True:
        tried.append(rung)
        one, two = counts[rung]
        total = abs(one) + abs(two)
        if len(tried) == 3 and rung == tried[0] - step:
            return tried, rung if total < least else best
        if len(tried) == 2 and total > least:
            if tried[0] - step not in range(top + 1):
                return tried, best
            rung = tried[0] - step
            continue
        if total >= least:
            return tried, best
        best, least = rung, total
        if len(tried) == 4 or rung + step not in range(top + 1) or one * step < 0:
            return tried, rung
        rung += step


def localparam(path, name):
    """Value of a localparam that an RTL file sets to one sized decimal or a plain integer."""
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"RTL source {path} is missing")
    found = re.findall(rf"^\s*localparam\s+(?:int|logic\s*(?:\[\d+:0\])?)\s+{re.escape(name)}\s*=\s*"
                       rf"(?:\d+'d)?(\d+)\s*;", path.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise LogicError(f"{path.name} sets {name} {len(found)} times as a plain number, not once")
    return int(found[0])


def rtl_ladder(path=LADDER_RTL):
    """The ladder in use, (ctle_peak, ctle2_peak) of rungs 0 to LADDER_TOP, and the reset rung, from the RTL.

    The RTL writes LADDER as a concatenation of {ctle2_peak, ctle_peak} pairs,
    rung 7 first, one rung a line.
    """
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"RTL source {path} is missing")
    body = re.search(r"localparam\s+logic\s+\[31:0\]\s+LADDER\s*=\s*\{(.*?)\};", path.read_text(), re.DOTALL)
    if not body:
        raise LogicError(f"{path.name} has no 32-bit LADDER")
    text = re.sub(r"//[^\n]*", "", body.group(1))
    pairs = re.findall(r"2'd([0-3])\s*,\s*2'd([0-3])", text)
    if len(pairs) != 8 or len(re.findall(r"2'd", text)) != 16:
        raise LogicError(f"{path.name}'s LADDER holds {len(pairs)} pairs of 2-bit codes, not 8")
    top = localparam(path, "LADDER_TOP")
    first = localparam(path, "FIRST_RESET")
    if not 1 <= top <= 7 or first > top:
        raise LogicError(f"{path.name} sets LADDER_TOP {top} and FIRST_RESET {first}")
    rungs = [(int(ctle), int(ctle2)) for ctle2, ctle in reversed(pairs)]
    return rungs[:top + 1], first


# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------

# seconds of the cases that run longest, from one run of the cases with two
# jobs (the peaking cases at ss, ff and the crossing taken as the one at tt),
# and of the cable cases from one run of those four alone
LONGEST = {
    "pinned_estimate_fails_the_selection": 19.6,              "cable_trains_at_ss": 18.0,
    "cable_trains_at_ff": 16.8,                               "cable_trains_at_tt": 16.4,
    "top_level_beyond_the_error_slicer_is_flagged": 13.7,     "power_up_with_early_release_is_flagged": 12.4,
    "peaking_kept_at_tt": 11.9,                               "peaking_kept_at_ss": 11.9,
    "peaking_kept_at_ff": 11.9,                               "peaking_kept_at_the_crossing": 11.9,
    "line_quiet_during_selection": 11.2,                      "peaking_after_an_oob_sequence": 9.8,
    "squelch_offset_positive": 9.5,                           "oob_sequence_then_data_trains": 9.4,
    "peaking_after_an_idle_line": 9.4,                        "idle_line_then_data_trains": 9.4,
    "squelch_offset_negative": 9.2,                           "adaptation_without_convergence_is_flagged": 8.2,
    "line_that_never_idles": 8.0,                             "oob_run_timing": 8.0,
    "oob_run_spacing": 7.4,                                   "power_up_with_reset_held_1_ms_trains": 7.4,
    "front_end_trim_step_set_low": 7.0,                       "slicer_offsets_4_sigma_train": 6.9,
    "front_end_offset_4_sigma": 6.6,                          "front_end_offset_minus_170_mv": 6.4,
    "front_end_offset_small_positive": 6.3,                   "front_end_offset_3_sigma": 6.3,
    "front_end_offset_small_negative": 6.2,                   "levels_30_percent_high_train": 6.2,
    "cable_trains_from_the_reset_rung": 6.0,                  "calibration_failure_sets_fail_bit": 5.6,
    "nominal_training_meets_thresholds": 5.5,                 "training_run": 5.5,
    "front_end_offset_plus_170_mv": 5.3,                      "levels_30_percent_low_train": 5.2,
    "peaking_selection_off_keeps_control_code": 4.7,          "oob_timing_mode_windows": 4.2,
    "oob_false_decision_inside_an_idle": 2.8,                 "oob_spacing_mode_windows": 2.7,
    "oob_pair_count_change": 2.6,                             "oob_gap_plus_one_splits_the_burst": 2.5,
    "oob_missed_decision_inside_a_burst": 1.9,                "shunted_search_plus_170_mv": 1.7,
}


def longest_first(names):
    """names with those of LONGEST first, longest first, then the rest in their own order."""
    return sorted(names, key=lambda name: -LONGEST.get(name, 0.0))


def build(folder):
    """Compile the RTL for Icarus once into folder/sim_build; returns that folder."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "sim_build"
    log = folder / "build.log"
    try:
        feed = TB / f"{FEED}.sv"
        if not feed.is_file():
            raise LogicError(f"testbench source {feed} is missing")
        get_runner("icarus").build(sources=sources() + [feed], hdl_toplevel=TOP, build_dir=target, always=True,
                                   build_args=["-s", FEED], timescale=("1ps", "1ps"), log_file=log)
    except (Exception, SystemExit) as error:
        raise LogicError(f"Icarus build failed ({error}); see {log}") from error
    if not (target / "sim.vvp").is_file():
        raise LogicError(f"Icarus build left no sim.vvp; see {log}")
    return target


def _not_run(name, message):
    """The record of a case that did not run to its result."""
    return {"case": name, "passed": False, "ran": False, "figures": {}, "message": message}


def _simulate(module, names, folder, build_dir, settings):
    """One Icarus simulation of the named cases of module in folder; the crash that ended it, or ""."""
    from cocotb_tools.runner import get_runner

    # The cocotb runner exits on a failing test when it thinks pytest runs it
    os.environ.pop("PYTEST_CURRENT_TEST", None)
    for path in (str(TB), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    try:
        get_runner("icarus").test(test_module=module, hdl_toplevel=TOP, hdl_toplevel_lang="verilog",
                                  test_filter=rf"^{module}\.({'|'.join(names)})$", build_dir=build_dir,
                                  test_dir=folder, results_xml=str(folder / "results.xml"),
                                  extra_env={SETTINGS: str(settings), **ONE_THREAD, **REWRITE},
                                  log_file=folder / "sim.log")
    except (Exception, SystemExit) as error:
        return f"{type(error).__name__}: {error}"
    return ""


def _recorded(name, result, crash):
    """The case's record from its result file, failed if the simulation crashed."""
    try:
        record = read_result(result)
    except LogicError as error:
        return _not_run(name, f"{error}{'; ' + crash if crash else ''}")
    record["ran"] = not crash
    if crash:
        record["passed"] = False
        record["message"] = f"simulator failed after the case wrote its result: {crash}"
    return record


def _run_case(name, module, folder, build_dir, options):
    """One case in its own folder, in a worker process."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / "result.json"
    result.unlink(missing_ok=True)
    settings = dict(options, result=str(result))
    (folder / "settings.json").write_text(json.dumps(settings, indent=1) + "\n")
    crash = _simulate(module, [name], folder, build_dir, folder / "settings.json")
    return _recorded(name, result, crash)


def _run_group(names, module, folder, build_dir, options):
    """Cases of one module one after another in one simulation, in a worker process.

    Each case keeps its own folder under folder for its settings and result,
    and the simulation's log is in folder. Returns {name: result dict}; if
    the simulator fails, every case of the group fails with it.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    every = {}
    for name in names:
        case_folder = folder.parent / name
        case_folder.mkdir(parents=True, exist_ok=True)
        (case_folder / "result.json").unlink(missing_ok=True)
        every[name] = dict(options, result=str(case_folder / "result.json"))
        (case_folder / "settings.json").write_text(json.dumps(every[name], indent=1) + "\n")
    (folder / "settings.json").write_text(json.dumps({"cases": every}, indent=1) + "\n")
    crash = _simulate(module, names, folder, build_dir, folder / "settings.json")
    return {name: _recorded(name, every[name]["result"], crash) for name in names}


def groups(names, table, jobs):
    """Units of work for `jobs` workers, each as (names, module).

    The cases of each SHARED module are dealt in the order of names into one
    group a worker, each to the group with the least of LONGEST's seconds so
    far (a case it does not list counting as none), or of cases on a tie,
    and every other case is a unit of its own.
    """
    units = []
    for module in SHARED:
        members = [name for name in names if table[name] == module]
        dealt = [[] for _ in range(min(jobs, len(members)))]
        for name in members:
            lightest = min(dealt, key=lambda group: (sum(LONGEST.get(member, 0.0) for member in group), len(group)))
            lightest.append(name)
        units += [(group, module) for group in dealt]
    return units + [([name], table[name]) for name in names if table[name] not in SHARED]


def case_options(options):
    """options with the tt parameter set by default and every parameter file as an absolute path.

    The cases run in their own folders, so a relative path would name
    another file there.
    """
    found = {"params": PARAMS, **(options or {})}
    for key in found:
        if key == "params" or key.startswith("params_"):
            found[key] = str(Path(found[key]).resolve())
    return found


def run(names, folder, jobs=2, options=None):
    """Run the named cases, `jobs` at a time; returns {name: result dict}.

    The cases of SHARED modules run one after another in one simulation a
    worker, dealt in the order of names, and every other case in its own.
    A case that could not run has ran = False and passed = False.
    """
    table = cases()
    unknown = [name for name in names if name not in table]
    if unknown:
        raise LogicError(f"no such case: {', '.join(unknown)}")
    if not isinstance(jobs, int) or jobs < 1:
        raise LogicError(f"jobs must be a whole number from 1, not {jobs!r}")
    folder = Path(folder).resolve()
    options = case_options(options)
    build_dir = build(folder)
    results = {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = []
        for index, (members, module) in enumerate(groups(names, table, jobs)):
            if module in SHARED:
                futures.append((members, pool.submit(_run_group, members, module, folder / f"{module}_{index}",
                                                     build_dir, options)))
            else:
                name = members[0]
                futures.append((members, pool.submit(_run_single, name, module, folder / name, build_dir,
                                                     options)))
        for members, future in futures:
            try:
                results.update(future.result())
            except Exception as error:
                for name in members:
                    results[name] = _not_run(name, f"worker failed: {type(error).__name__}: {error}")
    return results


def _run_single(name, module, folder, build_dir, options):
    return {name: _run_case(name, module, folder, build_dir, options)}


def _run_side_by_side(runs, build_dir, jobs):
    """Cases `jobs` at a time; runs maps a key to (case, module, folder, options)."""
    results = {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(_run_case, name, module, case_folder, build_dir, options)
                   for key, (name, module, case_folder, options) in runs.items()}
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except Exception as error:
                results[key] = _not_run(runs[key][0], f"worker failed: {type(error).__name__}: {error}")
    return results


def _figures(result, wanted):
    if not result["ran"]:
        raise LogicError(f"case {result['case']} could not run: {result['message']}")
    missing = [key for key in wanted if key not in result["figures"]]
    if missing:
        raise LogicError(f"case {result['case']} gave no {', '.join(missing)}: {result['message']}")
    return result["figures"]


TRAIN_FIGURES = ("thr_code", "fe_trim", "sq_trim", "ctle_peak", "ctle2_peak", "first_rung", "status", "trained",
                 "threshold_error_mv", "training_us", "run_us")


def train(params_path, seed, folder, line=None, offsets=None, first_rung=None):
    """Training of one part through the model and the logic.

    line is a dict: {"kind": "data"} (the default), "idle" or "oob", with the
    keyword arguments of the model's Line constructor, and power_up. offsets
    overrides entries of the part's mismatch offsets (volts). first_rung, if
    given, is written to CONTROL before training starts, as firmware would;
    None keeps the reset value. ctle_peak and ctle2_peak are the peaking codes
    in use as TRIMS reads them: the rung kept by a part that trained,
    CONTROL's otherwise, and first_rung is CONTROL's as read after training.
    fe_trim is the 7-bit sign-magnitude word, bit 6 the sign.
    """
    options = {"params": str(Path(params_path).resolve()), "seed": int(seed),
               "line": dict(line or {"kind": "data"}), "offsets": dict(offsets or {}),
               **register_options(first_rung=first_rung)}
    result = run(["training_run"], folder, jobs=1, options=options)["training_run"]
    figures = _figures(result, TRAIN_FIGURES)
    for name in ("ctle_peak", "ctle2_peak"):
        code = figures[name]
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 3:
            raise LogicError(f"case {result['case']} reported {name} {code!r}, not a code from 0 to 3")
    rung = figures["first_rung"]
    if isinstance(rung, bool) or not isinstance(rung, int) or not 0 <= rung <= 7:
        raise LogicError(f"case {result['case']} reported first_rung {rung!r}, not a 3-bit field")
    return dict(figures, passed=result["passed"], message=result["message"])


PART_FIGURES = ("zero_code", "fe_trim", "sq_trim", "status", "state", "finished")


def calibrate(params_path, seeds, folder, jobs=2, sigma=SIGMA):
    """Calibration alone of each seed's part on an idle line, through the model and the logic.

    The RTL is built once and the seeds are dealt to `jobs` simulations that
    run side by side, each calibrating its parts one after another. Every
    part has the offsets of mismatch.offsets(seed, sigma). Returns {seed:
    figures}: the eight zero codes, fe_trim, sq_trim, the status word and its
    fields, and finished (the sequencer reached its wait for data). A
    simulation that could not run, or a part that it did not report, raises
    LogicError.
    """
    from elbrx import mismatch

    seeds = list(seeds)
    if not seeds or len(set(seeds)) != len(seeds):
        raise LogicError(f"calibration needs distinct seeds, not {seeds!r}")
    if not isinstance(jobs, int) or jobs < 1:
        raise LogicError(f"jobs must be a whole number from 1, not {jobs!r}")
    params_path = Path(params_path).resolve()
    if not params_path.is_file():
        raise LogicError(f"model parameter set {params_path} is missing")
    module = cases().get("calibration_run")
    if module is None:
        raise LogicError("the testbench has no calibration_run case")
    try:
        drawn = {seed: mismatch.offsets(seed, sigma) for seed in seeds}
    except mismatch.MismatchError as error:
        raise LogicError(str(error)) from None
    folder = Path(folder).resolve()
    build_dir = build(folder)
    groups = [seeds[index::jobs] for index in range(min(jobs, len(seeds)))]
    runs = {index: ("calibration_run", module, folder / f"parts{index}",
                    {"params": str(params_path), "seeds": group,
                     "offsets": {str(seed): drawn[seed] for seed in group}})
            for index, group in enumerate(groups)}
    results = _run_side_by_side(runs, build_dir, jobs)
    found = {}
    for index, group in enumerate(groups):
        parts = _figures(results[index], ("parts",))["parts"]
        for seed in group:
            part = parts.get(str(seed)) if isinstance(parts, dict) else None
            if not isinstance(part, dict) or any(key not in part for key in PART_FIGURES):
                raise LogicError(f"calibration of seed {seed} reported no {', '.join(PART_FIGURES)}: "
                                 f"{results[index]['message']}")
            found[seed] = {key: part[key] for key in PART_FIGURES}
    return found


def oob(params_path, folder, jobs=2, sq_ref=None):
    """OOB sequences of both classes in both modes through the model and the logic.

    sq_ref, if given, is written to CONTROL before the sequences, as firmware
    would; None keeps the reset value.
    """
    options = {"params": str(Path(params_path).resolve()), **register_options(sq_ref=sq_ref)}
    names = ["oob_run_spacing", "oob_run_timing"]
    results = run(names, folder, jobs=jobs, options=options)
    sequences = misclassified = 0
    for name in names:
        figures = _figures(results[name], ("sequences", "misclassified"))
        sequences += int(figures["sequences"])
        misclassified += int(figures["misclassified"])
    return {"sequences": sequences, "misclassified": misclassified}


# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------

def synth_script(top=TOP):
    files = " ".join(str(path) for path in sources())
    return "\n".join([
        f"read_slang {files} --top {top}",
        f"hierarchy -check -top {top}",
        "proc",
        "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr",
        "check -assert",
        f"synth -top {top}",
        "select -assert-none t:$_DLATCH_* t:$_DLATCHSR_*",
        "check -assert",
        "stat",
        ""])


def check_synth_log(text, top=TOP):
    """Cell count of the top from a Yosys log; raises on a latch, unknown module or error."""
    fault = SYNTH_FAULTS.search(text)
    if fault:
        line = text[text.rfind("\n", 0, fault.start()) + 1:text.find("\n", fault.end())]
        raise LogicError(f"synthesis log reports: {line.strip()}")
    count = re.search(rf"^=== {re.escape(top)} ===.*?^\s+(\d+)\s+cells\s*$", text, re.MULTILINE | re.DOTALL)
    if not count:
        raise LogicError(f"synthesis log has no cell count for {top}")
    return int(count.group(1))


def synthesise(folder, top=TOP):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "synth.ys"
    log = folder / "synth.log"
    script.write_text(synth_script(top))
    log.unlink(missing_ok=True)
    try:
        done = subprocess.run(["yosys", "-q", "-l", str(log), "-s", str(script)],
                              capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"yosys did not run: {error}") from error
    if not log.is_file():
        raise LogicError(f"yosys wrote no log: {done.stderr.strip()[-400:]}")
    cells = check_synth_log(log.read_text(), top)
    if done.returncode != 0:
        raise LogicError(f"yosys exited with {done.returncode}: {done.stderr.strip()[-400:]}")
    return cells


def main():
    parser = argparse.ArgumentParser(description="logic synthesis check and testbench cases")
    parser.add_argument("command", choices=("synth", "modules", "cases"))
    parser.add_argument("--folder", default=str(ROOT / "build" / "logic"))
    arguments = parser.parse_args()
    try:
        if arguments.command == "synth":
            cells = synthesise(Path(arguments.folder) / "synth")
            print(f"latches = 0\ncells = {cells}")
        elif arguments.command == "modules":
            # each module synthesised alone, as its own top
            for module in RTL_MODULES:
                print(f"{module:14s} {synthesise(Path(arguments.folder) / 'modules' / module, module):6d} cells", flush=True)
        else:
            for name, module in cases().items():
                print(f"{module:14s} {name}")
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
