#!/usr/bin/env python3
# ============================================================================
# trim_dc.py   front-end offset trim on transistors
# ============================================================================
import argparse
import hashlib
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from elbrx import spice  # noqa: E402
from elbrx.model import blocks  # noqa: E402
from elbrx.model.frontend import LANE_PEAK, bits  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
WIDTH          = 7
MAGNITUDE      = 63
SIGN           = 1 << 6
COVERAGE_MV    = 175.0               # offset at the slicer inputs that the trim must null
SWING_MV       = 250.0               # output at which compression is judged
SWEEP          = (-1.4, 1.4, 0.01)   # V across the floating source, twice the pins' differential
CARRIES        = (16, 32, 48)        # magnitudes reached through a carry
COARSE_CODES   = (1, 2, 4, 8, 15, 16, 17, 24, 31, 32, 33, 40, 47, 48, 49, 56, 62, 63)
SEARCH_WINDOW  = 2                   # codes tried either side of the estimate
FIRST_OFFSET   = 0.02                # V of os_in, the second point of the offset search
TOLERANCE_MV   = 0.2                 # output at which the offset search stops
TRIES          = 10
CTLE2          = spice.ROOT / "netlist" / "ctle2.sp"


class TrimError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Code words
# ----------------------------------------------------------------------------

def trim_nets(word):
    """Supply nets of a raw fe_trim word, t0 first and the sign in t6; word 64 is the second zero."""
    if not isinstance(word, (int, np.integer)) or isinstance(word, bool) or not 0 <= word < 1 << WIDTH:
        raise TrimError(f"fe_trim word {word!r} is not an integer from 0 to 127")
    return bits(int(word), WIDTH)


def word_of(value):
    """Raw word of a signed trim value from -63 to 63."""
    if not isinstance(value, (int, np.integer)) or isinstance(value, bool) or abs(value) > MAGNITUDE:
        raise TrimError(f"trim {value!r} is outside -63..63")
    return int(abs(value)) | (SIGN if value < 0 else 0)


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def trim_steps(values, outputs_mv):
    """Output step in mV into each code, in rising code order from -63 to 63.

    values must hold every signed code from -63 to 63 once; the step into
    code k is out(k) - out(k-1).
    """
    values = np.asarray(values)
    outputs = np.asarray(outputs_mv, dtype=float)
    if values.shape != outputs.shape or not np.all(np.isfinite(outputs)):
        raise TrimError("trim outputs are missing, unequal or not numeric")
    if sorted(values.tolist()) != list(range(-MAGNITUDE, MAGNITUDE + 1)):
        raise TrimError("trim outputs do not cover every code from -63 to 63 once")
    order = np.argsort(values)
    return dict(zip(values[order][1:].tolist(), np.diff(outputs[order]).tolist()))


def carry_steps(steps):
    """Steps into each carry magnitude, for both signs (key -32 is the step from -32 to -31)."""
    found = {}
    for magnitude in CARRIES:
        found[magnitude] = steps[magnitude]
        found[-magnitude] = steps[-magnitude + 1]
    return found


def nearest_code(values, outputs_mv):
    """The code whose output lies closest to zero, and that output."""
    values = list(values)
    outputs = np.asarray(outputs_mv, dtype=float)
    if not values or outputs.shape != (len(values),) or not np.all(np.isfinite(outputs)):
        raise TrimError("no usable outputs to choose a code from")
    best = int(np.argmin(np.abs(outputs)))
    return values[best], float(outputs[best])


def rising_part(x, y):
    """The sorted curve cut to its strictly rising stretch through zero output."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.size < 5 or x.shape != y.shape or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise TrimError("transfer curve is too short, unequal or not numeric")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if not y[0] < 0 < y[-1]:
        raise TrimError("transfer curve does not rise through zero output")
    cross = int(np.nonzero(y >= 0)[0][0])
    rising = np.diff(y) > 0
    if not rising[cross - 1]:
        raise TrimError("transfer curve does not rise through zero output")
    low = cross - 1
    while low > 0 and rising[low - 1]:
        low -= 1
    high = cross
    while high < rising.size and rising[high]:
        high += 1
    return x[low:high + 1], y[low:high + 1]


def zero_slope(x, y):
    """Input where the output crosses zero, and the slope there."""
    x, y = rising_part(x, y)
    zero = float(np.interp(0.0, y, x))
    step = float(np.median(np.diff(x)))
    return zero, float((np.interp(zero + step, x, y) - np.interp(zero - step, x, y)) / (2 * step))


def side_compression(x, y, target):
    """Compression in percent where the output reaches target (V), against the slope where it crosses zero."""
    zero, slope = zero_slope(x, y)
    x, y = rising_part(x, y)
    if not y[0] <= target <= y[-1]:
        raise TrimError(f"output never reaches {1e3 * target:.0f} mV; it stops at "
                        f"{1e3 * (y[-1] if target > 0 else y[0]):.1f} mV")
    return float(100 * (1 - target / (slope * (np.interp(target, y, x) - zero))))


def offset_search(evaluate, target_mv, first=0.0, second=0.01, tolerance=TOLERANCE_MV, tries=TRIES):
    """os_in (V) at which evaluate(os_in) reaches target_mv, by the secant method."""
    points = [(first, evaluate(first) - target_mv), (second, evaluate(second) - target_mv)]
    for _ in range(tries):
        (x0, f0), (x1, f1) = points[-2], points[-1]
        if abs(f1) <= tolerance:
            return x1
        if f1 == f0:
            raise TrimError(f"the output does not move with os_in near {1e3 * x1:.1f} mV")
        x2 = x1 - f1 * (x1 - x0) / (f1 - f0)
        points.append((x2, evaluate(x2) - target_mv))
    raise TrimError(f"no os_in reached {target_mv:.1f} mV within {tries} runs")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def has_ctle2():
    return CTLE2.is_file()


def cells():
    return ["rx_term", "ctle"] + (["ctle2"] if has_ctle2() else []) + ["cml_gain", "bias", "slicer", "squelch"]


def chain(offset, word, vdd):
    """Pins to slicers as in the lane, the pins driven from a floating source of 50 ohm a side.

    The source floats, so the termination's tap sets the pins' common mode,
    as it does behind the board capacitors in the lane.
    """
    pk0, pk1 = bits(LANE_PEAK, 2)
    gain_in = "c2" if has_ctle2() else "c"
    text = ("Vd sp sn 0\n"
            "Rsp sp padp 50\nRsn sn padn 50\n"
            "Xt padp padn inp inn vdd 0 rx_term\n"
            f"Xc inp inn cp cn {pk0} {pk1} 0 ictle vdd 0 ctle os_in={offset:.6g}\n")
    if has_ctle2():
        text += f"Xc2 cp cn c2p c2n 0 0 ictle vdd 0 ctle2 os_in={offset:.6g}\n"
    text += (f"Vg vdd vg 0\n"
             f"Xg {gain_in}p {gain_in}n op on {' '.join(f't{k}' for k in range(WIDTH))} 0 icml vg 0 cml_gain"
             f" os_in={offset:.6g}\n")
    text += "".join(f"Vt{k} t{k} 0 {vdd if net == 'vdd' else 0}\n" for k, net in enumerate(trim_nets(word)))
    for net in ("cp", "cn") + (("c2p", "c2n") if has_ctle2() else ()):
        text += f"Cw{net} {net} 0 {{10*0.2f*cap_scale*wire_scale}}\n"
    return text + blocks.slicer_load("x", "op", "on") + squelch_tap()


def squelch_tap():
    return "Xq padp padn 0 0 0 0 0 0 0 0 0 0 0 sq isq vdd 0 squelch\n"


def word_steps(words, vdd):
    """Control lines that set each word in turn, take an operating point and print its figures."""
    text = ""
    for word in words:
        for k, net in enumerate(trim_nets(word)):
            text += f"alter vt{k} = {vdd if net == 'vdd' else 0}\n"
        text += ("op\n"
                 f"let out_w{word} = v(op)-v(on)\nlet outp_w{word} = v(op)\nlet outn_w{word} = v(on)\n"
                 f"let ig_w{word} = i(vg)\n"
                 f"print out_w{word} outp_w{word} outn_w{word} ig_w{word}\n")
    return text


def words_deck(corner, offset, words):
    vdd = blocks.vdd_of(corner)
    body = blocks.supplies() + chain(offset, words[0], vdd)
    return blocks.deck("trim words", corner, body, word_steps(words, vdd), cells=cells())


def swing_deck(corner, offset, word):
    vdd = blocks.vdd_of(corner)
    low, high, step = SWEEP
    body = blocks.supplies() + chain(offset, word, vdd)
    control = (f"dc Vd {low:g} {high:g} {step:g}\n"
               "let pins = v(padp)-v(padn)\nlet out = v(op)-v(on)\nlet outp = v(op)\nlet outn = v(on)\n"
               f"let stage1 = v(cp)-v(cn)\nlet stage2 = v({'c2p)-v(c2n' if has_ctle2() else 'cp)-v(cn'})\n"
               "wrdata swing.txt pins out outp outn stage1 stage2\n")
    return blocks.deck("trim swing", corner, body, control, cells=cells())


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_words(folder, corner, offset, words):
    """{word: (out V, outp V, outn V, cml_gain supply A)} at zero input."""
    found = spice.measures(spice.run(words_deck(corner, offset, list(words)), folder, "words"))
    result = {}
    for word in words:
        names = [f"{kind}_w{word}" for kind in ("out", "outp", "outn", "ig")]
        missing = [name for name in names if name not in found]
        if missing:
            raise TrimError(f"the run in {folder} printed no {missing[0]}")
        result[word] = tuple(found[name] for name in names)
        if not 0 < result[word][3] < 0.02:
            raise TrimError(f"cml_gain supply of {result[word][3]} A at word {word} is not plausible")
    return result


def run_swing(folder, corner, offset, word):
    spice.run(swing_deck(corner, offset, word), folder, "swing")
    return spice.read_table(Path(folder) / "swing.txt")


class TrimRuns:
    def __init__(self, folder, corner):
        self.folder = Path(folder)
        self.corner = corner
        self.vdd = blocks.vdd_of(corner)
        self.runs = 0

    def words(self, name, offset, words):
        self.runs += 1
        return run_words(self.folder / f"{self.runs:02d}_{name}", self.corner, offset, words)

    def output_mv(self, offset, word):
        return 1e3 * self.words("offset", offset, [word])[word][0]

    def nearest(self, name, offset, estimate):
        """The code nearest the null of a part, its output in mV and the figures of every word tried."""
        found = {}
        for _ in range(2 * MAGNITUDE // SEARCH_WINDOW):
            tried = sorted({max(-MAGNITUDE, min(MAGNITUDE, estimate + k))
                            for k in range(-SEARCH_WINDOW, SEARCH_WINDOW + 1)})
            new = [word_of(value) for value in tried if word_of(value) not in found]
            found.update(self.words(name, offset, new) if new else {})
            code, residual = nearest_code(tried, [1e3 * found[word_of(value)][0] for value in tried])
            inside = code not in (tried[0], tried[-1]) or abs(code) == MAGNITUDE
            if inside:
                return code, residual, found
            estimate = code
        raise TrimError(f"{name}: no code nearest the null within the codes tried")


def local_trim_step(found, code):
    """Step in mV at a part's code, from the codes either side that were run."""
    sides = [value for value in (code - 1, code + 1) if abs(value) <= MAGNITUDE and word_of(value) in found]
    if not sides:
        raise TrimError(f"no neighbour of code {code} was run")
    low, high = min(sides + [code]), max(sides + [code])
    return 1e3 * (found[word_of(high)][0] - found[word_of(low)][0]) / (high - low)


def report_part(name, run, offset, code, found):
    outp, outn, supply = found[word_of(code)][1:]
    print(f"{name}_os_in_mv = {1e3 * offset:.3f}")
    print(f"{name}_code = {code}")
    print(f"{name}_step_mv = {local_trim_step(found, code):.3f}")
    print(f"{name}_outp_v = {outp:.4f}")
    print(f"{name}_outn_v = {outn:.4f}")
    print(f"{name}_cm_v = {(outp + outn) / 2:.4f}")
    print(f"{name}_cml_mw = {1e3 * supply * run.vdd:.3f}")
    report_swing(name, run_swing(run.folder / f"swing_{name}", run.corner, offset, word_of(code)))


def report_swing(label, table):
    x, y = table["pins"], table["out"]
    print(f"{label}_gain = {zero_slope(x, y)[1]:.4f}")
    for side, target in (("hi", 1e-3 * SWING_MV), ("lo", -1e-3 * SWING_MV)):
        try:
            loss = side_compression(x, y, target)
        except TrimError as error:
            print(f"# {label}: {error}")
            print(f"{label}_compression_{side}_pct = not reached")
            continue
        rising_x, rising_y = rising_part(x, y)
        at = float(np.interp(target, rising_y, rising_x))
        print(f"{label}_compression_{side}_pct = {loss:.2f}")
        print(f"{label}_outp_{side}_v = {np.interp(at, x, table['outp']):.4f}")
        print(f"{label}_outn_{side}_v = {np.interp(at, x, table['outn']):.4f}")


def main():
    parser = argparse.ArgumentParser(description="front-end offset trim: step, full scale, levels and swing")
    parser.add_argument("--corner", default=spice.current_corner())
    parser.add_argument("--folder", default=None)
    arguments = parser.parse_args()
    corner = arguments.corner
    folder = Path(arguments.folder or (spice.ROOT / "build" / "trim_dc" / corner))
    run = TrimRuns(folder, corner)
    print(f"# corner {corner}, chain rx_term, ctle, {'ctle2 at code 0, ' if has_ctle2() else ''}cml_gain, "
          "eight slicers and the squelch tap; schematic")
    for cell in cells():
        text = (spice.ROOT / "netlist" / f"{cell}.sp").read_bytes()
        print(f"# {cell}.sp sha1 {hashlib.sha1(text).hexdigest()[:12]}")

    # every word at zero offset
    table = run.words("codes", 0.0, list(range(1 << WIDTH)))
    values = list(range(-MAGNITUDE, MAGNITUDE + 1))
    outputs = [1e3 * table[word_of(value)][0] for value in values]
    steps = trim_steps(values, outputs)
    low, high = min(steps, key=steps.get), max(steps, key=steps.get)
    print(f"step_min_mv = {steps[low]:.3f}")
    print(f"step_min_code = {low}")
    print(f"step_max_mv = {steps[high]:.3f}")
    print(f"step_max_code = {high}")
    print(f"steps_not_rising = {sum(step <= 0 for step in steps.values())}")
    for magnitude, step in sorted(carry_steps(steps).items()):
        print(f"carry_{'n' if magnitude < 0 else 'p'}{abs(magnitude)}_mv = {step:.3f}")
    for value in COARSE_CODES:
        for signed, name in ((value, f"p{value}"), (-value, f"n{value}")):
            print(f"trim_{name}_mv = {outputs[values.index(signed)]:.2f}")
            print(f"step_{name}_mv = {steps[signed] if signed > 0 else steps[signed + 1]:.3f}")
    np.savetxt(folder / "codes.txt", np.column_stack([values, outputs]), fmt=["%d", "%.4f"],
               header="code output_mv")
    full = {1: outputs[-1], -1: -outputs[0]}
    print(f"full_scale_pos_mv = {full[1]:.2f}")
    print(f"full_scale_neg_mv = {full[-1]:.2f}")
    print(f"zero_mv = {1e3 * table[0][0]:.3f}")
    print(f"second_zero_mv = {1e3 * table[SIGN][0]:.3f}")
    power = {word: 1e3 * table[word][3] * run.vdd for word in (0, MAGNITUDE, SIGN | MAGNITUDE)}
    print(f"cml_mw_code0 = {power[0]:.3f}")
    print(f"trim_mw_full = {max(power[MAGNITUDE], power[SIGN | MAGNITUDE]) - power[0]:.3f}")
    for word, name in ((0, "code0"), (MAGNITUDE, "pos_full"), (SIGN | MAGNITUDE, "neg_full")):
        outp, outn = table[word][1:3]
        print(f"bare_{name}_outp_v = {outp:.4f}")
        print(f"bare_{name}_outn_v = {outn:.4f}")
        print(f"bare_{name}_cm_v = {(outp + outn) / 2:.4f}")

    # the front end at rest, then parts that need each sign
    print("# bare: no offset, code 0")
    report_swing("bare", run_swing(folder / "swing_bare", corner, 0.0, 0))
    for sign, label in ((1, "pos"), (-1, "neg")):
        # the part that the full code nulls, then a part of 175 mV
        full_code = word_of(sign * MAGNITUDE)
        offset = offset_search(lambda value: run.output_mv(value, full_code), 0.0, first=0.0,
                               second=sign * FIRST_OFFSET)
        found = run.words(f"full_{label}", offset, [0, full_code, word_of(sign * (MAGNITUDE - 1))])
        print(f"# full_{label}: os_in {1e3 * offset:.2f} mV on every pair, nulled at code {sign * MAGNITUDE}")
        coverage = -sign * 1e3 * found[0][0]
        print(f"coverage_{label}_mv = {coverage:.2f}")
        report_part(f"full_{label}", run, offset, sign * MAGNITUDE, found)

        offset = offset_search(lambda value: run.output_mv(value, 0), -sign * COVERAGE_MV, first=0.0,
                               second=sign * FIRST_OFFSET)
        estimate = sign * min(MAGNITUDE, int(round(MAGNITUDE * COVERAGE_MV / coverage)))
        code, residual, found = run.nearest(f"cover_{label}", offset, estimate)
        print(f"# cover_{label}: {COVERAGE_MV:.0f} mV at the slicer inputs, os_in {1e3 * offset:.2f} mV on every pair")
        print(f"cover_{label}_residual_mv = {residual:.3f}")
        report_part(f"cover_{label}", run, offset, code, found)
    print(f"cpu_s = {blocks.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, TrimError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
