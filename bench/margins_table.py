# ============================================================================
# margins_table.py   margin tables for doc/margins.rst from doc/results
# ============================================================================
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "doc" / "results"

# label, bench, figure, unit, limit or goal
MARGINS = [
    ("PRBS7 symbols in error, of 127",       "lane",          "symbol_errors",        "",       "0"),
    ("smallest eye height, slicer inputs",    "lane",          "eye_height_mv",        "mVppd",  "≥ 40 at ss, goal 60"),
    ("eye width at its threshold",            "lane",          "eye_width_ui",         "UI",     "≥ 0.25 at ss, goal 0.35"),
    ("model against transistors, eye height", "lane",          "model_error_pct",      "%",      "≤ 20"),
    ("receiver power",                        "lane",          "power_mw",             "mW",     "≤ 19 at tt"),
    ("energy per bit",                        "lane",          "energy_pj_bit",        "pJ/bit", "≤ 0.6 at tt, goal 0.2"),
    ("return loss, worst to 8 GHz",           "return_loss",   "rl_worst_db",          "dB",     "≥ 8"),
    ("squelch misses at 200 mVppd",           "squelch",       "missed_200mv",         "",       "0"),
    ("squelch flags at 50 mVppd and idle",    "squelch",       "false_50mv",           "",       "0"),
    ("squelch on delay",                      "squelch",       "on_delay_ns",          "ns",     "≤ 8"),
    ("squelch off delay",                     "squelch",       "off_delay_ns",         "ns",     "≤ 8"),
    ("squelch moved 0-105 °C: misses",        "squelch",       "moved_missed_200mv",   "",       "0"),
    ("squelch moved 0-105 °C: flags",         "squelch",       "moved_false_50mv",     "",       "0"),
    ("squelch moved 0-105 °C: on delay",      "squelch",       "moved_on_delay_ns",    "ns",     "≤ 8"),
    ("squelch moved 0-105 °C: off delay",     "squelch",       "moved_off_delay_ns",   "ns",     "≤ 8"),
    ("slicer offset after trim, worst",       "offset",        "residual_worst_mv",    "mV",     "≤ 10"),
    ("front-end offset after trim, worst",    "offset",        "fe_residual_worst_mv", "mV",     ""),
    ("thresholds from midpoints, model",      "model",         "threshold_error_mv",   "mV",     "≤ 6"),
    ("training time, model",                  "model",         "training_us",          "µs",     "≤ 20"),
    ("deserialiser setup margin, smallest",   "deser_margin",  "setup_margin_ps",      "ps",     "≥ 19"),
    ("deserialiser hold margin, smallest",    "deser_margin",  "hold_margin_ps",       "ps",     "≥ 19"),
    ("slicer decision on 11 mV",              "slicer_timing", "decision_ps",          "ps",     "≤ 35 at ss"),
    ("latch set after the clock",             "slicer_timing", "latch_set_ps",         "ps",     "< 62.5"),
    ("Gray outputs valid after the clock",    "slicer_timing", "gray_valid_ps",        "ps",     ""),
    ("slicer precharge short of the supply",  "slicer_timing", "precharge_pct",        "%",      "≤ 5"),
    ("first word-clock edge after reset",     "clock_startup", "ckw_first_edge_ns",    "ns",     "< 2"),
]

CROSSINGS = [
    ("crossed_ss_cold",            "ss, 0 °C, 0.665 V"),
    ("crossed_ff_hot_low_supply",  "ff, 105 °C, 0.665 V"),
    ("crossed_ss_passives_low",    "ss, R −15%, C −10%"),
    ("crossed_ff_passives_high",   "ff, R +15%, C +10%"),
]

CROSSED = [row for row in MARGINS if row[1] not in ("lane", "offset")] + [
    ("OOB sequences misclassified, of 8",     "model",         "oob_errors",           "",       "0"),
    ("eye height, model",                     "model",         "eye_height_mv",        "mVppd",  ""),
    ("eye width, model",                      "model",         "eye_width_ui",         "UI",     ""),
    ("peaking code kept, model, seed 1",      "model",         "ctle_peak",            "",       ""),
    ("PRBS7 symbols in error, of 127",        "lane",          "symbol_errors",        "",       "0"),
    ("eye height, transistors",               "lane",          "eye_height_mv",        "mVppd",  "≥ 40"),
    ("eye width, transistors",                "lane",          "eye_width_ui",         "UI",     "≥ 0.25"),
    ("peaking code kept, lane",               "lane",          "ctle_peak",            "",       ""),
]


def read(name, wanted=None):
    """Figures of the results files NAME*.csv by (bench, corner, wire scale, figure).

    A failed run gives its reason under the figure run_failed.
    """
    paths = sorted(RESULTS.glob(f"{name}*.csv"))
    if not paths:
        raise FileNotFoundError(f"no doc/results/{name}*.csv; run its make target first")
    lines = [line for path in paths for line in path.read_text().splitlines()
             if not line.startswith("#") and not line.startswith("bench,")]
    values = {}
    for row in csv.DictReader(lines, fieldnames=["bench", "where", "figure", "value"]):
        where = row["where"].replace("_", " ").split()
        corner, found = where[0], 2 if "scale 2.0" in " ".join(where) or "wire_scale=2.0" in row["where"] else 1
        values[(row["bench"], corner, found, row["figure"])] = row["value"]
    return {key: value for key, value in values.items() if wanted is None or key[2] == wanted}


def cell(values, bench, corner, scale, figure):
    if (bench, corner, scale, figure) in values:
        number = float(values[(bench, corner, scale, figure)])
        return f"{number:.3g}" if abs(number) < 1 else f"{number:.4g}" if abs(number) < 1000 else f"{number:.0f}"
    if (bench, corner, scale, "run_failed") in values:
        return "failed"
    return "not run"


def grid(header, rows):
    widths = [max(len(str(line[k])) for line in [header, *rows]) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(str(value).ljust(width) for value, width in zip(header, widths)), rule]
    text += ["  ".join(str(value).ljust(width) for value, width in zip(line, widths)) for line in rows]
    return "\n".join([*text, rule])


def margins():
    values = {**read("wires_stated"), **read("wires_doubled", 2)}
    header = ["margin", "unit", "limit or goal", "tt 1x", "tt 2x", "ss 1x", "ss 2x", "ff 1x", "ff 2x"]
    rows = [[label, unit or "–", limit or "–",
             *(cell(values, bench, corner, scale, figure) for corner in ("tt", "ss", "ff") for scale in (1, 2))]
            for label, bench, figure, unit, limit in MARGINS]
    return grid(header, rows)


def crossed():
    runs = [read(name) for name, _ in CROSSINGS]
    header = ["figure", "unit", "limit", *(label for _, label in CROSSINGS)]
    rows = []
    for label, bench, figure, unit, limit in CROSSED:
        corners = [name.split("_")[1] for name, _ in CROSSINGS]
        rows.append([label, unit or "–", limit or "–",
                     *(cell(values, bench, corner, 1, figure) for values, corner in zip(runs, corners))])
    return grid(header, rows)


def main():
    banner = ".. generated by bench/margins_table.py from doc/results/*.csv; do not edit\n\n"
    (ROOT / "doc" / "margins_table.rst").write_text(banner + margins() + "\n")
    (ROOT / "doc" / "crossed_table.rst").write_text(banner + crossed() + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
