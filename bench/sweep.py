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
FIGURE = re.compile(r"^(?P<name>[A-Za-z_]\w*)=(?P<value>[-+0-9.eE]+|nan|inf)$")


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


def main():
    parser = argparse.ArgumentParser(description="run benches at one setting and keep their figures")
    parser.add_argument("name", help="results file doc/results/NAME.csv")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--corner", default="tt,ss,ff")
    parser.add_argument("--at", action="append", default=[])
    parser.add_argument("-j", "--jobs", default="8")
    parser.add_argument("--own-decks", action="store_true",
                        help="run the deck benches through the project's runner")
    arguments = parser.parse_args()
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
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()
    table = io.StringIO()
    table.write(f"# generated by bench/sweep.py from 'signoff sim' on commit {commit}, settings "
                f"{' '.join(arguments.at) or 'as locked'}; do not edit\n")
    writer = csv.writer(table, lineterminator="\n")
    writer.writerow(["bench", "where", "figure", "value"])
    writer.writerows(rows)
    writer.writerows((bench, corner, "run_failed", "no figures printed") for bench, corner in failed)
    path = ROOT / "doc" / "results" / f"{arguments.name}.csv"
    path.write_text(table.getvalue())

    print(log, end="")
    print(f"{len(rows)} figures, {failures} failed runs, written to {path.relative_to(ROOT)}")
    return 1 if failures or status else 0


if __name__ == "__main__":
    sys.exit(main())
