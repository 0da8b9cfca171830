# ============================================================================
# transmitter.py   far-end bench transmitter, PRBS7 Gray PAM4
# ============================================================================
from dataclasses import dataclass
from numbers import Integral

import numpy as np

UI          = 62.5e-12        # s, 16 GBd
SEED        = 0x7F            # PRBS7 register at start
PERIOD      = 127             # symbols, from 254 bits
OUTER       = 0.25            # V differential, outer level launched into a matched line
EDGE        = 15e-12          # s, 20-80%, linear ramp
PAD         = 200e-15         # F, each output
SOURCE      = 50.0            # ohm, each side
COMMON_MODE = 0.35            # V, source DC level of each side

# Gray code, (msb, lsb) to level
GRAY = {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 3}


class TransmitterError(ValueError):
    pass


@dataclass(frozen=True)
class Symbol:
    """One symbol sent; index 0 to 126 is the checked pattern, lead-in is negative."""
    index: int
    time:  float              # s, 50% point of the edge that starts the symbol
    level: int
    msb:   int
    lsb:   int


# ----------------------------------------------------------------------------
# Pattern
# ----------------------------------------------------------------------------

def prbs7(count, seed=SEED):
    """Bits of x^7 + x^6 + 1: each bit is the XOR of the bits 6 and 7 places before it.

    The seed holds the seven bits before the first, the oldest in bit 6."""
    _check_count(count, "count")
    if not isinstance(seed, Integral) or isinstance(seed, bool) or not 0 < seed < 128:
        raise TransmitterError(f"the PRBS7 seed must be an integer from 1 to 127, not {seed!r}")
    state = int(seed)
    bits = np.empty(count, dtype=int)
    for n in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[n] = bit
    return bits


def gray_symbols(bits):
    """PAM4 levels from bits taken two by two, the first of each pair being the msb."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size % 2 or not np.isin(bits, (0, 1)).all():
        raise TransmitterError("Gray mapping needs an even number of bits, each 0 or 1")
    return np.array([GRAY[(int(msb), int(lsb))] for msb, lsb in bits.reshape(-1, 2)], dtype=int)


def pattern(seed=SEED):
    """The 127 PAM4 symbols made from 254 PRBS7 bits."""
    return gray_symbols(prbs7(2 * PERIOD, seed))


def level_voltage(levels, outer=OUTER):
    """Differential voltage launched into a matched line for each level."""
    levels = np.asarray(levels)
    if not np.isin(levels, (0, 1, 2, 3)).all():
        raise TransmitterError("a PAM4 level must be 0, 1, 2 or 3")
    return outer * (2 * levels - 3) / 3


# ----------------------------------------------------------------------------
# Bench source
# ----------------------------------------------------------------------------

def far_end(lead=16, trail=8, start=100e-12, edge=EDGE, ui=UI, outer=OUTER, seed=SEED,
            tp="tp", tn="tn", common_mode=COMMON_MODE, name="tx"):
    """SPICE text of the far-end transmitter driving tp and tn, and the symbols it sends.

    The pattern repeats, so the symbols sent before it are its tail and the
    trailing symbols are its head.  Symbol j, counted from the first sent, starts at
    start + j*ui.  Each side swings by the launched level about its common
    mode, which makes the differential EMF behind the two 50 ohm resistors
    twice the launched level."""
    _check_count(lead, "lead")
    _check_count(trail, "trail")
    for label, value in (("ui", ui), ("outer", outer), ("edge", edge)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
            raise TransmitterError(f"{label} must be a positive number, not {value!r}")
    ramp = edge / 0.6
    if ramp >= ui:
        raise TransmitterError(f"a {edge * 1e12:g} ps edge does not fit in a {ui * 1e12:g} ps symbol")
    if not isinstance(start, (int, float)) or isinstance(start, bool) or start <= ramp / 2:
        raise TransmitterError(f"start must leave room for the first edge after time zero, not {start!r}")
    for node in (tp, tn, name):
        if not isinstance(node, str) or not node.isidentifier():
            raise TransmitterError(f"{node!r} is not a usable SPICE name")

    symbols = pattern(seed)
    bits = prbs7(2 * PERIOD, seed).reshape(-1, 2)
    sent = []
    for j, index in enumerate(range(-lead, PERIOD + trail)):
        k = index % PERIOD
        sent.append(Symbol(index, start + j * ui, int(symbols[k]), int(bits[k, 0]), int(bits[k, 1])))

    # Start from zero differential, so the channel's coupling caps charge to the
    # common mode alone and the pattern carries no offset of its first level
    swing = level_voltage([symbol.level for symbol in sent], outer)
    times, values, previous = [0.0], [0.0], 0.0
    for symbol, value in zip(sent, swing):
        if value != previous:
            times += [symbol.time - ramp / 2, symbol.time + ramp / 2]
            values += [previous, value]
        previous = value

    def pwl(sign):
        pairs = [f"{t * 1e12:.4f}p {common_mode + sign * v:.6f}" for t, v in zip(times, values)]
        rows = [" ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
        return "pwl(\n+ " + "\n+ ".join(rows) + ")"

    lines = [
        f"* far-end transmitter, {len(sent)} symbols of PRBS7 Gray PAM4",
        f"V{name}p  {name}sp  0    {pwl(1)}",
        f"V{name}n  {name}sn  0    {pwl(-1)}",
        f"R{name}p  {name}sp  {tp}   {SOURCE:g}",
        f"R{name}n  {name}sn  {tn}   {SOURCE:g}",
        "* Pads of the far chip, fixed because they are not this chip's corner",
        f"C{name}p  {tp}   0    {PAD:g}",
        f"C{name}n  {tn}   0    {PAD:g}",
        "",
    ]
    return "\n".join(lines), sent


def _check_count(value, label):
    if not isinstance(value, Integral) or isinstance(value, bool) or value < 0:
        raise TransmitterError(f"{label} must be a whole number of zero or more, not {value!r}")
