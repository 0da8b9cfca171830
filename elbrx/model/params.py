# ============================================================================
# params.py   the model's parameter set as TOML
# ============================================================================
import json
import math
import tomllib
from numbers import Integral, Real
from pathlib import Path

import numpy as np

from elbrx.model.frontend import PAIRS

PER_LINE = 8
DIGITS   = 7                # significant digits of every number written
PAIR_KEYS = ("pair_noise_mv", "pair_boost_db", "pair_peak_ghz")      # [frontend] lists with one value a code pair

# Every key that the model reads, by section. A set may carry more.
REQUIRED = {
    "run":      ["corner", "vdd", "temp"],
    "channel":  ["ui_s", "outer_emf_v"],
    "frontend": ["lane_peak", "compression_in_mv", "compression_out_mv", "ctle_offset_gain", "ctle2_offset_gain",
                 "cml_offset_gain", "trim_magnitude", "trim_positive_mv", "trim_negative_mv", "noise_mv", *PAIR_KEYS,
                 "cm_v", "cm_gain", "cm_offset_mv", "power_up_start_v", "power_up_final_v", "power_up_tau_s",
                 "cal_offset_mv"],
    "pulse":    ["step_s", "start_s", "sample_s", *(f"peak{pair}" for pair in range(PAIRS)),
                 *(f"shunt{pair}" for pair in range(PAIRS)), "gate", "tone_gain", "tone_phase", "gate_tone_gain",
                 "pin_tone_gain", "pin_delay_s", "leakage"],
    "slicer":   ["codes", "threshold_mv", "offset_gain", "aux_offset_gain", "noise_mv"],
    "squelch":  ["gate_v", "z_ref0", "z_ref1", "z_ref2", "z_ref3", "trim_codes", "trim_z_v", "middle_code",
                 "cal_z_v", "comparator_v", "tau_s", "cm_v", "cm_z_ref0", "cm_z_ref1", "cm_z_ref2", "cm_z_ref3"],
}


class ParamsError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

def _scalar(value, where):
    if isinstance(value, (bool, np.bool_)):
        return "true" if value else "false"
    if isinstance(value, (Integral, np.integer)):
        return str(int(value))
    if isinstance(value, (Real, np.floating)):
        value = float(value)
        if not math.isfinite(value):
            raise ParamsError(f"{where} is not finite")
        text = f"{value:.{DIGITS}g}"
        return text if "." in text or "e" in text else text + ".0"
    if isinstance(value, str):
        return json.dumps(value)
    raise ParamsError(f"{where} is a {type(value).__name__}, which the parameter file does not hold")


def _value(value, where):
    if isinstance(value, np.ndarray):
        value = value.tolist()
    if isinstance(value, (list, tuple)):
        items = [_scalar(item, f"{where}[{index}]") for index, item in enumerate(value)]
        if len(items) <= PER_LINE:
            return "[" + ", ".join(items) + "]"
        rows = [", ".join(items[start:start + PER_LINE]) for start in range(0, len(items), PER_LINE)]
        return "[\n    " + ",\n    ".join(rows) + ",\n]"
    return _scalar(value, where)


def dumps(params, first_line):
    """TOML text of a parameter set: one table a section, scalars and flat lists only."""
    if not isinstance(first_line, str) or not first_line.startswith("# ") or "\n" in first_line:
        raise ParamsError("the first line must be one comment line naming the generator and the run")
    if not isinstance(params, dict) or not params:
        raise ParamsError("a parameter set is a non-empty dict of sections")
    lines = [first_line]
    for section, table in params.items():
        if not isinstance(section, str) or not section.isidentifier() or not isinstance(table, dict):
            raise ParamsError(f"section {section!r} is not a named table")
        lines += ["", f"[{section}]"]
        width = max((len(key) for key in table), default=0)
        for key, value in table.items():
            if not isinstance(key, str) or not key.isidentifier():
                raise ParamsError(f"key {key!r} in [{section}] is not a plain name")
            lines.append(f"{key:<{width}} = {_value(value, f'{section}.{key}')}")
    return "\n".join(lines) + "\n"


def save(path, params, first_line):
    text = dumps(params, first_line)
    check(tomllib.loads(text))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def check(params):
    """Raise unless every key that the model reads is present and numeric where it must be."""
    for section, keys in REQUIRED.items():
        table = params.get(section)
        if not isinstance(table, dict):
            raise ParamsError(f"the parameter set has no [{section}]")
        for key in keys:
            if key not in table:
                raise ParamsError(f"[{section}] has no {key}")
            value = table[key]
            if key == "corner":
                if not isinstance(value, str):
                    raise ParamsError("[run] corner is not a name")
                continue
            values = value if isinstance(value, list) else [value]
            if not values or not all(isinstance(item, (int, float)) and not isinstance(item, bool)
                                     and math.isfinite(item) for item in values):
                raise ParamsError(f"[{section}] {key} is not a finite number or list of numbers")
    for key in PAIR_KEYS:
        if not isinstance(params["frontend"][key], list) or len(params["frontend"][key]) != PAIRS:
            raise ParamsError(f"[frontend] {key} does not hold one value for each of the {PAIRS} code pairs")
    lane_peak = params["frontend"]["lane_peak"]
    if not isinstance(lane_peak, int) or not 0 <= lane_peak < PAIRS:
        raise ParamsError(f"[frontend] lane_peak {lane_peak!r} is not a code pair")
    return params


def load(path):
    """A parameter set written by save, checked."""
    path = Path(path)
    if not path.is_file():
        raise ParamsError(f"no parameter file at {path}")
    text = path.read_text()
    if not text.startswith("# "):
        raise ParamsError(f"{path} does not begin with the comment naming its generator")
    try:
        params = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ParamsError(f"{path} is not readable TOML: {error}") from None
    return check(params)
