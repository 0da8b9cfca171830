#!/usr/bin/env python3
# ============================================================================
# squelch.py   squelch trim and burst detection bench
# ============================================================================
import argparse
import concurrent.futures
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from elbrx import spice  # noqa: E402
from elbrx import squelch_measure as measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# ---- stimulus --------------------------------------------------------------
TONE          = 4e9        # Hz, burst tone at the pins
STRONG        = 0.200      # Vppd at the pins, must be flagged
WEAK          = 0.050      # Vppd at the pins, must stay quiet
TRIM_TONE     = 0.400      # Vppd at the pins while the trim runs
# Burst edges sit on tone zero crossings halfway between chop edges. An edge on a
# chop edge stacks three breakpoints and has aborted a run.
PHASES        = [0.125e-9, 0.625e-9, 1.125e-9, 1.625e-9]   # burst start after a word-clock edge
BURST         = 30e-9
SLOT          = 40e-9      # burst plus idle, a whole number of word-clock periods
FIRST_SLOT    = 5e-9       # first word-clock edge that a burst is placed after
ALLOWANCE     = 8e-9       # the specification's switching time
BURST_LEVEL   = 0.0075     # V, pin level that marks a burst edge

# ---- clocks and codes --------------------------------------------------------
CKW_PERIOD    = 2e-9
CHOP_PERIOD   = 0.5e-9
EDGE          = 20e-12
FIRST_EDGE    = 1e-9       # mid-swing of the first word-clock edge in a burst run
TRIM_EDGE     = 2e-9       # the one word-clock edge of a trim step
REF_CODE      = 2          # ref1:ref0 = 10, threshold near 100 mVppd
TRIM_BITS     = 6
SEEDS         = [1, 2]
WORKERS       = 3          # parts run side by side, one ngspice thread each


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def level(bit):
    return "{vdd}" if bit else "0"


def bias_lines():
    """The bias cell when it exists, else a bench diode line."""
    if (ROOT / "netlist" / "bias.sp").exists():
        return ("Iref    vdd   iref  dc 20u\n"
                "Xbias   iref  ictle icml islc isq vdd 0 bias\n")
    return ("Ibias   vdd   isq   dc 20u\n"
            "Nbias   isq   isq   0     0  nmos_lvt  nfin=2\n")


def cells():
    names = ["rx_term", "squelch"]
    if (ROOT / "netlist" / "bias.sp").exists():
        names.append("bias")
    return names


def pin_drive(amplitude=None, envelope=None):
    """50 ohm per side through the board capacitors, as AC stimulus or a gated tone."""
    if amplitude is None:
        sources = ("Vsrcp   srcp  0     dc 0 ac 0.5\n"
                   "Vsrcn   srcn  0     dc 0 ac 0.5 180\n")
    else:
        sources = (f"Venv    env   0     pwl({envelope})\n"
                   f"Bsrcp   srcp  0     V = {amplitude:.6g}*v(env)*sin(2*pi*{TONE:g}*time)\n"
                   f"Bsrcn   srcn  0     V = -{amplitude:.6g}*v(env)*sin(2*pi*{TONE:g}*time)\n")
    return sources + ("Rsrcp   srcp  brdp  50\n"
                      "Rsrcn   srcn  brdn  50\n"
                      "Cbrdp   brdp  padp  100n\n"
                      "Cbrdn   brdn  padn  100n\n")


def clocks(first_edge):
    """Word clock and chop clock from 50 ohm sources, edges aligned as from one divider chain.

    The chop clock runs from the start, so a trim step sees the chopper already settled.
    """
    delay = first_edge - EDGE / 2
    chop_delay = delay - CHOP_PERIOD * np.floor(delay / CHOP_PERIOD)
    return (f"Vckw    ckws  0     pulse(0 {{vdd}} {delay:.4g} {EDGE:g} {EDGE:g} "
            f"{CKW_PERIOD / 2 - EDGE:.4g} {CKW_PERIOD:g})\n"
            "Rckw    ckws  clkw  50\n"
            f"Vchop   chops 0     pulse(0 {{vdd}} {chop_delay:.4g} {EDGE:g} {EDGE:g} "
            f"{CHOP_PERIOD / 2 - EDGE:.4g} {CHOP_PERIOD:g})\n"
            "Rchop   chops chop  50\n")


def deck(title, code, ref, cal, mismatch, drive, first_edge, control):
    os_rect, os_rep, os_cmp = mismatch
    code_nets = " ".join(f"c{k}" for k in range(TRIM_BITS))
    code_sources = "".join(f"Vc{k}     c{k}    0     {level((code >> k) & 1)}\n" for k in range(TRIM_BITS))
    return (f"* {title}\n"
            + spice.header()
            + spice.netlist(cells())
            + f'.include "{ROOT / "bench" / "logic_input.sp"}"\n'
            + "Vdd     vdd   0     {vdd}\n"
            + "Vsq     vsq   0     {vdd}\n"
            + bias_lines()
            + "Xterm   padp  padn  inp   inn   vdd   0     rx_term\n"
            + "Cctlep  inp   0     {15f*cap_scale}\n"
            + "Cctlen  inn   0     {15f*cap_scale}\n"
            + pin_drive(*drive)
            + clocks(first_edge)
            + code_sources
            + f"Vref0   ref0  0     {level(ref & 1)}\n"
            + f"Vref1   ref1  0     {level(ref >> 1 & 1)}\n"
            + f"Vcal    cal   0     {level(cal)}\n"
            + f"Xsq     padp  padn  clkw  chop  {code_nets} ref0 ref1 cal out isq vsq 0 squelch "
            + f"os_rect={os_rect:.6g} os_rep={os_rep:.6g} os_cmp={os_cmp:.6g}\n"
            + "Xlogic  out   logic vdd   0     logic_input\n"
            + ".control\nset wr_singlescale\nset wr_vecnames\n"
            + control
            + ".endc\n.end\n")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def pin_gain(folder):
    """Differential gain from the open-circuit source to the pins at the tone frequency."""
    control = (f"ac lin 1 {TONE:g} {TONE:g}\n"
               "let gain = mag(v(padp)-v(padn))\n"
               "print gain\n")
    log = spice.run(deck("squelch pin gain", 32, REF_CODE, 0, (0, 0, 0), (), FIRST_EDGE, control),
                    folder, "gain")
    gain = spice.measures(log).get("gain")
    if gain is None or not 0.2 < gain < 1.0:
        raise spice.SimulationError(f"pin gain {gain} at {TONE / 1e9:g} GHz is not plausible")
    return gain


def tone_envelope(stop):
    return f"0 1 {stop:.6g} 1"


def decide(code, mismatch, gain, vdd, folder, name):
    """One comparator decision with cal set, reference zero and a tone on the pins."""
    sample = TRIM_EDGE + CKW_PERIOD / 4
    stop = sample + 0.1e-9
    control = (f"tran 2p {stop:.6g}\n"
               f"meas tran decision find v(out) at={sample:.6g}\n"
               "print decision\n")
    amplitude = TRIM_TONE / (4 * gain)
    text = deck("squelch trim step", code, 0, 1, mismatch, (amplitude, tone_envelope(stop)), TRIM_EDGE, control)
    value = spice.measures(spice.run(text, folder, name)).get("decision")
    if value is None:
        raise spice.SimulationError(f"{folder}/{name}: no decision read")
    if 0.2 * vdd < value < 0.8 * vdd:
        raise measure.SquelchMeasureError(f"{folder}/{name}: output at {value:.3f} V is no logic level")
    return value > 0.5 * vdd


def trim(mismatch, gain, vdd, folder):
    """Successive approximation over the offset-binary trim, then the flip check."""
    seen = {}

    def decision(code):
        if code not in seen:
            seen[code] = decide(code, mismatch, gain, vdd, folder, f"trim{code:02d}")
        return seen[code]

    code = 0
    for bit in reversed(range(TRIM_BITS)):
        trial = code | 1 << bit
        if not decision(trial):
            code = trial
    top = (1 << TRIM_BITS) - 1
    flips = code < top and not decision(code) and decision(code + 1)
    return code, flips, len(seen)


def burst_plan():
    """Start time, swing and flag of every burst: strong then weak at each phase."""
    plan = []
    for index in range(2 * len(PHASES)):
        start = FIRST_SLOT + index * SLOT + PHASES[index // 2]
        strong = index % 2 == 0
        plan.append((start, STRONG if strong else WEAK, strong))
    return plan


def burst_run(code, mismatch, gain, folder):
    plan = burst_plan()
    stop = plan[-1][0] + SLOT
    points = ["0 0"]
    for start, swing, _ in plan:
        scale = swing / STRONG
        points += [f"{start:.6g} 0", f"{start + 10e-12:.6g} {scale:.6g}",
                   f"{start + BURST:.6g} {scale:.6g}", f"{start + BURST + 10e-12:.6g} 0"]
    amplitude = STRONG / (4 * gain)
    control = (f"tran 2p {stop:.6g}\n"
               "let pins = v(padp)-v(padn)\n"
               "let supply = -i(vsq)\n"
               "wrdata bursts.txt pins v(out) v(clkw) supply\n")
    text = deck("squelch bursts", code, REF_CODE, 0, mismatch, (amplitude, " ".join(points)), FIRST_EDGE, control)
    spice.run(text, folder, "bursts")
    table = spice.read_table(Path(folder) / "bursts.txt")
    return plan, table


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def mismatch_of(seed, sigma):
    if seed is None:
        return (0.0, 0.0, 0.0)
    return tuple(float(value) for value in np.random.default_rng(seed).normal(0.0, sigma, 3))


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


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

    gain = pin_gain(folder)
    print(f"# corner {corner_name}, pin gain {gain:.4f} at {TONE / 1e9:g} GHz, "
          f"bursts {BURST * 1e9:g} ns with {(SLOT - BURST) * 1e9:g} ns idle, reference code {REF_CODE}")

    def part_of(seed):
        part = folder / ("nominal" if seed is None else f"seed{seed}")
        mismatch = mismatch_of(seed, sigma)
        code, flips, steps = trim(mismatch, gain, vdd, part)
        plan, table = burst_run(code, mismatch, gain, part)
        result = measure.score(table["time"], table["pins"], table["v(out)"], table["v(clkw)"], vdd,
                               [swing for _, swing, _ in plan], [flag for _, _, flag in plan],
                               ALLOWANCE, BURST_LEVEL)
        power = 1e3 * vdd * float(np.mean(table["supply"]))
        return part, mismatch, code, flips, steps, result, power

    seeds = [None] + SEEDS[:arguments.seeds]
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        parts = list(pool.map(part_of, seeds))

    missed, false_flags, on_delays, off_delays, unreleased, trimmed = 0, 0, [], [], 0, 0
    for seed, (part, mismatch, code, flips, steps, result, power) in zip(seeds, parts):
        if seed is not None and flips:
            trimmed += 1
        missed += result["missed"]
        false_flags += result["false_flags"]
        on_delays += result["on_delays"]
        off_delays += result["off_delays"]
        unreleased += result["unreleased"]
        on = f"{max(result['on_delays']) * 1e9:.2f}" if result["on_delays"] else "none"
        off = f"{max(result['off_delays']) * 1e9:.2f}" if result["off_delays"] else "none"
        print(f"# {part.name}: os_rect {mismatch[0] * 1e3:+.1f} mV, os_rep {mismatch[1] * 1e3:+.1f} mV, "
              f"os_cmp {mismatch[2] * 1e3:+.1f} mV, trim code {code} after {steps} decisions, "
              f"flip {'seen' if flips else 'NOT seen'}, missed {result['missed']}, "
              f"false flags {result['false_flags']} of {result['quiet_decisions']}, "
              f"on {on} ns, off {off} ns, power {power:.3f} mW")

    print(f"# cpu {cpu_seconds():.0f} s in ngspice")
    print(f"missed_200mv = {missed}")
    print(f"false_50mv = {false_flags}")
    failed = False
    if on_delays:
        print(f"on_delay_ns = {max(on_delays) * 1e9:.3f}")
    else:
        print("# on_delay_ns not measured: no burst was flagged", file=sys.stderr)
        failed = True
    if off_delays and not unreleased:
        print(f"off_delay_ns = {max(off_delays) * 1e9:.3f}")
    else:
        print(f"# off_delay_ns not measured: {unreleased} flagged bursts never released", file=sys.stderr)
        failed = True
    print(f"trim_seeds = {trimmed}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.SquelchMeasureError) as error:
        print(f"squelch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
