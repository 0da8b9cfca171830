# ============================================================================
# deck.py   run a plain bench deck at one corner outside signoff
# ============================================================================
import argparse
import re
import sys
import tomllib
from pathlib import Path

from elbrx import spice


def prepared(path, corner, changes=None):
    """The deck with the kit's models and the leaf cells taken from the corner's header and the project.

    Includes of the levels above the leaf cells are kept, with their paths
    made absolute.
    """
    path = Path(path)
    lines = path.read_text().splitlines()
    if not lines:
        raise spice.SimulationError(f"{path} is empty")
    body = []
    for line in lines[1:]:
        match = re.match(r"""(?i)^\s*\.include\s+['"]?([^'"\s]+)""", line)
        if not match:
            body.append(line)
            continue
        name = match[1]
        if "/asap7/models/" in name or Path(name).stem in spice.LEAF_CELLS:
            continue
        body.append(f'.include "{(path.parent / name).resolve()}"')
    return "\n".join([lines[0], spice.header(corner, changes), spice.netlist(), *body]) + "\n"


def may_fail(path, config=spice.ROOT / "signoff" / "elbrx.toml"):
    """The may_fail list of the configuration's bench whose deck is this file; none for a deck of no bench."""
    path = Path(path).resolve()
    table = tomllib.loads(Path(config).read_text())
    for bench in table.get("bench", []):
        if "deck" in bench and (spice.ROOT / bench["deck"]).resolve() == path:
            return list(bench.get("may_fail", []))
    return []


def main():
    parser = argparse.ArgumentParser(description="run a bench deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="replace a setting of the corner (temp, vdd or a parameter)")
    arguments = parser.parse_args()
    changes = dict(item.split("=", 1) for item in arguments.set)
    label = "_".join([arguments.corner, *(f"{key}_{value}" for key, value in changes.items())])
    folder = spice.ROOT / "build" / "decks" / Path(arguments.deck).stem / label
    log = spice.run(prepared(arguments.deck, arguments.corner, changes), folder, name=Path(arguments.deck).stem,
                    may_fail=may_fail(arguments.deck))
    for name, value in spice.measures(log).items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(f"deck failed: {error}", file=sys.stderr)
        sys.exit(1)
