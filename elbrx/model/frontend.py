# ============================================================================
# frontend.py   rx_term, ctle, ctle2 and cml_gain as equations
# ============================================================================
import numpy as np
from scipy.interpolate import CubicSpline

from elbrx import transmitter

CODES          = 4          # peaking codes of each stage
PAIRS          = CODES * CODES
LANE_PEAK      = 8          # code pair of CONTROL's reset rung: ctle 0, ctle2 2
TRIM_BITS      = 7
TRIM_MAGNITUDE = (1 << (TRIM_BITS - 1)) - 1
TRIM_SIGN      = 1 << (TRIM_BITS - 1)
OUTPUT_LIMIT   = 0.25       # V, output at which the plan's compression is judged
BOOST_AT       = 8e9        # Hz


class FrontEndError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

def bits(code, width):
    """Supply nets of an unsigned code, least significant bit first."""
    if not isinstance(code, (int, np.integer)) or not 0 <= code < (1 << width):
        raise FrontEndError(f"code {code!r} does not fit in {width} bits")
    return ["vdd" if (code >> k) & 1 else "0" for k in range(width)]


def trim_bits(value):
    """Supply nets of a signed front-end trim as its sign-magnitude word, t0 first and the sign in t6."""
    if (not isinstance(value, (int, np.integer)) or isinstance(value, bool)
            or not -TRIM_MAGNITUDE <= value <= TRIM_MAGNITUDE):
        raise FrontEndError(f"trim {value!r} is outside -{TRIM_MAGNITUDE}..{TRIM_MAGNITUDE}")
    return bits(abs(int(value)), TRIM_BITS - 1) + ["vdd" if value < 0 else "0"]


def trim_value(word):
    """Signed trim of a raw fe_trim word: the sign bit set is negative, so 64 is a second zero."""
    if not isinstance(word, (int, np.integer)) or isinstance(word, bool) or not 0 <= word < 2 * TRIM_SIGN:
        raise FrontEndError(f"fe_trim word {word!r} is not an integer from 0 to {2 * TRIM_SIGN - 1}")
    magnitude = int(word) & TRIM_MAGNITUDE
    return -magnitude if word & TRIM_SIGN else magnitude


def pair_index(ctle_peak, ctle2_peak):
    """The combined code pair of the two stages' peaking codes."""
    for name, code in (("ctle_peak", ctle_peak), ("ctle2_peak", ctle2_peak)):
        if not isinstance(code, (int, np.integer)) or isinstance(code, bool) or not 0 <= code < CODES:
            raise FrontEndError(f"{name} {code!r} is not a code from 0 to {CODES - 1}")
    return int(ctle_peak) + CODES * int(ctle2_peak)


def pair_codes(pair):
    """ctle_peak and ctle2_peak of a combined code pair."""
    if not isinstance(pair, (int, np.integer)) or isinstance(pair, bool) or not 0 <= pair < PAIRS:
        raise FrontEndError(f"a code pair is a whole number from 0 to {PAIRS - 1}, not {pair!r}")
    return int(pair) % CODES, int(pair) // CODES


# ----------------------------------------------------------------------------
# Linear response
# ----------------------------------------------------------------------------

def _checked_curve(frequency, values, label):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values)
    if frequency.ndim != 1 or frequency.size < 3 or frequency.shape != values.shape:
        raise FrontEndError(f"{label} is too short or unequal to its frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise FrontEndError(f"{label} holds a value that is not finite")
    if not np.all(np.diff(frequency) > 0) or frequency[0] <= 0:
        raise FrontEndError(f"the frequencies of {label} must be positive and rise")
    return frequency, values


def _gain_db(frequency, gain):
    frequency, gain = _checked_curve(frequency, gain, "gain curve")
    gain = np.asarray(gain, dtype=float)
    if np.any(gain <= 0):
        raise FrontEndError("gain curve holds a value that is not a positive number")
    return frequency, 20 * np.log10(gain)


def peaking(frequency, gain):
    """Low-frequency gain and peak gain in dB, and the peak frequency in GHz, of one magnitude curve."""
    frequency, db = _gain_db(frequency, gain)
    top = int(np.argmax(db))
    return float(db[0]), float(db[top]), float(frequency[top] / 1e9)


def boost_db(frequency, gain, at=BOOST_AT):
    """Gain at one frequency over the gain at the lowest, in dB, on a cubic spline in log frequency."""
    frequency, db = _gain_db(frequency, gain)
    if not frequency[0] < at <= frequency[-1]:
        raise FrontEndError(f"the curve does not reach {at / 1e9:g} GHz")
    return float(CubicSpline(np.log(frequency), db)(np.log(at)) - db[0])


def peak_ghz(frequency, gain, points=401):
    """Frequency of the largest gain, in GHz.

    The peak is placed between the sweep's points on a cubic spline in log
    frequency through the highest point and its neighbours. A curve whose
    largest gain is at either end of the sweep peaks there.
    """
    frequency, db = _gain_db(frequency, gain)
    top = int(np.argmax(db))
    if top in (0, frequency.size - 1):
        return float(frequency[top] / 1e9)
    x = np.log(frequency)
    near = np.linspace(x[top - 1], x[top + 1], points)
    return float(np.exp(near[np.argmax(CubicSpline(x, db)(near))]) / 1e9)


def response(frequency, real, imag, f):
    """Measured complex response carried onto the frequencies f.

    The log magnitude is interpolated on log frequency and the unwrapped phase
    on linear frequency, so a delay stays a delay. Below the first measured
    point the magnitude is held and the phase falls linearly to zero at DC;
    above the last it is zero, where the route has lost over 60 dB.
    """
    frequency, measured = _checked_curve(frequency, np.asarray(real, float) + 1j * np.asarray(imag, float),
                                         "response")
    if np.any(measured == 0):
        raise FrontEndError("response holds an exact zero")
    f = np.asarray(f, dtype=float)
    magnitude = np.log(np.abs(measured))
    phase = np.unwrap(np.angle(measured))
    result = np.zeros(f.shape, dtype=complex)
    inside = (f >= frequency[0]) & (f <= frequency[-1])
    result[inside] = np.exp(np.interp(np.log(f[inside]), np.log(frequency), magnitude)
                            + 1j * np.interp(f[inside], frequency, phase))
    below = f < frequency[0]
    result[below] = np.exp(magnitude[0] + 1j * phase[0] * f[below] / frequency[0])
    return result


def leakage(frequency, shunted, normal, at=1e9):
    """Share of an active line's signal that the ctle shunt leaves, at one frequency."""
    frequency, ratio = _checked_curve(frequency, np.abs(np.asarray(shunted)) / np.abs(np.asarray(normal)),
                                      "leakage")
    return float(np.interp(at, frequency, ratio))


# ----------------------------------------------------------------------------
# Compression
# ----------------------------------------------------------------------------

def _transfer_curve(x, y):
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if x.ndim != 1 or x.size < 5 or x.shape != y.shape or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FrontEndError("transfer curve is too short, unequal or not numeric")
    order = np.argsort(x)
    x, y = x[order], y[order]
    zero = int(np.argmin(np.abs(x)))
    if zero == 0 or zero == x.size - 1:
        raise FrontEndError("transfer curve does not straddle zero input")
    slope = (y[zero + 1] - y[zero - 1]) / (x[zero + 1] - x[zero - 1])
    if slope <= 0:
        raise FrontEndError("transfer curve does not rise through zero")
    if not np.all(np.diff(y) > 0):
        raise FrontEndError("transfer curve is not monotonic")
    return x, y, slope, zero


def reach(x, y):
    """The smaller of the largest positive and largest negative output of a transfer curve, V."""
    x, y, _, _ = _transfer_curve(x, y)
    return float(min(y[-1], -y[0]))


def compression(x, y, limit=OUTPUT_LIMIT):
    """Worst compression in percent where the output reaches +limit and -limit, against the slope at zero."""
    x, y, slope, _ = _transfer_curve(x, y)
    worst = None
    for target in (limit, -limit):
        if not y[0] <= target <= y[-1]:
            raise FrontEndError(f"output never reaches {target * 1e3:.0f} mV")
        loss = 100 * (1 - target / (slope * np.interp(target, y, x)))
        worst = loss if worst is None else max(worst, loss)
    return float(worst)


def compression_table(x, y):
    """Static curve from linear output to real output, both in mV, unit slope and zero at the origin.

    x is the input and y the output of a DC sweep; the linear output is the
    input times the slope at zero, and the output at zero input is taken off.
    Returns the slope and the two columns.
    """
    x, y, slope, zero = _transfer_curve(x, y)
    at_zero = np.interp(0.0, x, y)
    return float(slope), 1e3 * slope * x, 1e3 * (y - at_zero)


def compress(linear_mv, table_in, table_out):
    """Real output in mV for a linear output in mV; the ends of the curve hold beyond it."""
    return np.interp(linear_mv, table_in, table_out)


def expand(output_mv, table_in, table_out):
    """Inverse of compress."""
    return np.interp(output_mv, table_out, table_in)


# ----------------------------------------------------------------------------
# Offsets and trim
# ----------------------------------------------------------------------------

def offset_gain(os_in, outputs_mv, table_in, table_out):
    """Linear output offset in mV per mV of os_in, a least-squares line through zero.

    outputs_mv are the slicer-input offsets measured at zero input for each
    os_in (V); each is taken back through the compression first.
    """
    os_in = 1e3 * np.asarray(os_in, dtype=float)
    outputs_mv = np.asarray(outputs_mv, dtype=float)
    if os_in.size < 1 or os_in.shape != outputs_mv.shape or np.any(os_in == 0):
        raise FrontEndError("offset gain needs nonzero offsets, one output each")
    linear = expand(outputs_mv, table_in, table_out)
    return float(np.sum(os_in * linear) / np.sum(os_in ** 2))


def trim_table(values, outputs_mv):
    """Trim curve from signed trim values and the offsets they give: magnitudes and both signs' offsets.

    Magnitude 0 is shared by both signs. Every magnitude measured for one sign
    must be measured for the other.
    """
    values = [int(value) for value in values]
    outputs = dict(zip(values, np.asarray(outputs_mv, dtype=float)))
    if len(outputs) != len(values) or 0 not in outputs:
        raise FrontEndError("the trim values must be distinct and include 0")
    magnitudes = sorted({abs(value) for value in values})
    try:
        positive = [outputs[m] for m in magnitudes]
        negative = [outputs[-m] for m in magnitudes]
    except KeyError as missing:
        raise FrontEndError(f"trim {missing} measured for one sign only") from None
    return magnitudes, positive, negative


def trim_mv(word, magnitudes, positive, negative):
    """Offset in mV at the slicer inputs of a raw fe_trim word."""
    value = trim_value(word)
    curve = positive if value >= 0 else negative
    return float(np.interp(abs(value), magnitudes, curve))


def input_offset_mv(offsets, ctle_gain, ctle2_gain, cml_gain):
    """Linear output offset in mV from the os_in of the ctle, ctle2 and cml_gain pairs (V)."""
    try:
        return 1e3 * (ctle_gain * float(offsets["ctle"]) + ctle2_gain * float(offsets["ctle2"])
                      + cml_gain * float(offsets["cml_gain"]))
    except (KeyError, TypeError, ValueError) as error:
        raise FrontEndError(f"offsets lack a usable ctle, ctle2 or cml_gain entry: {error}") from None


# ----------------------------------------------------------------------------
# Power-up with discharged coupling capacitors
# ----------------------------------------------------------------------------

def charging(open_v, resistance, line_resistance, capacitance, source_v=transmitter.COMMON_MODE,
             source_resistance=transmitter.SOURCE):
    """Pins' common mode at the first instant, when settled, and the time constant.

    The receiver's pins are a Thevenin source of open_v behind resistance (both
    pins together). The far end drives its common mode through its own two
    resistors and the two legs of the route in parallel, and the two coupling
    capacitors in parallel sit between them.
    """
    if min(resistance, capacitance) <= 0 or min(line_resistance, source_resistance) < 0:
        raise FrontEndError("charging needs positive resistance and capacitance")
    far = (source_resistance + line_resistance) / 2
    start = (open_v * far + source_v * resistance) / (far + resistance)
    return float(start), float(open_v), float(2 * capacitance * (resistance + far))


def pin_common_mode(time, power_up, start_v, final_v, tau):
    """Pins' common mode at time (s) for coupling caps that began to charge at power_up (None: long ago)."""
    if power_up is None:
        return np.full(np.shape(time), final_v, dtype=float) if np.ndim(time) else float(final_v)
    elapsed = np.maximum(np.asarray(time, dtype=float) - power_up, 0.0)
    value = final_v + (start_v - final_v) * np.exp(-elapsed / tau)
    return value if np.ndim(value) else float(value)


def common_mode_effect(common_mode, table_cm, table_gain, table_offset_mv):
    """Gain relative to the settled pins, and added output offset in mV, at a pins' common mode."""
    gain = np.interp(common_mode, table_cm, table_gain)
    offset = np.interp(common_mode, table_cm, table_offset_mv)
    return gain, offset
