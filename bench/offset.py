#!/usr/bin/env python3
# ============================================================================
# offset.py   slicer offsets after calibration, twenty mismatch seeds
# ============================================================================
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from elbrx import logic, mismatch, offset, slicer, spice  # noqa: E402
from elbrx.model import blocks, build, params  # noqa: E402
from elbrx.model.line import Line  # noqa: E402
from elbrx.model.slice import SliceError, SliceModel  # noqa: E402
from elbrx.model.channel import ChannelModelError  # noqa: E402
from elbrx.model.eye import EyeError  # noqa: E402
from elbrx.model.frontend import LANE_PEAK, FrontEndError, pair_codes  # noqa: E402
from elbrx.model.slicer import SlicerModelError  # noqa: E402
from elbrx.model.squelch import SquelchModelError  # noqa: E402

ROOT       = spice.ROOT
JOBS       = 3
CAL_JOBS   = 1
BUDGET_S   = 480.0
FAILURES   = (spice.SimulationError, blocks.BlockError, build.BuildError, params.ParamsError, logic.LogicError,
              offset.OffsetError, slicer.SlicerError, mismatch.MismatchError, ChannelModelError, EyeError,
              FrontEndError, SlicerModelError, SquelchModelError, SliceError)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime, children.ru_utime + children.ru_stime


def sigma_of(corner):
    return float(os.environ.get("SIGNOFF_VTH_SIGMA", spice.corner(corner)["params"]["vth_sigma"]))


def main():
    corner = spice.current_corner()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "offset" / corner)).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sigma = sigma_of(corner)
    started = time.monotonic()
    spent = {}

    # ------------------------------------------------------------------------
    # Model at this corner
    # ------------------------------------------------------------------------
    before = cpu_seconds()
    _, params_path = build.corner_model(folder, corner, "bench/offset.py", workers=JOBS)
    spent["block simulations"] = sum(cpu_seconds()) - sum(before)

    # ------------------------------------------------------------------------
    # Calibration by the logic on the model
    # ------------------------------------------------------------------------
    # One Icarus run takes every part: three side by side cost 23 CPU s more at tt and
    # saved 8 s of wall time.
    before = cpu_seconds()
    found = logic.calibrate(params_path, offset.SEEDS, folder / "logic", jobs=CAL_JOBS, sigma=sigma)
    spent["logic on the model"] = sum(cpu_seconds()) - sum(before)
    drawn = {seed: mismatch.offsets(seed, sigma) for seed in offset.SEEDS}

    # ------------------------------------------------------------------------
    # Front end at rest with the found trim
    # ------------------------------------------------------------------------
    before = cpu_seconds()
    trims = {seed: offset.signed_trim(found[seed]["fe_trim"]) for seed in offset.SEEDS}
    chains = {seed: (trims[seed], drawn[seed]["ctle"], drawn[seed]["ctle2"], drawn[seed]["cml_gain"])
              for seed in offset.SEEDS}
    frontend, common_mode, null = offset.frontend_residuals(folder / "frontend", corner, chains)
    spent["front end"] = sum(cpu_seconds()) - sum(before)

    # ------------------------------------------------------------------------
    # Slicer thresholds at the found codes, on transistors
    # ------------------------------------------------------------------------
    before = cpu_seconds()
    # Each search starts around the model's threshold of the part at its code.
    saved = params.load(params_path)
    modelled = {}
    for seed in offset.SEEDS:
        part = SliceModel(saved, drawn[seed], Line.idle())
        modelled[seed] = [part.threshold_mv(k, code) for k, code in enumerate(found[seed]["zero_code"])]
    parts = {seed: offset.slicer_parts(found[seed]["zero_code"], drawn[seed]) for seed in offset.SEEDS}
    residuals = offset.slicer_residuals(folder / "slicers", parts, corner, common_mode, jobs=JOBS,
                                        expected=modelled)
    spent["slicer decks"] = sum(cpu_seconds()) - sum(before)

    # ------------------------------------------------------------------------
    # Report
    # ------------------------------------------------------------------------
    print(f"# corner {corner}, vth_sigma {sigma * 1e3:.1f} mV, schematic netlists, codes from the logic on the model")
    print(f"# slicer inputs at {common_mode:.4f} V, the cml_gain outputs in calibration "
          f"({null:+.3f} mV between them); slicers {' '.join(mismatch.SLICERS)}")
    ctle, ctle2 = pair_codes(LANE_PEAK)
    print(f"# front end at rest at ctle_peak {ctle} and ctle2_peak {ctle2}, CONTROL's first rung, which calibration "
          f"holds")
    failed = []
    for seed in offset.SEEDS:
        part = found[seed]
        codes = " ".join(f"{code:+d}" for code in part["zero_code"])
        values = " ".join(f"{value:+.2f}" for value in residuals[seed])
        print(f"# seed {seed:2d}: codes {codes}; residual mV {values}")
        print(f"#          fe_trim {part['fe_trim']:3d} ({trims[seed]:+d} steps), front-end residual "
              f"{frontend[seed]:+.2f} mV; sq_trim {part['sq_trim']:2d}; status {part['status']:#010x}")
        bits = offset.fail_bits(part["state"])
        if bits or not part["finished"]:
            failed.append(seed)
            stage = "" if part["finished"] else f"calibration stopped in stage {part['state']['stage']}; "
            print(f"#          {stage}fail bits: {', '.join(bits) or 'none'}; residual measured at the codes left")
    print(f"# calibration fail bits in {len(failed)} of {len(offset.SEEDS)} seeds"
          + (f": {', '.join(str(seed) for seed in failed)}" if failed else ""))

    value, seed, index = offset.worst(residuals)
    print(f"# worst slicer {mismatch.SLICERS[index]} of seed {seed} at code {found[seed]['zero_code'][index]:+d}: "
          f"{residuals[seed][index]:+.2f} mV")
    errors = np.array([[residuals[seed][k] - modelled[seed][k] for k in range(8)] for seed in offset.SEEDS])
    print(f"# transistor less model threshold at the found codes: mean {errors.mean():+.2f} mV, "
          f"sd {errors.std():.2f} mV, from {errors.min():+.2f} to {errors.max():+.2f} mV")
    fe_value, fe_seed, _ = offset.worst(frontend)
    print(f"# worst front end seed {fe_seed} at fe_trim {found[fe_seed]['fe_trim']}: {frontend[fe_seed]:+.2f} mV")
    own, children = cpu_seconds()
    print("# CPU s: " + ", ".join(f"{name} {value:.0f}" for name, value in spent.items())
          + f"; total {own + children:.0f} against {BUDGET_S:.0f}; wall {time.monotonic() - started:.0f} s "
            f"on {JOBS} runs side by side")
    print(f"residual_worst_mv = {value:.3f}")
    print(f"fe_residual_worst_mv = {fe_value:.3f}")
    print(f"seeds = {len(offset.SEEDS)}")


if __name__ == "__main__":
    try:
        main()
    except FAILURES as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
