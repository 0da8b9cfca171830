#!/usr/bin/env python3
# ============================================================================
# frontend_ac.py   front-end gain, peaking, compression and trim
# ============================================================================
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from elbrx import spice  # noqa: E402
from elbrx.model import blocks  # noqa: E402
from elbrx.model.frontend import LANE_PEAK, compression, peaking, trim_bits  # noqa: E402,F401

POWER = ("term_mw", "ctle_mw", "cml_mw", "bias_mw")


def main():
    parser = argparse.ArgumentParser(description="front-end figures from the model's block runs")
    parser.add_argument("--corner", default=spice.current_corner())
    parser.add_argument("--folder", default=None)
    arguments = parser.parse_args()
    folder = Path(arguments.folder or (spice.ROOT / "build" / "frontend_ac" / arguments.corner))

    # gain from the pins at each peaking code
    ac = blocks.frontend_ac(folder / "ac", arguments.corner)
    frequency = ac["frequency_hz"]
    for peak in range(4):
        for stage, name in (("ctle", "ct"), ("fe", "fe")):
            gain = np.hypot(ac[f"k{peak}_{name}_re"], ac[f"k{peak}_{name}_im"])
            dc, top, ghz = peaking(frequency, gain)
            boost = 20 * np.log10(np.interp(8e9, frequency, gain)) - dc
            suffix = "" if peak == LANE_PEAK else f"_code{peak}"
            print(f"{stage}_dc_db{suffix} = {dc:.2f}")
            print(f"{stage}_peak_db{suffix} = {top - dc:.2f}")
            print(f"{stage}_peak_ghz{suffix} = {ghz:.2f}")
            print(f"{stage}_boost_8ghz_db{suffix} = {boost:.2f}")
    print(f"fe_noise_mv = {1e3 * blocks.frontend_noise(folder / 'noise', arguments.corner):.3f}")

    # cml_gain transfer and calibration null
    sweep = blocks.frontend_sweep(folder / "sweep", arguments.corner)
    print(f"compression_pct = {compression(sweep['ctle_v'], sweep['out_v']):.2f}")
    print(f"chain_compression_pct = {compression(sweep['pin_v'], sweep['out_v']):.2f}")
    print(f"cal_null_mv = {1e3 * np.max(np.abs(sweep['null_v'])):.3f}")

    # trim and power
    found = blocks.frontend_dc(folder / "dc", arguments.corner)
    values, trim = np.array(found["trim_values"]), np.array(found["trim_mv"])
    print(f"trim_step_mv = {np.polyfit(values, trim, 1)[0]:.3f}")
    print(f"trim_top_mv = {trim.max():.2f}")
    print(f"trim_bottom_mv = {-trim.min():.2f}")
    print(f"trim_zero_mv = {abs(trim[values == 0][0]):.3f}")
    for name in POWER:
        print(f"{name} = {found['power_mw'][name]:.3f}")
    print(f"ctle_cm = {found['ctle_cm_v']:.3f}")
    print(f"cml_cm = {found['cml_cm_v']:.3f}")
    print(f"fe_power_mw = {sum(found['power_mw'][name] for name in POWER):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, blocks.BlockError, ValueError) as error:
        print(f"front-end bench failed: {error}", file=sys.stderr)
        sys.exit(1)
