# ============================================================================
# test_squelch_bench.py   the squelch bench's gentler burst deck
# ============================================================================
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import squelch  # noqa: E402
from elbrx import spice  # noqa: E402


def test_burst_run_offers_the_deck_at_half_the_step(monkeypatch, tmp_path):
    seen = []

    def fake(deck, again, folder, name="run", may_fail=()):
        seen.append((deck, again, name))
        (Path(folder) / "bursts.txt").write_text("time pins\n0 0\n1e-9 0\n")

    monkeypatch.setattr(spice, "run_or_again", fake)
    squelch.burst_run([(1e-9, squelch.STRONG, True)], 20e-9, 32, squelch.NOMINAL, 1.0, tmp_path)
    (deck, again, name), = seen
    steps = [float(re.search(r"(?m)^tran (\S+) ", text)[1]) for text in (deck, again)]
    assert name == "bursts" and steps == [squelch.BURST_STEP, squelch.BURST_STEP / 2]
    assert re.sub(r"(?m)^tran \S+ ", "", deck) == re.sub(r"(?m)^tran \S+ ", "", again)
