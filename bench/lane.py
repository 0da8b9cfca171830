# ============================================================================
# lane.py   whole receiver lane on transistors, PRBS7 through the channel
# ============================================================================
import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from elbrx import channel as physical  # noqa: E402
from elbrx import logic, measure, mismatch, slicer, spice, transmitter  # noqa: E402
from elbrx.model import blocks, build, clocks, eye, frontend  # noqa: E402
from elbrx.model import slicer as slicer_model  # noqa: E402
from elbrx.model.channel import ChannelModelError  # noqa: E402
from elbrx.model.frontend import bits  # noqa: E402

ROOT         = spice.ROOT
UI           = 62.5e-12
PERIOD_CK    = 2 * UI
START        = 100e-12      # s, launch of the first symbol sent
LEAD         = 16           # fewest symbols before the checked window, for the channel's memory
# The front end drifts for about 3 ns after the uic start, hidden on the board route by its delay,
# so the checked window starts no earlier on a channel of shorter delay.
POWER_UP     = 3.0e-9       # s, earliest sampling of the first checked symbol
READ_LATENCY = 1.29e-9      # s, from a symbol's sampling to the read of its output word, 1.28 ns at ss wires doubled
STEP         = 0.5e-12
LARGEST      = 1.25e-12     # s, largest transient step, whose eye lies within 0.35 mV of that at 1 ps
CHECKED      = 127
SEED         = 1            # mismatch seed of the lane's part
SQ_REF       = 2            # reset value of the logic's squelch reference

PHASES = {"a": "0", "b": "180"}
SLICER_NAMES = ("low", "mid", "high", "error")
OUTPUTS = [f"{phase}_{name}{index}" for phase in PHASES for name in ("msb", "lsb", "err") for index in range(4)]

# supply ammeters of each block group, 0 V sources inside rx_lane, rx_clocks and rx_phase
SUPPLY_GROUPS = {
    "frontend":      ["v.xlane.vfrontend"],
    "bias":          ["v.xlane.vbias"],
    "slicers":       [f"v.xphase_{phase}.vslicers" for phase in PHASES],
    "latches":       [f"v.xphase_{phase}.vlatches" for phase in PHASES],
    "clock_buffers": ["v.xlane.xclocks.vbuffers"],
    "dividers":      ["v.xlane.xclocks.vdividers"],
    "deserialisers": [f"v.xphase_{phase}.vdeserialisers" for phase in PHASES],
    "squelch":       ["v.xlane.vsquelch"],
}
AMMETERS = [f"i({source})" for sources in SUPPLY_GROUPS.values() for source in sources]

FAILURES = (measure.MeasurementError, slicer.SlicerError, spice.SimulationError, logic.LogicError,
            blocks.BlockError, build.BuildError, mismatch.MismatchError, slicer_model.SlicerModelError,
            frontend.FrontEndError, eye.EyeError, clocks.ClockModelError, physical.ChannelError,
            ChannelModelError)


# ----------------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Channel:
    """A channel as the lane's decks place it, and the registers that firmware writes for it."""
    name:       str
    include:    Path
    subcircuit: str
    shift:      float = 0.0         # s of the model's eye centre that the subcircuit does not carry
    sq_ref:     int = SQ_REF
    first_rung: int | None = None   # None keeps CONTROL's reset value

    @property
    def prefix(self):
        return "" if self.name == "board" else f"{self.name}_"

    @property
    def suffix(self):
        return "" if self.name == "board" else f"_{self.name}"


BOARD = Channel("board", ROOT / "bench" / "channel.sp", "channel")


def cable_channel(model):
    return Channel("cable", ROOT / "bench" / "cable.sp", "cable_no_delay", twinax_shift(model), logic.CABLE_SQ_REF,
                   logic.CABLE_FIRST_RUNG)


def twinax_shift(model):
    """The twinax's delay in s, which the cable's deck leaves out, where the parameter set's pulses carry it."""
    table = model.get("channel")
    if not isinstance(table, dict) or table.get("name") != "cable":
        raise measure.MeasurementError("the parameter set holds no [channel] table of the cable")
    missing = [key for key in ("length_m", "twinax_delay_s", "delay_included") if key not in table]
    if missing:
        raise measure.MeasurementError(f"the cable's [channel] table lacks {', '.join(missing)}")
    if not isinstance(table["delay_included"], bool):
        raise measure.MeasurementError(f"delay_included is {table['delay_included']!r}, not true or false")
    if not table["delay_included"]:
        return 0.0
    delay = physical.twinax_delay(table["length_m"])
    if not abs(delay - table["twinax_delay_s"]) < 0.1e-12:
        raise measure.MeasurementError(f"the parameter set's twinax delay of {table['twinax_delay_s']!r} s is not "
                                       f"the channel's {delay * 1e12:.2f} ps for {table['length_m']} m")
    return delay


def subcircuit_lines(text, subcircuit):
    """The element lines of one subcircuit of a channel file, its own .subckt line first."""
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(subcircuit)}\s.*?^\.ends", text)
    if body is None:
        raise spice.SimulationError(f"the channel file holds no subcircuit {subcircuit}")
    return [line for line in body[0].replace("\n+", " ").splitlines() if line.strip() and line.lstrip()[0] not in "*"]


def line_node(text, subcircuit):
    """The node whose level sets line_cm in a uic start (the near port of a line that stores it), or None."""
    for line in subcircuit_lines(text, subcircuit)[1:]:
        words = line.split()
        if words and words[0][0] in "Tt" and "{line_cm}" in line:
            return words[1].lower()
    return None


def joined_nodes(text, subcircuit):
    """Inner nodes of a channel subcircuit that only join the ports of its fitted parts.

    Such a node takes no initial condition. A fitted port holds only a
    voltage source and the inputs of controlled sources, so KLU finds no
    diagonal element there for the .ic and the run stops out of memory.
    """
    lines = subcircuit_lines(text, subcircuit)
    ports = {word.lower() for word in lines[0].split()[2:] if "=" not in word}
    joined, stamped = set(), set()
    for line in lines[1:]:
        words = [word.lower() for word in line.split() if "=" not in word]
        if words[0].startswith("x"):
            joined.update(words[1:-1])
        elif not words[0].startswith("."):
            stamped.update(words[1:])
    return joined - stamped - ports - {"0"}


def windows(centre):
    """Symbols sent before and after the checked window, for a deck whose eye centre lies centre after launch.

    The symbols before the window hold the channel's memory and let the
    slice power up before its first checked symbol. The trail lets the output word that holds the
    last checked symbol be read, with the centre up to one symbol late.
    """
    if isinstance(centre, bool) or not isinstance(centre, (int, float)) or not math.isfinite(centre) or centre <= 0:
        raise measure.MeasurementError(f"an eye centre of {centre!r} s after launch places no window")
    lead = max(LEAD, math.ceil((POWER_UP - START - centre) / UI - 1e-6))
    trail = math.ceil((centre + UI + READ_LATENCY) / UI - 1e-6) - 1
    return lead, trail


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def code_nets(code):
    return slicer.code_pins(code).split()


def trim_nets(trained):
    """Nets of t0..t6 for the raw fe_trim word that the logic found, t6 the sign."""
    return bits(trained["fe_trim"], frontend.TRIM_BITS)


def peak_nets(trained):
    """Nets of pk0 pk1 pk2_0 pk2_1 for the ctle and ctle2 codes that the logic kept."""
    return bits(trained["ctle_peak"], 2) + bits(trained["ctle2_peak"], 2)


def kept_pair(trained):
    """The model's code pair of the kept codes, ctle_peak + 4 * ctle2_peak."""
    return frontend.pair_index(trained["ctle_peak"], trained["ctle2_peak"])


def controls(trained, sq_ref=SQ_REF):
    """Nets of rx_lane's control pins: fe_trim, both kept peaking codes, calibration off, sq_trim and sq_ref."""
    return trim_nets(trained) + peak_nets(trained) + ["vss"] * 3 + bits(trained["sq_trim"], 6) + bits(sq_ref, 2)


def slicer_offsets(offsets, phase):
    """rx_phase's offset parameters of one phase's four slicers."""
    names = [f"{phase}_{name}" for name in SLICER_NAMES]
    return " ".join([f"os_{name}={offsets[key]:.6g}" for name, key in zip(SLICER_NAMES, names)] +
                    [f"aux_{name}={offsets[key + '_aux']:.6g}" for name, key in zip(SLICER_NAMES, names)])


def stage_offsets(offsets):
    """os_in of the three front-end pairs as rx_lane's parameters."""
    return f"os_ctle={offsets['ctle']:.6g} os_ctle2={offsets['ctle2']:.6g} os_gain={offsets['cml_gain']:.6g}"


def front_offsets(offsets):
    return (f"{stage_offsets(offsets)} os_rect={offsets['squelch_rect']:.6g} os_rep={offsets['squelch_rep']:.6g} "
            f"os_cmp={offsets['squelch_cmp']:.6g}")


def phase_codes(codes, phase):
    """The four codes of one phase, low, mid, high and error, from the logic's eight."""
    first = 4 * list(PHASES).index(phase)
    return codes[first:first + 4]


def quiet_deck(transmitter_text, codes, trained, offsets, channel=BOARD):
    """The lane's nodes that have an operating point, under the lane's own instance names, codes and offsets.

    It holds the transmitter, the channel, the front end with its bias and
    the eight slicers with their clocks low.
    """
    slicers = []
    for phase in PHASES:
        slicers += [f"Xphase_{phase} slp sln"]
        slicers += ["+ " + " ".join(code_nets(code)) for code in phase_codes(codes, phase)]
        slicers += [f"+ vdd vss slicers_only {slicer_offsets(offsets, phase)}"]
    return "\n".join([
        "elbrx quiet lane",
        spice.header(),
        spice.netlist(),
        f'.include "{channel.include}"',
        transmitter_text,
        ".subckt front_only padp padn t0 t1 t2 t3 t4 t5 t6 pk0 pk1 pk2_0 pk2_1 slp sln iref vdd vss",
        "+ os_ctle=0 os_ctle2=0 os_gain=0",
        "Xterm    padp padn inp inn vdd vss rx_term",
        "Xctle    inp inn ctp ctn pk0 pk1 vss ictle vdd vss ctle os_in={os_ctle}",
        "Xctle2   ctp ctn c2p c2n pk2_0 pk2_1 ictle vdd vss ctle2 os_in={os_ctle2}",
        "Xgain    c2p c2n slp sln t0 t1 t2 t3 t4 t5 t6 vss icml vdd vss cml_gain os_in={os_gain}",
        "Xbias    iref ictle icml isq vdd vss bias",
        "Nisq     isq isq vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}",
        ".ends front_only",
        ".subckt slicers_only inp inn",
        "+ l0 l1 l2 l3 l4 l5 l6 l7 l8 m0 m1 m2 m3 m4 m5 m6 m7 m8",
        "+ h0 h1 h2 h3 h4 h5 h6 h7 h8 e0 e1 e2 e3 e4 e5 e6 e7 e8 vdd vss",
        "+ os_low=0 os_mid=0 os_high=0 os_error=0 aux_low=0 aux_mid=0 aux_high=0 aux_error=0",
        "Xlow   inp inn vss l0 l1 l2 l3 l4 l5 l6 l7 l8 lowp lown vdd vss slicer os_in={os_low} os_aux={aux_low}",
        "Xmid   inp inn vss m0 m1 m2 m3 m4 m5 m6 m7 m8 midp midn vdd vss slicer os_in={os_mid} os_aux={aux_mid}",
        "Xhigh  inp inn vss h0 h1 h2 h3 h4 h5 h6 h7 h8 highp highn vdd vss slicer os_in={os_high} os_aux={aux_high}",
        "Xerror inp inn vss e0 e1 e2 e3 e4 e5 e6 e7 e8 errp errn vdd vss slicer os_in={os_error} os_aux={aux_error}",
        ".ends slicers_only",
        f"Xchannel txp txn padp padn {channel.subcircuit}",
        f"Xlane padp padn {' '.join(trim_nets(trained) + peak_nets(trained))} slp sln iref vdd vss "
        f"front_only {stage_offsets(offsets)}",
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


def quiet_conditions(folder, transmitter_text, codes, trained, offsets, channel=BOARD):
    """Operating point of everything that has one, as initial conditions for the lane.

    The whole slice has too many bistable nodes for ngspice's operating point,
    so the lane starts from given conditions (uic). Clocks, latches, dividers
    and the squelch start from zero and settle while the first symbols cross
    the route.
    """
    spice.run(quiet_deck(transmitter_text, codes, trained, offsets, channel), folder, name="quiet")
    text = channel.include.read_text()
    node = line_node(text, channel.subcircuit)
    skipped = {f"xchannel.{name}" for name in joined_nodes(text, channel.subcircuit)}
    conditions, levels = [], {}
    for name, value in re.findall(r"(?m)^\.ic v\(([^)]+)\) = (\S+)", (Path(folder) / "quiet.ic").read_text()):
        if (name.startswith(("tx", "xchannel.", "padp", "padn", "slp", "sln", "iref", "xphase_")) or
                name.startswith("xlane.") and not name.startswith(("xlane.isq", "xlane.nisq"))) and \
                name not in skipped:
            conditions.append(f".ic v({name})={value}")
        levels[name] = float(value)

    # a channel without a line that stores its level leaves line_cm unused
    line = 0.0 if node is None else levels.get(f"xchannel.{node}")
    if line is None or not any(name.startswith("xchannel.") for name in levels) or len(conditions) < 100:
        raise spice.SimulationError("the quiet operating point lacks the channel's or the slicers' nodes")
    return "\n".join(conditions), line


def lane_deck(transmitter_text, codes, trained, offsets, clock_delay, stop, probes, conditions, channel=BOARD):
    """The corner's whole transistor deck: transmitter, channel, pins, slice and its loads."""
    phases = []
    for phase, clock in PHASES.items():
        nets = (f"ck8_{clock} ck4_{clock} ck4b_{clock} " +
                ("ck2g ck2b_0" if clock == "0" else "ck2_180 ck2b_180"))
        phases += [f"Xphase_{phase} slp sln {nets}"]
        phases += ["+ " + " ".join(code_nets(code)) for code in phase_codes(codes, phase)]
        phases += ["+ " + " ".join(f"{phase}_{name}{index}" for name in ("msb", "lsb", "err") for index in range(4)),
                   f"+ vdd vss rx_phase {slicer_offsets(offsets, phase)}"]
    loads = "\n".join(f"Xload_{net} {net} {net}_logic vdd vss logic_input" for net in OUTPUTS)
    clock = 2 * UI
    return "\n".join([
        "elbrx lane",
        spice.header(),
        spice.netlist(),
        spice.level("deser4", "rx_phase", "rx_clocks", "rx_lane"),
        f'.include "{channel.include}"',
        f'.include "{ROOT / "bench" / "logic_input.sp"}"',
        transmitter_text,
        f"Xchannel txp txn padp padn {channel.subcircuit} line_cm={conditions[1]:.6f}",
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
        "+ " + " ".join(controls(trained, channel.sq_ref)),
        "+ slp sln ck8_0 ck8_180 ck4_0 ck4b_0 ck2g ck2b_0 ck4_180 ck4b_180 ck2_180 ck2b_180 ckw",
        f"+ sq_active vdd vss rx_lane {front_offsets(offsets)}",
        *phases,
        loads,
        ".save " + " ".join(probes),
        ".options method=gear reltol=1e-3 klu",
        f".tran 1p {stop:.4e} 0 {LARGEST:.3g} uic",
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


def mean_current(table, name, start, stop):
    """Mean of one current column from start to stop, by the trapezoid rule."""
    if name not in table:
        raise measure.MeasurementError(f"the run holds no {name}")
    time, current = table["time"], table[name]
    if current.shape != time.shape or not np.all(np.isfinite(current)):
        raise measure.MeasurementError(f"{name} is not a finite column beside the time")
    window = (time >= start) & (time <= stop)
    if window.sum() < 10:
        raise measure.MeasurementError("the power window holds too few points")
    return np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])


def supply_power(table, start, stop, vdd):
    return -vdd * mean_current(table, "i(vdd)", start, stop)


def group_power(table, start, stop, vdd):
    """Power of each block group in W, from its ammeters over the same window as supply_power."""
    power = {}
    for group, sources in SUPPLY_GROUPS.items():
        power[group] = vdd * sum(mean_current(table, f"i({source})", start, stop) for source in sources)

        # every group draws charge on average, so zero or less is a reversed or bypassed ammeter
        if not power[group] > 0:
            raise measure.MeasurementError(f"the {group} group draws {power[group]:.3g} W: its ammeter is reversed "
                                           "or out of its supply")
    return power


def outside_power(total, groups):
    """The main supply's power less the groups', the reference current and the stand-in logic inputs."""
    rest = total - sum(groups.values())
    if rest < -0.01 * total:
        raise measure.MeasurementError(f"the groups draw {sum(groups.values()):.4g} W, more than the supply's "
                                       f"{total:.4g} W: a block is counted twice")
    return rest


# ----------------------------------------------------------------------------
# CPU time
# ----------------------------------------------------------------------------

class CpuClock:
    """CPU seconds of this process and of its finished children, split into named parts.

    The first part starts at the process's own start, so imports count in it.
    """

    def __init__(self):
        self.parts = {}
        self.last = 0.0

    now = staticmethod(spice.cpu_seconds)

    def lap(self, part):
        now = self.now()
        self.parts[part] = self.parts.get(part, 0.0) + now - self.last
        self.last = now

    def line(self):
        parts = ", ".join(f"{part} {seconds:.1f}" for part, seconds in self.parts.items())
        return f"# CPU s: {parts}, total {sum(self.parts.values()):.1f}"


# ----------------------------------------------------------------------------
# Model and logic
# ----------------------------------------------------------------------------

def lane_eye(time, volts, symbols, launch, around, lead=LEAD, thresholds=None):
    """The eye over the checked window, as both the transistor and the model waveform are measured."""
    window = slice(lead, lead + CHECKED)
    return measure.eye(time, volts, symbols[window], launch[window], UI,
                       delays=np.arange(around - UI, around + UI, STEP), thresholds=thresholds)


def model_eye(model, offsets, trained, symbols, launch, emf, around, lead=LEAD):
    """The model's noise-free eye for this part, with its front-end offset and the trim and peaking the logic found.

    The centre is searched around the kept pair's own eye centre, around.
    """
    table = model["frontend"]
    pair = kept_pair(trained)
    offset = frontend.input_offset_mv(offsets, table["ctle_offset_gain"], table["ctle2_offset_gain"],
                                      table["cml_offset_gain"])
    trim = frontend.trim_mv(trained["fe_trim"], table["trim_magnitude"], table["trim_positive_mv"],
                            table["trim_negative_mv"])
    time, volts = eye.model_waveform(model, emf, launch, pair, offset_mv=offset, trim_mv=trim)
    return lane_eye(time, volts, symbols, launch, around, lead)


def placement(model, predicted, launch, lead, channel):
    """The deck's eye centre after launch, the first checked symbol's sampling instant and CK0's source td."""
    centre = predicted["delay"] - channel.shift
    sampling = launch[lead] + centre
    return centre, sampling, clocks.source_delay(sampling, model["clocks"]["source_to_slicer_s"],
                                                 model["slicer"]["sample_delay_s"])


def slicer_thresholds_mv(model, codes, offsets):
    """Each slicer's threshold at its code: the transistor curve of this corner's block runs, offsets added."""
    table = model["slicer"]
    return [float(slicer_model.threshold_mv(code, table["codes"], table["threshold_mv"])) +
            slicer_model.offset_mv(offsets, index, table["offset_gain"], table["aux_offset_gain"])
            for index, code in enumerate(codes)]


def cable_wanted(corner):
    """The cable runs at the corner as locked. No cable row is judged at other settings, such as doubled wires."""
    return build.settings(build.corner_facts(corner)) == "as locked"


def lane_run(channel, model, params_path, folder, offsets, vdd, cpu):
    """Training, the model's eye and the transistor deck of one channel, with its figures printed.

    Returns the model's agreement in %, None where the transistor eye is closed.
    """
    def say(line):
        print(f"# {line}" if channel.name == "board" else f"# {channel.name}: {line}")

    def lap(part):
        cpu.lap(part if channel.name == "board" else f"{channel.name} {part}")

    # training by the logic on the model, for this part
    trained = logic.train(params_path, SEED, folder / f"training{channel.suffix}", first_rung=channel.first_rung)
    if not trained["trained"]:
        raise logic.LogicError(f"the logic did not train part {SEED} on the {channel.name}'s model: status "
                               f"{trained['status']:#x}, {trained['message']}")
    lap("logic training")
    codes = [int(code) for code in trained["thr_code"]]
    peak, peak2, pair = trained["ctle_peak"], trained["ctle2_peak"], kept_pair(trained)
    say(f"part {SEED}: trained on the model in {trained['training_us']:.2f} us, codes "
        f"{' '.join(str(code) for code in codes)}, fe_trim {trained['fe_trim']}, sq_trim {trained['sq_trim']}, "
        f"ctle_peak {peak} and ctle2_peak {peak2} kept (pair {pair}, first rung {trained['first_rung']}), "
        f"model threshold error {trained['threshold_error_mv']:.2f} mV")

    # windows and sampling phase from the model
    around = build.eye_section(model, pair)["delay_s"]
    lead, trail = windows(around - channel.shift)
    transmitter_text, sent = transmitter.far_end(lead=lead, trail=trail, start=START, tp="txp", tn="txn")
    symbols = np.array([symbol.level for symbol in sent])
    launch = np.array([symbol.time for symbol in sent])
    emf = 2 * transmitter.level_voltage(symbols)
    predicted = model_eye(model, offsets, trained, symbols, launch, emf, around, lead)
    centre, sampling, clock_delay = placement(model, predicted, launch, lead, channel)
    stop = launch[-1] + UI
    shifted = f" ({centre * 1e12:.1f} ps in the deck, which leaves out the twinax's {channel.shift * 1e12:.1f} ps)" \
        if channel.shift else ""
    say(f"model: eye {1e3 * predicted['height']:.2f} mV, {predicted['width_ui']:.3f} UI, centre "
        f"{predicted['delay'] * 1e12:.1f} ps after launch{shifted}; CK0 source td {clock_delay * 1e12:.1f} ps")
    say(f"{lead} symbols before the checked window and {trail} after it, the first checked one sampled at "
        f"{sampling * 1e9:.3f} ns, the deck run to {stop * 1e9:.3f} ns")
    lap("block simulations and model" if channel.name == "board" else "model")

    # the corner's whole transistor deck on the logic's codes
    probes = (["v(slp)", "v(sln)", "v(ck0)", "v(ck8_0)", "v(ck2g)", "i(vdd)"] + [f"v({net})" for net in OUTPUTS] +
              AMMETERS)
    run_folder = folder / f"lane{channel.suffix}"
    conditions = quiet_conditions(run_folder, transmitter_text, codes, trained, offsets, channel)
    lap("quiet deck")
    spice.run(lane_deck(transmitter_text, codes, trained, offsets, clock_delay, stop, probes, conditions, channel),
              run_folder, name="lane")
    lap("lane deck")
    table = spice.read_table(run_folder / "lane.txt")

    # symbols, eye and power
    differential = table["v(slp)"] - table["v(sln)"]
    result = measure.best_of(symbols, received_streams(table, vdd), lead, CHECKED)
    thresholds = slicer_thresholds_mv(model, codes, offsets)
    final = lane_eye(table["time"], differential, symbols, launch, centre, lead)
    window = (launch[lead] + final["delay"], launch[lead + CHECKED - 1] + final["delay"])
    power = supply_power(table, *window, vdd)
    groups = group_power(table, *window, vdd)
    outside = outside_power(power, groups)
    agreement = 100 * abs(predicted["height"] - final["height"]) / final["height"] if final["height"] > 0 else None

    levels_mv = [1e3 * value for value in final["levels"]]
    for phase in PHASES:
        first = 4 * list(PHASES).index(phase)
        distances = [thresholds[first + index] - (levels_mv[index] + levels_mv[index + 1]) / 2 for index in range(3)]
        say(f"phase {PHASES[phase]}: thresholds {', '.join(f'{value:.1f}' for value in thresholds[first:first + 3])}"
            f" mV, from the midpoints of the transistor levels by {', '.join(f'{value:+.1f}' for value in distances)}"
            f" mV")
    say(f"transistor levels {', '.join(f'{value:.1f}' for value in levels_mv)} mV at "
        f"{final['delay'] * 1e12:.1f} ps after launch, model centre {centre * 1e12:.1f} ps")
    (folder / f"lane{channel.suffix}.json").write_text(json.dumps({
        "corner": spice.current_corner(), "channel": channel.name, "seed": SEED, "codes": codes,
        "fe_trim": trained["fe_trim"], "sq_trim": trained["sq_trim"], "sq_ref": channel.sq_ref,
        "first_rung": trained["first_rung"], "ctle_peak": peak, "ctle2_peak": peak2, "pair": pair,
        "lead": lead, "trail": trail, "shift_s": channel.shift,
        "levels_mv": levels_mv, "thresholds_mv": thresholds, "compare": result, "eye": final, "model_eye": predicted,
        "clock_delay_ps": clock_delay * 1e12, "power_mw": 1e3 * power,
        "group_power_mw": {group: 1e3 * watts for group, watts in groups.items()}, "outside_power_mw": 1e3 * outside},
        indent=1))
    lap("measurement")

    name = channel.prefix
    say(f"pairing {result['candidate']}, errors at {result['error_index']}")
    print(f"{name}symbol_errors = {result['errors']}")
    print(f"{name}symbols_checked = {result['checked']}")
    print(f"{name}ctle_peak = {peak}")
    print(f"{name}ctle2_peak = {peak2}")
    print(f"{name}eye_height_mv = {final['height'] * 1e3:.2f}")
    print(f"{name}eye_width_ui = {final['width_ui']:.3f}")
    print(f"{name}power_mw = {power * 1e3:.3f}")
    print(f"{name}energy_pj_bit = {power / 32e9 * 1e12:.4f}")
    for group, watts in groups.items():
        print(f"{name}power_{group}_mw = {watts * 1e3:.3f}")
    say(f"outside the groups, the 20 uA reference and the 24 logic input stages: {outside * 1e3:.3f} mW "
        f"of {power * 1e3:.3f}")
    say(f"the front end's branch carries rx_term, ctle, ctle2 and cml_gain; ctle2 alone draws "
        f"{model['frontend']['ctle2_power_mw']:.3f} mW at rest on its own rail in the block simulation")
    if agreement is None:
        print(f"# the transistor eye on the {channel.name} is closed, so the model's agreement is not measured",
              file=sys.stderr)
    else:
        print(f"{name}model_error_pct = {agreement:.2f}")
    return agreement


def main():
    cpu = CpuClock()
    corner = spice.current_corner()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "lane" / corner))
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", spice.corner(corner)["vdd"]))
    sigma = float(os.environ.get("SIGNOFF_VTH_SIGMA", spice.corner(corner)["params"]["vth_sigma"]))
    offsets = mismatch.offsets(SEED, sigma)

    # block simulations once, and the model of each channel
    if cable_wanted(corner):
        models = build.corner_models(folder / "model", corner, "bench/lane.py")
    else:
        models = {"board": build.corner_model(folder / "model", corner, "bench/lane.py")}
        print(f"# cable: not run at {build.settings(build.corner_facts(corner))}, where no cable row is judged")
    cpu.lap("block simulations and model")

    # the board route, then the cable
    agreements = [lane_run(BOARD, *models["board"], folder, offsets, vdd, cpu)]
    if "cable" in models:
        model, params_path = models["cable"]
        agreements.append(lane_run(cable_channel(model), model, params_path, folder, offsets, vdd, cpu))
    print(cpu.line())
    return 1 if None in agreements else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FAILURES as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
