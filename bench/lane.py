# ============================================================================
# lane.py   whole receiver lane on transistors, PRBS7 through the channel
# ============================================================================
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from elbrx import measure, slicer, spice, transmitter  # noqa: E402

ROOT        = spice.ROOT
UI          = 62.5e-12
PERIOD_CK   = 2 * UI
LEAD        = 16           # symbols before the checked window, for the channel's memory
TRAIL       = 56           # symbols after it, for the channel's 1.8 ns and the deserialiser latency
FIRST_PASS  = 64           # symbols of the window that the first pass covers
STEP        = 0.5e-12
CHECKED     = 127
NOMINAL_MV  = 200.0        # outer level at the slicer inputs in the budget
ERROR_LEVEL = 3            # the error slicer is parked on the top level
LONGEST_DELAY = 2.6e-9     # launch to slicer input: channel 1.82 ns, pads and front end

CURVE_CODES = (-128, -64, -32, 0, 32, 64, 128)
OUTER_CODES = (-192, -160, 160, 192)

PHASES = {"a": "0", "b": "180"}
OUTPUTS = [f"{phase}_{name}{index}" for phase in PHASES for name in ("msb", "lsb", "err") for index in range(4)]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def code_nets(code):
    return slicer.code_pins(code).split()


def quiet_conditions(folder, transmitter_text, codes):
    """Operating point of everything that has one, as initial conditions for the lane.

    The whole slice has too many bistable nodes for ngspice's operating point,
    so the lane starts from given conditions (uic). This deck holds the
    transmitter, the channel, the front end with its bias and the eight
    slicers with their clocks low, under the same instance names as the lane,
    and its operating point sets those nodes. Clocks, latches, dividers and
    the squelch start from zero and settle while the first symbols cross the
    route.
    """
    slicers = []
    for phase in PHASES:
        slicers += [f"Xphase_{phase} slp sln islc"]
        slicers += ["+ " + " ".join(code_nets(codes[name])) for name in ("l", "m", "h", "e")]
        slicers += ["+ vdd vss slicers_only"]
    deck = "\n".join([
        "elbrx quiet lane",
        spice.header(),
        spice.netlist(),
        f'.include "{ROOT / "bench" / "channel.sp"}"',
        transmitter_text,
        ".subckt front_only padp padn pk0 pk1 slp sln islc iref vdd vss",
        "Xterm    padp padn inp inn vdd vss rx_term",
        "Xctle    inp inn ctp ctn pk0 pk1 vss ictle vdd vss ctle",
        "Xgain    ctp ctn slp sln vss vss vss vss vss vss vss icml vdd vss cml_gain",
        "Xbias    iref ictle icml islc isq vdd vss bias",
        "Nisq     isq isq vss vss nmos_lvt nfin=2",
        ".ends front_only",
        ".subckt slicers_only inp inn ibias",
        "+ l0 l1 l2 l3 l4 l5 l6 l7 l8 m0 m1 m2 m3 m4 m5 m6 m7 m8",
        "+ h0 h1 h2 h3 h4 h5 h6 h7 h8 e0 e1 e2 e3 e4 e5 e6 e7 e8 vdd vss",
        "Xlow   inp inn vss l0 l1 l2 l3 l4 l5 l6 l7 l8 lowp lown ibias vdd vss slicer",
        "Xmid   inp inn vss m0 m1 m2 m3 m4 m5 m6 m7 m8 midp midn ibias vdd vss slicer",
        "Xhigh  inp inn vss h0 h1 h2 h3 h4 h5 h6 h7 h8 highp highn ibias vdd vss slicer",
        "Xerror inp inn vss e0 e1 e2 e3 e4 e5 e6 e7 e8 errp errn ibias vdd vss slicer",
        ".ends slicers_only",
        f"Xchannel txp txn padp padn channel",
        f"Xlane padp padn {' '.join(codes['peak'])} slp sln islc iref vdd vss front_only",
        *slicers,
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Iref vdd iref 20u",
        ".options klu",
        ".control",
        "op",
        "wrnodev quiet.ic",
        ".endc",
        ".end",
    ])
    spice.run(deck, folder, name="quiet")
    conditions, line = [], None
    for name, value in re.findall(r"(?m)^\.ic v\(([^)]+)\) = (\S+)", (Path(folder) / "quiet.ic").read_text()):
        if name.startswith(("tx", "xchannel.", "padp", "padn", "slp", "sln", "islc", "iref", "xphase_")) or \
                name.startswith("xlane.") and not name.startswith(("xlane.isq", "xlane.nisq")):
            conditions.append(f".ic v({name})={value}")
        if name == "xchannel.bp":
            line = float(value)
    if line is None or len(conditions) < 100:
        raise spice.SimulationError("the quiet operating point lacks the channel's or the slicers' nodes")
    return "\n".join(conditions), line


def lane_deck(transmitter_text, codes, clock_delay, stop, probes, conditions):
    """The corner's whole transistor deck: transmitter, channel, pins, slice and its loads."""
    controls = ["vss"] * 6 + list(codes["peak"]) + ["vss"] * 3 + ["vss"] * 6 + ["vdd", "vss"]
    phases = []
    for phase, clock in PHASES.items():
        nets = (f"ck8_{clock} ck4_{clock} ck4b_{clock} " +
                ("ck2g ck2b_0" if clock == "0" else "ck2_180 ck2b_180"))
        phases += [f"Xphase_{phase} slp sln {nets} islc"]
        phases += ["+ " + " ".join(code_nets(codes[name])) for name in ("l", "m", "h", "e")]
        phases += ["+ " + " ".join(f"{phase}_{name}{index}" for name in ("msb", "lsb", "err") for index in range(4)),
                   "+ vdd vss rx_phase"]
    loads = "\n".join(f"Xload_{net} {net} {net}_logic vdd vss logic_input" for net in OUTPUTS)
    clock = 2 * UI
    return "\n".join([
        "elbrx lane",
        spice.header(),
        spice.netlist(),
        spice.level("deser4", "rx_phase", "rx_clocks", "rx_lane"),
        f'.include "{ROOT / "bench" / "channel.sp"}"',
        f'.include "{ROOT / "bench" / "logic_input.sp"}"',
        transmitter_text,
        f"Xchannel txp txn padp padn channel line_cm={conditions[1]:.6f}",
        conditions[0],
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Iref vdd iref 20u",
        f"Vck0 ck0_source 0 pulse(0 {{vdd}} {clock_delay:.4e} 17p 17p {clock / 2 - 17e-12:.4e} {clock:.4e})",
        f"Vck180 ck180_source 0 pulse(0 {{vdd}} {clock_delay + UI:.4e} 17p 17p {clock / 2 - 17e-12:.4e} {clock:.4e})",
        "Rck0 ck0_source ck0 50",
        "Rck180 ck180_source ck180 50",
        "Vrst rst_source 0 pwl(0 0 600p 0 640p {vdd})",
        "Rrst rst_source rst_n 50",
        "Xlane padp padn ck0 ck180 rst_n iref",
        "+ " + " ".join(controls),
        "+ slp sln ck8_0 ck8_180 ck4_0 ck4b_0 ck2g ck2b_0 ck4_180 ck4b_180 ck2_180 ck2b_180 ckw",
        "+ islc sq_active vdd vss rx_lane",
        *phases,
        loads,
        ".options method=gear reltol=1e-3 klu",
        f".tran 1p {stop:.4e} uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata lane.txt " + " ".join(probes),
        ".endc",
        ".end",
    ])


# ----------------------------------------------------------------------------
# Reading the run
# ----------------------------------------------------------------------------

def crossings(time, volts, level, rising=True):
    above = volts > level
    index = np.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
    fraction = (level - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_words(table, phase, vdd, period=8 * UI):
    """Bits of one phase's twelve outputs, read mid-way between the instants at which they change."""
    names = [f"v({phase}_{name}{index})" for name in ("msb", "lsb", "err") for index in range(4)]
    changes = np.concatenate([np.concatenate([crossings(table["time"], table[name], vdd / 2, True),
                                              crossings(table["time"], table[name], vdd / 2, False)]) for name in names])
    if changes.size < 8:
        raise measure.MeasurementError(f"the outputs of phase {phase} hardly change: the deserialiser is not running")
    angle = np.angle(np.mean(np.exp(2j * np.pi * changes / period)))
    change = (angle / (2 * np.pi)) % 1.0 * period
    times = np.arange(change + period / 2, table["time"][-1], period)
    times = times[times > 1e-9]
    bits = {name: (np.interp(times, table["time"], table[name]) > vdd / 2).astype(int) for name in names}
    return times, bits


def received_streams(table, vdd):
    """Symbols of both phases in arrival order, for each pairing of their output words."""
    words = {}
    for phase in PHASES:
        times, bits = sample_words(table, phase, vdd)
        msb = np.stack([bits[f"v({phase}_msb{index})"] for index in range(4)], axis=1).ravel()
        lsb = np.stack([bits[f"v({phase}_lsb{index})"] for index in range(4)], axis=1).ravel()
        words[phase] = (times, measure.decode_gray(msb, lsb).reshape(-1, 4))
    (times_a, a), (times_b, b) = words["a"], words["b"]
    streams = {}
    for shift in (-1, 0, 1):
        first, second = a[max(0, -shift):], b[max(0, shift):]
        count = min(len(first), len(second))
        for name, (one, other) in {"0 first": (first, second), "180 first": (second, first)}.items():
            stream = np.empty((count, 8), dtype=int)
            stream[:, 0::2], stream[:, 1::2] = one[:count], other[:count]
            streams[f"{name}, word shift {shift}"] = stream.ravel()
    return streams


def supply_power(table, start, stop, vdd):
    time, current = table["time"], -table["i(vdd)"]
    window = (time >= start) & (time <= stop)
    if window.sum() < 10:
        raise measure.MeasurementError("the power window holds too few points")
    return vdd * np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def thresholds_to_codes(levels_mv, curve, peak):
    midpoints = [(levels_mv[index] + levels_mv[index + 1]) / 2 for index in range(3)]
    codes = {name: slicer.code_for(value, curve) for name, value in zip("lmh", midpoints)}
    codes["e"] = slicer.code_for(levels_mv[ERROR_LEVEL], curve)
    codes["peak"] = peak
    return codes, midpoints


def main():
    corner = spice.current_corner()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "lane" / corner))
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.corner(corner)["vdd"] if not os.environ.get("SIGNOFF_VDD") else float(os.environ["SIGNOFF_VDD"])
    peak = ("vdd", "vdd")

    transmitter_text, sent = transmitter.far_end(lead=LEAD, trail=TRAIL, tp="txp", tn="txn")
    symbols = np.array([symbol.level for symbol in sent])
    launch = np.array([symbol.time for symbol in sent])
    first = LEAD
    stop = launch[-1] + UI
    probes = ["v(slp)", "v(sln)", "v(ck0)", "v(ck8_0)", "v(ck2g)", "i(vdd)"] + [f"v({net})" for net in OUTPUTS]

    # slicer threshold curve at this corner
    curve = slicer.threshold_curve(folder / "slicer_curve", codes=CURVE_CODES, resolution_mv=1.0)
    for code in OUTER_CODES:
        try:
            curve |= slicer.threshold_curve(folder / f"slicer_curve{code}", codes=(code,), resolution_mv=1.0)
        except slicer.SlicerError as error:
            print(f"# code {code} lies beyond the DAC's usable range here: {error}")
    curve = dict(sorted(curve.items()))
    sample = slicer.sample_delay_ps(folder / "slicer_sample") * 1e-12
    print(f"# DAC step {slicer.step_mv(curve):.3f} mV, slicer sampling {sample * 1e12:.1f} ps after clk")

    # first pass, nominal thresholds and clock
    nominal = [-NOMINAL_MV, -NOMINAL_MV / 3, NOMINAL_MV / 3, NOMINAL_MV]
    codes, _ = thresholds_to_codes(nominal, curve, peak)
    clock_delay = 200e-12
    first_stop = launch[first + FIRST_PASS] + LONGEST_DELAY
    conditions = quiet_conditions(folder / "first", transmitter_text, codes)
    first_run = run_lane(folder, "first", transmitter_text, codes, clock_delay, first_stop, probes, conditions)
    window = slice(first, first + FIRST_PASS)
    differential = first_run["v(slp)"] - first_run["v(sln)"]
    cursor = measure.alignment(first_run["time"], differential, symbols[window], launch[window], UI, longest=LONGEST_DELAY)
    found = measure.eye(first_run["time"], differential, symbols[window], launch[window], UI,
                        delays=np.arange(cursor - UI, cursor + UI, STEP))
    window = slice(first, first + CHECKED)
    levels_mv = [1e3 * value for value in found["levels"]]
    codes, thresholds_mv = thresholds_to_codes(levels_mv, curve, peak)

    # clock placed on the eye centre
    pin = crossings(first_run["time"], first_run["v(ck0)"], vdd / 2)
    buffered = crossings(first_run["time"], first_run["v(ck8_0)"], vdd / 2)
    insertion = float(np.median([buffered[buffered > edge][0] - edge for edge in pin[2:-2]]))
    target = launch[first] + found["delay"] - insertion - sample
    clock_delay = target - np.floor((target - 150e-12) / PERIOD_CK) * PERIOD_CK
    print(f"# levels {', '.join(f'{value:.1f}' for value in levels_mv)} mV, thresholds "
          f"{', '.join(f'{value:.1f}' for value in thresholds_mv)} mV, codes l {codes['l']} m {codes['m']} h {codes['h']} e {codes['e']}")
    print(f"# eye centre {found['delay'] * 1e12:.1f} ps after launch, clock insertion {insertion * 1e12:.1f} ps, "
          f"CK0 first edge at {clock_delay * 1e12:.1f} ps")

    # second pass, the signed-off run
    conditions = quiet_conditions(folder / "lane", transmitter_text, codes)
    table = run_lane(folder, "lane", transmitter_text, codes, clock_delay, stop, probes, conditions)
    differential = table["v(slp)"] - table["v(sln)"]
    result = measure.best_of(symbols, received_streams(table, vdd), first, CHECKED)
    final = measure.eye(table["time"], differential, symbols[window], launch[window], UI,
                        delays=np.arange(found["delay"] - UI, found["delay"] + UI, STEP),
                        thresholds=[value * 1e-3 for value in thresholds_mv])
    power = supply_power(table, launch[first] + final["delay"], launch[first + CHECKED - 1] + final["delay"], vdd)

    (folder / "lane.json").write_text(json.dumps({"corner": corner, "codes": {k: v for k, v in codes.items() if k != "peak"},
                                                  "levels_mv": levels_mv, "compare": result, "eye": final,
                                                  "curve": curve, "sample_ps": sample * 1e12,
                                                  "clock_delay_ps": clock_delay * 1e12}, indent=1))
    print(f"# pairing {result['candidate']}, errors at {result['error_index']}")
    print(f"symbol_errors = {result['errors']}")
    print(f"symbols_checked = {result['checked']}")
    print(f"eye_height_mv = {final['height'] * 1e3:.2f}")
    print(f"eye_width_ui = {final['width_ui']:.3f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"energy_pj_bit = {power / 32e9 * 1e12:.4f}")


def run_lane(folder, name, transmitter_text, codes, clock_delay, stop, probes, conditions):
    spice.run(lane_deck(transmitter_text, codes, clock_delay, stop, probes, conditions), folder / name, name=name)
    return spice.read_table(folder / name / "lane.txt")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, slicer.SlicerError, spice.SimulationError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
