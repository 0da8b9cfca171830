# ============================================================================
# channel.py   board route and cable models and their vector fits
# ============================================================================
import functools
import re
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import brentq
from skrf.vectorFitting import VectorFitting

from elbrx import spice

LIGHT = 299792458.0
Z0    = 50.0
PORTS = ("tp", "tn", "rp", "rn")


class ChannelError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Board
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class CoupledLine:
    """A symmetric coupled pair in a homogeneous dielectric, specified at the reference frequency."""
    z_odd:     float              # ohm, each line
    z_even:    float              # ohm, each line
    dk:        float              # relative permittivity
    df:        float = 0.0        # loss tangent
    r_dc:      float = 0.0        # ohm/m, each leg
    r_skin:    float = 0.0        # ohm/m, each leg
    reference: float = 1e9        # Hz


# Mid-loss laminate, 127 um traces of half-ounce copper.  r_skin covers the
# strip and its share of the plane return, with smooth copper.
STRIPLINE = CoupledLine(z_odd=50.0, z_even=58.0, dk=3.8, df=0.012, r_dc=7.8, r_skin=40.0)

# Press-fit connector, a short lossless section of low impedance
CONNECTOR = CoupledLine(z_odd=43.0, z_even=52.0, dk=3.3)

BREAKOUT_LENGTH  = 0.010      # m of stripline from the transmit pins to the connector
CONNECTOR_LENGTH = 0.006      # m
COUPLING_CAP     = 100e-9     # F, each leg, at the receive pins
TARGET_LOSS      = 8.0        # dB of SDD21
TARGET_FREQUENCY = 8e9        # Hz

# Wideband Debye corners
DEBYE_LOW  = 1e3
DEBYE_HIGH = 1e12

# Fit
FIT_TOP         = 60e9
FIT_STEP        = 40e6
FIT_POLES_REAL  = 4
FIT_POLES_PAIRS = 18

# Real poles and complex pairs of the cable's parts, in cascade order.  The
# twinax's fit did not converge with 18 pairs.
CABLE_POLES = {"cable_transmit_fit": (4, 18),
               "twinax_fit":         (4, 10),
               "cable_receive_fit":  (4, 18)}


# ----------------------------------------------------------------------------
# Per-unit-length parameters
# ----------------------------------------------------------------------------

def permittivity(f, line):
    """Complex relative permittivity, wideband Debye, matched to dk and df at the reference."""
    f = np.asarray(f, dtype=float)

    def shape(x):
        return np.log10((DEBYE_HIGH + 1j * x) / (DEBYE_LOW + 1j * x)) / np.log10(DEBYE_HIGH / DEBYE_LOW)

    at_reference = shape(line.reference)
    spread = -line.dk * line.df / at_reference.imag
    infinite = line.dk - spread * at_reference.real
    return infinite + spread * shape(f)


def internal_impedance(f, line):
    """Copper impedance per leg: r_dc at DC, rising as r_skin*sqrt(f/reference) above the skin corner."""
    f = np.asarray(f, dtype=float)
    if line.r_skin == 0:
        return np.full(f.shape, line.r_dc, dtype=complex)
    corner = 0.5 * line.reference * (line.r_dc / line.r_skin) ** 2
    return line.r_dc * np.sqrt(1 + 1j * f / corner)


def modal_inductance(line):
    """External inductance per metre of the even and odd modes."""
    return np.array([line.z_even, line.z_odd]) * np.sqrt(line.dk) / LIGHT


def modal_rlgc(f, line):
    """Series impedance and shunt admittance per metre, shape (n, 2), even mode first."""
    f = np.asarray(f, dtype=float)[:, None]
    omega = 2 * np.pi * f
    inductance = modal_inductance(line)[None, :]
    vacuum_capacitance = 1 / (LIGHT ** 2 * inductance)
    series = internal_impedance(f, line) + 1j * omega * inductance
    shunt = 1j * omega * vacuum_capacitance * permittivity(f, line)
    return series, shunt


def rlgc_table(f, line=STRIPLINE):
    """Single-ended RLGC per metre at one frequency: self and mutual terms of each matrix."""
    series, shunt = modal_rlgc([f], line)
    omega = 2 * np.pi * f
    even_l, odd_l = series[0].imag / omega
    even_c, odd_c = shunt[0].imag / omega
    return {"r":        series[0, 1].real,
            "l_self":   0.5 * (even_l + odd_l),
            "l_mutual": 0.5 * (even_l - odd_l),
            "c_ground": even_c,
            "c_mutual": 0.5 * (odd_c - even_c),
            "g_ground": shunt[0, 0].real,
            "g_mutual": 0.5 * (shunt[0, 1].real - shunt[0, 0].real)}


# ----------------------------------------------------------------------------
# Chain matrices
# ----------------------------------------------------------------------------

# Even and odd modes of a symmetric pair; the matrix is its own inverse
MODES = np.array([[1.0, 1.0], [1.0, -1.0]]) / np.sqrt(2)


def _from_modes(diagonal):
    return np.einsum("ij,nj,jk->nik", MODES, diagonal, MODES)


def line_abcd(f, line, length):
    """4x4 chain matrix of a coupled section from (tp, tn) to (rp, rn); a negative length inverts it."""
    series, shunt = modal_rlgc(f, line)
    theta = np.sqrt(series * shunt) * length
    small = np.abs(theta) < 1e-9
    safe = np.where(small, 1.0, theta)
    shc = np.where(small, 1.0, np.sinh(safe) / safe)
    a = _from_modes(np.cosh(theta))
    b = _from_modes(series * length * shc)
    c = _from_modes(shunt * length * shc)
    return np.block([[a, b], [c, a]])


def series_abcd(impedance):
    """4x4 chain matrix of one series element in each leg."""
    n = len(impedance)
    unit = np.broadcast_to(np.eye(2), (n, 2, 2))
    return np.block([[unit, impedance[:, None, None] * np.eye(2)], [np.zeros((n, 2, 2)), unit]])


def abcd_to_network(f, chain):
    a, b, c, d = chain[:, :2, :2], chain[:, :2, 2:], chain[:, 2:, :2], chain[:, 2:, 2:]
    b_inverse = np.linalg.inv(b)
    y = np.block([[d @ b_inverse, c - d @ b_inverse @ a], [-b_inverse, b_inverse @ a]])
    s = skrf.network.y2s(y, z0=Z0)
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s, z0=Z0, name="channel")


# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------

def channel_abcd(f, route_length, coupling=True):
    """Breakout, connector, main route and coupling caps in cascade."""
    f = np.asarray(f, dtype=float)
    chain = line_abcd(f, STRIPLINE, BREAKOUT_LENGTH)
    chain = chain @ line_abcd(f, CONNECTOR, CONNECTOR_LENGTH)
    chain = chain @ line_abcd(f, STRIPLINE, route_length)
    if coupling:
        if np.any(f <= 0):
            raise ChannelError("the coupling capacitors block DC: leave f = 0 out or set coupling=False")
        chain = chain @ series_abcd(1 / (2j * np.pi * f * COUPLING_CAP))
    return chain


def channel_network(f, route_length=None, coupling=True):
    """4-port S-parameters, ports (tp, tn, rp, rn), 50 ohm each."""
    route_length = route_length or route_size()
    return abcd_to_network(f, channel_abcd(f, route_length, coupling))


def mixed_mode(s):
    """SDD11 and SDD21 of a 4-port S array ordered (tp, tn, rp, rn)."""
    s = np.asarray(s)
    if s.ndim != 3 or s.shape[1:] != (4, 4):
        raise ChannelError(f"expected S of shape (n, 4, 4), got {s.shape}")
    sdd11 = 0.5 * (s[:, 0, 0] - s[:, 0, 1] - s[:, 1, 0] + s[:, 1, 1])
    sdd21 = 0.5 * (s[:, 2, 0] - s[:, 2, 1] - s[:, 3, 0] + s[:, 3, 1])
    return sdd11, sdd21


def receive_reflection(s):
    """SDD22 of a 4-port S array ordered (tp, tn, rp, rn), looking into the receive pins."""
    s = np.asarray(s)
    if s.ndim != 3 or s.shape[1:] != (4, 4):
        raise ChannelError(f"expected S of shape (n, 4, 4), got {s.shape}")
    return 0.5 * (s[:, 2, 2] - s[:, 2, 3] - s[:, 3, 2] + s[:, 3, 3])


def insertion_loss(f, route_length=None):
    """SDD21 loss in dB, positive."""
    _, sdd21 = mixed_mode(channel_network(np.atleast_1d(f), route_length).s)
    return -20 * np.log10(np.abs(sdd21))


def route_size(target=TARGET_LOSS, frequency=TARGET_FREQUENCY):
    """Main route length in m, rounded to 0.1 mm, that loses the target at the frequency."""
    def error(length):
        return insertion_loss([frequency], length)[0] - target
    return round(brentq(error, 0.01, 2.0, xtol=1e-7), 4)


def transfer(f, route_length=None, pad=0.0, cable=False, delay=True):
    """Differential gain from source EMF to receive pins, 50 ohm at both ends and pad capacitance on every pin.

    With no pad this is SDD21/2.  The DC bin is taken with the coupling caps
    shorted, because their 10 us time constant lies far outside any window
    that this is used on.  With cable set, the length is the twinax's and the
    whole cable is taken, with the twinax's delay unless delay is cleared."""
    f = np.asarray(f, dtype=float)
    if cable:
        def network(f, length, coupling=True):
            return cable_network(f, length, coupling, delay)
    elif not delay:
        raise ChannelError("only the cable's delay can be left out")
    else:
        network = channel_network
    s = np.zeros((len(f), 4, 4), dtype=complex)
    positive = f > 0
    if np.any(positive):
        s[positive] = network(f[positive], route_length).s
    if np.any(~positive):
        s[~positive] = network(f[~positive], route_length, coupling=False).s

    # Each pin sees 50 ohm in parallel with the pad, and the sources sit behind it
    pad_impedance = 1 / (2j * np.pi * np.where(positive, f, 1.0) * pad) if pad > 0 else np.full(f.shape, np.inf)
    load = 1 / (1 / Z0 + 1 / pad_impedance)
    reflection = (load - Z0) / (load + Z0)
    divider = pad_impedance / (Z0 + pad_impedance) if pad > 0 else np.ones(f.shape)
    incident = divider * np.sqrt(Z0) / (load + Z0)
    drive = np.zeros((len(f), 4), dtype=complex)
    drive[:, 0], drive[:, 1] = 0.5 * incident, -0.5 * incident

    # b = S (G b + c), pin voltage = sqrt(Z0) (a + b)
    gamma = reflection[:, None, None] * np.eye(4)
    b = np.linalg.solve(np.eye(4) - s @ gamma, (s @ drive[:, :, None]))[:, :, 0]
    a = reflection[:, None] * b + drive
    v = np.sqrt(Z0) * (a + b)
    return v[:, 2] - v[:, 3]


# ----------------------------------------------------------------------------
# Delay line
# ----------------------------------------------------------------------------

def delay_line(line=STRIPLINE):
    """Lossless coupled line that carries a line's delay in the subcircuit.

    It takes the line's permittivity at the top of the fitted band, its fastest,
    so that no fitted response is left ahead of time zero.  Its impedances follow
    the line's even and odd modes, because a 50 ohm line in the even mode would
    move the receive-pin reflection ahead of time zero and spoil the fit."""
    epsilon = permittivity([FIT_TOP], line)[0].real
    scale = np.sqrt(line.dk / epsilon)
    return CoupledLine(z_odd=line.z_odd * scale, z_even=line.z_even * scale, dk=epsilon)


def route_delay(route_length):
    """Delay taken out of the fit, in s."""
    return route_length * np.sqrt(delay_line().dk) / LIGHT


# ----------------------------------------------------------------------------
# Cable
# ----------------------------------------------------------------------------

# Shielded twinax of 28 AWG silver-plated copper (0.321 mm) in foamed
# polyethylene.  A lone wire's skin resistance at 1 GHz is 7.9 ohm/m; r_skin
# raises it 25% for proximity to its partner and 10% for the foil shield's
# share.  The pair sits close to its shield, so the common mode sees 32 ohm.
TWINAX = CoupledLine(z_odd=50.0, z_even=64.0, dk=1.50, df=2.0e-4, r_dc=0.213, r_skin=10.9)

CABLE_LOSS       = 14.0       # dB of SDD21 at TARGET_FREQUENCY
CABLE_END_LENGTH = 0.010      # m of stripline at each end

# The twinax's own impedance rises without bound toward DC.  The junction
# takes it with the line capacitance leaking at this corner, so that the
# junction stays finite at DC and exact above a few hundred kHz.
JUNCTION_CORNER  = 100e3      # Hz


def checked_twinax(twinax_length):
    if twinax_length is None:
        return cable_size()
    length = float(twinax_length)
    if not np.isfinite(length) or length <= 0:
        raise ChannelError(f"a twinax of {twinax_length!r} m is not a cable")
    return length


def cable_end_abcd(f, receive=False):
    """Stripline and connector between a pin pair and the twinax; receive turns the section round."""
    stripline = line_abcd(f, STRIPLINE, CABLE_END_LENGTH)
    connector = line_abcd(f, CONNECTOR, CONNECTOR_LENGTH)
    return connector @ stripline if receive else stripline @ connector


def junction_abcd(f, inverse=False):
    """Modal transformer from the twinax's delay line to the twinax's own impedance; inverse turns it round."""
    f = np.asarray(f, dtype=float)
    series, shunt = modal_rlgc(f, TWINAX)
    capacitance = TWINAX.dk / (LIGHT ** 2 * modal_inductance(TWINAX))
    own = np.sqrt(series / (shunt + 2 * np.pi * JUNCTION_CORNER * capacitance[None, :]))
    line = delay_line(TWINAX)
    ratio = np.sqrt(np.array([line.z_even, line.z_odd])[None, :] / own)
    if inverse:
        ratio = 1 / ratio
    zero = np.zeros((len(f), 2, 2))
    return np.block([[_from_modes(ratio), zero], [zero, _from_modes(1 / ratio)]])


def twinax_abcd(f, twinax_length, delay=True):
    """The twinax alone; without delay its lossless line is taken out of its propagation.

    The line is taken off between the junctions to the twinax's own impedance,
    so what is left keeps the twinax's impedance and loss with no delay."""
    chain = line_abcd(f, TWINAX, twinax_length)
    if not delay:
        chain = (chain @ junction_abcd(f, inverse=True) @ line_abcd(f, delay_line(TWINAX), -twinax_length)
                 @ junction_abcd(f))
    return chain


def cable_abcd(f, twinax_length=None, coupling=True, delay=True):
    """Stripline, connector, twinax, connector, stripline and coupling caps in cascade."""
    f = np.asarray(f, dtype=float)
    twinax_length = checked_twinax(twinax_length)
    chain = cable_end_abcd(f) @ twinax_abcd(f, twinax_length, delay) @ cable_end_abcd(f, receive=True)
    if coupling:
        if np.any(f <= 0):
            raise ChannelError("the coupling capacitors block DC: leave f = 0 out or set coupling=False")
        chain = chain @ series_abcd(1 / (2j * np.pi * f * COUPLING_CAP))
    return chain


def cable_network(f, twinax_length=None, coupling=True, delay=True):
    """4-port S-parameters of the cable, ports (tp, tn, rp, rn), 50 ohm each."""
    return abcd_to_network(f, cable_abcd(f, twinax_length, coupling, delay))


def cable_insertion_loss(f, twinax_length=None):
    """SDD21 loss of the whole cable in dB, positive."""
    _, sdd21 = mixed_mode(cable_network(np.atleast_1d(f), twinax_length).s)
    return -20 * np.log10(np.abs(sdd21))


@functools.lru_cache(maxsize=8)
def cable_size(target=CABLE_LOSS, frequency=TARGET_FREQUENCY):
    """Twinax length in m, rounded to 0.1 mm, that makes the whole cable lose the target at the frequency."""
    def error(length):
        return cable_insertion_loss([frequency], length)[0] - target
    return round(brentq(error, 0.1, 50.0, xtol=1e-7), 4)


def twinax_delay(twinax_length=None):
    """Delay of the twinax's lossless line in s, the part that cable_no_delay leaves out."""
    return checked_twinax(twinax_length) * np.sqrt(delay_line(TWINAX).dk) / LIGHT


def cable_delay(twinax_length=None):
    """Propagation delay in s from pin to pin, each section at its stated permittivity."""
    twinax = checked_twinax(twinax_length) * np.sqrt(TWINAX.dk)
    ends = 2 * (CABLE_END_LENGTH * np.sqrt(STRIPLINE.dk) + CONNECTOR_LENGTH * np.sqrt(CONNECTOR.dk))
    return float((twinax + ends) / LIGHT)


def cable_resistance(twinax_length=None):
    """DC resistance of one leg from pin to pin in ohm."""
    return float(checked_twinax(twinax_length) * TWINAX.r_dc + 2 * CABLE_END_LENGTH * STRIPLINE.r_dc)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def fit_frequencies():
    """DC, a log decade below 100 MHz for the skin corner, then a linear grid to the top."""
    return np.concatenate([[0.0], np.geomspace(1e6, 100e6, 21)[:-1], np.arange(100e6, FIT_TOP + 1, FIT_STEP)])


def fit_network(route_length=None):
    """The part of the channel that is fitted: no coupling caps, and the delay line taken off at rp and rn."""
    route_length = route_length or route_size()
    f = fit_frequencies()
    chain = channel_abcd(f, route_length, coupling=False) @ line_abcd(f, delay_line(), -route_length)
    return abcd_to_network(f, chain), route_delay(route_length)


def cable_fit_frequencies():
    """As fit_frequencies, with the log part from 1 kHz for the junction's corner."""
    return np.concatenate([[0.0], np.geomspace(1e3, 100e6, 41)[:-1], np.arange(100e6, FIT_TOP + 1, FIT_STEP)])


def cable_fit_networks(twinax_length=None):
    """The cable's fitted parts in cascade order, and the delay of the line between the twinax and the receive end.

    The lossy twinax departs from its delay line's impedance below about
    30 MHz.  Left in the twinax's part, that step would reflect twice the
    line's delay ahead of time zero, so the junction goes to the receive end's
    part.  Neither part is passive alone, only the two together."""
    twinax_length = checked_twinax(twinax_length)
    f = cable_fit_frequencies()
    twinax = (line_abcd(f, TWINAX, twinax_length) @ junction_abcd(f, inverse=True)
              @ line_abcd(f, delay_line(TWINAX), -twinax_length))
    parts = {"cable_transmit_fit": abcd_to_network(f, cable_end_abcd(f)),
             "twinax_fit":         abcd_to_network(f, twinax),
             "cable_receive_fit":  abcd_to_network(f, junction_abcd(f) @ cable_end_abcd(f, receive=True))}
    return parts, twinax_delay(twinax_length)


def fit_cable(twinax_length=None):
    """Vector fits of the cable's parts by name, each with its network, and the twinax line's delay."""
    networks, delay = cable_fit_networks(twinax_length)
    parts = {}
    for name, network in networks.items():
        poles_real, poles_pairs = CABLE_POLES[name]
        vf, _ = fit(network, poles_real, poles_pairs, passive=False)
        parts[name] = (vf, network)
    return parts, delay


def fitted_s(vf, f):
    """S array (n, 4, 4) of a fit at the given frequencies."""
    return np.array([[vf.get_model_response(i, j, f) for j in range(4)] for i in range(4)]).transpose(2, 0, 1)


def cable_passivity_frequencies():
    """Where the joined cable is checked for gain: 10 Hz to twice the fitted band."""
    return np.concatenate([np.geomspace(10.0, 100e6, 71)[:-1], np.linspace(100e6, 2 * FIT_TOP, 3001)])


def cable_cascade(parts, f, twinax_length=None, delay=True):
    """The fitted parts joined as the cable subcircuits join them, with the delay line or without."""
    twinax_length = checked_twinax(twinax_length)
    missing = [name for name in CABLE_POLES if name not in parts]
    if missing:
        raise ChannelError(f"the cable's fit has no {', '.join(missing)}")
    frequency = skrf.Frequency.from_f(f, unit="hz")
    networks = [skrf.Network(frequency=frequency, s=fitted_s(parts[name][0], f), z0=Z0) for name in CABLE_POLES]
    if delay:
        networks.insert(2, abcd_to_network(f, line_abcd(f, delay_line(TWINAX), twinax_length)))
    whole = networks[0]
    for network in networks[1:]:
        whole = whole ** network
    return whole


def check_network(network):
    if not isinstance(network, skrf.Network):
        raise ChannelError(f"expected a scikit-rf Network, got {type(network).__name__}")
    if network.nports != 4:
        raise ChannelError(f"the channel needs 4 ports (tp, tn, rp, rn), this network has {network.nports}")
    if len(network.f) < 10 or np.any(np.diff(network.f) <= 0):
        raise ChannelError("the channel needs at least 10 frequencies in ascending order")
    if not np.all(np.isfinite(network.s)):
        raise ChannelError("the channel's S-parameters hold a value that is not finite")


def read_network(path):
    """A channel from a 4-port Touchstone file, checked before it is fitted."""
    path = Path(path)
    if not path.is_file():
        raise ChannelError(f"no Touchstone file at {path}")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise ChannelError(f"{path} is not a readable Touchstone file: {error}") from error
    check_network(network)
    return network


def fit(network, poles_real=FIT_POLES_REAL, poles_pairs=FIT_POLES_PAIRS, passive=True):
    """Vector fit of the 4-port, made passive where it is not; returns it and whether enforcement ran.

    The DC point is fitted, not enforced, because enforcing it on the constant
    term left a flat 0.05 error on S33.  A part that is passive only in
    cascade is fitted with passive cleared and checked in its cascade."""
    check_network(network)
    vf = VectorFitting(network)
    with warnings.catch_warnings(record=True) as caught:
        warnings.simplefilter("always")
        vf.vector_fit(n_poles_real=poles_real, n_poles_cmplx=poles_pairs, init_pole_spacing="lin", enforce_dc=False)
    unsettled = [str(warning.message) for warning in caught if "did not converge" in str(warning.message)]
    if unsettled:
        raise ChannelError(f"the vector fit did not settle: {unsettled[0]}")
    enforced = False
    if passive and not vf.is_passive():
        vf.passivity_enforce(n_samples=400, f_max=2 * network.f[-1])
        enforced = True
        if not vf.is_passive():
            raise ChannelError("the fitted channel is still not passive after enforcement")
    return vf, enforced


def fit_errors(vf, network):
    """Largest complex error of the fit in each kind of response, as magnitudes."""
    groups = {"through": [(2, 0), (3, 1), (0, 2), (1, 3)], "far_crosstalk": [(3, 0), (2, 1), (0, 3), (1, 2)],
              "transmit_reflection": [(0, 0), (1, 1), (0, 1), (1, 0)],
              "receive_reflection": [(2, 2), (3, 3), (2, 3), (3, 2)]}
    errors = {}
    for name, pairs in groups.items():
        errors[name] = max(np.max(np.abs(vf.get_model_response(i, j, network.f) - network.s[:, i, j]))
                           for i, j in pairs)
    return errors


# ----------------------------------------------------------------------------
# Subcircuit
# ----------------------------------------------------------------------------

def subcircuit_text(vf, delay, folder, generator):
    """The whole channel file: coupling caps, the fitted 4-port and the delay line."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    raw = folder / "channel_fit.sp"
    vf.write_spice_subcircuit_s(str(raw), fitted_model_name="channel_fit")
    fitted = [line for line in raw.read_text().splitlines() if not line.startswith("* ")]
    line = delay_line()
    common = 0.5 * (line.z_even - line.z_odd)
    td = f"td={delay * 1e12:.4f}p"
    rule = "* " + "=" * 76
    lines = [
        f"* generated by {generator} from the elbrx channel model, do not edit",
        rule,
        "* channel.sp   vector-fitted board channel with AC coupling",
        rule,
        "",
        ".subckt channel tp tn rp rn line_cm=0",
        "",
        "* loss, breakout and connector",
        "Xfit   tp   tn   bp   bn   channel_fit",
        "",
        "* route delay",
        "* Each leg's line has the odd-mode impedance and returns through a shared",
        "* line of (Zeven - Zodd)/2, which gives both modes their own impedance",
        "* at one velocity.",
        "* A transient that starts from given conditions (uic) takes the lines'",
        "* stored level from line_cm, the DC level of bp and bn, so the common mode",
        "* does not have to travel the route again.",
        f"Tdp    bp   rtx  ap   rrx  z0={line.z_odd:.4f}  {td}  rel=10  ic={{line_cm}}, 0, {{line_cm}}, 0",
        f"Tdn    bn   rtx  an   rrx  z0={line.z_odd:.4f}  {td}  rel=10  ic={{line_cm}}, 0, {{line_cm}}, 0",
        f"Tdc    rtx  0    rrx  0    z0={common:.4f}   {td}  rel=10",
        "* A lossless line ties its two ports' levels together but not to ground,",
        "* so the shared return floats at DC; these leak resistors anchor it and",
        "* are 10^5 times the return line's impedance.",
        "Rrtx   rtx  0    1meg",
        "Rrrx   rrx  0    1meg",
        "",
        "* coupling caps",
        "* They sit at the receive pins, so the slice alone sets the pins' DC level",
        "* and the fit's error at DC cannot pull it.",
        f"Ccp    ap   rp   {COUPLING_CAP:g}",
        f"Ccn    an   rn   {COUPLING_CAP:g}",
        "",
        ".ends channel",
        "",
        "* " + "-" * 4 + " fitted part, route delay removed " + "-" * 39,
        *fitted,
        "",
    ]
    return "\n".join(lines)


def fitted_text(vf, name, folder):
    """The fitted subcircuit as scikit-rf writes it, without its comment lines."""
    raw = Path(folder) / f"{name}.sp"
    vf.write_spice_subcircuit_s(str(raw), fitted_model_name=name)
    return [line for line in raw.read_text().splitlines() if not line.startswith("* ")]


def cable_subcircuit_text(parts, delay, folder, generator):
    """The whole cable file: both cascades and the three fitted parts."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    line = delay_line(TWINAX)
    common = 0.5 * (line.z_even - line.z_odd)
    td = f"td={delay * 1e12:.4f}p"
    rule = "* " + "=" * 76
    caps = [f"Ccp    pp   rp   {COUPLING_CAP:g}",
            f"Ccn    pn   rn   {COUPLING_CAP:g}"]
    titles = {"cable_transmit_fit": "transmit end, stripline and connector",
              "twinax_fit":         "twinax, its delay removed",
              "cable_receive_fit":  "junction, connector and stripline"}
    lines = [
        f"* generated by {generator} from the elbrx channel model, do not edit",
        rule,
        "* cable.sp   vector-fitted twinax cable with AC coupling",
        rule,
        "",
        ".subckt cable tp tn rp rn line_cm=0",
        "",
        "* transmit end and twinax loss",
        "Xtx    tp   tn   np   nn   cable_transmit_fit",
        "Xtwin  np   nn   bp   bn   twinax_fit",
        "",
        "* twinax delay",
        "* Odd-mode lines return through a shared line of (Zeven - Zodd)/2, as in",
        "* the board channel, and a uic start takes their stored level from line_cm.",
        f"Tdp    bp   rtx  ap   rrx  z0={line.z_odd:.4f}  {td}  rel=10  ic={{line_cm}}, 0, {{line_cm}}, 0",
        f"Tdn    bn   rtx  an   rrx  z0={line.z_odd:.4f}  {td}  rel=10  ic={{line_cm}}, 0, {{line_cm}}, 0",
        f"Tdc    rtx  0    rrx  0    z0={common:.4f}   {td}  rel=10",
        "* The shared return floats at DC without these leaks.",
        "Rrtx   rtx  0    1meg",
        "Rrrx   rrx  0    1meg",
        "",
        "* receive end",
        "* It holds the step from the delay line to the twinax's own impedance,",
        "* so the twinax's part and this one are passive only when joined.",
        "Xrx    ap   an   pp   pn   cable_receive_fit",
        "",
        "* coupling caps",
        *caps,
        "",
        ".ends cable",
        "",
        "",
        ".subckt cable_no_delay tp tn rp rn line_cm=0",
        "",
        "* The twinax's delay line is left out, so a deck that places this",
        f"* subcircuit must shift its window by {delay * 1e9:.4f} ns.  Only the echo between",
        "* the two ends is lost.  No line stores a level here, so line_cm is unused",
        "* and kept for the ports of channel.",
        "Xtx    tp   tn   np   nn   cable_transmit_fit",
        "Xtwin  np   nn   bp   bn   twinax_fit",
        "Xrx    bp   bn   pp   pn   cable_receive_fit",
        "",
        "* coupling caps",
        *caps,
        "",
        ".ends cable_no_delay",
    ]
    for name, title in titles.items():
        lines += ["", "* " + "-" * 4 + f" fitted {title} " + "-" * (64 - len(title)),
                  *fitted_text(parts[name][0], name, folder)]
    return "\n".join(lines + [""])


FITTED_PARTS = {"channel":        ("channel_fit",),
                "cable":          tuple(CABLE_POLES),
                "cable_no_delay": tuple(CABLE_POLES)}


def read_subcircuit(path, name="channel"):
    """Text of a channel subcircuit file, checked for the named subcircuit's ports and its fitted parts."""
    path = Path(path)
    if name not in FITTED_PARTS:
        raise ChannelError(f"no channel subcircuit is named {name!r}; the names are {', '.join(FITTED_PARTS)}")
    if not path.is_file():
        raise ChannelError(f"no channel subcircuit at {path}; run bench/make_channel.py")
    text = path.read_text()
    ports = re.compile(rf"(?im)^\.subckt\s+{name}\s+tp\s+tn\s+rp\s+rn(\s+line_cm=\S+)?\s*$")
    if not ports.search(text):
        raise ChannelError(f"{path} holds no '.subckt {name} tp tn rp rn'")
    for part in FITTED_PARTS[name]:
        if not re.search(rf"(?im)^\.subckt\s+{part}\s", text) or not re.search(rf"(?im)^\.ends\s+{part}\b", text):
            raise ChannelError(f"{path} holds no complete fitted part ({part})")
    if len(re.findall(r"(?im)^\.subckt", text)) != len(re.findall(r"(?im)^\.ends", text)):
        raise ChannelError(f"{path} is truncated: its .subckt and .ends lines do not pair")
    return text


# ----------------------------------------------------------------------------
# Pulse response
# ----------------------------------------------------------------------------

def pulse_points(amplitude, width, edge, start):
    """Trapezoid of the given width between 50% points; edge is its 20-80% time on a linear ramp."""
    ramp = edge / 0.6
    if width <= ramp or start < ramp / 2:
        raise ChannelError("the pulse is narrower than its edges or starts before time zero")
    return [(0.0, 0.0), (start - ramp / 2, 0.0), (start + ramp / 2, amplitude),
            (start + width - ramp / 2, amplitude), (start + width + ramp / 2, 0.0)]


def model_response(points, step, stop, route_length=None, pad=0.0, cable=False, delay=True):
    """Receive differential voltage for a differential source EMF, by inverse FFT of the model.

    With cable set, the length is the twinax's, and the twinax's delay is included unless delay is cleared."""
    window = 4 * stop
    n = int(round(window / step))
    t = np.arange(n) * step
    times, values = np.array(points, dtype=float).T
    source = np.interp(t, times, values)
    f = np.fft.rfftfreq(n, step)
    gain = np.zeros(f.shape, dtype=complex)

    # Leave out what lies above 100 GHz, where the loss is past 70 dB and the chain matrix loses precision
    inside = f <= 100e9
    gain[inside] = transfer(f[inside], route_length, pad, cable, delay)

    received = np.fft.irfft(np.fft.rfft(source) * gain, n)
    keep = t <= stop + step / 2
    return t[keep], received[keep]


def spice_response(points, step, stop, folder, channel_file, pad=0.0, subcircuit="channel"):
    """Same measurement in ngspice on the named channel subcircuit."""
    read_subcircuit(channel_file, subcircuit)

    def pwl(sign):
        return " ".join(f"{time:.6e} {sign * value / 2:.6e}" for time, value in points)

    pads = [f"Cpad{pin}  {pin}  0  {pad:.6e}" for pin in PORTS] if pad > 0 else []
    deck = "\n".join([
        "* channel pulse response",
        f'.include "{Path(channel_file).resolve()}"',
        f"Vsp   sp  0   pwl({pwl(1)})",
        f"Vsn   sn  0   pwl({pwl(-1)})",
        "Rsp   sp  tp  50",
        "Rsn   sn  tn  50",
        f"Xch   tp  tn  rp  rn  {subcircuit}",
        "Rlp   rp  0   50",
        "Rln   rn  0   50",
        *pads,
        f".tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "linearize v(rp) v(rn)",
        "let vd = v(rp) - v(rn)",
        "wrdata pulse.txt vd",
        ".endc",
        ".end",
        "",
    ])
    spice.run(deck, folder, name="pulse")
    table = spice.read_table(Path(folder) / "pulse.txt")
    if "vd" not in table:
        raise ChannelError("the pulse run wrote no vd column")
    return table["time"], table["vd"]


def spice_loss(folder, channel_file, points=8, top=8e9):
    """SDD21 loss in dB of the channel subcircuit from an ngspice AC run, 1 GHz steps up to top."""
    read_subcircuit(channel_file)
    deck = "\n".join([
        "* channel insertion loss",
        f'.include "{Path(channel_file).resolve()}"',
        "Vsp   sp  0   dc 0 ac 0.5",
        "Vsn   sn  0   dc 0 ac 0.5 180",
        "Rsp   sp  tp  50",
        "Rsn   sn  tn  50",
        "Xch   tp  tn  rp  rn  channel",
        "Rlp   rp  0   50",
        "Rln   rn  0   50",
        f".ac lin {points} {top / points:.6e} {top:.6e}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "let loss = -db(2 * (v(rp) - v(rn)))",
        "wrdata loss.txt loss",
        ".endc",
        ".end",
        "",
    ])
    spice.run(deck, folder, name="loss")
    table = spice.read_table(Path(folder) / "loss.txt")
    if "loss" not in table:
        raise ChannelError("the loss run wrote no loss column")
    return table["frequency"], table["loss"]


def spice_reflection(folder, channel_file, subcircuit="channel", points=20, low=10e6, high=20e9):
    """SDD22 of the named subcircuit from an ngspice AC run, looking into the receive pins with 50 ohm at tp and tn."""
    read_subcircuit(channel_file, subcircuit)
    deck = "\n".join([
        "* channel receive reflection",
        f'.include "{Path(channel_file).resolve()}"',
        "Vsp   sp  0   dc 0 ac 0.5",
        "Vsn   sn  0   dc 0 ac 0.5 180",
        "Rsp   sp  rp  50",
        "Rsn   sn  rn  50",
        f"Xch   tp  tn  rp  rn  {subcircuit}",
        "Rtp   tp  0   50",
        "Rtn   tn  0   50",
        f".ac dec {points} {low:.6e} {high:.6e}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "let reflection = 2 * (v(rp) - v(rn)) - 1",
        "let reflection_re = real(reflection)",
        "let reflection_im = imag(reflection)",
        "wrdata reflection.txt reflection_re reflection_im",
        ".endc",
        ".end",
        "",
    ])
    spice.run(deck, folder, name="reflection")
    table = spice.read_table(Path(folder) / "reflection.txt")
    if "reflection_re" not in table or "reflection_im" not in table:
        raise ChannelError("the reflection run wrote no reflection columns")
    return table["frequency"], table["reflection_re"] + 1j * table["reflection_im"]
