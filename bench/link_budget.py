#!/usr/bin/env python3
# ============================================================================
# link_budget.py   link budget tables from bench logs and results
# ============================================================================
import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "doc" / "results"
TABLE   = ROOT / "doc" / "link_budget_table.rst"
RUNS    = ROOT / "doc" / "link_budget_runs.rst"
CSV     = {1: "wires_stated.csv", 2: "wires_doubled.csv"}
CORNERS = ("tt", "ss", "ff")
COLUMNS = [(corner, scale) for scale in (1, 2) for corner in CORNERS]
WHERE   = re.compile(r"^(?P<corner>tt|ss|ff)(?:[_ ]wire_scale[_=](?P<scale>[0-9.]+))?$")
FIGURE  = re.compile(r"^(?P<name>[A-Za-z_]\w*) =(?P<value>.*)$")
AT_PAIR = re.compile(r"^# link budget at pair (?P<pair>\d+) \(ctle_peak (?P<ctle>\d), ctle2_peak (?P<ctle2>\d)\)")
BUDGET_CODES = ("budget_ctle_peak", "budget_ctle2_peak")

# label, bench, figure, unit, limit, source, decimals
LINES = [
    ("ctle_peak of the model lines",                   "model",  "budget_ctle_peak",             "",      "",                 "model with the logic", 0),
    ("ctle2_peak of the model lines",                  "model",  "budget_ctle2_peak",            "",      "",                 "model with the logic", 0),
    ("ctle_peak on transistors",                       "lane",   "ctle_peak",                    "",      "",                 "model with the logic", 0),
    ("ctle2_peak on transistors",                      "lane",   "ctle2_peak",                   "",      "",                 "model with the logic", 0),
    ("far-end swing, outer levels",                    "model",  "budget_far_end_swing_mvppd",   "mVppd", "",                 "transmitter",          0),
    ("level spacing launched",                         "model",  "budget_far_end_spacing_mv",    "mV",    "",                 "transmitter",          1),
    ("level spacing at the pins, main cursor",         "model",  "budget_pins_spacing_mv",       "mV",    "",                 "model",                1),
    ("level spacing after rx_term, main cursor",       "model",  "budget_rx_term_spacing_mv",    "mV",    "",                 "model",                1),
    ("level spacing after the ctle, main cursor",      "model",  "budget_ctle_spacing_mv",       "mV",    "",                 "model",                1),
    ("level spacing at the slicer inputs, eye centre", "model",  "budget_slicer_spacing_mv",     "mV",    "",                 "model",                1),
    ("residual ISI, worst pattern",                    "model",  "budget_isi_worst_mv",          "mV",    "",                 "model",                1),
    ("ISI and compression, lane pattern",              "model",  "budget_isi_lane_mv",           "mV",    "",                 "model",                1),
    ("eye height, no noise",                           "model",  "eye_height_mv",                "mVppd", "",                 "model",                1),
    ("eye height on transistors",                      "lane",   "eye_height_mv",                "mVppd", "≥ 40 at ss",       "schematic",            1),
    ("eye width, no noise",                            "model",  "eye_width_ui",                 "UI",    "",                 "model",                3),
    ("eye width on transistors",                       "lane",   "eye_width_ui",                 "UI",    "≥ 0.25 at ss",     "schematic",            3),
    ("front-end noise",                                "model",  "budget_frontend_noise_mv",     "mV rms", "",                "model",                2),
    ("slicer decision noise",                          "model",  "budget_slicer_noise_mv",       "mV rms", "",                "model",                2),
    ("noise at the slicer inputs",                     "model",  "noise_mv",                     "mV rms", "",                "model",                2),
    ("noise share of the eye height at 1e-12",         "model",  "budget_noise_share_mv",        "mV",    "",                 "model",                1),
    ("eye height left after noise",                    "model",  "budget_height_after_noise_mv", "mV",    "",                 "model",                1),
    ("clock buffer jitter",                            "model",  "budget_clock_jitter_ps",       "ps rms", "",                "model",                3),
    ("far-end jitter, assumed",                        "model",  "budget_far_end_jitter_ps",     "ps rms", "",                "assumed",              3),
    ("sampling jitter",                                "model",  "jitter_ps",                    "ps rms", "",                "model",                3),
    ("jitter share of the eye width at 1e-12",         "model",  "budget_jitter_share_ui",       "UI",    "",                 "model",                3),
    ("eye width left after jitter",                    "model",  "budget_width_after_jitter_ui", "UI",    "",                 "model",                3),
    ("slicer offset after trim, worst",                "offset", "residual_worst_mv",            "mV",    "≤ 10",             "schematic",            2),
    ("front-end offset after trim, worst",             "offset", "fe_residual_worst_mv",         "mV",    "",                 "schematic",            2),
    ("thresholds from level midpoints, worst",         "model",  "threshold_error_mv",           "mV",    "≤ 6",              "model with the logic", 2),
    ("estimated bit error rate, −log10",               "model",  "ber_exponent",                 "",      "≥ 12, stretch",    "model estimate",       1),
]
BENCHES = ("model", "lane", "offset")


class BudgetTableError(ValueError):
    pass


def wanted(bench):
    return [figure for _, name, figure, *_ in LINES if name == bench]


def column_of(where):
    """(corner, wire scale) of a run's corner folder or results row, or None for another setting."""
    match = WHERE.match(where.strip())
    if not match:
        return None
    scale = float(match["scale"] or 1.0)
    return (match["corner"], int(scale)) if scale in (1.0, 2.0) else None


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BudgetTableError(f"{where}: {text.strip()!r} is not a number") from None
    if not math.isfinite(value):
        raise BudgetTableError(f"{where}: {text.strip()!r} is not a finite number")
    return value


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def log_figures(path, names):
    """The named figures of one bench log, each printed exactly once as 'name = number'.

    The codes of the pair that the model bench's budget lines are taken at
    come from its comment line, as budget_ctle_peak and budget_ctle2_peak.
    """
    path = Path(path)
    if not path.is_file():
        raise BudgetTableError(f"no bench log {path}")
    found, failure = {}, None
    for line in path.read_text(errors="replace").splitlines():
        if "bench failed" in line:
            failure = line.strip()
        at = AT_PAIR.match(line.strip())
        if at and BUDGET_CODES[0] in names:
            if BUDGET_CODES[0] in found:
                raise BudgetTableError(f"{shown(path)} gives the budget's pair twice")
            if int(at["pair"]) != int(at["ctle"]) + 4 * int(at["ctle2"]):
                raise BudgetTableError(f"{shown(path)}: pair {at['pair']} is not ctle_peak {at['ctle']}, "
                                       f"ctle2_peak {at['ctle2']}")
            found[BUDGET_CODES[0]], found[BUDGET_CODES[1]] = float(at["ctle"]), float(at["ctle2"])
            continue
        match = FIGURE.match(line.strip())
        if not match or match["name"] not in names:
            continue
        if match["name"] in found:
            raise BudgetTableError(f"{shown(path)} prints {match['name']} twice")
        found[match["name"]] = number(match["value"], f"{shown(path)}, {match['name']}")
    absent = [name for name in names if name not in found]
    if absent:
        raise BudgetTableError(f"{shown(path)} prints no {', '.join(absent)}" + (f" ({failure})" if failure else ""))
    return found


def run_logs(folders):
    """Bench log of each (bench, column) in finished sign-off run folders."""
    logs = {}
    for folder in folders:
        folder = Path(folder)
        if not (folder / "spec").is_dir():
            raise BudgetTableError(f"{folder} is not a sign-off run folder (no spec/)")
        count = 0
        for bench in BENCHES:
            for where in sorted((folder / "spec" / bench).glob("*")):
                column = column_of(where.name)
                if column is None or not where.is_dir():
                    continue
                if (bench, column) in logs:
                    raise BudgetTableError(f"{bench} at {where.name} is in both {shown(logs[bench, column].parents[3])} "
                                           f"and {shown(folder)}")
                logs[bench, column] = where / "command.log"
                count += 1
        if not count:
            raise BudgetTableError(f"{folder} holds no run of {', '.join(BENCHES)} at tt, ss or ff")
    return logs


# ----------------------------------------------------------------------------
# Results files
# ----------------------------------------------------------------------------

def results(path, scale):
    """Rows of a results file at one wire scale: figures by (bench, column, figure), and its first line."""
    path = Path(path)
    if not path.is_file():
        raise BudgetTableError(f"no results file {shown(path)}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# generated by bench/sweep.py from "):
        raise BudgetTableError(f"{shown(path)} does not begin with its generator's line")
    body = [line for line in lines[1:] if not line.startswith("#")]
    rows = list(csv.reader(body))
    if not rows or rows[0] != ["bench", "where", "figure", "value"]:
        raise BudgetTableError(f"{shown(path)} lacks its column names")
    values = {}
    for index, row in enumerate(rows[1:], 2):
        if len(row) != 4:
            raise BudgetTableError(f"{shown(path)}, row {index}: {len(row)} fields in place of 4")
        bench, where, figure, value = row
        column = column_of(where)
        if bench not in BENCHES or column is None or column[1] != scale:
            continue
        key = (bench, column, figure)
        if key in values:
            raise BudgetTableError(f"{shown(path)} holds {figure} of {bench} at {where} twice")
        values[key] = value
    return values, lines[0]


def origin(first):
    """Commit named by a results file's first line."""
    match = re.search(r" on commit (\S+?),", first)
    return match[1] if match else "commit not named"


# ----------------------------------------------------------------------------
# Budget
# ----------------------------------------------------------------------------

def gather(folders, results_folder=RESULTS, columns=COLUMNS):
    """Every figure of the budget by (bench, column, figure), and the source of each (bench, column).

    A bench's column comes from a run folder that holds its log, else from
    the results file of its wire scale.
    """
    logs = run_logs(folders)
    files, values, sources = {}, {}, {}
    for bench in BENCHES:
        names = wanted(bench)
        for column in columns:
            corner, scale = column
            if (bench, column) in logs:
                path = logs[bench, column]
                found = log_figures(path, names)
                sources[bench, column] = shown(path.parents[3])
            else:
                if scale not in files:
                    files[scale] = results(Path(results_folder) / CSV[scale], scale)
                table, first = files[scale]
                name = f"doc/results/{CSV[scale]}"
                found = {}
                for figure in names:
                    if (bench, column, "run_failed") in table:
                        raise BudgetTableError(f"{name}: {bench} at {corner} {scale}x failed: "
                                               f"{table[bench, column, 'run_failed']}")
                    if (bench, column, figure) not in table:
                        raise BudgetTableError(f"no {figure} of {bench} at {corner} {scale}x, neither in a run "
                                               f"folder given nor in {name}")
                    found[figure] = number(table[bench, column, figure], f"{name}, {bench} {corner} {figure}")
                sources[bench, column] = f"{CSV[scale]} ({origin(first)})"
            values |= {(bench, column, figure): value for figure, value in found.items()}
    return values, sources


def grid(header, rows):
    widths = [max(len(str(line[k])) for line in [header, *rows]) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = ["  ".join(str(value).ljust(width) for value, width in zip(line, widths)).rstrip()
            for line in [header, *rows]]
    return "\n".join([rule, text[0], rule, *text[1:], rule])


def heading(corner, scale):
    return f"{corner} {scale}x"


def table(values, columns=COLUMNS):
    header = ["line", "unit", "limit", *(heading(*column) for column in columns), "source"]
    rows = []
    for label, bench, figure, unit, limit, source, decimals in LINES:
        cells = [f"{values[bench, column, figure]:.{decimals}f}".replace("-", "−") for column in columns]
        rows.append([label, unit or "–", limit or "–", *cells, f"{source}, ``{bench}``"])
    return grid(header, rows)


def runs(sources, columns=COLUMNS):
    header = ["bench", *(heading(*column) for column in columns)]
    return grid(header, [[f"``{bench}``", *(sources[bench, column] for column in columns)] for bench in BENCHES])


def banner(folders, sources):
    used = sorted({f"doc/results/{name}" for name in CSV.values()
                   if any(source.startswith(name) for source in sources.values())})
    inputs = ", ".join([*(shown(folder) for folder in folders), *used])
    return f".. generated by bench/link_budget.py from {inputs}; do not edit\n\n"


def main():
    parser = argparse.ArgumentParser(description="link budget tables from sign-off run folders and doc/results")
    parser.add_argument("runs", nargs="+", metavar="RUN", help="a finished signoff run or sim folder")
    parser.add_argument("--wire-scales", choices=("1", "2", "1,2"), default="1,2",
                        help="the wire scales whose columns the tables hold")
    arguments = parser.parse_args()
    scales = [int(scale) for scale in arguments.wire_scales.split(",")]
    columns = [column for column in COLUMNS if column[1] in scales]
    try:
        values, sources = gather(arguments.runs, columns=columns)
    except BudgetTableError as error:
        print(f"link budget: {error}", file=sys.stderr)
        return 1
    first = banner(arguments.runs, sources)
    TABLE.write_text(first + table(values, columns) + "\n")
    RUNS.write_text(first + runs(sources, columns) + "\n")
    print(f"written {shown(TABLE)} and {shown(RUNS)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
