#!/usr/bin/env python3
# ============================================================================
# model.py   block simulations, the model's parameters and its eye
# ============================================================================
import argparse
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from elbrx import logic, measure, slicer, spice, squelch_measure  # noqa: E402
from elbrx.logic import LADDER  # noqa: E402
from elbrx.model import blocks, budget, build, channel, params  # noqa: E402
from elbrx.model.channel import ChannelModelError  # noqa: E402
from elbrx.model.eye import EyeError  # noqa: E402
from elbrx.model.frontend import LANE_PEAK, OUTPUT_LIMIT, PAIRS, FrontEndError, pair_codes, pair_index  # noqa: E402
from elbrx.model.line import Line  # noqa: E402
from elbrx.model.slice import Controls  # noqa: E402
from elbrx.model.slicer import SlicerModelError  # noqa: E402
from elbrx.model.squelch import SquelchModelError  # noqa: E402

ROOT = spice.ROOT
FAILURES = (spice.SimulationError, blocks.BlockError, build.BuildError, params.ParamsError, measure.MeasurementError,
            slicer.SlicerError, squelch_measure.SquelchMeasureError, ChannelModelError, EyeError, FrontEndError,
            SlicerModelError, SquelchModelError, logic.LogicError, budget.BudgetError)

TRAIN_SEEDS = (1, 2, 3, 4)
LANE_SEED   = 1            # the lane bench's part
CONTROL     = LANE_PEAK    # code pair of CONTROL's reset rung, which a part that did not train keeps
CABLE_PAIR  = pair_index(*LADDER[logic.CABLE_FIRST_RUNG])     # the cable's first rung, written by firmware
SQ_REF      = Controls().sq_ref     # CONTROL's squelch reference code at reset
BURST_VPPD  = Line().swing_vppd     # the far end's OOB burst into a matched line
BUDGET_S    = 300.0
PRINTED     = ("eye_height_mv", "eye_width_ui", "noise_mv", "jitter_ps", "ber_exponent")


def report(model):
    """Comment lines on each block."""
    fe, sl, ck, sq, pulse = (model[key] for key in ("frontend", "slicer", "clocks", "squelch", "pulse"))
    limit = 1e3 * OUTPUT_LIMIT
    compression = (f"compression {fe['compression_pct']:.1f}% at {limit:.0f} mV" if "compression_pct" in fe else
                   f"output reaches only {fe['reach_mv']:.1f} mV, so no compression at {limit:.0f} mV")
    print(f"# front end: DC gain {fe['dc_gain']:.3f}, {compression}, shunt leaves {100 * pulse['leakage']:.0f}% of "
          f"the line, noise {fe['noise_mv']:.2f} mV rms at the lane's pair")
    top = fe["trim_magnitude"][-1]
    steps = [abs(curve[k + 1] - curve[k]) / (fe["trim_magnitude"][k + 1] - fe["trim_magnitude"][k])
             for curve in (fe["trim_positive_mv"], fe["trim_negative_mv"]) for k in range(len(curve) - 1)]
    print(f"# front-end offset {fe['ctle_offset_gain']:+.3f} mV/mV of ctle os_in, {fe['ctle2_offset_gain']:+.3f} of "
          f"ctle2, {fe['cml_offset_gain']:+.3f} of cml_gain; trim step {fe['trim_positive_mv'][1]:.2f} mV, "
          f"largest {max(steps):.2f} mV a code, +{top} {fe['trim_positive_mv'][-1]:.1f} mV, "
          f"-{top} {fe['trim_negative_mv'][-1]:.1f} mV")
    print(f"# ctle2: {fe['ctle2_power_mw']:.2f} mW, output common mode {fe['ctle2_cm_v']:.3f} V")
    print(f"# power-up: pins' common mode from {fe['power_up_start_v']:.3f} V to {fe['power_up_final_v']:.3f} V, "
          f"tau {fe['power_up_tau_s'] * 1e6:.0f} us")
    codes = ", ".join(f"{code} {value:.1f}" for code, value in zip(sl["codes"], sl["threshold_mv"]))
    print(f"# slicer thresholds (code mV): {codes}")
    if sl["skipped_codes"]:
        print(f"# slicer codes with no flip inside the search, set at its edge: "
              f"{', '.join(str(code) for code in sl['skipped_codes'])}")
    print(f"# slicer: os_in gain {sl['offset_gain']:.3f}, os_aux gain {sl['aux_offset_gain']:.3f}, decision noise {sl['noise_mv']:.2f} mV rms over "
          f"{sl['window_s'] * 1e12:.1f} ps, samples {sl['sample_delay_s'] * 1e12:.1f} ps after its clock")
    print(f"# clock: CK0 pin to slicer clock {ck['insertion_s'] * 1e12:.1f} ps, source td to slicer clock "
          f"{ck['source_to_slicer_s'] * 1e12:.1f} ps, buffer jitter {ck['jitter_s'] * 1e15:.0f} fs rms")
    thresholds = ", ".join(f"{1e3 * value:.0f}" for value in sq["threshold_ppd"])
    print(f"# squelch: thresholds {thresholds} mVppd at sq_ref 0..3 with trim {sq['calibrated_code']}, "
          f"trim step {1e3 * (sq['trim_z_v'][-1] - sq['trim_z_v'][0]) / 63:.2f} mV, filter {sq['tau_s'] * 1e9:.2f} ns, "
          f"on {sq['on_delay_s'] * 1e9:.2f} ns, off {sq['off_delay_s'] * 1e9:.2f} ns at 200 mVppd")


def pair_name(pair):
    ctle, ctle2 = pair_codes(pair)
    return f"pair {pair} (ctle_peak {ctle}, ctle2_peak {ctle2})"


def eye_line(pair, found):
    """One comment line on the model's eye at a code pair."""
    levels = ", ".join(f"{value:.1f}" for value in found["levels_mv"])
    return (f"# model eye at {pair_name(pair)}, lane pattern of 127 symbols, no noise: {found['height_mv']:.2f} mV, "
            f"{found['width_ui']:.3f} UI, levels {levels} mV, centre {found['delay_s'] * 1e12:.1f} ps after launch")


def eye_figures(found, prefix=""):
    print(f"{prefix}eye_height_mv = {found['height_mv']:.2f}")
    print(f"{prefix}eye_width_ui = {found['width_ui']:.3f}")
    print(f"{prefix}noise_mv = {found['noise_mv']:.3f}")
    print(f"{prefix}jitter_ps = {found['jitter_s'] * 1e12:.3f}")
    print(f"{prefix}ber_exponent = {found['ber_exponent']:.1f}")


def report_eye(model, peak, found, prefix=""):
    """The figures of the eye and error rate at one code pair, and on the board route the link budget there."""
    ck = model["clocks"]
    print(eye_line(peak, found))
    print(f"# the model samples at {model['pulse']['sample_s'] * 1e12:.1f} ps after launch while it trains, where "
          f"the chip's clock puts it: the eye centre at {pair_name(model['frontend']['lane_peak'])}")
    print(f"# error rate assumes {found['noise_mv']:.2f} mV rms at the slicers (front end and slicer), "
          f"{found['jitter_s'] * 1e12:.2f} ps rms jitter (clock buffer and {ck['tx_jitter_s'] * 1e12:.1f} ps assumed "
          f"at the far end)")
    eye_figures(found, prefix)
    if prefix:
        return

    # link budget
    print(f"# link budget at {pair_name(peak)}: noise and jitter shares at a bit error rate of {budget.TARGET:.0e}, "
          f"{budget.q_factor():.2f} sigma each side of a threshold")
    for name, value in budget.lines(model, peak=peak, found=found).items():
        if name not in PRINTED:
            print(f"budget_{name} = {value:.3f}")


def kept_pair(result):
    """The code pair that a training result reports in use, from its two codes."""
    try:
        return pair_index(result["ctle_peak"], result["ctle2_peak"])
    except KeyError as missing:
        raise logic.LogicError(f"the training result reports no {missing}") from None


def train(params_path, folder, first_rung=None, control=CONTROL):
    """Training of each part by the logic on the model.

    first_rung, when given, is written to CONTROL before training, and
    control is the code pair of CONTROL's first rung. Returns the worst
    threshold error over every part, trained or not, the worst training
    time, the parts that did not train and each part's code pair. A part
    that did not train within its run counts with the run's length, which
    its training time exceeds; it kept no rung, so it runs at control.
    """
    worst_error, worst_time, untrained, peaks = 0.0, 0.0, [], {}
    for seed in TRAIN_SEEDS:
        result = logic.train(params_path, seed, folder / f"seed{seed}", first_rung=first_rung)
        codes = " ".join(str(code) for code in result["thr_code"])
        done = result["trained"] and result["training_us"] is not None
        peaks[seed] = kept_pair(result) if done else control
        peak = f"{pair_name(peaks[seed])} kept" if done else f"no pair kept, so CONTROL's {pair_name(control)}"
        print(f"# seed {seed}: " + (f"trained in {result['training_us']:.2f} us" if done else "NOT trained") +
              f", threshold error {result['threshold_error_mv']:.2f} mV, codes {codes}, fe_trim {result['fe_trim']}, "
              f"sq_trim {result['sq_trim']}, {peak}, status {result['status']:#x}")
        if not done:
            untrained.append(seed)
        worst_time = max(worst_time, float(result["training_us"] if done else result["run_us"]))
        worst_error = max(worst_error, float(result["threshold_error_mv"]))
    return worst_error, worst_time, untrained, peaks


def training_figures(trained, sigma, prefix=""):
    """The figures of the training of every part, and the lane part's codes."""
    error, duration, untrained, peaks = trained
    print(f"# parts {', '.join(str(seed) for seed in TRAIN_SEEDS)} with mismatch of {sigma * 1e3:.0f} mV sigma")
    if untrained:
        print(f"# seeds {untrained} did not train within {duration:.0f} us, so {prefix}training_us below is a "
              f"lower bound")
    print(f"{prefix}threshold_error_mv = {error:.3f}")
    print(f"{prefix}training_us = {duration:.3f}")
    if LANE_SEED in untrained:
        print(f"# the lane's part, seed {LANE_SEED}, did not train and kept no rung: it runs at CONTROL's")
    ctle, ctle2 = pair_codes(peaks[LANE_SEED])
    print(f"{prefix}ctle_peak = {ctle}")
    print(f"{prefix}ctle2_peak = {ctle2}")


def kept_eyes(eyes, peaks):
    """The eye at each pair that the parts run at, each printed where there are several, and the smallest."""
    kept, worst = worst_eye(eyes, peaks)
    if len(kept) > 1:
        for peak, found in kept.items():
            seeds = ", ".join(str(seed) for seed in TRAIN_SEEDS if peaks[seed] == peak)
            print(eye_line(peak, found) + f"; seeds {seeds}")
        print(f"# the parts run at pairs {', '.join(str(peak) for peak in kept)}: the figures below are at "
              f"{pair_name(worst)}, whose eye is the smallest")
    return kept, worst


def worst_eye(eyes, peaks):
    """The eye at each pair that the parts run at, from the eyes of every pair, and the pair of the smallest height."""
    kept = {peak: eyes[peak] for peak in sorted(set(peaks.values()))}
    return kept, min(kept, key=lambda peak: kept[peak]["height_mv"])


def pair_table(model, channel_name="board route"):
    """The eye and row of every code pair, with the table printed."""
    eyes = {pair: build.eye_section(model, pair) for pair in range(PAIRS)}
    rows = [build.pair_row(model, pair, eyes[pair]) for pair in range(PAIRS)]
    print(f"# code pairs on the {channel_name}, model, lane pattern: post-cursors as % of the main cursor at each "
          f"pair's own eye centre;")
    print("# error-rate exponent -log10; 8 GHz boost over DC and peak frequency of the front end, pins to slicer inputs")
    print(f"# {'pair':>4} {'ctle':>4} {'ctle2':>5} {'first %':>8} {'second %':>8} {'sum %':>6} {'ber exp':>7} "
          f"{'eye mV':>7} {'eye UI':>6} {'boost dB':>8} {'peak GHz':>8} {'noise mV':>8}")
    for row in rows:
        ctle, ctle2 = row["codes"]
        print(f"# {row['pair']:>4} {ctle:>4} {ctle2:>5} {100 * row['first']:>+8.2f} {100 * row['second']:>+8.2f} "
              f"{100 * row['sum']:>6.2f} {row['ber_exponent']:>7.1f} {row['height_mv']:>7.2f} {row['width_ui']:>6.3f} "
              f"{row['boost_db']:>8.2f} {row['peak_ghz']:>8.2f} {row['noise_mv']:>8.3f}")
    return eyes, rows


def ladder_report(rows, ladder, prefix=""):
    """The ladder's rungs from the table, and the figures that its rows hold; the front end's noise on the board."""
    rungs = ", ".join(f"{pair_index(ctle, ctle2)}" for ctle, ctle2 in ladder)
    print(f"# ladder of the logic, as pairs: {rungs}")
    for name, value in build.ladder_figures(rows, ladder).items():
        print(f"{prefix}{name} = {value:.3f}" if isinstance(value, float) else f"{prefix}{name} = {value}")
    if not prefix:
        print(f"frontend_noise_max_mv = {max(row['noise_mv'] for row in rows):.3f}")


def channel_line(model):
    """One comment line on the channel of a parameter set."""
    table = model["channel"]
    line = f"# {table['name']}: {table['length_m']:.4f} m, {table['delay_s'] * 1e9:.2f} ns pin to pin"
    if "twinax_delay_s" in table:
        line += (f" (twinax {table['twinax_delay_s'] * 1e9:.2f} ns"
                 f"{'' if table['delay_included'] else ', left out'})")
    return (line + f", {model['frontend']['line_resistance_ohm']:.3f} ohm a leg, 4 GHz tone at the pins "
            f"{model['pulse']['pin_tone_gain']:.3f} of the far end's EMF")


def burst_pins_mvppd(model, swing_vppd=BURST_VPPD):
    """The far end's 4 GHz OOB burst at the pins in mVppd: its EMF, twice its swing into a matched line, times the link's gain."""
    gain = model["pulse"]["pin_tone_gain"]
    if not 0 < gain < 1:
        raise build.BuildError(f"the 4 GHz gain to the pins {gain!r} is not a share of the EMF")
    return 2e3 * swing_vppd * gain


def squelch_line(model, sq_ref, prefix=""):
    """The burst at the pins against the squelch thresholds, with its figure."""
    burst = burst_pins_mvppd(model)
    thresholds = [1e3 * value for value in model["squelch"]["threshold_ppd"]]
    if len(thresholds) != 4 or not 0 <= sq_ref < 4:
        raise build.BuildError(f"no squelch threshold at sq_ref {sq_ref!r} among {len(thresholds)}")
    shown = ", ".join(f"{value:.0f}" for value in thresholds)
    print(f"# OOB burst of {1e3 * BURST_VPPD:.0f} mVppd from the far end reaches the pins at {burst:.1f} mVppd on the "
          f"{model['channel']['name']}: {burst / thresholds[sq_ref]:.2f} times the squelch threshold at sq_ref "
          f"{sq_ref} (thresholds {shown} mVppd at sq_ref 0..3)")
    print(f"{prefix}oob_burst_pins_mvppd = {burst:.1f}")


def delay_effect(with_delay, without_delay, pair):
    """The cable's eye at one pair, its eye_section given, against the eye of the set without the twinax's delay."""
    found = {True: with_delay, False: build.eye_section(without_delay, pair)}
    difference = found[True]["height_mv"] - found[False]["height_mv"]
    print(f"# cable eye at {pair_name(pair)}: {found[True]['height_mv']:.3f} mV with the twinax's delay, "
          f"{found[False]['height_mv']:.3f} mV without it, as the lane deck runs; widths "
          f"{found[True]['width_ui']:.3f} and {found[False]['width_ui']:.3f} UI")
    print(f"cable_delay_effect_mv = {difference:.3f}")
    return difference


def main():
    parser = argparse.ArgumentParser(description="block simulations, model parameters, training and OOB on the model")
    parser.add_argument("--save", help="also write the board route's parameter set here")
    parser.add_argument("--save-cable", help="also write the cable's parameter set here")
    parser.add_argument("--workers", type=int, default=blocks.WORKERS, help="ngspice runs side by side")
    parser.add_argument("--blocks-only", action="store_true",
                        help="stop after the parameter sets: no table, training, eye or OOB sequences, and no figures")
    arguments = parser.parse_args()
    if not 1 <= arguments.workers <= blocks.WORKERS:
        parser.error(f"--workers must be from 1 to {blocks.WORKERS}")

    corner = spice.current_corner()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model" / corner))
    sigma = float(os.environ.get("SIGNOFF_VTH_SIGMA", spice.corner(corner)["params"]["vth_sigma"]))
    started, spent = time.monotonic(), {}

    # block simulations and parameter sets
    before = spice.cpu_seconds()
    generator = ("bench/model.py" + (f" --save {arguments.save}" if arguments.save else "") +
                 (f" --save-cable {arguments.save_cable}" if arguments.save_cable else "") +
                 (" --blocks-only" if arguments.blocks_only else ""))
    raw = build.corner_raw(folder, corner, workers=arguments.workers)
    sets = build.models_from(raw, folder, corner, generator)
    (model, params_path), (cable, cable_path) = sets["board"], sets["cable"]
    for target, (saved, path) in ((arguments.save, sets["board"]), (arguments.save_cable, sets["cable"])):
        if target:
            params.save(target, saved, path.read_text().splitlines()[0])
    report(model)
    print(channel_line(model))
    print(channel_line(cable))
    spent["block simulations and model"] = spice.cpu_seconds() - before
    if arguments.blocks_only:
        print(f"# --blocks-only: the parameter sets alone, {params_path} and {cable_path}; no table, training, eye or "
              f"OOB sequences run")
        return 0

    # every code pair and the ladder
    before = spice.cpu_seconds()
    eyes, rows = pair_table(model)
    ladder_report(rows, LADDER)
    spent["code pairs"] = spice.cpu_seconds() - before

    # training by the logic on the model
    # The thresholds of a part that did not train are judged where the logic left them.
    before = spice.cpu_seconds()
    trained = train(params_path, folder / "training")
    spent["training"] = spice.cpu_seconds() - before
    training_figures(trained, sigma)

    # the eye and error rate at the pairs the parts run at
    before = spice.cpu_seconds()
    kept, worst = kept_eyes(eyes, trained[3])
    report_eye(model, worst, kept[worst])
    spent["eye at the kept pairs"] = spice.cpu_seconds() - before

    # OOB sequences through the model's squelch and the logic's qualifier
    before = spice.cpu_seconds()
    found = logic.oob(params_path, folder / "oob")
    spent["OOB sequences"] = spice.cpu_seconds() - before
    squelch_line(model, SQ_REF)

    # the cable: every code pair, training from the cable's first rung, its eye and OOB sequences
    before = spice.cpu_seconds()
    cable_eyes, cable_rows = pair_table(cable, "cable")
    ladder_report(cable_rows, LADDER, prefix="cable_")
    spent["cable code pairs"] = spice.cpu_seconds() - before

    before = spice.cpu_seconds()
    print(f"# the cable's parts start from rung {logic.CABLE_FIRST_RUNG}, {pair_name(CABLE_PAIR)}, which firmware "
          f"writes to CONTROL")
    cable_trained = train(cable_path, folder / "training_cable", first_rung=logic.CABLE_FIRST_RUNG,
                          control=CABLE_PAIR)
    spent["cable training"] = spice.cpu_seconds() - before
    training_figures(cable_trained, sigma, prefix="cable_")

    before = spice.cpu_seconds()
    cable_kept, cable_worst = kept_eyes(cable_eyes, cable_trained[3])
    report_eye(cable, cable_worst, cable_kept[cable_worst], prefix="cable_")
    without = build.assemble(raw, cable["run"], channel.cable(delay=False), lane_peak=CABLE_PAIR)
    delay_effect(cable_kept[cable_worst], without, cable_worst)
    spent["cable eye"] = spice.cpu_seconds() - before

    before = spice.cpu_seconds()
    cable_found = logic.oob(cable_path, folder / "oob_cable", sq_ref=logic.CABLE_SQ_REF)
    spent["cable OOB sequences"] = spice.cpu_seconds() - before
    squelch_line(cable, logic.CABLE_SQ_REF, prefix="cable_")

    print("# CPU s: " + ", ".join(f"{name} {value:.0f}" for name, value in spent.items())
          + f"; total {spice.cpu_seconds():.0f} against {BUDGET_S:.0f}; wall {time.monotonic() - started:.0f} s")
    print(f"oob_sequences = {found['sequences']}")
    print(f"oob_errors = {found['misclassified']}")
    print(f"cable_oob_sequences = {cable_found['sequences']}")
    print(f"cable_oob_errors = {cable_found['misclassified']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FAILURES as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
