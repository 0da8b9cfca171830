# ============================================================================
# spice.py   ngspice runs for the project's command benches
# ============================================================================
import os
import re
import resource
import subprocess
import sys
import threading
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "elbrx.limits.toml"
JUNCTION = ROOT / "netlist" / "junction.inc"

LEAF_CELLS = ["rx_term", "ctle", "ctle2", "cml_gain", "slicer", "sr_latch", "gray_dec",
              "retime", "demux2", "div2", "clk_buf", "rst_sync", "squelch", "bias"]

# ngspice only warns of an initial condition on a missing node and then starts that node from zero,
# so a lane whose .ic lines no longer match its netlist would run on quietly.
ERROR_LINE = re.compile(r"^\s*(Error|ERROR|Fatal|error:)|simulation\(s\) aborted|Timestep too small|"
                        r"Unable to open|Too (few|many) parameters|Undefined parameter|no such vector|"
                        r"IC on non-existent node")
FAILED_MEASURE = re.compile(r"^\s*Error: measure\s+(\w+)\s")


class SimulationError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def corner(name):
    """The locked corner of this name, as a dict of vdd, temp, process and params."""
    table = tomllib.loads(LIMITS.read_text())
    for entry in table["corner"]:
        if entry["name"] == name:
            return entry
    raise SimulationError(f"no corner named {name!r} in {LIMITS.name}")


def current_corner():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def header(name=None, changes=None):
    """Models, temperature and parameters: the sign-off header when run under signoff, else the locked corner.

    changes replaces the corner's temp, vdd or parameters by name, for the
    crossings of the specification's ranges that no locked corner holds;
    under signoff, in signoff's own header, whose other settings stay.
    """
    # signoff's header is its own corner's, so a deck of another corner is
    # built from the locked corner
    own = os.environ.get("SIGNOFF_HEADER")
    if own and name in (None, current_corner()):
        if not changes:
            return f'.include "{own}"\n'
        return changed_header(Path(own).read_text(), changes)
    entry = corner(name or current_corner())
    values = {"temp": entry["temp"], "vdd": entry["vdd"], **entry["params"]}
    for key, value in (changes or {}).items():
        if key not in values:
            raise SimulationError(f"no corner setting named {key!r}")
        values[key] = value
    model = Path(os.environ["PDK_ROOT"]) / "asap7" / "models" / "ngspice" / f"7nm_{entry['process'].upper()}.pm"
    lines = [f'.include "{model}"', f'.include "{JUNCTION}"', f".temp {values.pop('temp')}"]
    lines += [f".param {key}={value}" for key, value in values.items()]
    return "\n".join(lines) + "\n"


def changed_header(text, changes):
    """signoff's header text with the named settings replaced and every other line kept.

    A run under signoff may carry settings of its own (a crossing's supply or
    passives, doubled wires), which the locked corner lacks; a deck that moves
    only the temperature keeps them all.
    """
    lines, found = [], set()
    for line in text.splitlines():
        temp = re.match(r"\s*\.temp\s+\S+\s*$", line, re.IGNORECASE)
        param = re.match(r"\s*\.param\s+(\w+)\s*=\s*\S+\s*$", line, re.IGNORECASE)
        if temp and "temp" in changes:
            line = f".temp {changes['temp']}"
            found.add("temp")
        elif param and param[1] in changes:
            line = f".param {param[1]}={changes[param[1]]}"
            found.add(param[1])
        lines.append(line)
    unknown = set(changes) - found
    if unknown:
        raise SimulationError(f"signoff's header sets no {', '.join(sorted(unknown))}")
    return "\n".join(lines) + "\n"


def netlist(cells=None):
    """The leaf cells: the sign-off netlist when run under signoff, else the project's own files."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return f'.include "{os.environ["SIGNOFF_NETLIST"]}"\n'
    return "".join(f'.include "{ROOT / "netlist" / (cell + ".sp")}"\n' for cell in (cells or LEAF_CELLS))


def level(*names):
    """Hierarchy above the leaf cells, which signoff does not supply."""
    return "".join(f'.include "{ROOT / "netlist" / (name + ".sp")}"\n' for name in names)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def spiceinit_folder():
    """A folder holding a .spiceinit that loads the kit's compact model, for runs outside signoff."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return os.environ["SPICE_USERINIT_DIR"]
    folder = ROOT / "build" / "spiceinit"
    folder.mkdir(parents=True, exist_ok=True)
    osdi = Path(os.environ["PDK_ROOT"]) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    text = f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n"
    path = folder / ".spiceinit"

    # Runs start side by side, from processes and threads, so the file is replaced whole
    # and only when it changes: a run that read it half-written would start without the
    # kit's model.
    if not path.is_file() or path.read_text() != text:
        partial = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        partial.write_text(text)
        partial.replace(path)
    return str(folder)


def cpu_seconds():
    """User and system CPU seconds of this process and of every child process it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def tolerated(line, may_fail):
    """True for the error line of a failed measure that the bench expects, as signoff's may_fail lists."""
    match = FAILED_MEASURE.match(line)
    return bool(match) and match[1].lower() in {name.lower() for name in may_fail}


def run(deck, folder, name="run", may_fail=()):
    """Run one deck in batch mode in its own folder; raise on any error line or a missing result.

    may_fail names measures whose failure the deck expects and handles, as a
    bench's may_fail does under signoff; their error lines are let through.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=spiceinit_folder(), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if ERROR_LINE.search(line) and not tolerated(line, may_fail)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed on {path}: {bad[:3] or done.returncode}")
    return log


def run_or_again(deck, again, folder, name="run", may_fail=()):
    """run(deck), and where ngspice's time step collapsed, run(again) once under name_again.

    again is the same circuit with a setting that ngspice integrates more
    gently. A collapsed step is a failure of the integration, not of the
    circuit; the second run is said on stderr and its log kept beside the
    first, and any other failure, or a second one, raises.
    """
    try:
        return run(deck, folder, name, may_fail)
    except SimulationError as error:
        # The same deck again would stop the same way.
        if "Timestep too small" not in str(error) or again == deck:
            raise
        # The note leaves out ngspice's own words, which a reader of the output
        # would take for the failure of the bench.
        print(f"# {Path(folder) / name}: the time step shrank to nothing; {name}_again runs the same circuit "
              "with gentler integration", file=sys.stderr)
        return run(again, folder, f"{name}_again", may_fail)


def measures(log):
    """Every 'name = number' line of a log, lower-cased names."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)", log):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            pass
    return found


def read_table(path):
    """A wrdata file written with wr_singlescale and wr_vecnames: a dict of columns."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path} holds no data")
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names):
        raise SimulationError(f"{path}: {data.shape[1]} columns under {len(names)} names")
    return {name: data[:, column] for column, name in enumerate(names)}
