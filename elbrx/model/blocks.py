# ============================================================================
# blocks.py   block simulations that parameterise the model
# ============================================================================
import ast
import concurrent.futures
import fcntl
import hashlib
import json
import os
import pickle
import re
import resource
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

from elbrx import slicer, spice, transmitter
from elbrx import squelch_measure as squelch_deck
from elbrx.model.frontend import CODES, LANE_PEAK, PAIRS, bits, pair_codes, trim_bits

FRONT_CELLS  = ["rx_term", "ctle", "ctle2", "cml_gain", "bias", "slicer", "squelch"]
AC_POINTS    = 15           # a decade
AC_LOW       = 10e6
AC_HIGH      = 100e9
NOISE_POINTS = 10           # a decade
TRIM_VALUES  = [-63, -48, -32, -16, -8, -4, -2, -1, 0, 1, 2, 4, 8, 16, 32, 48, 63]
OS_VALUES    = [0.02, -0.06]
OS_PAIRS     = {"c": "os_ctle", "d": "os_ctle2", "g": "os_cml"}     # chain prefix of each pair's offset runs
POWER_NAMES  = ("term_mw", "ctle_mw", "ctle2_mw", "cml_mw", "bias_mw")
CM_SOURCE    = (0.20, 0.50, 0.02)      # V, far-end common-mode sweep of the power-up run
INJECT       = 10e-6        # A, into each pin for the common-mode resistance
CURVE_CODES  = (-128, -64, 0, 64, 128)
OUTER_CODES  = (-256, -192, 192, 255)
SLICER_OS    = (0.04, -0.04)
SLICER_SPAN  = 0.6          # V, widest input that the threshold search tries
INNER_SPAN   = 0.25         # V, the same for codes up to 128
SAMPLE_STEP  = 2.0          # ps, largest time step of the sampling-delay runs
SQUELCH_STEP = 4.0          # ps, the same for the squelch decisions and swap gain
SETTLE       = 0            # cycles that a threshold run holds its first input before deciding
SOLVER       = ".options klu noopiter gminfactor=3"
SWEEP_SOLVER = ".options klu noopiter"
NOISE_SOLVER = ".options noopiter gminfactor=3"
WORKERS      = 3

# The slicer's threshold runs keep a largest time step of 1 ps. At ff the
# thresholds of codes 64 and 128 moved by 5 to 8 mV at 3 ps and by 2.2 mV at
# 2 ps, those of the outer codes by 0.7 mV at 1.5 ps, and a reading of os_aux
# at 40 mV by 0.8 mV at 1.5 ps, although tt and ss held at 3 ps. The sampling
# delay read 0.1 ps earlier at 2 ps at every corner. The squelch comparator's
# own threshold moved by less than 0.1 mV from 2 ps to 4 ps at tt, and by
# 0.4 mV at 5 ps. Without the cycle that a threshold run held its first input
# before deciding, every threshold and offset reading stayed as it was at tt,
# ss and ff.
#
# The operating point of a chain loaded by its slicers and squelch needs gmin
# stepping. Going straight to it with KLU and gmin cut threefold a step gives
# the same voltages to a microvolt, in half the CPU time at tt, a fifth less at
# ff and about the same at ss. A factor of 100 was faster at tt but slower at
# ss, and the squelch's DC sweeps are fastest with the default factor. ngspice
# runs no .noise with KLU.


class BlockError(RuntimeError):
    pass


def vdd_of(corner):
    if corner == spice.current_corner() and os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    return float(spice.corner(corner)["vdd"])


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ----------------------------------------------------------------------------
# Front-end deck pieces
# ----------------------------------------------------------------------------

def supplies():
    return ("Vdd vdd 0 {vdd}\n"
            "Iref vdd iref 20u\n"
            "Xbias iref ictle icml isq vdd 0 bias\n")


def slicer_load(name, outp, outn, clock="0", vdd="vdd"):
    """Eight slicers on one cml_gain output, codes zero."""
    zeros = " ".join(["0"] * 9)
    return "".join(f"X{name}s{k} {outp} {outn} {clock} {zeros} {name}q{k} {name}r{k} {vdd} 0 slicer\n"
                   for k in range(8))


def squelch_load(name):
    """The squelch tap on the pins, clocks and codes static."""
    return f"X{name}q {name}padp {name}padn 0 0 0 0 0 0 0 0 0 0 0 {name}sq isq vdd 0 squelch\n"


def chain(name, peak=LANE_PEAK, trim=0, cal_fe=False, cal_slc=False, os_ctle=0.0, os_ctle2=0.0, os_cml=0.0,
          loads=True, rails=("vdd", "vdd", "vdd"), lines=("ictle", "icml"), ctle2_rail=None):
    """Pins to slicers as in the lane: rx_term, ctle, ctle2, cml_gain, and with loads its eight slicers and the squelch.

    peak is the code pair, ctle_peak + 4 * ctle2_peak. ctle2 sits on the
    ctle's rail and bias line, as in the lane, unless ctle2_rail is given.
    """
    ctle_peak, ctle2_peak = pair_codes(peak)
    pk0, pk1 = bits(ctle_peak, 2)
    pk2_0, pk2_1 = bits(ctle2_peak, 2)
    trim_nets = " ".join(trim_bits(trim))
    fe = "vdd" if cal_fe else "0"
    slc = "vdd" if cal_slc else "0"
    term, ctle, gain = rails
    text = (f"X{name}t {name}padp {name}padn {name}inp {name}inn {term} 0 rx_term\n"
            f"X{name}c {name}inp {name}inn {name}cp {name}cn {pk0} {pk1} {fe} {lines[0]} {ctle} 0 ctle"
            f" os_in={os_ctle:g}\n"
            f"X{name}c2 {name}cp {name}cn {name}c2p {name}c2n {pk2_0} {pk2_1} {lines[0]} {ctle2_rail or ctle} 0 ctle2"
            f" os_in={os_ctle2:g}\n"
            f"X{name}g {name}c2p {name}c2n {name}op {name}on {trim_nets} {slc} {lines[1]} {gain} 0 cml_gain"
            f" os_in={os_cml:g}\n")
    if loads:
        text += slicer_load(name, f"{name}op", f"{name}on") + squelch_load(name)
    return text


def ac_pins(name):
    """Differential drive of the pins from 50 ohm a side through the board capacitors."""
    return (f"V{name}p {name}sp 0 dc 0 ac 0.5\n"
            f"R{name}p {name}sp {name}bp 50\n"
            f"C{name}p {name}bp {name}padp 100n\n"
            f"V{name}n {name}sn 0 dc 0 ac 0.5 180\n"
            f"R{name}n {name}sn {name}bn 50\n"
            f"C{name}n {name}bn {name}padn 100n\n")


def held_pins(name, node="wcm"):
    return f"R{name}p {name}padp {node} 50\nR{name}n {name}padn {node} 50\n"


def deck(title, corner, body, control, cells=FRONT_CELLS, options=SOLVER):
    return (f"* {title}\n{spice.header(corner)}{spice.netlist(cells)}{body}{options}\n"
            f".control\nset wr_singlescale\nset wr_vecnames\n{control}.endc\n.end\n")


# ----------------------------------------------------------------------------
# Front-end decks
# ----------------------------------------------------------------------------

def ac_groups():
    """The code pairs of each AC deck, one deck a ctle2 code."""
    return [list(range(CODES * code, CODES * (code + 1))) for code in range(CODES)]


def frontend_ac_deck(corner, pairs):
    """AC of the chain at each of pairs, and in the lane pair's deck its shunt, input impedance and taps.

    The taps are the rx_term output and the squelch's rectifier gates.
    """
    lane_deck = LANE_PEAK in pairs
    names = [f"k{pair}" for pair in pairs] + (["f"] if lane_deck else [])
    body = supplies()
    for pair in pairs:
        body += chain(f"k{pair}", pair) + ac_pins(f"k{pair}")
    if lane_deck:
        body += chain("f", LANE_PEAK, cal_fe=True) + ac_pins("f")
    lane = f"k{LANE_PEAK}"
    control = f"ac dec {AC_POINTS} {AC_LOW:g} {AC_HIGH:g}\n"
    vectors = []
    for name in names:
        control += (f"let {name}_fe = (v({name}op)-v({name}on))/(v({name}padp)-v({name}padn))\n"
                    f"let {name}_ct = (v({name}cp)-v({name}cn))/(v({name}padp)-v({name}padn))\n")
        vectors += [f"{name}_fe", f"{name}_ct"]
    if lane_deck:
        control += (f"let zin = (v({lane}padp)-v({lane}padn))/((v({lane}sp)-v({lane}bp))/50)\n"
                    "let zin_f = (v(fpadp)-v(fpadn))/((v(fsp)-v(fbp))/50)\n"
                    f"let gate = (v(x{lane}q.gatep)-v(x{lane}q.gaten))/(v({lane}padp)-v({lane}padn))\n"
                    f"let term_out = (v({lane}inp)-v({lane}inn))/(v({lane}padp)-v({lane}padn))\n")
        vectors += ["zin", "zin_f", "gate", "term_out"]
    for vector in vectors:
        control += f"let {vector}_re = real({vector})\nlet {vector}_im = imag({vector})\n"
    control += "wrdata ac.txt " + " ".join(f"{vector}_re {vector}_im" for vector in vectors) + "\n"
    return deck("front-end ac", corner, body, control)


def frontend_noise_deck(corner, pair=LANE_PEAK):
    """Noise at the slicer inputs of the chain at one code pair, integrated over the AC band."""
    body = supplies() + chain("n", pair) + ac_pins("n")
    control = (f"noise v(nop,non) Vnp dec {NOISE_POINTS} {AC_LOW:g} {AC_HIGH:g}\n"
               "setplot noise2\n"
               "print onoise_total\n")
    return deck("front-end noise", corner, body, control, options=NOISE_SOLVER)


def frontend_sweep_deck(corner):
    """DC transfer of the lane chain, the calibration null, and gain against the pins' common mode.

    The slicers and squelch draw no DC current, so the DC runs leave them off.
    """
    body = supplies() + chain("w", loads=False) + chain("z", cal_slc=True, loads=False) + (
        "Vwcm wcm 0 {0.45*vdd/0.7}\n"
        "Vwd wd 0 0\n"
        "Bwp wsp 0 v=v(wcm)+v(wd)/2\n"
        "Bwn wsn 0 v=v(wcm)-v(wd)/2\n"
        "Rwp wsp wpadp 50\nRwn wsn wpadn 50\n"
        "Rzp wsp zpadp 50\nRzn wsn zpadn 50\n")
    low, high, step = CM_SOURCE
    control = ("dc Vwd -0.8 0.8 0.01\n"
               "let xin = v(wpadp)-v(wpadn)\nlet yout = v(wop)-v(won)\nlet null = v(zop)-v(zon)\n"
               "let xctle = v(wcp)-v(wcn)\n"
               "wrdata sweep.txt xin yout null xctle\n"
               f"dc Vwd -0.02 0.02 0.02 Vwcm {low:g} {high:g} {step:g}\n"
               "let xin = v(wpadp)-v(wpadn)\nlet yout = v(wop)-v(won)\nlet pincm = (v(wpadp)+v(wpadn))/2\n"
               "wrdata common.txt xin yout pincm\n")
    return deck("front-end sweep", corner, body, control, options="")


def frontend_dc_deck(corner):
    """Operating points: trim, pair offsets, the pins' common mode open and with a current in, and power."""
    body = supplies() + "Vwcm wcm 0 {0.45*vdd/0.7}\n"
    for index, value in enumerate(TRIM_VALUES):
        body += chain(f"t{index}", trim=value, loads=False) + held_pins(f"t{index}")
    for index, value in enumerate(OS_VALUES):
        for kind, pair in OS_PAIRS.items():
            body += chain(f"{kind}{index}", loads=False, **{pair: value}) + held_pins(f"{kind}{index}")
    body += chain("o", loads=False)
    body += chain("i", loads=False) + f"Iip 0 ipadp {INJECT:g}\nIin 0 ipadn {INJECT:g}\n"
    body += ("Vpt vddt 0 {vdd}\nVpc vddc 0 {vdd}\nVpd vddd 0 {vdd}\nVpg vddg 0 {vdd}\nVpb vddb 0 {vdd}\n"
             "Ipref vddb piref 20u\n"
             "Xpbias piref pictle picml pisq vddb 0 bias\n"
             + held_pins("p") + chain("p", rails=("vddt", "vddc", "vddg"), lines=("pictle", "picml"), loads=False,
                                      ctle2_rail="vddd"))
    names = [f"t{index}" for index in range(len(TRIM_VALUES))]
    names += [f"{kind}{index}" for index in range(len(OS_VALUES)) for kind in OS_PAIRS]
    control = "op\n"
    control += "".join(f"let out_{name} = v({name}op)-v({name}on)\n" for name in names)
    control += ("let cm_open = (v(opadp)+v(opadn))/2\nlet cm_inject = (v(ipadp)+v(ipadn))/2\n"
                "let term_mw = -1e3*i(Vpt)*v(vddt)\nlet ctle_mw = -1e3*i(Vpc)*v(vddc)\n"
                "let ctle2_mw = -1e3*i(Vpd)*v(vddd)\n"
                "let cml_mw = -1e3*i(Vpg)*v(vddg)\nlet bias_mw = -1e3*i(Vpb)*v(vddb)\n"
                "let ctle_cm = (v(pcp)+v(pcn))/2\nlet ctle2_cm = (v(pc2p)+v(pc2n))/2\nlet cml_cm = (v(pop)+v(pon))/2\n"
                "print " + " ".join(f"out_{name}" for name in names)
                + " cm_open cm_inject " + " ".join(POWER_NAMES) + " ctle_cm ctle2_cm cml_cm\n")
    return deck("front-end operating points", corner, body, control,
                cells=["rx_term", "ctle", "ctle2", "cml_gain", "bias"])


# ----------------------------------------------------------------------------
# Front-end runs
# ----------------------------------------------------------------------------

def frontend_ac(folder, corner, pairs=tuple(range(PAIRS))):
    spice.run(frontend_ac_deck(corner, pairs), folder, "ac")
    table = spice.read_table(Path(folder) / "ac.txt")
    result = {"frequency_hz": table["frequency"]}
    for key, column in table.items():
        if key != "frequency":
            result[key] = column
    return result


def merged_ac(parts):
    """The AC results of several decks as one, which must share their frequencies."""
    result = {"frequency_hz": np.asarray(parts[0]["frequency_hz"])}
    for part in parts:
        if not np.array_equal(np.asarray(part["frequency_hz"]), result["frequency_hz"]):
            raise BlockError("the AC decks swept different frequencies")
        result |= {key: column for key, column in part.items() if key != "frequency_hz"}
    return result


def frontend_noise(folder, corner, pair=LANE_PEAK):
    noise = spice.measures(spice.run(frontend_noise_deck(corner, pair), folder, "noise")).get("onoise_total")
    if noise is None or not 0 < noise < 0.1:
        raise BlockError(f"front-end noise {noise} V is missing or not plausible")
    return noise


def frontend_sweep(folder, corner):
    spice.run(frontend_sweep_deck(corner), folder, "sweep")
    sweep = spice.read_table(Path(folder) / "sweep.txt")
    common = spice.read_table(Path(folder) / "common.txt")
    return {"pin_v": sweep["xin"], "out_v": sweep["yout"], "null_v": sweep["null"], "ctle_v": sweep["xctle"],
            "cm_pin_v": common["xin"], "cm_out_v": common["yout"], "cm_v": common["pincm"]}


def frontend_dc(folder, corner):
    found = spice.measures(spice.run(frontend_dc_deck(corner), folder, "dc"))
    names = ([f"out_t{index}" for index in range(len(TRIM_VALUES))]
             + [f"out_{kind}{index}" for index in range(len(OS_VALUES)) for kind in OS_PAIRS]
             + ["cm_open", "cm_inject", *POWER_NAMES, "ctle_cm", "ctle2_cm", "cml_cm"])
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"the operating-point run printed no {', '.join(missing[:3])}")
    return {"trim_values": list(TRIM_VALUES),
            "trim_mv": [1e3 * found[f"out_t{index}"] for index in range(len(TRIM_VALUES))],
            "os_values": list(OS_VALUES),
            "ctle_os_mv": [1e3 * found[f"out_c{index}"] for index in range(len(OS_VALUES))],
            "ctle2_os_mv": [1e3 * found[f"out_d{index}"] for index in range(len(OS_VALUES))],
            "cml_os_mv": [1e3 * found[f"out_g{index}"] for index in range(len(OS_VALUES))],
            "cm_open_v": found["cm_open"],
            "cm_resistance": (found["cm_inject"] - found["cm_open"]) / (2 * INJECT),
            "power_mw": {name: found[name] for name in POWER_NAMES},
            "ctle_cm_v": found["ctle_cm"], "ctle2_cm_v": found["ctle2_cm"], "cml_cm_v": found["cml_cm"]}


# ----------------------------------------------------------------------------
# Slicer decks
# ----------------------------------------------------------------------------

def _staircase(values, settle_ps=5.0):
    """PWL points holding values[j] through the evaluation of clock cycle j, changed in the precharge before."""
    times, volts = [0.0], [values[0]]
    for index, value in enumerate(values[1:], start=1):
        start = slicer.FIRST_EDGE_PS + slicer.EDGE_PS / 2 + (index - 0.25) * slicer.PERIOD_PS
        times += [start, start + settle_ps]
        volts += [volts[-1], value]
    return " ".join(f"{time:.3f}p {volt:.6f}" for time, volt in zip(times, volts))


def offset_deck(corner, variants, cycles):
    """Slicers at code 0 with their own os_in and input staircase, each clocked through 50 ohm and latched.

    variants is a list of (os_in, os_aux, differential input values).
    """
    period = slicer.PERIOD_PS
    width = period / 2 - slicer.EDGE_PS
    lines = ["* slicer offset sensitivity", spice.header(corner), spice.netlist(["slicer", "sr_latch"]),
             "Vdd vdd 0 {vdd}", "Vss vss 0 0",
             f"Vclk ck 0 pulse(0 {{vdd}} {slicer.FIRST_EDGE_PS}p {slicer.EDGE_PS}p {slicer.EDGE_PS}p {width}p {period}p)"]
    for index, (os_in, os_aux, values) in enumerate(variants):
        values = np.asarray(values, dtype=float)
        lines += [f"Rck{index} ck clk{index} 50",
                  f"Vp{index} sp{index} 0 pwl({_staircase(slicer.INPUT_CM + values / 2)})",
                  f"Vn{index} sn{index} 0 pwl({_staircase(slicer.INPUT_CM - values / 2)})",
                  f"Rp{index} sp{index} inp{index} 50",
                  f"Rn{index} sn{index} inn{index} 50",
                  f"Xs{index} inp{index} inn{index} clk{index} {slicer.code_pins(0)} outp{index} outn{index} vdd vss"
                  f" slicer os_in={os_in:g} os_aux={os_aux:g}",
                  f"Xl{index} outp{index} outn{index} q{index} qb{index} vdd vss sr_latch"]
    vectors = " ".join(f"v(clk{index}) v(outp{index}) v(outn{index})" for index in range(len(variants)))
    lines += [f".tran 1p {slicer.stop_ps(cycles):.1f}p", ".control", "run", "set wr_singlescale", "set wr_vecnames",
              f"wrdata decisions.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def slicer_offsets(folder, corner, offsets=SLICER_OS, window=0.005, points=12, runs=1):
    """Threshold at code 0 with each os_in and each os_aux, by a bracket search around it; mV each.

    Returns {"os_in": {value: mV}, "os_aux": {value: mV}}. Code 0 sits within
    a step of zero, so one run of points 0.8 mV apart places each threshold
    well inside the share of a percent that matters. Each trial runs in a
    deck of its own.
    """
    vdd = vdd_of(corner)
    trials = [(pair, value) for pair in ("os_in", "os_aux") for value in offsets]
    low = {trial: trial[1] - window for trial in trials}
    high = {trial: trial[1] + window for trial in trials}
    for run in range(runs):
        for index, trial in enumerate(trials):
            pair, value = trial
            tried = np.linspace(low[trial], high[trial], points + 2)
            variant = (value if pair == "os_in" else 0.0, value if pair == "os_aux" else 0.0,
                       np.concatenate([[tried[0]] * SETTLE, tried]))
            where = Path(folder) / f"{pair}{index}"
            cycles = points + 2 + SETTLE
            spice.run(offset_deck(corner, [variant], cycles), where, f"offset{run}")
            table = spice.read_table(where / "decisions.txt")
            _, decided = slicer.decisions(table["time"], table["v(clk0)"], table["v(outp0)"], table["v(outn0)"],
                                          vdd, margin=0.1)
            if decided.size < cycles:
                raise BlockError(f"only {decided.size} decisions read for {pair} {value}")
            try:
                low[trial], high[trial] = slicer.flip_interval(tried, decided[SETTLE:cycles])
            except slicer.SlicerError as error:
                raise BlockError(f"{pair} {value * 1e3:+.0f} mV: {error}") from None
    return {pair: {value: 1e3 * (low[(pair, value)] + high[(pair, value)]) / 2 for value in offsets}
            for pair in ("os_in", "os_aux")}


def slicer_noise_deck(corner, hold=0.1):
    """The slicer evaluating with its integrating nodes held just below vdd, as early in the evaluation.

    Zero-volt sources hold xp and xn through the subcircuit's own node names, and
    current-controlled sources turn their currents into the noise output. The
    held nodes' capacitance comes from an AC run on the hold source.
    """
    zeros = slicer.code_pins(0)
    return (f"* slicer integration noise\n{spice.header(corner)}{spice.netlist(['slicer', 'sr_latch'])}"
            "Vdd vdd 0 {vdd}\nVss vss 0 0\n"
            "Vclk ck 0 {vdd}\n"
            f"Vp sp 0 dc {slicer.INPUT_CM} ac 1\nVn sn 0 dc {slicer.INPUT_CM}\nRp sp inp 50\nRn sn inn 50\n"
            f"Xs inp inn ck {zeros} outp outn vdd vss slicer\nXl outp outn q qb vdd vss sr_latch\n"
            f"Vhp hp 0 {{vdd-{hold}}} ac 1\nVhn hn 0 {{vdd-{hold}}}\n"
            "Vsp hp xs.xp 0\nVsn hn xs.xn 0\nHp op 0 Vsp 10k\nHn on 0 Vsn 10k\n"
            ".control\nop\nlet ix = (i(Vsp)+i(Vsn))/2\nprint ix\n"
            "ac lin 1 1g 1g\nlet cx = imag(i(Vsp))/(2*pi*1e9)\nprint cx\n"
            "noise v(op,on) Vp lin 10 1g 20g\nsetplot noise1\nlet density = mean(inoise_spectrum)\nprint density\n"
            ".endc\n.end\n")


def slicer_noise(folder, corner):
    found = spice.measures(spice.run(slicer_noise_deck(corner), folder, "noise"))
    missing = [name for name in ("ix", "cx", "density") if name not in found]
    if missing:
        raise BlockError(f"the slicer noise run printed no {', '.join(missing)}")
    if not (found["ix"] > 0 and found["cx"] > 0 and found["density"] > 0):
        raise BlockError(f"slicer noise run gave a current, capacitance or density that is not positive: {found}")
    return {"current_a": found["ix"], "capacitance_f": found["cx"], "density_v": found["density"]}


# ----------------------------------------------------------------------------
# Clock decks
# ----------------------------------------------------------------------------

CLOCK_EDGE  = 17e-12      # s, the lane's 8 GHz source edges
CLOCK_FIRST = 100e-12     # s, td of the CK0 source
CLOCK_STOP  = 0.43e-9     # s, after the third edge at the slicers
CLOCKS      = ("Xclocks ck0 ck180 rst_n ck8_0 ck8_180 ck4_0 ck4b_0 ck2_0 ck2b_0 ck4_180 ck4b_180 ck2_180 ck2b_180"
               " ckw vdd 0 rx_clocks\n")


def clock_load(clock):
    """The four slicers of one phase with their latches and retimers."""
    zeros = slicer.code_pins(0)
    return ("".join(f"Xs{k} slp sln {clock} {zeros} o{k}p o{k}n vdd 0 slicer\n"
                    f"Xl{k} o{k}p o{k}n q{k} b{k} vdd 0 sr_latch\n" for k in range(4)) +
            "".join(f"Xr{k} q{k} {clock} r{k} vdd 0 retime\n" for k in range(3)))


def clock_deck(corner):
    """The lane's clocks with the dividers held in reset and phase 0 loaded by its slicers and retimers.

    CK180 is held low. Its buffer then holds its side of every divider and
    demux2 still, and those gates load CK0's buffer as they do when running.
    The run starts from zero (uic), because the operating point of the
    dividers needs source stepping, and the first edge comes after they settle.
    """
    period = 2 * transmitter.UI
    width = period / 2 - CLOCK_EDGE
    body = (supplies() + "Vslp slp 0 0.475\nVsln sln 0 0.475\nVrst rst_n 0 0\n"
            f"Vck0 ck0s 0 pulse(0 {{vdd}} {CLOCK_FIRST:.4e} {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} {width:.4e} {period:.4e})\n"
            "Vck180 ck180 0 0\nRck0 ck0s ck0 50\n" + CLOCKS + clock_load("ck8_0"))
    control = f"tran 1p {CLOCK_STOP:.4e} uic\nwrdata clocks.txt v(ck0s) v(ck0) v(ck8_0)\n"
    return (f"* clock insertion\n{spice.header(corner)}{spice.netlist()}{spice.level('rx_clocks')}{body}"
            f".control\nset wr_singlescale\nset wr_vecnames\n{control}.endc\n.end\n")


def clock_trip_deck(corner, vdd):
    """DC transfer of the bare buffer; gates draw no DC current, so its loads do not move it."""
    return (f"* clock buffer trip\n{spice.header(corner)}{spice.netlist(['clk_buf'])}"
            "Vdd vdd 0 {vdd}\nVin in 0 0\nXbuf in out vdd 0 clk_buf\n"
            f".control\ndc Vin 0 {vdd:.4f} 0.05m\nmeas dc trip when v(out)={vdd / 2:.5f} cross=1\n.endc\n.end\n")


def clock_noise_deck(corner, trip):
    """Input-referred noise of the buffer with its input held at its switching point.

    Output noise and gain scale alike with the load, so the input-referred
    density needs none, and the loaded buffer's operating point at mid-rail
    has failed to converge at ff.
    """
    body = (f"Vdd vdd 0 {{vdd}}\nVck0 ck0s 0 dc {trip:.6f} ac 1\nRck0 ck0s ck0 50\n"
            "Xbuf ck0 ck8_0 vdd 0 clk_buf\n")
    control = ("op\nlet output = v(ck8_0)\nprint output\n"
               "noise v(ck8_0) Vck0 lin 20 1g 20g\n"
               "setplot noise1\nlet density = mean(inoise_spectrum)\nprint density\n")
    return (f"* clock buffer noise\n{spice.header(corner)}{spice.netlist(['clk_buf'])}{body}"
            f".control\n{control}.endc\n.end\n")


def clock_insertion(folder, corner):
    """Median delay from the CK0 pin, and from the source's td, to the slicer clock at vdd/2, and its slew."""
    vdd = vdd_of(corner)
    spice.run(clock_deck(corner), folder, "clocks")
    table = spice.read_table(Path(folder) / "clocks.txt")
    axis = table["time"]
    out = slicer.rising_edges(axis, table["v(ck8_0)"], vdd)
    result = {}
    for name, source, shift in (("insertion_s", "v(ck0)", 0.0), ("source_to_slicer_s", "v(ck0s)", CLOCK_EDGE / 2)):
        edges = slicer.rising_edges(axis, table[source], vdd)
        delays = [out[out > edge][0] - edge for edge in edges if np.any(out > edge)]
        if len(delays) < 2:
            raise BlockError("the clock shows too few edges at the pin or the slicers")
        result[name] = float(np.median(delays)) + shift
    result["slew_v_s"] = _slew(axis, table["v(ck8_0)"], vdd)
    result["pin_slew_v_s"] = _slew(axis, table["v(ck0)"], vdd)
    return result


def _slew(axis, wave, vdd):
    """Median rising slope at the vdd/2 crossings."""
    slope = np.gradient(wave, axis)
    edges = slicer.rising_edges(axis, wave, vdd)
    return float(np.median(np.interp(edges, axis, slope)))


def clock_noise(folder, corner):
    vdd = vdd_of(corner)
    trip = spice.measures(spice.run(clock_trip_deck(corner, vdd), folder, "trip")).get("trip")
    if trip is None or not 0.2 * vdd < trip < 0.8 * vdd:
        raise BlockError(f"clock buffer switching point {trip} is missing or not plausible")
    found = spice.measures(spice.run(clock_noise_deck(corner, trip), folder, "noise"))
    if "density" not in found or "output" not in found:
        raise BlockError("the clock noise run printed no noise or operating point")
    if abs(found["output"] - vdd / 2) > 0.1 * vdd or not found["density"] > 0:
        raise BlockError(f"the buffer sits at {found['output']:.3f} V, away from its switching point,"
                         f" or its noise density {found['density']} is not positive")
    return {"density_v": found["density"], "trip_v": trip}


# ----------------------------------------------------------------------------
# Squelch decks
# ----------------------------------------------------------------------------

SQUELCH_NOMINAL = dict.fromkeys(squelch_deck.PAIRS, 0.0)
SQUELCH_MID     = 32
SQUELCH_TRIMS   = (0, 16, 48, 63)
SQUELCH_SWEEP   = 0.6          # V, far-end differential at the ends of the DC sweep
SQUELCH_BIAS    = 0.1          # V, far-end differential under the AC run of the filter
SQUELCH_CM      = (0.25, 0.55, 0.02)
SQUELCH_OFFSETS = 5            # comparator offsets tried, half a trim step apart
# The chop edges settle into the filter nodes for over a nanosecond, so the decision
# comes 2 ns after the start. The comparator input is read beside it, so an input
# still settling towards its swapped average moves no threshold.
SQUELCH_EDGE    = 2e-9         # s, the word-clock edge of the decisions
SQUELCH_READ    = 0.5e-9       # s, the comparator input averaged before the edge
# The swapped average settles from the unswapped operating point within about 10 ns.
SQUELCH_GAIN    = (16, 48)     # trim codes of the swapped parts whose comparator inputs give the swap gain
SQUELCH_SETTLE  = (6e-9, 10e-9)  # s, stretch of the unclocked gain run that is averaged


def held_drive(prefix):
    """Pins driven from the swept sources through 50 ohm a side, no board capacitors, so DC reaches them."""
    return (f"B{prefix}srcp {prefix}srcp 0 V = v(cm)+v(vd)/2\n"
            f"B{prefix}srcn {prefix}srcn 0 V = v(cm)-v(vd)/2\n"
            f"R{prefix}srcp {prefix}srcp {prefix}padp 50\n"
            f"R{prefix}srcn {prefix}srcn {prefix}padn 50\n")


def squelch_parts():
    """Name, reference code, trim code and calibration of every part of the DC run."""
    parts = [(f"r{ref}", ref, SQUELCH_MID, 0) for ref in range(4)]
    parts += [(f"t{code}", 0, code, 0) for code in SQUELCH_TRIMS]
    parts += [("cal", 0, SQUELCH_MID, 1)]
    return parts


def squelch_dc_deck(vdd, corner=None):
    """Comparator input of every part against a DC differential at the pins, then against their common mode."""
    parts = [squelch_deck.part(name, code, ref, cal, SQUELCH_NOMINAL, held_drive(name))
             for name, ref, code, cal in squelch_parts()]
    sources = f"Vcm cm 0 {0.45 * vdd / 0.7:.5f}\nVvd vd 0 0\n"
    names = [name for name, *_ in squelch_parts()]
    lets = "".join(f"let z_{name} = v(x{name}sq.outr)-v(x{name}sq.outm)\n" for name in names)
    low, high, step = SQUELCH_CM
    control = (f"dc Vvd {-SQUELCH_SWEEP} {SQUELCH_SWEEP} 0.01\n" + lets
               + "let pins = v(r0padp)-v(r0padn)\n"
               + "wrdata sweep.txt pins " + " ".join(f"z_{name}" for name in names) + "\n"
               + f"dc Vcm {low:g} {high:g} {step:g}\n" + lets
               + "let pincm = (v(r0padp)+v(r0padn))/2\n"
               + "wrdata common.txt pincm " + " ".join(f"z_{name}" for name in names) + "\n")
    return squelch_deck.deck("squelch comparator input", [sources, SWEEP_SOLVER + "\n"] + parts, 0.0, control,
                             clocked=False, corner=corner)


def squelch_ac_deck(corner=None):
    """Pins to rectifier gates at zero input, and pins to comparator input with a DC differential held."""
    biased = (f"Vbsrcp bsrcp 0 dc {{0.45*vdd/0.7+{SQUELCH_BIAS / 2:g}}} ac 0.5\n"
              f"Vbsrcn bsrcn 0 dc {{0.45*vdd/0.7-{SQUELCH_BIAS / 2:g}}} ac 0.5 180\n"
              "Rbsrcp bsrcp bpadp 50\nRbsrcn bsrcn bpadn 50\n")
    parts = [squelch_deck.part("a", SQUELCH_MID, 2, 0, SQUELCH_NOMINAL, squelch_deck.pin_drive("a")),
             squelch_deck.part("b", SQUELCH_MID, 2, 0, SQUELCH_NOMINAL, biased)]
    control = (f"ac dec {AC_POINTS} {AC_LOW:g} {AC_HIGH:g}\n"
               "let gate = (v(xasq.gatep)-v(xasq.gaten))/(v(apadp)-v(apadn))\n"
               "let filter = (v(xbsq.cmpr)-v(xbsq.cmpm))/(v(bpadp)-v(bpadn))\n"
               "let gate_re = real(gate)\nlet gate_im = imag(gate)\nlet filter_mag = mag(filter)\n"
               "wrdata ac.txt gate_re gate_im filter_mag\n")
    return squelch_deck.deck("squelch small signal", parts, 0.0, control, clocked=False, corner=corner)


def squelch_decision_deck(code, offsets, stop, corner=None):
    """Parts in calibration at one trim code, each with its own comparator offset, deciding at one word-clock edge.

    os_cmp shifts the comparator's threshold by exactly its value, so the
    parts step through the threshold much finer than a trim code.
    """
    parts = [squelch_deck.part(f"d{index}", code, 0, 1, dict(SQUELCH_NOMINAL, squelch_cmp=offset), "")
             for index, offset in enumerate(offsets)]
    lets = "".join(f"let z_d{index} = v(xd{index}sq.cmpr)-v(xd{index}sq.cmpm)\n" for index in range(len(offsets)))
    control = (f"tran 2p {stop:.6g} 0 {SQUELCH_STEP:g}p\n" + lets
               + "wrdata decide.txt v(clkw) " + " ".join(f"v(d{index}out)" for index in range(len(offsets)))
               + " " + " ".join(f"z_d{index}" for index in range(len(offsets))) + "\n")
    return squelch_deck.deck("squelch calibration decisions", parts, SQUELCH_EDGE, control, corner=corner)


def squelch_gain_deck(corner=None):
    """Parts in calibration at the SQUELCH_GAIN codes with the pairs swapping and the word clock held low."""
    stop = SQUELCH_SETTLE[1]
    parts = [squelch_deck.part(f"g{trim}", trim, 0, 1, SQUELCH_NOMINAL, "") for trim in SQUELCH_GAIN]
    lets = "".join(f"let z_g{trim} = v(xg{trim}sq.cmpr)-v(xg{trim}sq.cmpm)\n" for trim in SQUELCH_GAIN)
    control = (f"tran 2p {stop:.6g} 0 {SQUELCH_STEP:g}p\n" + lets
               + "wrdata gain.txt " + " ".join(f"z_g{trim}" for trim in SQUELCH_GAIN) + "\n")
    # the first word-clock edge falls after the run's end
    return squelch_deck.deck("squelch swap gain", parts, stop + 1e-9, control, corner=corner)


def window_mean(time, value, start, stop):
    """Time average of value from start to stop, by the trapezoid rule on the run's own steps."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise BlockError(f"a squelch run holds fewer than two samples from {start * 1e9:g} to {stop * 1e9:g} ns")
    time, value = time[inside], value[inside]
    return float(np.trapezoid(value, time) / (time[-1] - time[0]))


def squelch_dc(folder, corner):
    vdd = vdd_of(corner)
    spice.run(squelch_dc_deck(vdd, corner), folder, "dc")
    sweep = spice.read_table(Path(folder) / "sweep.txt")
    common = spice.read_table(Path(folder) / "common.txt")
    return {"pins_v": sweep["pins"], "cm_v": common["pincm"],
            "z_v": {name: sweep[f"z_{name}"] for name, *_ in squelch_parts()},
            "cm_z_v": {name: common[f"z_{name}"] for name, *_ in squelch_parts()}}


def squelch_ac(folder, corner):
    spice.run(squelch_ac_deck(corner), folder, "ac")
    table = spice.read_table(Path(folder) / "ac.txt")
    return {"frequency_hz": table["frequency"], "gate_re": table["gate_re"], "gate_im": table["gate_im"],
            "filter": table["filter_mag"]}


def squelch_decisions(folder, corner, code, offsets):
    """Decisions of the part in calibration at one trim code for each comparator offset (V), and the comparator
    input (V) beside them."""
    vdd = vdd_of(corner)
    spice.run(squelch_decision_deck(code, offsets, SQUELCH_EDGE + 0.6e-9, corner), folder, "decide")
    table = spice.read_table(Path(folder) / "decide.txt")
    sample = SQUELCH_EDGE + squelch_deck.CKW_PERIOD / 4
    result = {}
    for index, offset in enumerate(offsets):
        value = float(np.interp(sample, table["time"], table[f"v(d{index}out)"]))
        if 0.2 * vdd < value < 0.8 * vdd:
            raise BlockError(f"squelch output with os_cmp {offset * 1e3:+.2f} mV reads {value:.3f} V, no logic level")
        result[float(offset)] = value > 0.5 * vdd
    read = float(np.mean([window_mean(table["time"], table[f"z_d{index}"], SQUELCH_EDGE - SQUELCH_READ,
                                      SQUELCH_EDGE) for index in range(len(offsets))]))
    return result, read


def squelch_gain(folder, corner):
    """Comparator input (V) of each SQUELCH_GAIN code with the pairs swapping, averaged once settled."""
    spice.run(squelch_gain_deck(corner), folder, "gain")
    table = spice.read_table(Path(folder) / "gain.txt")
    return {trim: window_mean(table["time"], table[f"z_g{trim}"], *SQUELCH_SETTLE) for trim in SQUELCH_GAIN}


def squelch_all(folder, corner):
    """DC and AC runs, then calibration decisions that place the comparator's own threshold.

    The decisions run at the first code whose DC comparator input is above
    zero, with comparator offsets over one trim step either side.
    """
    dc = squelch_dc(Path(folder) / "dc", corner)
    gate = np.asarray(dc["pins_v"])
    zero = int(np.argmin(np.abs(gate)))
    codes = sorted([SQUELCH_MID, *SQUELCH_TRIMS])
    inputs = np.asarray([dc["z_v"]["r0" if code == SQUELCH_MID else f"t{code}"][zero] for code in codes])
    inputs = inputs + float(np.mean(dc["z_v"]["cal"])) - dc["z_v"]["r0"][zero]
    code = int(np.clip(np.ceil(np.interp(0.0, inputs, codes)), 0, 63))
    step = (inputs[-1] - inputs[0]) / (codes[-1] - codes[0])
    offsets = step * np.linspace(-1.0, 1.0, SQUELCH_OFFSETS)
    decisions, read = squelch_decisions(Path(folder) / "decide", corner, code, offsets)
    return {"squelch_dc": dc, "squelch_ac": squelch_ac(Path(folder) / "ac", corner),
            "squelch_code": code, "squelch_decisions": decisions, "squelch_decision_z": read,
            "squelch_swapped_z": squelch_gain(Path(folder) / "gain", corner), "squelch_middle": SQUELCH_MID}


# ----------------------------------------------------------------------------
# Every block run of a corner
# ----------------------------------------------------------------------------

def _outer_code(folder, corner, code):
    """Threshold of one outer code, or None where the DAC does not reach it at this corner."""
    try:
        return slicer.threshold_curve(folder, codes=(code,), corner=corner, span=SLICER_SPAN, points=10,
                                      resolution_mv=1.0, settle=SETTLE)
    except slicer.SlicerError as error:
        return str(error)


def simulate_all(folder, corner, workers=WORKERS, report=print):
    """Every block simulation of the corner, side by side on `workers` ngspice runs; raw results and CPU seconds."""
    folder = Path(folder)
    start = cpu_seconds()
    # Fix the kit's init folder once: each run would otherwise rewrite the file that a
    # neighbouring ngspice may be reading.
    os.environ.setdefault("SPICE_USERINIT_DIR", spice.spiceinit_folder())
    # Longest first, so that the three workers finish together. Every slicer runs in a
    # deck of its own: side by side in one deck, each takes the time steps of all.
    tasks = {
        "squelch": lambda: squelch_all(folder / "squelch", corner),
        "clock_insertion": lambda: clock_insertion(folder / "clocks", corner),
        "slicer_offsets": lambda: slicer_offsets(folder / "slicer_offsets", corner),
    }
    for code in OUTER_CODES:
        tasks[f"outer{code}"] = lambda code=code: _outer_code(folder / f"slicer_curve{code}", corner, code)
    for code in CURVE_CODES:
        tasks[f"inner{code}"] = lambda code=code: slicer.threshold_curve(
            folder / f"slicer_curve{code}", codes=(code,), corner=corner, span=INNER_SPAN, points=7,
            resolution_mv=1.0, settle=SETTLE)
    tasks["slicer_sample_ps"] = lambda: slicer.sample_delay_ps(folder / "slicer_sample", corner=corner, points=8,
                                                                resolution_ps=0.2, step_ps=SAMPLE_STEP)
    for index, pairs in enumerate(ac_groups()):
        tasks[f"ac{index}"] = lambda index=index, pairs=pairs: frontend_ac(folder / f"frontend_ac{index}", corner,
                                                                          pairs)
    tasks |= {
        "frontend_dc": lambda: frontend_dc(folder / "frontend_dc", corner),
        "clock_noise": lambda: clock_noise(folder / "clock_noise", corner),
        "frontend_sweep": lambda: frontend_sweep(folder / "frontend_sweep", corner),
        "slicer_noise": lambda: slicer_noise(folder / "slicer_noise", corner),
    }
    for pair in range(PAIRS):
        tasks[f"noise{pair}"] = lambda pair=pair: frontend_noise(folder / f"frontend_noise{pair}", corner, pair)
    timed = {}

    def timing(name, task):
        begin = time.perf_counter()
        result = task()
        timed[name] = time.perf_counter() - begin
        return result

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(timing, name, task) for name, task in tasks.items()}
        results = {name: future.result() for name, future in futures.items()}

    # A code with no flip inside the search span keeps the span as its threshold, a bound
    # that the real threshold lies beyond, so the model's DAC ends where the transistors' does.
    curve, skipped = {}, []
    for code in CURVE_CODES:
        curve |= results.pop(f"inner{code}")
    for code in OUTER_CODES:
        found = results.pop(f"outer{code}")
        if isinstance(found, str):
            skipped.append(code)
            curve[code] = float(np.copysign(1e3 * SLICER_SPAN, code))
            report(f"# code {code} lies beyond the DAC's usable range here, taken as {curve[code]:+.0f} mV: {found}")
        else:
            curve |= found
    raw = dict(results.pop("squelch"))
    raw["frontend_ac"] = merged_ac([results.pop(f"ac{index}") for index in range(len(ac_groups()))])
    raw["frontend_noise_v"] = [results.pop(f"noise{pair}") for pair in range(PAIRS)]
    raw.update(results)
    raw["slicer_curve"] = {int(code): float(value) for code, value in sorted(curve.items())}
    raw["slicer_skipped"] = skipped
    raw["cpu_s"] = cpu_seconds() - start
    raw["task_s"] = timed
    return raw


def run_all(folder, corner, workers=WORKERS, report=print):
    """Every block simulation of the corner, read from the tree's cache under signoff or else run here."""
    # Only runs under signoff use the cache. Elsewhere the tests call run_all with stand-ins
    # for the decks, and a result made by a stand-in must never be kept under a real key.
    if not os.environ.get("SIGNOFF_HEADER"):
        return simulate_all(folder, corner, workers, report)
    return cached_run(folder, corner, lambda noted: simulate_all(folder, corner, workers, noted), report)


# ----------------------------------------------------------------------------
# Cache of the block results
# ----------------------------------------------------------------------------

TREE          = spice.ROOT
CACHE_FORMAT  = 1
KEY_LENGTH    = 32          # hex digits of the key in the file names
PATH_SETTINGS = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
INCLUDE       = re.compile(r"(?i)^(\s*(?:\.include|\.inc|\.lib|osdi)\s+)(['\"]?)([^'\"\s]+)\2(.*)$")


def _hash(data):
    return hashlib.sha256(data if isinstance(data, bytes) else data.encode()).hexdigest()


def shown(path):
    path = Path(path).resolve()
    tree = Path(TREE).resolve()
    return str(path.relative_to(tree)) if path.is_relative_to(tree) else str(path)


def spice_text(text, base, seen=()):
    """Spice text as ngspice reads it, comment lines dropped and each included file replaced by its digest."""
    lines = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        match = INCLUDE.match(line)
        if match:
            line = f"{match[1].strip()} {file_digest(Path(base) / match[3], seen)}{match[4]}"
        lines.append(line.rstrip())
    return "\n".join(lines) + "\n"


def file_digest(path, seen=()):
    """Digest of a file: Python and binary files as bytes, spice text with its includes followed."""
    path = Path(path).resolve()
    if path in seen:
        raise BlockError(f"{path} includes itself")
    try:
        data = path.read_bytes()
    except OSError as error:
        raise BlockError(f"the key of the block results needs {path}: {error.strerror}") from None
    if path.suffix == ".py":
        return _hash(data)
    try:
        text = data.decode()
    except UnicodeDecodeError:
        return _hash(data)
    return _hash(spice_text(text, path.parent, (*seen, path)))


def python_sources(tree):
    """The project's modules that blocks.py reaches through its imports, itself included."""
    tree = Path(tree)
    found, queue = set(), [tree / "elbrx" / "model" / "blocks.py"]
    while queue:
        path = queue.pop()
        if path in found:
            continue
        found.add(path)
        try:
            parsed = ast.parse(path.read_text(), str(path))
        except (OSError, SyntaxError) as error:
            raise BlockError(f"the key of the block results can't read the imports of {path}: {error}") from None
        for node in ast.walk(parsed):
            if isinstance(node, ast.ImportFrom) and node.level:
                raise BlockError(f"{path} imports relatively, which the key of the block results does not follow")
            if isinstance(node, ast.Import):
                names = [alias.name for alias in node.names]
            elif isinstance(node, ast.ImportFrom):
                names = [node.module] + [f"{node.module}.{alias.name}" for alias in node.names]
            else:
                continue
            for parts in (name.split(".") for name in names):
                if parts[0] != "elbrx":
                    continue
                for depth in range(1, len(parts) + 1):
                    base = tree.joinpath(*parts[:depth])
                    queue += [path for path in (base / "__init__.py", base.with_suffix(".py")) if path.is_file()]
    return sorted(found)


def ngspice_version():
    """Version and digest of the ngspice program that the runs start."""
    program = shutil.which("ngspice")
    if not program:
        raise BlockError("no ngspice on the PATH for the key of the block results")
    done = subprocess.run([program, "-v"], capture_output=True, text=True)
    found = re.search(r"ngspice-\S+", done.stdout + done.stderr)
    if done.returncode != 0 or not found:
        raise BlockError("ngspice -v printed no version for the key of the block results")
    return f"{found[0]} {_hash(Path(program).read_bytes())}"


def key_sources(corner):
    """Every input that can change the block results of the corner, as (name, value or digest) pairs.

    Paths are left out and the content of each file is taken in, so the run
    folder does not change the key and a copy of the tree with other
    netlists never shares it.
    """
    tree = Path(TREE)
    netlists = sorted(path for path in (tree / "netlist").rglob("*") if path.is_file())
    if not netlists:
        raise BlockError(f"no netlists under {tree / 'netlist'} for the key of the block results")
    sources = [("format", str(CACHE_FORMAT)), ("corner", corner), ("vdd", repr(vdd_of(corner)))]
    sources += [(name, value) for name, value in sorted(os.environ.items())
                if name.startswith("SIGNOFF_") and name not in PATH_SETTINGS]
    sources += [("header", _hash(spice_text(spice.header(corner), tree))),
                ("cells", _hash(spice_text(spice.netlist(), tree))),
                ("spiceinit", file_digest(Path(spice.spiceinit_folder()) / ".spiceinit"))]
    sources += [(path.relative_to(tree).as_posix(), file_digest(path)) for path in netlists]
    sources += [(path.relative_to(tree).as_posix(), file_digest(path)) for path in python_sources(tree)]
    sources += [("ngspice", ngspice_version()), ("python", sys.version.split()[0]), ("numpy", np.__version__)]
    return sources


def cache_key(sources):
    return _hash(json.dumps(sources))[:KEY_LENGTH]


def _write(path, data):
    """Write a file whole or not at all, so that a reader never sees part of it."""
    partial = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}.part")
    try:
        partial.write_bytes(data)
        partial.replace(path)
    finally:
        partial.unlink(missing_ok=True)


def write_entry(cache, key, raw, folder, notes, sources):
    payload = pickle.dumps(raw, protocol=5)
    meta = {"format": CACHE_FORMAT, "key": key, "sha256": _hash(payload), "names": sorted(raw),
            "folder": shown(folder), "notes": notes}
    _write(cache / f"{key}.json", json.dumps({"key": key, "sources": dict(sources)}, indent=1).encode() + b"\n")
    _write(cache / f"{key}.entry", json.dumps(meta).encode() + b"\n" + payload)


def read_entry(path, key):
    """The raw results and the facts of their run from one entry, checked against its key and checksum."""
    def garbled(reason):
        return BlockError(f"the cached block results {shown(path)} are garbled ({reason}); "
                          "delete the file to run the block simulations again")

    line, _, payload = Path(path).read_bytes().partition(b"\n")
    try:
        meta = json.loads(line)
    except ValueError:
        raise garbled("no readable header line") from None
    if not isinstance(meta, dict) or meta.get("format") != CACHE_FORMAT or meta.get("key") != key:
        raise garbled("the header line names another format or key")
    if _hash(payload) != meta.get("sha256"):
        raise garbled("the results do not match their checksum")
    try:
        raw = pickle.loads(payload)
    except Exception as error:      # any unpickling failure, whatever its type
        raise garbled(f"the results do not load: {error}") from None
    if (not isinstance(raw, dict) or sorted(raw) != meta.get("names")
            or not isinstance(raw.get("cpu_s"), (int, float)) or not isinstance(meta.get("folder"), str)
            or not isinstance(meta.get("notes"), list)):
        raise garbled("the results do not hold the names that their header lists")
    return raw, meta


def cached_run(folder, corner, simulate, report=print):
    """The block results of the corner from the cache, or from simulate(report) once and then kept.

    Callers of one key queue on an flock of its lock file, and the first
    computes. A caller that waited and then finds no entry fails, because
    the run that it waited for failed and kept nothing.
    """
    sources = key_sources(corner)
    key = cache_key(sources)
    cache = Path(TREE) / "build" / "cache" / "blocks"
    cache.mkdir(parents=True, exist_ok=True)
    entry = cache / f"{key}.entry"
    with open(cache / f"{key}.lock", "a+") as lock:
        try:
            fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
            waited = False
        except BlockingIOError:
            report(f"# block simulations of key {key}: another bench holds them, waiting for it")
            fcntl.flock(lock, fcntl.LOCK_EX)
            waited = True
        try:
            if entry.exists():
                raw, meta = read_entry(entry, key)
                for note in meta["notes"]:
                    report(note)
                report(f"# block simulations read from the cache as {key}, computed in {meta['folder']}"
                       f" with {raw['cpu_s']:.0f} CPU s")
                return raw
            lock.seek(0)
            holder = lock.read().strip()
            if waited:
                raise BlockError(f"the block simulations of key {key} failed in {holder or 'another bench'}"
                                 " while this bench waited for them, and kept no result")
            lock.seek(0)
            lock.truncate()
            lock.write(shown(folder) + "\n")
            lock.flush()
            notes = []

            def noted(line):
                notes.append(line)
                report(line)

            raw = simulate(noted)
            write_entry(cache, key, raw, folder, notes, sources)
            report(f"# block simulations computed in {shown(folder)} with {raw['cpu_s']:.0f} CPU s,"
                   f" kept in the cache as {key}")
            return raw
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)
