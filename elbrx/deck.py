# ============================================================================
# deck.py   run a plain bench deck at one corner outside signoff
# ============================================================================
import argparse
import re
import sys
from pathlib import Path

from elbrx import spice


def prepared(path, corner):
    """The deck with its own includes replaced by the corner's header and the project's cells."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise spice.SimulationError(f"{path} is empty")
    body = [line for line in lines[1:] if not re.match(r"(?i)^\s*\.include\b", line)]
    return "\n".join([lines[0], spice.header(corner), spice.netlist(), *body]) + "\n"


def main():
    parser = argparse.ArgumentParser(description="run a bench deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()
    folder = spice.ROOT / "build" / "decks" / Path(arguments.deck).stem / arguments.corner
    log = spice.run(prepared(arguments.deck, arguments.corner), folder, name=Path(arguments.deck).stem)
    for name, value in spice.measures(log).items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(f"deck failed: {error}", file=sys.stderr)
        sys.exit(1)
