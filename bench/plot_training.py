#!/usr/bin/env python3
# ============================================================================
# plot_training.py   thresholds and level estimates during nominal training
# ============================================================================
import argparse
import json
import sys
import textwrap
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from elbrx import logic, spice  # noqa: E402

CASE    = "nominal_training_meets_thresholds"
EVERY   = 8                 # CKW between rows, 16 ns
ADAPT   = 8                 # first adaptation pass in the stage field
NAMES   = ("low", "mid", "high")
COLOURS = ("tab:blue", "tab:orange", "tab:green", "tab:purple")
CAPTION = 120               # characters a caption line
KEYS    = ("time_ps", "stage", "thr_code", "threshold_mv", "estimate_mv", "levels_mv")
OUT     = ROOT / "doc" / "img" / "training_tt.png"


# ----------------------------------------------------------------------------
# Trace
# ----------------------------------------------------------------------------

def trace(params, folder, every=EVERY):
    """The nominal case run once with its recording on; returns its figures and the recorded rows."""
    folder = Path(folder).resolve()
    record = folder / "trace.json"
    record.unlink(missing_ok=True)
    options = {"params": str(Path(params).resolve()), "record": str(record), "record_every": every}
    result = logic.run([CASE], folder, jobs=1, options=options)[CASE]
    if not result["ran"]:
        raise logic.LogicError(f"{CASE} could not run: {result['message']}")
    if not result["passed"]:
        raise logic.LogicError(f"{CASE} failed: {result['message']}")
    return result["figures"], read_trace(record)


def read_trace(path):
    path = Path(path)
    if not path.is_file():
        raise logic.LogicError(f"the case wrote no recording at {path}")
    try:
        found = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise logic.LogicError(f"recording {path} is garbled: {error}") from None
    rows = found.get("rows") if isinstance(found, dict) else None
    if not rows or any(not isinstance(row, dict) or any(key not in row for key in KEYS) for row in rows):
        raise logic.LogicError(f"recording {path} holds no rows of {', '.join(KEYS)}")
    if not isinstance(found.get("release_ps"), int) or not isinstance(found.get("trained_ps"), int):
        raise logic.LogicError(f"recording {path} gives no reset release or training time")
    return found


def stage_spans(times, stages):
    """(first time, last time, stage) of each run of one stage."""
    spans, start = [], 0
    for index in range(1, len(stages) + 1):
        if index == len(stages) or stages[index] != stages[start]:
            spans.append((times[start], times[index - 1], stages[start]))
            start = index
    return spans


# ----------------------------------------------------------------------------
# Figure
# ----------------------------------------------------------------------------

def draw(found, figures, source, out=OUT):
    rows = found["rows"]
    times = np.array([(row["time_ps"] - found["release_ps"]) * 1e-6 for row in rows])
    stages = [row["stage"] for row in rows]
    thresholds = np.array([row["threshold_mv"] for row in rows])
    estimates = np.array([row["estimate_mv"] for row in rows])
    levels = np.array([row["levels_mv"] for row in rows])
    trained = (found["trained_ps"] - found["release_ps"]) * 1e-6

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100,
                                          gridspec_kw={"height_ratios": (1.1, 1.0)})
    spans = stage_spans(times, stages)
    for index, (begin, end, stage) in enumerate(spans):
        for axes in (upper, lower):
            if index % 2:
                axes.axvspan(begin, end, color="0.92", lw=0)
        if end - begin > 0.25:
            upper.text((begin + end) / 2, 1.01, str(stage), transform=upper.get_xaxis_transform(),
                       ha="center", va="bottom", fontsize=7)

    # thresholds, phase 0 solid and phase 180 dashed
    # The error slicers stop at the first adaptation pass, where their visits to
    # each level alias at the rows' spacing; the estimates below show them.
    adapting = np.array(stages) >= ADAPT
    before = np.flatnonzero(adapting)[0] + 1 if adapting.any() else len(rows)
    for phase, style in ((0, "-"), (1, "--")):
        for slicer, name in enumerate(NAMES):
            upper.plot(times, thresholds[:, 4 * phase + slicer], style, color=COLOURS[slicer], lw=0.9,
                       label=name if phase == 0 else None)
        upper.plot(times[:before], thresholds[:before, 4 * phase + 3], style, color="0.5", lw=0.6,
                   label="error" if phase == 0 else None)
    upper.set_ylabel("threshold (mV)")
    upper.legend(loc="upper right", fontsize=7, ncol=4, title="slicer, phase 0 solid, 180 dashed", title_fontsize=7)

    # level estimates from the first adaptation pass, the model's levels throughout
    for phase, style in ((0, "-"), (1, "--")):
        for level in range(4):
            lower.plot(times, levels[:, 4 * phase + level], ":", color="black", lw=0.7)
            lower.plot(times[adapting], estimates[adapting, 4 * phase + level], style, color=COLOURS[level],
                       lw=0.9)
    lower.axvline(trained, color="black", lw=0.8)
    upper.axvline(trained, color="black", lw=0.8)
    lower.set_ylabel("level estimate (mV)")
    lower.set_xlabel("time from reset release (µs)")
    lower.set_xlim(0, times[-1])
    lower.text(0.08, (levels[-1, 1] + levels[-1, 2]) / 2, "error slicers' estimates, phase 0 solid, 180 dashed; "
               "model's levels dotted", transform=lower.get_yaxis_transform(), va="center", fontsize=7)

    upper.set_title(f"Nominal training at tt, model with the logic: {figures['training_us']:.2f} µs, worst "
                    f"threshold {figures['threshold_error_mv']:.2f} mV off its midpoint", fontsize=8, pad=12)
    caption = (f"Generated by bench/plot_training.py from {source}, model with the logic in Icarus, mV through the "
               f"part's own threshold curve. Stages as in STATUS: 1, 2 slicer calibration, 3 squelch, 4 line check, "
               f"6 wait for data, 7 front end on data, 8, 9 adaptation passes with 11 the peaking selection between "
               f"them, 10 done. The peaking code kept is {figures['ctle_peak']}.")
    figure.text(0.01, 0.01, textwrap.fill(caption, CAPTION), fontsize=6.5)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(out, dpi=100, pil_kwargs={"optimize": True},
                   metadata={"Description": f"generated by bench/plot_training.py from {source}"})
    plt.close(figure)
    return out


def main():
    parser = argparse.ArgumentParser(description="thresholds and level estimates during the nominal training")
    parser.add_argument("--params", default=str(logic.PARAMS), help="the model's parameter set")
    parser.add_argument("--folder", default=str(ROOT / "build" / "plots" / "training"))
    parser.add_argument("--every", type=int, default=EVERY, help="CKW between recorded rows")
    arguments = parser.parse_args()
    if arguments.every < 1:
        parser.error("--every must be at least 1")

    figures, found = trace(arguments.params, arguments.folder, arguments.every)
    shown = Path(arguments.params).resolve()
    shown = shown.relative_to(ROOT) if shown.is_relative_to(ROOT) else shown
    source = f"the cocotb case {CASE} on {shown}, mismatch seed 1"
    out = draw(found, figures, source)
    codes = " ".join(str(code) for code in figures["thr_code"])
    print(f"# {len(found['rows'])} rows every {found['every_ckw']} CKW; codes {codes}; status {figures['status']:#x}")
    print(f"training_us = {figures['training_us']:.3f}")
    print(f"threshold_error_mv = {figures['threshold_error_mv']:.3f}")
    print(f"# {out.relative_to(ROOT)}, {out.stat().st_size / 1024:.0f} kB; total {spice.cpu_seconds():.0f} CPU s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except logic.LogicError as error:
        print(f"plot_training: {error}", file=sys.stderr)
        sys.exit(1)
