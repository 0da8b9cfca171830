#!/usr/bin/env python3
# ============================================================================
# squelch.py   squelch trim and burst detection bench
# ============================================================================
import argparse
import concurrent.futures
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from elbrx import mismatch, spice  # noqa: E402
from elbrx import squelch_measure as measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NOMINAL = dict.fromkeys(measure.PAIRS, 0.0)

# ---- stimulus --------------------------------------------------------------
TONE          = measure.TONE
STRONG        = 0.200      # Vppd at the pins, must be flagged
WEAK          = 0.050      # Vppd at the pins, must stay quiet
TRIM_TONE     = 0.400      # Vppd at the pins while the trim runs
# Burst edges sit on tone zero crossings halfway between chop edges. An edge on a
# chop edge stacks three breakpoints and has aborted a run.
PHASES        = [0.125e-9, 0.625e-9, 1.125e-9, 1.625e-9]   # burst start after a word-clock edge
SEQUENCE      = [(PHASES[0], STRONG), (PHASES[0], WEAK), (PHASES[1], STRONG),
                 (PHASES[2], STRONG), (PHASES[3], STRONG)]
BURST         = 12e-9
SLOT          = 24e-9      # burst plus idle, a whole number of word-clock periods
FIRST_SLOT    = 13e-9      # first word-clock edge that a burst is placed after, past SETTLE
ALLOWANCE     = 8e-9       # the specification's switching time
BURST_LEVEL   = 0.0075     # V, pin level that marks a burst edge

# ---- time steps ------------------------------------------------------------
# ngspice takes the largest step almost everywhere between clock edges. At 5 ps
# the three parts' bursts alone would take about 285 CPU s at tt, so they run at 10 ps.
TRIM_STEP     = 5e-12
BURST_STEP    = 10e-12

# ---- clocks and codes --------------------------------------------------------
CKW_PERIOD    = measure.CKW_PERIOD
FIRST_EDGE    = 1e-9       # mid-swing of the first word-clock edge in a burst run
TRIM_EDGE     = 10e-9      # the one word-clock edge of a trim step, at SETTLE
# Every deck starts from an operating point with the pairs unswapped, which
# carries their offsets' whole shift. The swapped average settles to within
# 0.2 mV of its end value by 10 ns (tt, 40 mV of replica offset).
SETTLE        = 10e-9      # s, decisions before it are not scored
REF_CODE      = 2          # ref1:ref0 = 10, threshold near 100 mVppd
TRIM_BITS     = measure.TRIM_BITS
SEEDS         = [1, 2]
WORKERS       = 3          # parts run side by side, one ngspice thread each

# ---- trimmed at one end of the temperature range, used at the other ----------
# About 1.6 sigma of replica offset with an ordinary comparator offset, V
MOVED_PART    = {"squelch_rect": 2.1e-3, "squelch_rep": -32.6e-3, "squelch_cmp": 26.4e-3}
MOVES         = [(0, 105), (105, 0)]                    # trim and use temperatures, C
MOVED_SEQUENCE = [(PHASES[0], STRONG), (PHASES[0], WEAK)]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck(title, code, ref, cal, offsets, drive, first_edge, control, changes=None):
    return measure.deck(title, [measure.part("", code, ref, cal, offsets, measure.pin_drive("", *drive))],
                        first_edge, control, changes=changes)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def pin_gain(folder, changes=None):
    """Differential gain from the open-circuit source to the pins at the tone frequency."""
    control = (f"ac lin 1 {TONE:g} {TONE:g}\n"
               "let gain = mag(v(padp)-v(padn))\n"
               "print gain\n")
    log = spice.run(deck("squelch pin gain", 32, REF_CODE, 0, NOMINAL, (), FIRST_EDGE, control, changes),
                    folder, "gain")
    gain = spice.measures(log).get("gain")
    if gain is None or not 0.2 < gain < 1.0:
        raise spice.SimulationError(f"pin gain {gain} at {TONE / 1e9:g} GHz is not plausible")
    return gain


def tone_envelope(stop):
    return f"0 1 {stop:.6g} 1"


def decide(code, offsets, gain, vdd, folder, name, changes=None):
    """One comparator decision with cal set, reference zero and a tone on the pins."""
    sample = TRIM_EDGE + CKW_PERIOD / 4
    stop = sample + 0.1e-9
    control = (f"tran {TRIM_STEP:g} {stop:.6g}\n"
               f"meas tran decision find v(out) at={sample:.6g}\n"
               "print decision\n")
    amplitude = TRIM_TONE / (4 * gain)
    text = deck("squelch trim step", code, 0, 1, offsets, (amplitude, tone_envelope(stop)), TRIM_EDGE, control,
                changes)
    value = spice.measures(spice.run(text, folder, name)).get("decision")
    if value is None:
        raise spice.SimulationError(f"{folder}/{name}: no decision read")
    if 0.2 * vdd < value < 0.8 * vdd:
        raise measure.SquelchMeasureError(f"{folder}/{name}: output at {value:.3f} V is no logic level")
    return value > 0.5 * vdd


def trim(offsets, gain, vdd, folder, changes=None):
    """Successive approximation over the offset-binary trim, then the flip check."""
    seen = {}

    def decision(code):
        if code not in seen:
            seen[code] = decide(code, offsets, gain, vdd, folder, f"trim{code:02d}", changes)
        return seen[code]

    code = 0
    for bit in reversed(range(TRIM_BITS)):
        trial = code | 1 << bit
        if not decision(trial):
            code = trial
    top = (1 << TRIM_BITS) - 1
    flips = code < top and not decision(code) and decision(code + 1)
    return code, flips, len(seen)


def burst_plan(sequence=SEQUENCE):
    """Start time, swing and flag of every burst, one a slot in the order of sequence."""
    plan = []
    for index, (phase, swing) in enumerate(sequence):
        plan.append((FIRST_SLOT + index * SLOT + phase, swing, swing == STRONG))
    return plan


def burst_run(plan, stop, code, offsets, gain, folder, changes=None):
    points = ["0 0"]
    for start, swing, _ in plan:
        scale = swing / STRONG
        points += [f"{start:.6g} 0", f"{start + 10e-12:.6g} {scale:.6g}",
                   f"{start + BURST:.6g} {scale:.6g}", f"{start + BURST + 10e-12:.6g} 0"]
    amplitude = STRONG / (4 * gain)

    def text(step):
        control = (f"tran {step:g} {stop:.6g}\n"
                   "let pins = v(padp)-v(padn)\n"
                   "let supply = -i(vsq)\n"
                   "wrdata bursts.txt pins v(out) v(clkw) supply\n")
        return deck("squelch bursts", code, REF_CODE, 0, offsets, (amplitude, " ".join(points)), FIRST_EDGE, control,
                    changes)

    # A comparator decision close to its threshold can collapse ngspice's time step
    # (seen at ff at 105 C and 0.665 V, and with high passives, at the first decision
    # after a burst); the second run takes half the largest step.
    spice.run_or_again(text(BURST_STEP), text(BURST_STEP / 2), folder, "bursts")
    return spice.read_table(Path(folder) / "bursts.txt")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="squelch trim and burst bench")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="mismatch seeds after the nominal part")
    arguments = parser.parse_args()

    corner_name = spice.current_corner()
    corner = spice.corner(corner_name)
    vdd = float(os.environ.get("SIGNOFF_VDD", corner["vdd"]))
    sigma = float(os.environ.get("SIGNOFF_VTH_SIGMA", corner["params"]["vth_sigma"]))
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "squelch" / corner_name))
    folder.mkdir(parents=True, exist_ok=True)

    plans = {}
    for name, sequence, phases in (("native", SEQUENCE, len(PHASES)), ("moved", MOVED_SEQUENCE, 1)):
        plan = burst_plan(sequence)
        stop = plan[-1][0] + SLOT
        measure.check_plan(plan, BURST, stop, FIRST_EDGE, ALLOWANCE, phases=phases)
        plans[name] = (plan, stop)

    # The pins' gain comes from ideal resistors and capacitors and read the same to
    # four digits at 0 and 105 C, so the moved parts take the corner's own.
    gain = pin_gain(folder)
    print(f"# corner {corner_name}, pin gain {gain:.4f} at {TONE / 1e9:g} GHz, "
          f"bursts {BURST * 1e9:g} ns with {(SLOT - BURST) * 1e9:g} ns idle, reference code {REF_CODE}, "
          f"largest step {BURST_STEP * 1e12:g} ps in bursts and {TRIM_STEP * 1e12:g} ps in the trim")

    def changed(temp):
        return None if temp is None else {"temp": temp}

    def run_part(job):
        name, offsets, trim_temp, use_temp, kind = job
        part = folder / name
        code, flips, steps = trim(offsets, gain, vdd, part, changed(trim_temp))
        plan, stop = plans[kind]
        table = burst_run(plan, stop, code, offsets, gain, part, changed(use_temp))
        result = measure.score(table["time"], table["pins"], table["v(out)"], table["v(clkw)"], vdd,
                               [swing for _, swing, _ in plan], [flag for _, _, flag in plan],
                               ALLOWANCE, BURST_LEVEL, scored_from=SETTLE)
        power = 1e3 * vdd * float(np.mean(table["supply"]))
        return code, flips, steps, result, power

    seeds = [0] + SEEDS[:arguments.seeds]
    jobs = [("nominal" if seed == 0 else f"seed{seed}", mismatch.offsets(seed, sigma), None, None, "native")
            for seed in seeds]
    jobs += [(f"moved{trim_temp}to{use_temp}", MOVED_PART, trim_temp, use_temp, "moved")
             for trim_temp, use_temp in MOVES]
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        outcomes = list(pool.map(run_part, jobs))

    totals = {kind: {"missed": 0, "false_flags": 0, "on_delays": [], "off_delays": [], "unreleased": 0}
              for kind in plans}
    trimmed = 0
    for (name, offsets, trim_temp, use_temp, kind), (code, flips, steps, result, power) in zip(jobs, outcomes):
        if name.startswith("seed") and flips:
            trimmed += 1
        for key, value in totals[kind].items():
            totals[kind][key] = value + result[key]
        on = f"{max(result['on_delays']) * 1e9:.2f}" if result["on_delays"] else "none"
        off = f"{max(result['off_delays']) * 1e9:.2f}" if result["off_delays"] else "none"
        moved = "" if trim_temp is None else f"trimmed at {trim_temp} C and used at {use_temp} C, "
        print(f"# {name}: {moved}os_rect {offsets['squelch_rect'] * 1e3:+.1f} mV, "
              f"os_rep {offsets['squelch_rep'] * 1e3:+.1f} mV, "
              f"os_cmp {offsets['squelch_cmp'] * 1e3:+.1f} mV, trim code {code} after {steps} decisions, "
              f"flip {'seen' if flips else 'NOT seen'}, missed {result['missed']}, "
              f"false flags {result['false_flags']} of {result['quiet_decisions']}, "
              f"on {on} ns, off {off} ns, power {power:.3f} mW")

    print(f"# cpu {spice.cpu_seconds():.0f} s in ngspice and the bench, user and system of every process it started")
    failed = False
    for kind, prefix in (("native", ""), ("moved", "moved_")):
        total = totals[kind]
        print(f"{prefix}missed_200mv = {total['missed']}")
        print(f"{prefix}false_50mv = {total['false_flags']}")
        if total["on_delays"]:
            print(f"{prefix}on_delay_ns = {max(total['on_delays']) * 1e9:.3f}")
        else:
            print(f"# {prefix}on_delay_ns not measured: no burst was flagged", file=sys.stderr)
            failed = failed or kind == "native"
        if total["off_delays"] and not total["unreleased"]:
            print(f"{prefix}off_delay_ns = {max(total['off_delays']) * 1e9:.3f}")
        else:
            print(f"# {prefix}off_delay_ns not measured: {total['unreleased']} flagged bursts never released",
                  file=sys.stderr)
            failed = failed or kind == "native"
    print(f"trim_seeds = {trimmed}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.SquelchMeasureError, mismatch.MismatchError) as error:
        print(f"squelch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
