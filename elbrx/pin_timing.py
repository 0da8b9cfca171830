# ============================================================================
# pin_timing.py   clock and data timing at the logic's pins
# ============================================================================
import numpy as np

DATA_PINS = ("p0q0", "p0q1", "p0q2", "p0q3", "p1q0", "p1q1", "p1q2", "p1q3")


class PinTimingError(ValueError):
    pass


def crossings(time, volts, level, rising=None):
    """Times at which volts crosses level, linearly interpolated; rising=True or False keeps one direction."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.shape != volts.shape or time.ndim != 1 or len(time) < 2:
        raise PinTimingError("a waveform needs equal time and voltage vectors of two points or more")
    if not np.all(np.isfinite(volts)) or np.any(np.diff(time) <= 0):
        raise PinTimingError("a waveform needs finite voltages on strictly rising time")
    above = volts > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        if rising is not None and above[index + 1] != rising:
            continue
        share = (level - volts[index]) / (volts[index + 1] - volts[index])
        found.append(time[index] + share * (time[index + 1] - time[index]))
    return np.array(found)


def transitions(time, volts, supply, start):
    """10-90% transition time of every edge whose half-supply crossing lies after start."""
    low, half, high = 0.1 * supply, 0.5 * supply, 0.9 * supply
    found = []
    for rising in (True, False):
        first, last = (low, high) if rising else (high, low)
        leaving = crossings(time, volts, first, rising)
        reaching = crossings(time, volts, last, rising)
        for middle in crossings(time, volts, half, rising):
            before, after = leaving[leaving <= middle], reaching[reaching >= middle]
            if middle > start and len(before) and len(after):
                found.append(after[0] - before[-1])
    return np.array(found)


def since_edge(times, edges):
    """Time from the last clock edge at or before each time; a time before the first edge is an error."""
    edges = np.sort(np.asarray(edges, dtype=float))
    found = []
    for when in times:
        before = edges[edges <= when]
        if not len(before):
            raise PinTimingError(f"no clock edge before {when * 1e12:.1f} ps")
        found.append(when - before[-1])
    return np.array(found)


def pin_timing(table, start):
    """Divider delay from CK2G to CKW and the deserialiser outputs' delay after CK2G, in ps.

    table holds time, vdd, ck2_0, ckw and the eight logic input pins. Only
    edges after start count, once the dividers run out of reset.
    """
    missing = [name for name in ("time", "vdd", "ck2_0", "ckw", *DATA_PINS) if name not in table]
    if missing:
        raise PinTimingError(f"waveforms missing: {', '.join(missing)}")
    time = table["time"]
    supply = float(np.median(table["vdd"]))
    half = 0.5 * supply

    ck2g = crossings(time, table["ck2_0"], half, rising=True)
    ckw = crossings(time, table["ckw"], half, rising=True)
    ckw = ckw[ckw > start]
    if len(ckw) < 1 or len(ck2g[ck2g > start]) < 2:
        raise PinTimingError("fewer than one CKW and two CK2G rising edges after the start")
    divider = since_edge(ckw, ck2g)

    arrivals = []
    data_slews = []
    for name in DATA_PINS:
        edges = crossings(time, table[name], half)
        edges = edges[edges > start]
        if len(edges) < 2:
            raise PinTimingError(f"{name} changes fewer than twice after the start")
        arrivals.extend(since_edge(edges, ck2g))
        data_slews.extend(transitions(time, table[name], supply, start))
    clock_slews = np.concatenate([transitions(time, table["ck2_0"], supply, start),
                                  transitions(time, table["ckw"], supply, start)])
    if not len(data_slews) or not len(clock_slews):
        raise PinTimingError("no full 10-90 swing after the start")
    return {
        "ckw_delay_min": 1e12 * divider.min(),
        "ckw_delay_max": 1e12 * divider.max(),
        "data_delay_min": 1e12 * min(arrivals),
        "data_delay_max": 1e12 * max(arrivals),
        "clock_slew": 1e12 * clock_slews.max(),
        "data_slew": 1e12 * max(data_slews),
    }
