# ============================================================================
# logic.py   logic testbench and reset test, every case
# ============================================================================
import argparse
import os
import sys
import tempfile
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from elbrx import logic, spice  # noqa: E402

JOBS = 2


def main():
    parser = argparse.ArgumentParser(description="every case of the logic testbench and its reset test")
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--params", default=str(logic.PARAMS))
    parser.add_argument("--folder", help="run folder (default: a new one under build/logic)")
    arguments = parser.parse_args()

    started = time.monotonic()
    try:
        if arguments.folder or os.environ.get("SIGNOFF_DIR"):
            folder = Path(arguments.folder or os.environ["SIGNOFF_DIR"])
        else:
            base = logic.ROOT / "build" / "logic"
            base.mkdir(parents=True, exist_ok=True)
            folder = Path(tempfile.mkdtemp(prefix="bench-", dir=base))
        if not Path(arguments.params).is_file():
            raise logic.LogicError(f"model parameter set {arguments.params} is missing")
        names = list(logic.cases())
        results = logic.run(logic.longest_first(names), folder, jobs=arguments.jobs,
                            options={"params": arguments.params})
    except logic.LogicError as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        sys.exit(2)

    table = logic.cases()
    failed, missed, stale = logic.tally(results, names)
    broken = [name for name in names if not results[name]["ran"]]
    unknown = 0
    for name in names:
        if table[name] != "test_reset":
            continue
        figure = results[name]["figures"].get("unknown_outputs")
        if not isinstance(figure, int):
            broken.append(name)
        else:
            unknown += figure

    for name in missed:
        print(f"# listed miss {name}: {logic.MISSES[name]}")
    for name in stale:
        print(f"# failed {name}: a listed miss that now passes, to be taken off the list")
    for name in failed:
        print(f"# failed {name}: {results[name]['message'].splitlines()[0] if results[name]['message'] else ''}")
    for name in sorted(set(broken)):
        print(f"# could not run {name}")
    print(f"# run folder {folder}, {time.monotonic() - started:.0f} s with {arguments.jobs} jobs")
    print(f"# cpu {spice.cpu_seconds():.0f} s (user and system, every process it started)")
    print(f"failures = {len(failed) + len(stale)}")
    print(f"cases = {len(names)}")
    print(f"unknown_outputs = {unknown}")
    if broken:
        sys.exit(1)


if __name__ == "__main__":
    main()
