#!/usr/bin/env python3
# ============================================================================
# frontend_ac.py   front-end gain, peaking, compression and trim
# ============================================================================
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from elbrx import spice  # noqa: E402

CELLS = ["rx_term", "ctle", "cml_gain", "bias", "slicer"]
LANE_CODE = 3
TRIM_VALUES = [-31, -16, -1, 0, 1, 16, 31]
OUTPUT_LIMIT = 0.25


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

def bits(code, width):
    """Supply nets of an unsigned code, least significant bit first."""
    if not 0 <= code < (1 << width):
        raise ValueError(f"code {code} does not fit in {width} bits")
    return ["vdd" if (code >> k) & 1 else "0" for k in range(width)]


def trim_bits(value):
    """Supply nets of a sign-magnitude front-end trim, t0 first and the sign in t5."""
    if not -31 <= value <= 31:
        raise ValueError(f"trim {value} is outside -31..31")
    return bits(abs(value), 5) + ["vdd" if value < 0 else "0"]


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def common():
    return ("Vdd vdd 0 {vdd}\n"
            "Iref vdd iref 20u\n"
            "Xbias iref ictle icml islc isq vdd 0 bias\n")


def slicer_load(name, outp, outn, ibias="islc", vdd="vdd"):
    """Eight slicers on one cml_gain output, clocks low and codes zero."""
    zeros = " ".join(["0"] * 9)
    return "".join(f"X{name}s{k} {outp} {outn} 0 {zeros} {name}q{k} {name}r{k} {ibias} {vdd} 0 slicer\n"
                   for k in range(8))


def chain(name, pk, trim=0, cal_fe=0, cal_slc=0, supplies=("vdd", "vdd", "vdd"), lines=("ictle", "icml")):
    """Pins to slicers: rx_term, ctle, cml_gain and eight slicers."""
    pk0, pk1 = bits(pk, 2)
    trim_nets = " ".join(trim_bits(trim))
    fe = "vdd" if cal_fe else "0"
    slc = "vdd" if cal_slc else "0"
    term, ctle, gain = supplies
    return (f"X{name}t {name}padp {name}padn {name}inp {name}inn {term} 0 rx_term\n"
            f"X{name}c {name}inp {name}inn {name}cp {name}cn {pk0} {pk1} {fe} {lines[0]} {ctle} 0 ctle\n"
            f"X{name}g {name}cp {name}cn {name}op {name}on {trim_nets} {slc} {lines[1]} {gain} 0 cml_gain\n"
            + slicer_load(name, f"{name}op", f"{name}on"))


def ac_pins(name):
    """Differential drive of the pins from 50 ohm a side through the board capacitors."""
    return (f"V{name}p {name}sp 0 dc 0 ac 0.5\n"
            f"R{name}p {name}sp {name}bp 50\n"
            f"C{name}p {name}bp {name}padp 100n\n"
            f"V{name}n {name}sn 0 dc 0 ac 0.5 180\n"
            f"R{name}n {name}sn {name}bn 50\n"
            f"C{name}n {name}bn {name}padn 100n\n")


def deck(title, corner, body, control):
    return (f"* {title}\n{spice.header(corner)}{spice.netlist(CELLS)}{body}"
            f".control\nset wr_singlescale\nset wr_vecnames\n{control}.endc\n.end\n")


# ----------------------------------------------------------------------------
# AC gain at each peaking code
# ----------------------------------------------------------------------------

def ac_deck(corner):
    body = common() + "".join(chain(f"k{pk}", pk) + ac_pins(f"k{pk}") for pk in range(4))
    control = "ac dec 50 10meg 30g\n"
    for pk in range(4):
        control += (f"let ctle{pk} = mag((v(k{pk}cp)-v(k{pk}cn))/(v(k{pk}inp)-v(k{pk}inn)))\n"
                    f"let fe{pk} = mag((v(k{pk}op)-v(k{pk}on))/(v(k{pk}inp)-v(k{pk}inn)))\n")
    control += "wrdata ac.txt " + " ".join(f"ctle{pk} fe{pk}" for pk in range(4)) + "\n"
    return deck("front-end ac", corner, body, control)


def peaking(frequency, gain):
    """Low-frequency gain and peak gain in dB, and the peak frequency in GHz, of one magnitude curve."""
    frequency = np.asarray(frequency, float)
    gain = np.asarray(gain, float)
    if frequency.size < 3 or frequency.size != gain.size:
        raise ValueError("gain curve is too short or unequal to its frequencies")
    if not np.all(np.isfinite(gain)) or np.any(gain <= 0):
        raise ValueError("gain curve holds a value that is not a positive number")
    if not np.all(np.diff(frequency) > 0):
        raise ValueError("frequencies must rise")
    db = 20 * np.log10(gain)
    top = int(np.argmax(db))
    return db[0], db[top], frequency[top] / 1e9


# ----------------------------------------------------------------------------
# DC transfer, calibration null, trim and power
# ----------------------------------------------------------------------------

def sweep_deck(corner):
    """The lane chain and a chain in slicer calibration, driven by one swept differential source."""
    body = common() + chain("w", LANE_CODE) + chain("z", LANE_CODE, cal_slc=1) + (
        "Vwcm wcm 0 {0.45*vdd/0.7}\n"
        "Vwd wd 0 0\n"
        "Bwp wsp 0 v=v(wcm)+v(wd)/2\n"
        "Bwn wsn 0 v=v(wcm)-v(wd)/2\n"
        "Rwp wsp wpadp 50\nRwn wsn wpadn 50\n"
        "Rzp wsp zpadp 50\nRzn wsn zpadn 50\n")
    control = ("dc Vwd -0.8 0.8 0.01\n"
               "let xin = v(wcp)-v(wcn)\nlet yout = v(wop)-v(won)\nlet null = v(zop)-v(zon)\n"
               "wrdata sweep.txt xin yout null\n")
    return deck("front-end sweep", corner, body, control)


def trim_deck(corner):
    """One quiet chain for each trim value, and one chain with the supply split by block."""
    body = common() + "Vwcm wcm 0 {0.45*vdd/0.7}\n"
    for index, value in enumerate(TRIM_VALUES):
        body += chain(f"t{index}", LANE_CODE, trim=value)
        body += f"Rt{index}p t{index}padp wcm 50\nRt{index}n t{index}padn wcm 50\n"
    body += ("Vpt vddt 0 {vdd}\nVpc vddc 0 {vdd}\nVpg vddg 0 {vdd}\nVpb vddb 0 {vdd}\n"
             "Ipref vddb piref 20u\n"
             "Xpbias piref pictle picml pislc pisq vddb 0 bias\n"
             "Rppp ppadp wcm 50\nRppn ppadn wcm 50\n"
             + chain("p", LANE_CODE, supplies=("vddt", "vddc", "vddg"), lines=("pictle", "picml")))
    control = "op\n"
    control += "".join(f"let trim{index} = v(t{index}op)-v(t{index}on)\n" for index in range(len(TRIM_VALUES)))
    control += ("let term_mw = -1e3*i(Vpt)*v(vddt)\nlet ctle_mw = -1e3*i(Vpc)*v(vddc)\n"
                "let cml_mw = -1e3*i(Vpg)*v(vddg)\nlet bias_mw = -1e3*i(Vpb)*v(vddb)\n"
                "let ctle_cm = (v(pcp)+v(pcn))/2\nlet cml_cm = (v(pop)+v(pon))/2\n"
                "print " + " ".join(f"trim{index}" for index in range(len(TRIM_VALUES)))
                + " term_mw ctle_mw cml_mw bias_mw ctle_cm cml_cm\n")
    return deck("front-end trim", corner, body, control)


def compression(x, y, limit=OUTPUT_LIMIT):
    """Worst compression in percent where the output reaches +limit and -limit, against the slope at zero."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if x.size < 5 or x.size != y.size or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("transfer curve is too short, unequal or not numeric")
    order = np.argsort(x)
    x, y = x[order], y[order]
    zero = int(np.argmin(np.abs(x)))
    if zero == 0 or zero == x.size - 1:
        raise ValueError("transfer curve does not straddle zero input")
    slope = (y[zero + 1] - y[zero - 1]) / (x[zero + 1] - x[zero - 1])
    if slope <= 0:
        raise ValueError("transfer curve does not rise through zero")
    if not np.all(np.diff(y) > 0):
        raise ValueError("transfer curve is not monotonic")
    worst = None
    for target in (limit, -limit):
        if not y[0] <= target <= y[-1]:
            raise ValueError(f"output never reaches {target * 1e3:.0f} mV")
        loss = 100 * (1 - target / (slope * np.interp(target, y, x)))
        worst = loss if worst is None else max(worst, loss)
    return worst


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.current_corner())
    parser.add_argument("--folder", default=None)
    args = parser.parse_args()
    folder = Path(args.folder or (spice.ROOT / "build" / "frontend_ac" / args.corner))

    spice.run(ac_deck(args.corner), folder / "ac", "ac")
    table = spice.read_table(folder / "ac" / "ac.txt")
    for pk in range(4):
        for stage in ("ctle", "fe"):
            dc, peak, ghz = peaking(table["frequency"], table[f"{stage}{pk}"])
            boost = 20 * np.log10(np.interp(8e9, table["frequency"], table[f"{stage}{pk}"])) - dc
            suffix = "" if pk == LANE_CODE else f"_code{pk}"
            print(f"{stage}_dc_db{suffix} = {dc:.2f}")
            print(f"{stage}_peak_db{suffix} = {peak - dc:.2f}")
            print(f"{stage}_peak_ghz{suffix} = {ghz:.2f}")
            print(f"{stage}_boost_8ghz_db{suffix} = {boost:.2f}")

    spice.run(sweep_deck(args.corner), folder / "sweep", "sweep")
    curve = spice.read_table(folder / "sweep" / "sweep.txt")
    print(f"compression_pct = {compression(curve['xin'], curve['yout']):.2f}")
    print(f"cal_null_mv = {1e3 * np.max(np.abs(curve['null'])):.3f}")

    found = spice.measures(spice.run(trim_deck(args.corner), folder / "trim", "trim"))
    trim = 1e3 * np.array([found[f"trim{index}"] for index in range(len(TRIM_VALUES))])
    print(f"trim_step_mv = {np.polyfit(TRIM_VALUES, trim, 1)[0]:.3f}")
    print(f"trim_top_mv = {trim.max():.2f}")
    print(f"trim_bottom_mv = {-trim.min():.2f}")
    print(f"trim_zero_mv = {abs(trim[TRIM_VALUES.index(0)]):.3f}")
    for name in ("term_mw", "ctle_mw", "cml_mw", "bias_mw", "ctle_cm", "cml_cm"):
        print(f"{name} = {found[name]:.3f}")
    print(f"fe_power_mw = {sum(found[name] for name in ('term_mw', 'ctle_mw', 'cml_mw', 'bias_mw')):.3f}")


if __name__ == "__main__":
    main()
