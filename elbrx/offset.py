# ============================================================================
# offset.py   slicer and front-end residuals after calibration
# ============================================================================
import concurrent.futures
from numbers import Integral
from pathlib import Path

import numpy as np

from elbrx import mismatch, slicer, spice
from elbrx.model import blocks
from elbrx.model.frontend import LANE_PEAK, FrontEndError, trim_value

SEEDS          = tuple(range(1, 21))
SPAN           = 0.0015      # V, first bracket around the model's threshold of the part at its code
WIDE           = 0.4         # V, for a slicer whose flip lies outside SPAN, beyond any offset
POINTS         = (6,)        # inputs a run: 0.43 mV apart, so that one run settles most slicers
RESOLUTION_MV  = 0.45        # a threshold is known to 0.22 mV, against a limit of 10 mV
STEP_PS        = 3.0
SETTLE         = 0           # cycles that a run holds its first input before deciding
SLICERS_A_DECK = 1
OPTIONS        = ".options noopiter gminfactor=100"

# A largest time step of 3 ps leaves every threshold within 0.02 mV of a 1 ps
# run (the eight slicers of seed 1 at tt, ss and ff) at about half the CPU
# time. From 4 ps on, ngspice has stopped with a time step too small at ff.
# Slicers that share a deck share its time steps, each taking those of every
# other's decision, so a deck of one slicer costs two thirds as much a slicer
# at tt as a deck of eight, and about five sixths at ss. KLU slows a deck of
# one slicer by about a quarter, and its operating point goes straight to gmin
# stepping. Without a cycle at the first input before the decisions count,
# none of the 160 thresholds moved at tt, ss or ff.


class OffsetError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Parts
# ----------------------------------------------------------------------------

def slicer_parts(codes, offsets):
    """(code, os_in, os_aux) of the eight slicers of a part, in the logic's order (4*phase + slicer)."""
    if not isinstance(codes, (list, tuple)) or len(codes) != len(mismatch.SLICERS):
        raise OffsetError(f"a part needs {len(mismatch.SLICERS)} zero codes, not {codes!r}")
    if not all(isinstance(code, Integral) and not isinstance(code, bool)
               and slicer.CODE_MIN <= code <= slicer.CODE_MAX for code in codes):
        raise OffsetError(f"zero codes must be integers from {slicer.CODE_MIN} to {slicer.CODE_MAX}: {codes!r}")
    try:
        return [(int(code), float(offsets[name]), float(offsets[aux]))
                for code, name, aux in zip(codes, mismatch.SLICERS, mismatch.THRESHOLD_PAIRS)]
    except (KeyError, TypeError, ValueError) as error:
        raise OffsetError(f"offsets lack a slicer pair: {error}") from None


def signed_trim(word):
    """Signed steps of a raw fe_trim word (sign-magnitude, bit 6 the sign)."""
    try:
        return trim_value(word)
    except FrontEndError as error:
        raise OffsetError(str(error)) from None


def fail_bits(state):
    """The calibration's fail bits of a decoded status word, as words; empty when there are none."""
    try:
        found = [f"slicer {name}" for bit, name in enumerate(mismatch.SLICERS) if int(state["slicer_fail"]) >> bit & 1]
        found += [name for name in ("squelch_fail", "frontend_fail", "line_mismatch") if state[name]]
        if int(state["timeouts"]):
            found.append(f"timeouts {int(state['timeouts']):#04x}")
    except (KeyError, TypeError, ValueError) as error:
        raise OffsetError(f"garbled calibration status {state!r}: {error}") from None
    return found


def worst(table):
    """Largest magnitude in {seed: value or list of values}: (magnitude, seed, index or None)."""
    found = None
    for seed, values in table.items():
        many = isinstance(values, (list, tuple, np.ndarray))
        for index, value in enumerate(values if many else [values]):
            try:
                value = float(value)
            except (TypeError, ValueError):
                raise OffsetError(f"seed {seed} has a residual that is not a number: {value!r}") from None
            if not np.isfinite(value):
                raise OffsetError(f"seed {seed} has a residual that is not finite")
            if found is None or abs(value) > found[0]:
                found = (abs(value), seed, index if many else None)
    if found is None:
        raise OffsetError("no residuals to judge")
    return found


# ----------------------------------------------------------------------------
# Slicer thresholds at the calibrated codes
# ----------------------------------------------------------------------------

def slicer_residuals(folder, parts, corner, common_mode, jobs=3, slicers_a_deck=SLICERS_A_DECK, expected=None):
    """Threshold in mV of every slicer at its zero code with its own offsets: {seed: eight values}.

    parts is {seed: eight (code, os_in, os_aux)}. Each deck holds
    slicers_a_deck slicers, taken in order of seed and slicer, and `jobs`
    decks run side by side. expected ({seed: eight values in mV}, for example
    the model's thresholds of the part) centres each slicer's first bracket; a
    flip outside it is searched again from the wide bracket, so it moves the
    time taken, not the result.
    """
    seeds = list(parts)
    if not seeds:
        raise OffsetError("no parts to measure")
    size = len(mismatch.SLICERS)
    every = []
    for seed in seeds:
        if len(parts[seed]) != size:
            raise OffsetError(f"seed {seed} has {len(parts[seed])} slicers, not {size}")
        guess = [0.0] * size if expected is None else expected.get(seed)
        if guess is None or len(guess) != size:
            raise OffsetError(f"seed {seed} needs {size} expected thresholds, not {guess!r}")
        every += [(seed, index, parts[seed][index], guess[index]) for index in range(size)]
    groups = [every[start:start + slicers_a_deck] for start in range(0, len(every), slicers_a_deck)]

    def measure(group):
        seed, index = group[0][:2]
        labels = [f"seed {seed} {mismatch.SLICERS[index]} at code {part[0]}" for seed, index, part, _ in group]
        try:
            centres = [1e-3 * float(guess) for *_, guess in group]
        except (TypeError, ValueError) as error:
            raise OffsetError(f"garbled expected threshold near seed {seed}: {error}") from None
        found = slicer.search_thresholds(Path(folder) / f"seed{seed}" / mismatch.SLICERS[index],
                                         [part for _, _, part, _ in group], corner=corner, span=SPAN,
                                         points=POINTS, resolution_mv=RESOLUTION_MV, common_mode=common_mode,
                                         wide=WIDE, rerun_done=False, labels=labels, step_ps=STEP_PS,
                                         options=OPTIONS, centres=centres, settle=SETTLE)
        return [(seed, index, value) for (seed, index, _, _), value in zip(group, found)]

    result = {seed: [None] * size for seed in seeds}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for found in pool.map(measure, groups):
            for seed, index, value in found:
                result[seed][index] = value
    return result


# ----------------------------------------------------------------------------
# Front end at rest with the found trim
# ----------------------------------------------------------------------------

def frontend_deck(corner, parts):
    """Operating point of the lane's chain for each part, and of one chain in slicer calibration.

    parts is {seed: (signed trim, ctle os_in, ctle2 os_in, cml_gain os_in)}.
    Each chain is rx_term, ctle, ctle2 and cml_gain loaded by eight slicers
    and the squelch, with its pins behind 50 ohm and the board capacitors, so
    they sit at rest. The peaking codes are CONTROL's first rung, which the
    logic holds while it calibrates.
    """
    body = blocks.supplies()
    for seed, part in parts.items():
        try:
            trim, os_ctle, os_ctle2, os_cml = part
        except (TypeError, ValueError):
            raise OffsetError(f"seed {seed} needs a trim and three os_in values, not {part!r}") from None
        name = f"s{seed}"
        body += (blocks.chain(name, peak=LANE_PEAK, trim=trim, os_ctle=os_ctle, os_ctle2=os_ctle2, os_cml=os_cml) +
                 blocks.ac_pins(name))
    body += blocks.chain("cal", cal_slc=True) + blocks.ac_pins("cal")
    control = "op\n"
    control += "".join(f"let fe_s{seed} = v(s{seed}op)-v(s{seed}on)\n" for seed in parts)
    control += "let cm_cal = (v(calop)+v(calon))/2\nlet null_cal = v(calop)-v(calon)\n"
    control += "print " + " ".join(f"fe_s{seed}" for seed in parts) + " cm_cal null_cal\n"
    return blocks.deck("front end at rest after calibration", corner, body, control)


def read_frontend(log, seeds):
    """Differential at the slicer inputs of each seed (mV) and the common mode in calibration (V) from the log."""
    found = spice.measures(log)
    names = [f"fe_s{seed}" for seed in seeds] + ["cm_cal", "null_cal"]
    missing = [name for name in names if name not in found]
    if missing:
        raise OffsetError(f"the front-end run printed no {', '.join(missing[:3])}")
    if not 0.0 < found["cm_cal"] < 1.0:
        raise OffsetError(f"slicer common mode in calibration of {found['cm_cal']} V is not plausible")
    return {seed: 1e3 * found[f"fe_s{seed}"] for seed in seeds}, found["cm_cal"], 1e3 * found["null_cal"]


def frontend_residuals(folder, corner, parts):
    """Front-end residual in mV of each part, the slicers' common mode in calibration (V) and its null (mV)."""
    if not parts:
        raise OffsetError("no parts to measure")
    log = spice.run(frontend_deck(corner, parts), folder, "frontend")
    return read_frontend(log, list(parts))
