# ============================================================================
# flow_reports.py   figures read from the logic's flow and timing logs
# ============================================================================
import re

FIGURE = re.compile(r"^figure\s+(\w+)\s+(\S+)\s*$", re.MULTILINE)
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)")
ANTENNA_VIOLATIONS = re.compile(r"Found (\d+) net violations")
AREA = re.compile(r"^Design area ([0-9.]+) um\^2 ([0-9.]+)% utilization", re.MULTILINE)
POWER = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100", re.MULTILINE)
TIMING_FIGURES = ("setup_slack_ps", "hold_slack_ps", "setup_violations", "hold_violations",
                  "slew_violations", "capacitance_violations", "fanout_violations")
UNTIMED_PS   = 1e9          # a slack beyond a millisecond is OpenSTA's infinity
DERATE_WORDS = ("early", "late", "cell_delay", "net_delay", "cell_check", "clock", "data", "rise", "fall")
CHECK_BEGINS = "constraint check begins"
CHECK_ENDS   = "constraint check ends"
CHECK_HEADING = re.compile(r"^Warning: There (?:is|are) (\d+) (.+?)\.$")
CHECK_KINDS  = {"input port missing set_input_delay": "inputs_without_delay",
                "input ports missing set_input_delay": "inputs_without_delay",
                "unclocked register/latch pin": "unclocked_registers",
                "unclocked register/latch pins": "unclocked_registers",
                "unconstrained endpoint": "unconstrained_endpoints",
                "unconstrained endpoints": "unconstrained_endpoints"}
RESET_INPUT  = "rst_n"      # asserted asynchronously; carries a maximum delay, not an input delay
STAGES = (("1_", "synthesis"), ("2_", "floorplan"), ("3_", "placement"), ("4_", "clock tree"),
          ("5_1_", "global route"), ("5_2_", "detailed route"), ("5_3_", "fill"), ("6_", "finish"))
STAGE_CPU = re.compile(r"Elapsed time: \S+ CPU time: user ([0-9.]+) sys ([0-9.]+)")


class FlowReportError(ValueError):
    pass


def route_violations(log):
    """Violations left by the detailed router's last iteration and by its antenna check."""
    routed = ROUTE_VIOLATIONS.findall(log)
    antennas = ANTENNA_VIOLATIONS.findall(log)
    if not routed:
        raise FlowReportError("the detailed route log reports no violation count")
    if not antennas:
        raise FlowReportError("the detailed route log reports no antenna check")
    return int(routed[-1]) + int(antennas[-1])


def timing_figures(log):
    """The timing script's figure lines, each exactly once; slack in ps."""
    found = {}
    for name, value in FIGURE.findall(log):
        if name in found:
            raise FlowReportError(f"figure {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise FlowReportError(f"figure {name} is not a number: {value!r}") from None
    missing = [name for name in TIMING_FIGURES if name not in found]
    if missing:
        raise FlowReportError(f"timing log lacks {', '.join(missing)}")
    # OpenSTA gives an infinite slack where no path is timed
    for name in ("setup_slack_ps", "hold_slack_ps"):
        if not abs(found[name]) < UNTIMED_PS:
            raise FlowReportError(f"figure {name} is {found[name]:g}: no path was timed")
    return found


def design_area(log):
    areas = AREA.findall(log)
    if not areas:
        raise FlowReportError("timing log has no design area")
    area, utilisation = areas[-1]
    return float(area), float(utilisation)


def total_power(log):
    """Total power in W of report_power's last table."""
    totals = POWER.findall(log)
    if not totals:
        raise FlowReportError("timing log has no power report")
    return float(totals[-1][3])


def derate_pct(sdc):
    """Smallest on-chip variation derate in percent over every delay that a derate must cover.

    sdc is what the timing session wrote back with write_sdc, so it holds the
    derates as applied. Every cell and net delay, early and late, on clock and
    data paths, rising and falling, must carry one; a combination with none
    counts 0, and an early factor above 1 or a late one below 1 counts negative.
    """
    least = {}
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        options, value = words[1:-1], words[-1]
        try:
            factor = float(value)
        except ValueError:
            raise FlowReportError(f"unparsed derate: {line.strip()}") from None
        unknown = set(options) - {f"-{word}" for word in DERATE_WORDS}
        if unknown:
            raise FlowReportError(f"unparsed derate option {sorted(unknown)[0]}: {line.strip()}")
        timings = [word for word in ("early", "late") if f"-{word}" in options]
        if len(timings) != 1:
            raise FlowReportError(f"derate names neither or both of -early and -late: {line.strip()}")
        if "-cell_check" in options:
            continue
        kinds = [word for word in ("cell_delay", "net_delay") if f"-{word}" in options] or ["cell_delay", "net_delay"]
        paths = [word for word in ("clock", "data") if f"-{word}" in options] or ["clock", "data"]
        edges = [word for word in ("rise", "fall") if f"-{word}" in options] or ["rise", "fall"]
        margin = 1 - factor if timings[0] == "early" else factor - 1
        for kind in kinds:
            for path in paths:
                for edge in edges:
                    key = (timings[0], kind, path, edge)
                    least[key] = min(least.get(key, margin), margin)
    needed = [(timing, kind, path, edge) for timing in ("early", "late") for kind in ("cell_delay", "net_delay")
              for path in ("clock", "data") for edge in ("rise", "fall")]
    return 100 * min(least.get(key, 0.0) for key in needed)


def constraint_figures(log):
    """Counts of check_setup -verbose between the constraint script's markers.

    Each heading's count must equal the names listed under it. Inputs without
    an input delay leave out the chip reset, which carries a maximum delay.
    """
    if log.count(CHECK_BEGINS) != 1 or log.count(CHECK_ENDS) != 1:
        raise FlowReportError("the constraint check did not run to its end once")
    body = log.split(CHECK_BEGINS, 1)[1].split(CHECK_ENDS, 1)[0]
    headings, names, kind = {}, {name: [] for name in set(CHECK_KINDS.values())}, None
    for line in body.splitlines():
        if not line.strip():
            continue
        heading = CHECK_HEADING.match(line.strip())
        if heading and heading[2] in CHECK_KINDS:
            kind = CHECK_KINDS[heading[2]]
            headings[kind] = int(heading[1])
        elif line.startswith("  ") and kind:
            names[kind].append(line.strip())
        else:
            raise FlowReportError(f"unparsed line in the constraint check: {line.strip()}")
    for kind, count in headings.items():
        if len(names[kind]) != count:
            raise FlowReportError(f"the constraint check counts {count} {kind} and lists {len(names[kind])}")
    counts = {kind: len(listed) for kind, listed in names.items()}
    counts["inputs_without_delay"] = len([name for name in names["inputs_without_delay"] if name != RESET_INPUT])
    return counts


def clock_figures(sdc):
    """Each clock's period and source latencies in ps, {clock: {name: ps}}, from write_sdc's text."""
    clocks, masters = {}, {}
    for line in sdc.splitlines():
        words = re.sub(r"[][{}]", " ", line).split()
        if not words or words[0] not in ("create_clock", "create_generated_clock", "set_clock_latency"):
            continue
        try:
            if words[0] == "create_clock":
                name = words[words.index("-name") + 1]
                clocks[name] = {"period_ps": float(words[words.index("-period") + 1])}
                masters[words[-1]] = name
            elif words[0] == "create_generated_clock":
                name = words[words.index("-name") + 1]
                master = masters[words[words.index("-source") + 2]]
                clocks[name] = {"period_ps": clocks[master]["period_ps"] * int(words[words.index("-divide_by") + 1])}
            elif "-source" in words:
                if words[-2] != "get_clocks":
                    raise ValueError
                sides = [side for side in ("min", "max") if f"-{side}" in words] or ["min", "max"]
                for side in sides:
                    clocks[words[-1]][f"latency_{side}_ps"] = float(words[-3])
        except (ValueError, IndexError, KeyError):
            raise FlowReportError(f"unparsed clock line: {line.strip()}") from None
    return clocks


def stage_cpu(logs):
    """CPU seconds of each flow stage, from {log name: text} of the flow's stage logs."""
    spent = {}
    for name, text in logs.items():
        stage = next((stage for prefix, stage in STAGES if name.startswith(prefix)), None)
        if stage is None:
            continue
        times = STAGE_CPU.findall(text)
        if not times:
            raise FlowReportError(f"log {name} has no CPU time")
        user, system = times[-1]
        spent[stage] = spent.get(stage, 0.0) + float(user) + float(system)
    return spent
