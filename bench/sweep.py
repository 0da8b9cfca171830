# ============================================================================
# sweep.py   benches at one setting, figures kept in doc/results
# ============================================================================
import argparse
import csv
import io
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/elbrx.toml"
LINE = re.compile(r"^(?P<bench>[a-z_]+) (?P<where>[^:]+): (?P<figures>.*)$")
NUMBER = r"[-+]?(?:[0-9.]+(?:[eE][-+]?[0-9]+)?|nan|inf)"
# A name printed several times in one run shows as a range, low..high, and a
# measure that found nothing as none.
FIGURE = re.compile(rf"^(?P<name>[A-Za-z_]\w*)=(?P<value>{NUMBER}(?:\.\.{NUMBER})?|none)$")


def parse(text, benches):
    """Rows of (bench, where, figure, value) from the lines that signoff sim prints for each run.

    A run that printed a reason in place of its figures gives one row named
    run_failed, whose value is that reason.
    """
    rows = []
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match["bench"] not in benches:
            continue
        if "=" not in match["figures"].split(", ")[0]:
            rows.append((match["bench"], match["where"], "run_failed", match["figures"]))
            continue
        for item in match["figures"].split(", "):
            figure = FIGURE.match(item.strip())
            if not figure:
                raise ValueError(f"unparsed figure {item!r} in: {line}")
            rows.append((match["bench"], match["where"], figure["name"], figure["value"]))
    return rows


def missing(rows, benches, corners):
    """The bench and corner pairs that printed no figure, which count as failed runs."""
    seen = {(bench, where.split()[0]) for bench, where, _, _ in rows}
    return [(bench, corner) for bench in benches for corner in corners if (bench, corner) not in seen]


def deck_benches():
    """Bench name to deck file, for the benches of the configuration that are plain decks."""
    table = tomllib.loads((ROOT / CONFIG).read_text())
    return {bench["name"]: bench["deck"] for bench in table["bench"] if "deck" in bench}


def own_runs(benches, corners, settings):
    """Deck benches through the project's runner, for settings that signoff sim refuses.

    signoff sim accepts a setting of --at only where the deck's own text
    names it, but the decks reach res_scale and cap_scale through the cells
    they instantiate.
    """
    decks = deck_benches()
    rows, log = [], ""
    for bench in benches:
        for corner in corners:
            command = [sys.executable, "-m", "elbrx.deck", decks[bench], "--corner", corner]
            for setting in settings:
                command += ["--set", setting]
            done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            log += done.stdout + done.stderr
            where = " ".join([corner, *settings, "(project runner)"])
            figures = re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)
            if done.returncode or not figures:
                reason = (done.stderr.strip().splitlines() or ["no figures printed"])[-1]
                rows.append((bench, where, "run_failed", reason))
            rows += [(bench, where, name, value) for name, value in figures]
    return rows, log


def collected(folder):
    """Rows from a finished sign-off run: every 'name = number' line of each bench's log at each corner."""
    rows = []
    for log in sorted(Path(folder).glob("spec/*/*/*.log")):
        if log.name not in ("command.log", "run.log"):
            continue
        bench, where = log.parent.parent.name, log.parent.name
        figures = re.findall(r"(?m)^\s*([A-Za-z_]\w*) = ([-+0-9.eE]+)\s*$", log.read_text())
        if not figures:
            rows.append((bench, where, "run_failed", f"no figures in {log.name}"))
        rows += [(bench, where, name, value) for name, value in figures]
    if not rows:
        raise ValueError(f"no bench logs under {folder}/spec")
    return rows


def relative(text):
    """Text with every path into a project tree (this one, a clone or a copy) cut to its part inside it."""
    return re.sub(r"/\S*?/(build|netlist|bench|doc)/", r"\1/", str(text))


def rewrite(name):
    """A results file written again through relative, keeping its rows and naming where it came from."""
    path = ROOT / "doc" / "results" / f"{name}.csv"
    first, *rest = path.read_text().splitlines()
    rows = list(csv.reader(rest))[1:]
    source = relative(first.split(" from ", 1)[1].split(" on commit ")[0])
    commit = first.split(" on commit ", 1)[1].split(", settings ")[0]
    settings = first.split(", settings ", 1)[1].split("; do not edit")[0]
    return write(name, [tuple(row) for row in rows], [], source, settings, commit)


def write(name, rows, failed, source, settings, commit=None):
    commit = commit or subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                                      capture_output=True, text=True).stdout.strip()
    table = io.StringIO()
    table.write(f"# generated by bench/sweep.py from {relative(source)} on commit {commit}, settings {settings}; "
                "do not edit\n")
    writer = csv.writer(table, lineterminator="\n")
    writer.writerow(["bench", "where", "figure", "value"])
    writer.writerows([relative(value) for value in row] for row in rows)
    writer.writerows((bench, corner, "run_failed", "no figures printed") for bench, corner in failed)
    path = ROOT / "doc" / "results" / f"{name}.csv"
    path.write_text(table.getvalue())
    return path


def main():
    parser = argparse.ArgumentParser(description="run benches at one setting and keep their figures")
    parser.add_argument("name", help="results file doc/results/NAME.csv")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--corner", default="tt,ss,ff")
    parser.add_argument("--at", action="append", default=[])
    parser.add_argument("-j", "--jobs", default="8")
    parser.add_argument("--own-decks", action="store_true",
                        help="run the deck benches through the project's runner")
    parser.add_argument("--from-run", metavar="FOLDER",
                        help="collect the figures of a finished signoff run or sim in place of simulating")
    parser.add_argument("--rewrite", action="store_true",
                        help="write doc/results/NAME.csv again with paths inside the project")
    arguments = parser.parse_args()
    if arguments.rewrite:
        rewrite(arguments.name)
        return 0
    if arguments.from_run:
        rows = [row for row in collected(arguments.from_run) if row[0] in arguments.benches]
        write(arguments.name, rows, [], f"the bench logs in {arguments.from_run}", "as run")
        return 0
    corners = arguments.corner.split(",")
    own = [bench for bench in arguments.benches if arguments.own_decks and bench in deck_benches()]
    simulated = [bench for bench in arguments.benches if bench not in own]

    out = ROOT / "build" / "sweep" / arguments.name
    command = ["signoff", "sim", CONFIG, *simulated, "--corner", arguments.corner,
               "-j", arguments.jobs, "--out", str(out)]
    for setting in arguments.at:
        command += ["--at", setting]
    rows, failed, log, status = [], [], "", 0
    if simulated:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        log, status = done.stdout + done.stderr, done.returncode
        rows = parse(done.stdout, simulated)
        failed = missing(rows, simulated, corners)
    own_rows, own_log = own_runs(own, corners, arguments.at)
    rows += own_rows
    log += own_log
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text(log)
    failures = len(failed) + sum(figure == "run_failed" for _, _, figure, _ in rows)
    path = write(arguments.name, rows, failed, "'signoff sim'", " ".join(arguments.at) or "as locked")

    print(log, end="")
    print(f"{len(rows)} figures, {failures} failed runs, written to {path.relative_to(ROOT)}")
    return 1 if failures or status else 0


if __name__ == "__main__":
    sys.exit(main())
