# ============================================================================
# flow.py   the logic through ORFS, timed at the slow and fast corners
# ============================================================================
import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from elbrx import deck, flow_reports, pin_timing, spice

ROOT    = spice.ROOT
DECK    = ROOT / "bench" / "logic_clocks.sp"
SCRIPT  = ROOT / "flow" / "run.sh"
CORNERS = {"slow": "ss", "fast": "ff"}     # flow corner: slice corner whose transistors set its delays
CLOCKS  = ("CK2G", "CKW")
START   = 1e-9                              # dividers running, reset released at 0.375 ns
LOGS    = Path("logs") / "asap7" / "elbrx_logic" / "base"


class FlowError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Transistor delays at the logic's pins
# ----------------------------------------------------------------------------

def pin_delays(flow_corner, folder):
    corner = CORNERS[flow_corner]
    run = Path(folder) / f"clocks_{corner}"
    spice.run(deck.prepared(DECK, corner), run, name="logic_clocks")
    delays = pin_timing.pin_timing(spice.read_table(run / "logic_clocks.txt"), START)
    return flow_corner, delays


def read_delays(path):
    """The delays that write_delays wrote, as {flow corner: {name: ps}}."""
    found = {}
    for line in read_text(path).splitlines():
        if line.startswith("#") or not line.strip():
            continue
        words = line.replace("(", " ").replace(")", " ").split()
        if len(words) != 4 or words[0] != "set" or words[2] not in CORNERS:
            raise FlowError(f"unparsed line in {path}: {line}")
        try:
            found.setdefault(words[2], {})[words[1]] = float(words[3])
        except ValueError:
            raise FlowError(f"unparsed value in {path}: {line}") from None
    if set(found) != set(CORNERS):
        raise FlowError(f"{path} lacks a corner")
    return found


def write_delays(path, delays):
    lines = ["# divider and deserialiser output delays at the logic's pins, ps, from bench/logic_clocks.sp"]
    for flow_corner, values in delays.items():
        for name, value in values.items():
            lines.append(f"set {name}({flow_corner}) {value:.2f}")
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Flow and reports
# ----------------------------------------------------------------------------

def run_flow(stage, work, delays_file):
    log = Path(work) / f"flow_{stage}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["bash", str(SCRIPT), stage, str(work), str(delays_file)], stdout=stream,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = log.read_text().splitlines()[-15:]
        raise FlowError(f"flow/run.sh {stage} failed ({done.returncode}); last lines of {log}:\n" + "\n".join(tail))


def stage_logs(work):
    """Logs of the flow's finished stages; a stage still running writes a .tmp.log."""
    paths = sorted((Path(work) / LOGS).glob("[0-9]*.log"))
    return {path.name: path.read_text() for path in paths if not path.name.endswith(".tmp.log")}


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} was not written")
    return path.read_text()


def routed_figures(work, say):
    routed = flow_reports.route_violations(read_text(work / LOGS / "5_2_route.log"))
    timing = {}
    for flow_corner in CORNERS:
        log = read_text(work / LOGS / f"timing_{flow_corner}.log")
        sdc = read_text(work / f"timing_{flow_corner}.sdc")
        timing[flow_corner] = dict(flow_reports.timing_figures(log), derate_pct=flow_reports.derate_pct(sdc),
                                   power_w=flow_reports.total_power(log), area=flow_reports.design_area(log))

    electrical = sum(int(values[name]) for values in timing.values()
                     for name in ("slew_violations", "capacitance_violations", "fanout_violations"))
    area, utilisation = timing["slow"]["area"]
    say(f"# routing and antenna violations {routed}, slew, capacitance and fanout violations {electrical} "
        f"(both corners)")
    say(f"# area {area:.1f} um2 at {utilisation:.1f}% utilisation; power (vectorless) "
        f"{1e3 * timing['slow']['power_w']:.3f} mW slow, {1e3 * timing['fast']['power_w']:.3f} mW fast")
    say(f"violations = {routed + electrical}")
    say(f"derate_pct = {min(values['derate_pct'] for values in timing.values()):.2f}")
    for flow_corner in CORNERS:
        say(f"setup_slack_{flow_corner}_ps = {timing[flow_corner]['setup_slack_ps']:.2f}")
        say(f"hold_slack_{flow_corner}_ps = {timing[flow_corner]['hold_slack_ps']:.2f}")
    say(f"area_um2 = {area:.1f}")
    say(f"power_slow_mw = {1e3 * timing['slow']['power_w']:.4f}")
    say(f"power_fast_mw = {1e3 * timing['fast']['power_w']:.4f}")


def git_commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    if done.returncode != 0:
        return "an unknown commit"
    return done.stdout.strip() + (" with local changes" if dirty.stdout.strip() else "")


def main():
    parser = argparse.ArgumentParser(description="the logic through ORFS, timed at the slow and fast corners")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "flow")))
    parser.add_argument("--record", help="also write the figures to this file")
    parser.add_argument("--commit", help="the commit to name in the record (default: this tree's)")
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of a flow already run in the folder, running nothing")
    arguments = parser.parse_args()
    work = Path(arguments.folder).resolve()
    work.mkdir(parents=True, exist_ok=True)
    figures = []

    def say(line):
        print(line, flush=True)
        figures.append(line)

    spent = spice.cpu_seconds()

    # ---- delays at both corners, side by side
    delays_file = work / "delays.tcl"
    if arguments.reports_only:
        delays = read_delays(delays_file)
    else:
        with ThreadPoolExecutor(max_workers=2) as pool:
            delays = dict(pool.map(lambda name: pin_delays(name, work), CORNERS))
    for flow_corner, values in delays.items():
        say(f"# {flow_corner} ({CORNERS[flow_corner]} transistors): CKW {values['ckw_delay_min']:.1f} to "
            f"{values['ckw_delay_max']:.1f} ps after CK2G, deserialiser outputs {values['data_delay_min']:.1f} to "
            f"{values['data_delay_max']:.1f} ps after CK2G, slews {values['clock_slew']:.1f} ps (clocks) and "
            f"{values['data_slew']:.1f} ps (data)")

    # ---- constraints before placement
    if not arguments.reports_only:
        write_delays(delays_file, delays)
        run_flow("floorplan", work, delays_file)
    gaps = flow_reports.constraint_figures(read_text(work / LOGS / "constraints.log"))
    held = read_text(work / "floorplan.sdc")
    clocks = flow_reports.clock_figures(held)
    for name, values in clocks.items():
        say(f"# clock {name} as held after the floorplan: " +
            ", ".join(f"{key.removesuffix('_ps').replace('_', ' ')} {value:.1f} ps" for key, value in values.items()))
    for name in CLOCKS:
        if name not in clocks:
            say(f"# clock {name} is missing from the constraints held after the floorplan")
    say(f"floorplan_derate_pct = {flow_reports.derate_pct(held):.2f}")
    for name in ("unclocked_registers", "unconstrained_endpoints", "inputs_without_delay"):
        say(f"{name} = {gaps[name]}")
    complete = not any(gaps.values())

    # ---- placement to routed layout, only on complete constraints
    if complete and not arguments.reports_only:
        run_flow("finish", work, delays_file)
    spent_by_stage = flow_reports.stage_cpu(stage_logs(work))
    say("# CPU s by stage: " + ", ".join(f"{stage} {seconds:.0f}" for stage, seconds in spent_by_stage.items()))
    if arguments.reports_only:
        say("# figures read from the reports of a finished flow, which ran nothing again")
    else:
        say(f"# CPU s {spice.cpu_seconds() - spent:.0f} (this process and every process it waited for)")
    if not complete:
        say("# constraints incomplete: nothing was placed, and the routed figures are not printed")
    else:
        routed_figures(work, say)

    if arguments.record:
        folder = os.path.relpath(work)
        lines = [f"# generated by bench/flow.py on commit {arguments.commit or git_commit()}, folder {folder}", *figures]
        Path(arguments.record).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, flow_reports.FlowReportError, pin_timing.PinTimingError, spice.SimulationError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
