#!/usr/bin/env python3
# ============================================================================
# frontend_ac.py   front-end gain, peaking, compression and trim
# ============================================================================
import argparse
import concurrent.futures
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from elbrx import spice  # noqa: E402
from elbrx.model import blocks  # noqa: E402
from elbrx.model.frontend import LANE_PEAK, bits, compression, peaking, trim_bits  # noqa: E402,F401

POWER       = ("term_mw", "ctle_mw", "cml_mw", "bias_mw")
STAGE_CELLS = ["rx_term", "ctle", "ctle2", "cml_gain", "bias", "slicer", "squelch"]
PAIRS       = [(ctle, ctle2) for ctle in range(4) for ctle2 in range(4)]
KEPT_AT_SS  = [(ctle, ctle2) for ctle in (2, 3) for ctle2 in (1, 2, 3)]
DC_PAIR     = (0, 0)        # the peaking codes switch capacitors only
BOOST_HZ    = 8e9
PEAK_POINTS = 100           # a decade, 2.3% steps for the peak frequency
LANE_WIRE   = 10            # um, each link between the front-end blocks in the lane
WORKERS     = 2


class StageError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Figures of a response
# ----------------------------------------------------------------------------

def curve_figures(frequency, gain, at=BOOST_HZ):
    """DC gain in dB, boost at `at` over DC in dB and the peak frequency in GHz of one magnitude curve.

    The peak is the vertex of a parabola in dB on log frequency through the
    highest point and its two neighbours, so it moves smoothly between grid points.
    """
    dc, _, peak_ghz = peaking(frequency, gain)
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise StageError(f"the curve stops short of {at / 1e9:g} GHz")
    db = 20 * np.log10(np.asarray(gain, dtype=float))
    level = np.interp(np.log(at), np.log(frequency), db)
    top = int(np.argmax(db))
    if 0 < top < db.size - 1:
        x = np.log(frequency[top - 1:top + 2])
        a, b, _ = np.polyfit(x - x[1], db[top - 1:top + 2], 2)
        if a < 0:
            peak_ghz = float(frequency[top] * np.exp(-b / (2 * a)) / 1e9)
    return {"dc_db": dc, "boost_db": float(level - dc), "peak_ghz": peak_ghz}


def smallest_rise(boost):
    """Smallest step of the boost from one ctle2 code to the next, over every ctle code."""
    missing = [pair for pair in PAIRS if pair not in boost]
    if missing:
        raise StageError(f"no boost for code pair {missing[0]}")
    values = [boost[pair] for pair in PAIRS]
    if not np.all(np.isfinite(values)):
        raise StageError("a boost is not a number")
    return float(min(boost[(ctle, ctle2 + 1)] - boost[(ctle, ctle2)] for ctle in range(4) for ctle2 in range(3)))


def saturation_margin(vds, vdsat):
    """Worst of vds less vdsat over the two devices of a pair, in V."""
    vds, vdsat = np.asarray(vds, dtype=float), np.asarray(vdsat, dtype=float)
    if vds.shape != (2,) or vdsat.shape != (2,) or not (np.all(np.isfinite(vds)) and np.all(np.isfinite(vdsat))):
        raise StageError("a saturation margin needs a finite vds and vdsat for each of two devices")
    if np.any(vdsat <= 0):
        raise StageError("a vdsat is not positive")
    return float(np.min(vds - vdsat))


# ----------------------------------------------------------------------------
# Two-stage chain
# ----------------------------------------------------------------------------

def netlist_text():
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return (spice.ROOT / "netlist" / "cml_gain.sp").read_text()


def trim_pins(text):
    """The cml_gain's trim ports, those between outn and cal on its .subckt line."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(r"(?im)^\.subckt\s+cml_gain\s+(.*)$", joined)
    if not match:
        raise StageError("no cml_gain subcircuit in the netlist")
    ports = [port for port in match[1].split() if "=" not in port]
    if "outn" not in ports or "cal" not in ports or ports.index("cal") <= ports.index("outn") + 1:
        raise StageError("the cml_gain subcircuit line holds no trim ports between outn and cal")
    return ports[ports.index("outn") + 1:ports.index("cal")]


def stage_chain(name, ctle_code, ctle2_code, trims, loads=True, rails=("vdd",) * 4, lines=("ictle", "icml")):
    """Pins to slicers as in the lane: rx_term, ctle, ctle2 and cml_gain, trim and calibration off."""
    pk0, pk1 = bits(ctle_code, 2)
    pk2_0, pk2_1 = bits(ctle2_code, 2)
    term, ctle, ctle2, gain = rails
    zeros = " ".join(["0"] * trims)
    wire = f"{{{LANE_WIRE}*0.2f*cap_scale*wire_scale}}"
    text = (f"X{name}t {name}padp {name}padn {name}inp {name}inn {term} 0 rx_term\n"
            f"X{name}c {name}inp {name}inn {name}cp {name}cn {pk0} {pk1} 0 {lines[0]} {ctle} 0 ctle\n"
            f"X{name}c2 {name}cp {name}cn {name}c2p {name}c2n {pk2_0} {pk2_1} {lines[0]} {ctle2} 0 ctle2\n"
            f"X{name}g {name}c2p {name}c2n {name}op {name}on {zeros} 0 {lines[1]} {gain} 0 cml_gain\n")

    # links between the blocks, as rx_lane carries them
    text += "".join(f"C{name}w{net} {name}{net} 0 {wire}\n" for net in ("cp", "cn", "c2p", "c2n"))
    if loads:
        text += blocks.slicer_load(name, f"{name}op", f"{name}on") + blocks.squelch_load(name)
    return text


def pair_name(pair):
    return f"p{pair[0]}{pair[1]}"


def stage_ac_deck(corner, trims):
    body = blocks.supplies()
    control = f"ac dec {PEAK_POINTS} {blocks.AC_LOW:g} {blocks.AC_HIGH:g}\n"
    vectors = []
    for pair in PAIRS:
        name = pair_name(pair)
        body += stage_chain(name, *pair, trims) + blocks.ac_pins(name)
        control += (f"let {name}_fe = mag((v({name}op)-v({name}on))/(v({name}padp)-v({name}padn)))\n"
                    f"let {name}_c2 = mag((v({name}c2p)-v({name}c2n))/(v({name}cp)-v({name}cn)))\n")
        vectors += [f"{name}_fe", f"{name}_c2"]
    control += "wrdata ac.txt " + " ".join(vectors) + "\n"
    return blocks.deck("two-stage front-end ac", corner, body, control, cells=STAGE_CELLS)


def stage_noise_deck(corner, trims, pair):
    body = blocks.supplies() + stage_chain("n", *pair, trims) + blocks.ac_pins("n")
    control = (f"noise v(nop,non) Vnp dec {blocks.NOISE_POINTS} {blocks.AC_LOW:g} {blocks.AC_HIGH:g}\n"
               "setplot noise2\n"
               "print onoise_total\n")
    return blocks.deck("two-stage front-end noise", corner, body, control, cells=STAGE_CELLS,
                       options=blocks.NOISE_SOLVER)


def stage_sweep_deck(corner, trims):
    """DC transfer from the pins, slicers and squelch left off as they draw no DC current."""
    body = blocks.supplies() + stage_chain("w", *DC_PAIR, trims, loads=False) + (
        "Vwcm wcm 0 {0.45*vdd/0.7}\n"
        "Vwd wd 0 0\n"
        "Bwp wsp 0 v=v(wcm)+v(wd)/2\n"
        "Bwn wsn 0 v=v(wcm)-v(wd)/2\n"
        "Rwp wsp wpadp 50\nRwn wsn wpadn 50\n")
    control = ("dc Vwd -0.8 0.8 0.005\n"
               "let xin = v(wpadp)-v(wpadn)\nlet xstage = v(wcp)-v(wcn)\nlet xgain = v(wc2p)-v(wc2n)\n"
               "let yout = v(wop)-v(won)\n"
               "wrdata sweep.txt xin xstage xgain yout\n")
    return blocks.deck("two-stage front-end sweep", corner, body, control,
                       cells=["rx_term", "ctle", "ctle2", "cml_gain", "bias"], options="")


def stage_op_deck(corner, trims):
    """Operating point of the lane chain with ctle2 on its own rail."""
    body = (blocks.supplies() + "Vwcm wcm 0 {0.45*vdd/0.7}\nVp2 vddc2 0 {vdd}\n" + blocks.held_pins("p")
            + stage_chain("p", *DC_PAIR, trims, loads=False, rails=("vdd", "vdd", "vddc2", "vdd")))
    control = ("op\n"
               "let ctle2_mw = -1e3*i(Vp2)*v(vddc2)\n"
               "let ctle2_in_cm = (v(pcp)+v(pcn))/2\n"
               "let ctle2_out_cm = (v(pc2p)+v(pc2n))/2\n"
               "let cml_tail_vds_p = v(xpg.sp)\nlet cml_tail_vds_n = v(xpg.sn)\n"
               "let tail_vds_p = v(xpc2.sp)\nlet tail_vds_n = v(xpc2.sn)\n"
               "let tail_vdsat_p = @n.xpc2.ntp[vdssat]\nlet tail_vdsat_n = @n.xpc2.ntn[vdssat]\n"
               "let pair_vds_p = v(pc2n)-v(xpc2.sp)\nlet pair_vds_n = v(pc2p)-v(xpc2.sn)\n"
               "let pair_vdsat_p = @n.xpc2.nip[vdssat]\nlet pair_vdsat_n = @n.xpc2.nin[vdssat]\n"
               "print ctle2_mw ctle2_in_cm ctle2_out_cm cml_tail_vds_p cml_tail_vds_n tail_vds_p tail_vds_n"
               " tail_vdsat_p tail_vdsat_n pair_vds_p pair_vds_n pair_vdsat_p pair_vdsat_n\n")
    return blocks.deck("two-stage front-end operating point", corner, body, control,
                       cells=["rx_term", "ctle", "ctle2", "cml_gain", "bias"])


# ----------------------------------------------------------------------------
# Two-stage runs
# ----------------------------------------------------------------------------

def stage_ac(folder, corner, trims):
    spice.run(stage_ac_deck(corner, trims), folder, "ac")
    table = spice.read_table(Path(folder) / "ac.txt")
    result = {}
    for pair in PAIRS:
        name = pair_name(pair)
        result[pair] = {"front_end": curve_figures(table["frequency"], table[f"{name}_fe"]),
                        "ctle2": curve_figures(table["frequency"], table[f"{name}_c2"])}
    return result


def stage_noise(folder, corner, trims, pair):
    log = spice.run(stage_noise_deck(corner, trims, pair), folder, f"noise_{pair_name(pair)}")
    noise = spice.measures(log).get("onoise_total")
    if noise is None or not 0 < noise < 0.1:
        raise StageError(f"front-end noise {noise} V at pair {pair} is missing or not plausible")
    return noise


def stage_sweep(folder, corner, trims):
    spice.run(stage_sweep_deck(corner, trims), folder, "sweep")
    return spice.read_table(Path(folder) / "sweep.txt")


def stage_op(folder, corner, trims):
    found = spice.measures(spice.run(stage_op_deck(corner, trims), folder, "op"))
    names = ["ctle2_mw", "ctle2_in_cm", "ctle2_out_cm", "cml_tail_vds_p", "cml_tail_vds_n", "tail_vds_p", "tail_vds_n",
             "tail_vdsat_p", "tail_vdsat_n", "pair_vds_p", "pair_vds_n", "pair_vdsat_p", "pair_vdsat_n"]
    missing = [name for name in names if name not in found]
    if missing:
        raise StageError(f"the operating-point run printed no {', '.join(missing[:3])}")
    return found


def two_stage(folder, corner, workers=WORKERS):
    """Every two-stage run of one corner, side by side on `workers` ngspice runs."""
    folder = Path(folder)
    os.environ.setdefault("SPICE_USERINIT_DIR", spice.spiceinit_folder())
    trims = len(trim_pins(netlist_text()))
    tasks = {"ac": lambda: stage_ac(folder / "ac", corner, trims),
             "sweep": lambda: stage_sweep(folder / "sweep", corner, trims),
             "op": lambda: stage_op(folder / "op", corner, trims)}
    for pair in PAIRS:
        tasks[pair] = lambda pair=pair: stage_noise(folder / "noise", corner, trims, pair)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {key: pool.submit(task) for key, task in tasks.items()}
        results = {key: future.result() for key, future in futures.items()}
    results["noise"] = {pair: results.pop(pair) for pair in PAIRS}
    return results


def report_two_stage(results):
    ac, noise, sweep, op = results["ac"], results["noise"], results["sweep"], results["op"]

    # the code-pair table
    print("# pair  fe_dc_db  fe_boost_db  fe_peak_ghz  ctle2_dc_db  ctle2_boost_db  noise_mv")
    for pair in PAIRS:
        fe, stage = ac[pair]["front_end"], ac[pair]["ctle2"]
        print(f"# {pair[0]},{pair[1]}  {fe['dc_db']:8.2f}  {fe['boost_db']:11.2f}  {fe['peak_ghz']:11.2f}"
              f"  {stage['dc_db']:11.2f}  {stage['boost_db']:14.2f}  {1e3 * noise[pair]:8.3f}")
    for pair in PAIRS:
        suffix = pair_name(pair)
        for key in ("dc_db", "boost_db", "peak_ghz"):
            print(f"fe_{key}_{suffix} = {ac[pair]['front_end'][key]:.2f}")
        print(f"ctle2_dc_db_{suffix} = {ac[pair]['ctle2']['dc_db']:.2f}")
        print(f"ctle2_boost_db_{suffix} = {ac[pair]['ctle2']['boost_db']:.2f}")
        print(f"fe_noise_mv_{suffix} = {1e3 * noise[pair]:.3f}")

    # ladder figures
    boost = {pair: ac[pair]["front_end"]["boost_db"] for pair in PAIRS}
    kept = [ac[pair]["front_end"]["peak_ghz"] for pair in KEPT_AT_SS]
    print(f"fe_boost_top_db = {boost[(3, 3)]:.2f}")
    print(f"ctle2_boost_rise_min_db = {smallest_rise(boost):.2f}")
    print(f"fe_peak_kept_min_ghz = {min(kept):.2f}")
    print(f"fe_peak_max_ghz = {max(ac[pair]['front_end']['peak_ghz'] for pair in PAIRS):.2f}")
    print(f"fe_noise_max_mv = {1e3 * max(noise.values()):.3f}")

    # compression, power and headroom
    print(f"two_stage_compression_pct = {compression(sweep['xin'], sweep['yout']):.2f}")
    print(f"after_ctle_compression_pct = {compression(sweep['xstage'], sweep['yout']):.2f}")
    print(f"cml_compression_pct = {compression(sweep['xgain'], sweep['yout']):.2f}")
    print(f"ctle2_mw = {op['ctle2_mw']:.3f}")
    print(f"ctle2_in_cm = {op['ctle2_in_cm']:.3f}")
    print(f"ctle2_out_cm = {op['ctle2_out_cm']:.3f}")
    print(f"cml_in_cm = {op['ctle2_out_cm']:.3f}")
    print(f"cml_tail_vds = {min(op['cml_tail_vds_p'], op['cml_tail_vds_n']):.3f}")
    for side in "pn":
        print(f"tail_vds_{side} = {op[f'tail_vds_{side}']:.3f}")
        print(f"tail_vdsat_{side} = {op[f'tail_vdsat_{side}']:.3f}")
    for part in ("tail", "pair"):
        margin = saturation_margin([op[f"{part}_vds_p"], op[f"{part}_vds_n"]],
                                   [op[f"{part}_vdsat_p"], op[f"{part}_vdsat_n"]])
        print(f"{part}_margin_v = {margin:.3f}")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="front-end figures from the model's block runs")
    parser.add_argument("--corner", default=spice.current_corner())
    parser.add_argument("--folder", default=None)
    parser.add_argument("--workers", type=int, default=WORKERS)
    arguments = parser.parse_args()
    folder = Path(arguments.folder or (spice.ROOT / "build" / "frontend_ac" / arguments.corner))

    # gain from the pins at each peaking code
    ac = blocks.frontend_ac(folder / "ac", arguments.corner)
    frequency = ac["frequency_hz"]
    for peak in range(4):
        for stage, name in (("ctle", "ct"), ("fe", "fe")):
            gain = np.hypot(ac[f"k{peak}_{name}_re"], ac[f"k{peak}_{name}_im"])
            dc, top, ghz = peaking(frequency, gain)
            boost = 20 * np.log10(np.interp(8e9, frequency, gain)) - dc
            suffix = "" if peak == LANE_PEAK else f"_code{peak}"
            print(f"{stage}_dc_db{suffix} = {dc:.2f}")
            print(f"{stage}_peak_db{suffix} = {top - dc:.2f}")
            print(f"{stage}_peak_ghz{suffix} = {ghz:.2f}")
            print(f"{stage}_boost_8ghz_db{suffix} = {boost:.2f}")
    print(f"fe_noise_mv = {1e3 * blocks.frontend_noise(folder / 'noise', arguments.corner):.3f}")

    # cml_gain transfer and calibration null
    sweep = blocks.frontend_sweep(folder / "sweep", arguments.corner)
    print(f"compression_pct = {compression(sweep['ctle_v'], sweep['out_v']):.2f}")
    print(f"chain_compression_pct = {compression(sweep['pin_v'], sweep['out_v']):.2f}")
    print(f"cal_null_mv = {1e3 * np.max(np.abs(sweep['null_v'])):.3f}")

    # trim and power
    found = blocks.frontend_dc(folder / "dc", arguments.corner)
    values, trim = np.array(found["trim_values"]), np.array(found["trim_mv"])
    print(f"trim_step_mv = {np.polyfit(values, trim, 1)[0]:.3f}")
    print(f"trim_top_mv = {trim.max():.2f}")
    print(f"trim_bottom_mv = {-trim.min():.2f}")
    print(f"trim_zero_mv = {abs(trim[values == 0][0]):.3f}")
    for name in POWER:
        print(f"{name} = {found['power_mw'][name]:.3f}")
    print(f"ctle_cm = {found['ctle_cm_v']:.3f}")
    print(f"cml_cm = {found['cml_cm_v']:.3f}")
    print(f"fe_power_mw = {sum(found['power_mw'][name] for name in POWER):.3f}")

    # second stage at every code pair
    report_two_stage(two_stage(folder / "two_stage", arguments.corner, arguments.workers))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, blocks.BlockError, StageError, ValueError) as error:
        print(f"front-end bench failed: {error}", file=sys.stderr)
        sys.exit(1)
