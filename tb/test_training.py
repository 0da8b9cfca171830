# ============================================================================
# test_training.py   training and OOB on the line, model closed around the logic
# ============================================================================
import cocotb
from cocotb.triggers import FallingEdge, Timer, ValueChange

import harness as h
import loop
from harness import case
from elbrx import logic
from elbrx.model import build
from elbrx.model.slice import SliceModel

SEED           = 1              # mismatch seed of the nominal part
LIMIT_US       = 20.0           # training time allowed from reset release
THRESHOLD_MV   = 6.0
RUN_US         = 40.0           # length of the cases that must never train
FE_SIGMA_MV    = 30.0           # front-end offset sigma at the slicer inputs
BURST_S        = 106.7e-9
SPACING_S      = (425e-9, 1065e-9)
OOB_START_S    = 6e-6
OFFSET_LIMIT_V = 0.49           # largest input-pair offset that the model takes
WAIT_STAGE     = 6              # the sequencer waits for data once calibration is done
CALIBRATE_CKW  = 8000           # every calibration stage's time-out, with room to spare
PEAK_STAGE     = 11             # the peaking selection, between the two level passes
EYE_SHARE      = 0.95           # least share of the widest pair's eye that the rung kept must give
EYE_MV         = 40.0           # the specification's eye height at the slicer inputs
DECADES        = 0.5            # error-rate estimate of the rung kept, at most this far above the best pair's
PAIRS          = 16             # ctle_peak + 4 * ctle2_peak
COUNTING       = 2              # the selection's trial step that counts
PEAK_SYMBOLS   = 1024           # top-level symbols that a trial counts
FRONT_LARGE_MV = 170.0          # front-end offset at the slicer inputs beyond the 6-bit trim's reach
# parameter sets of the model at other corners and on the cable, written by make tb-params
CORNER_PARAMS  = {"ss": "model_ss.toml", "ff": "model_ff.toml", "crossing": "model_ss_passives_low.toml",
                  "tt_cable": "model_tt_cable.toml", "ss_cable": "model_ss_cable.toml",
                  "ff_cable": "model_ff_cable.toml"}


# ----------------------------------------------------------------------------
# Training run
# ----------------------------------------------------------------------------

class Run:
    """One part on one line: the model, the loop and the figures after training."""

    def __init__(self, dut, options, line_spec=None, offsets=None, seed=SEED, swappable=False):
        self.dut = dut
        self.options = options
        self.params = loop.load(options["params"])
        self.settings = loop.nominal(self.params)
        self.offsets = loop.part_offsets(seed, offsets)
        self.model = SliceModel(self.params, self.offsets, loop.line(line_spec), noise_seed=loop.NOISE_SEED)
        if swappable:
            # a part whose line or offsets a case changes in mid-training
            behind = PartBehindLoop()
            behind.part = self.model
            self.model = behind
        self.release = None
        self.loop = None
        self.recorder = None

    async def swap(self, line_spec=None, offsets=None):
        """The part behind the loop becomes one with this line and these offsets from the next CKW edge."""
        await h.ckw_cycles(self.dut, 1)
        part = SliceModel(self.params, offsets or self.offsets, loop.line(line_spec), noise_seed=loop.NOISE_SEED)
        self.model.following = (part, h.now_ps() * 1e-12)
        self.loop.flush()

    async def start(self, mode=None):
        dut = self.dut
        h.idle_inputs(dut)
        dut.rst_n.value = 0
        await h.start_clocks(dut)
        self.loop = loop.Loop(dut, self.model)
        self.release = await h.reset(dut)
        if self.options.get("record"):
            self.recorder = h.Recorder(dut, self.options["record"], int(self.options.get("record_every", 8)),
                                       self.readings())
            self.recorder.start()
        await h.ckw_cycles(dut, 17)
        await h.write_firmware_registers(dut, self.options)
        await loop.program(self.dut, self.settings)
        if mode is not None:
            control = await h.read(dut, h.CONTROL)
            await h.write(dut, h.CONTROL, (control & ~0x3E0) | (mode[0] << 5) | (mode[1] << 6))

    async def train(self, limit_us=LIMIT_US):
        await loop.until(self.dut, lambda: self.loop.trained_at is not None, int(limit_us * 500))
        figures = await self.figures()
        if self.recorder is not None:
            self.recorder.save(release_ps=self.release, trained_ps=self.loop.trained_at, figures=figures)
        return figures

    def readings(self):
        """Stage, codes, thresholds, level estimates and the model's levels, in mV through the part's own curve."""
        dut, model = self.dut, self.model

        def thresholds():
            return [model.threshold_mv(k, code) for k, code in enumerate(h.codes(int(dut.thr_code.value)))]

        def estimates():
            # each estimate counts from its error slicer's zero code, and that slicer stops at the DAC's ends
            zero, word, found = h.codes(int(dut.train.zero.value)), int(dut.train.estimate.value), []
            for level in range(8):
                error = 4 * (level // 4) + 3
                code = zero[error] + h.signed(word >> (10 * level), 10)
                found.append(model.threshold_mv(error, min(max(code, -256), 255)))
            return found

        def levels():
            until = self.loop.cycle_start()
            return model.levels_mv(0, until) + model.levels_mv(1, until)

        return {"stage": lambda: int(dut.train.state.value), "thr_code": lambda: h.codes(int(dut.thr_code.value)),
                "threshold_mv": thresholds, "estimate_mv": estimates, "levels_mv": levels}

    async def figures(self):
        dut = self.dut
        codes = h.codes(int(dut.thr_code.value))
        word = await h.read(dut, h.STATUS)
        trims = h.trims(await h.read(dut, h.TRIMS))
        control = h.control(await h.read(dut, h.CONTROL))
        zero = [h.signed(await h.read(dut, h.SLICER + 4 * k) >> 16, 9) for k in range(8)]
        worst, errors = loop.threshold_error(self.model, codes, self.loop.cycle_start())
        trained_at = self.loop.trained_at
        return {
            "thr_code": codes,
            "zero_code": zero,
            "fe_trim": int(dut.fe_trim.value),
            "sq_trim": int(dut.sq_trim.value),
            "ctle_peak": trims["ctle_peak"],
            "ctle2_peak": trims["ctle2_peak"],
            "rung": trims["rung"],
            "first_rung": control["first_rung"],
            "peak_fail": trims["peak_fail"],
            "peak_timeout": trims["peak_timeout"],
            "status": word,
            "state": h.status(word),
            "trained": bool(int(dut.trained.value)),
            "threshold_error_mv": round(worst, 3),
            "threshold_errors_mv": errors,
            "training_us": None if trained_at is None else round((trained_at - self.release) / 1e6, 3),
            "oob_reports": [klass for _, klass in self.loop.reports],
            "settings": self.settings,
        }


def good_training(figures, limit_us=LIMIT_US):
    assert figures["trained"], f"not trained; status {figures['state']}"
    assert figures["training_us"] <= limit_us, f"trained in {figures['training_us']} us"
    assert figures["threshold_error_mv"] <= THRESHOLD_MV, \
        f"threshold {figures['threshold_error_mv']} mV from its midpoint: {figures['threshold_errors_mv']}"


def inner_centre(model, until=None):
    """Mean of the two inner levels over both phases, mV: what the front-end trim centres."""
    return sum(model.levels_mv(phase, until)[1] + model.levels_mv(phase, until)[2] for phase in (0, 1)) / 4


def front_offset_volts(options, target_mv):
    """ctle offset that moves the inner levels at the slicer inputs by target_mv, trim at zero."""
    params = loop.load(options["params"])
    shifts = []
    for ctle in (0.0, 0.02):
        offsets = loop.part_offsets(0, {"ctle": ctle})
        model = SliceModel(params, offsets, loop.line({"kind": "data"}), noise_seed=loop.NOISE_SEED)
        model.ck2g(0.0, loop.Controls(thr_code=[0] * 8, fe_trim=0, sq_trim=32, sq_ref=2, cal_slc=False,
                                      cal_fe=False, cal_sq=False,
                                      **loop.pair_peaking(params["frontend"]["lane_peak"])))
        shifts.append(inner_centre(model))
    return target_mv * 0.02 / (shifts[1] - shifts[0])


def oob_bursts(start, klass, count=6):
    return [(start + n * SPACING_S[klass], start + n * SPACING_S[klass] + BURST_S) for n in range(count)]


# ----------------------------------------------------------------------------
# Training cases
# ----------------------------------------------------------------------------

@case
async def nominal_training_meets_thresholds(dut, options, figures):
    run = Run(dut, options, {"kind": "data"})
    await run.start()
    figures.update(await run.train())
    good_training(figures)


@case
async def training_run(dut, options, figures):
    """The part, line and offsets that elbrx.logic.train() asks for."""
    run = Run(dut, options, options.get("line"), options.get("offsets"), options.get("seed", SEED))
    await run.start()
    figures.update(await run.train(LIMIT_US * 2))
    figures["run_us"] = LIMIT_US * 2
    good_training(figures)


class PartBehindLoop:
    """The model of the part under calibration, swapped between parts while the loop runs on.

    The loop runs the model ahead of the simulator, so a swap names the CKW
    edge after which the next part takes over, rather than taking effect when
    made, and has the loop decide again from that edge.
    """

    def __init__(self):
        self.part = None
        self.following = None          # (model, model time in s after which it takes over)

    def at(self, time):
        if self.following is not None and time > self.following[1]:
            self.part, self.following = self.following[0], None
        return self.part

    def ck2g(self, time, controls):
        return self.at(time).ck2g(time, controls)

    def ck2g_cycles(self, times, controls):
        part = self.at(times[0])
        if self.following is not None and times[-1] > self.following[1]:
            raise RuntimeError("the loop's cycles straddle the hand-over to the next part")
        return part.ck2g_cycles(times, controls)

    def checkpoint(self):
        return self.part, self.following, self.part.checkpoint()

    def restore(self, token):
        # A hand-over made while the loop ran ahead is undone with it; one named since is kept.
        part, following, state = token
        if self.part is not part:
            self.part, self.following = part, following
        part.restore(state)

    def ckw(self, time, controls):
        return self.at(time).ckw(time, controls)

    def levels_mv(self, phase, until=None):
        return self.part.levels_mv(phase, until)

    def threshold_mv(self, index, code):
        return self.part.threshold_mv(index, code)


@case
async def calibration_run(dut, options, figures):
    """Calibration alone on an idle line for each part that elbrx.logic.calibrate() asks for.

    The parts follow one another in one simulation, each from a chip reset
    with its own model behind the loop, to share the simulator's start-up.
    """
    seeds = [int(seed) for seed in options.get("seeds", [SEED])]
    drawn = options.get("offsets", {})
    params = loop.load(options["params"])
    settings = loop.nominal(params)
    model = PartBehindLoop()
    h.idle_inputs(dut)
    dut.rst_n.value = 0
    await h.start_clocks(dut)
    closed = loop.Loop(dut, model)
    parts, unfinished, flagged = {}, [], []
    for seed in seeds:
        held = 20
        offsets = loop.part_offsets(seed, drawn.get(str(seed)))
        part = SliceModel(params, offsets, loop.line({"kind": "idle"}), noise_seed=loop.NOISE_SEED)
        if parts:
            # A part simulated alone is released 19 CKW after the edge at which its reset
            # starts, and its model's first cycle starts 470 ps after that edge. Asserting
            # reset a cycle early and handing over after the edge keeps both, so every
            # part gets the noise that it would get alone.
            await h.ckw_cycles(dut, 1)
            dut.rst_n.value = 0
            await h.ckw_cycles(dut, 1)
            model.following = (part, h.now_ps() * 1e-12)
            closed.flush()
            held = 19
        else:
            model.part = part
        release = await h.reset(dut, held)
        await h.ckw_cycles(dut, 17)
        await loop.program(dut, settings)
        reached = await loop.until(dut, lambda: int(dut.train.state.value) >= WAIT_STAGE, CALIBRATE_CKW)
        word = await h.read(dut, h.STATUS)
        trims = h.trims(await h.read(dut, h.TRIMS))
        state = h.status(word)
        parts[str(seed)] = {
            "zero_code": [h.signed(await h.read(dut, h.SLICER + 4 * k) >> 16, 9) for k in range(8)],
            "fe_trim": trims["fe_trim"],
            "sq_trim": trims["sq_trim"],
            "status": word,
            "state": state,
            "finished": reached,
            "calibration_us": round((h.now_ps() - release) / 1e6, 3),
        }
        if not reached:
            unfinished.append(f"seed {seed} in stage {state['stage']}")
        elif state["slicer_fail"] or state["squelch_fail"] or state["frontend_fail"] or state["timeouts"]:
            flagged.append(f"seed {seed}: {state}")
    figures["parts"] = parts
    assert not unfinished, f"calibration not done after {CALIBRATE_CKW} CKW: {'; '.join(unfinished)}"
    assert not flagged, f"calibration flagged a failure: {'; '.join(flagged)}"


@case
async def adaptation_without_convergence_is_flagged(dut, options, figures):
    # inner levels 80% of the way out: no spacing of half the nominal one
    run = Run(dut, options, {"kind": "data", "levels": [-1.0, -0.8, 0.8, 1.0]})
    await run.start()
    figures.update(await run.train(RUN_US))
    state = figures["state"]
    assert not figures["trained"] and run.loop.trained_at is None, "reported trained"
    assert state["order_fail"] or state["timeouts"] & 0x60, f"adaptation failure not flagged: {state}"
    assert state["restarts"] >= 1, "training was not re-armed"


@case
async def top_level_beyond_the_error_slicer_is_flagged(dut, options, figures):
    # An error slicer whose own offset leaves the top level beyond its DAC: the level
    # estimate stops at the end code, and a midpoint taken from it would be wrong.
    params = loop.load(options["params"])
    model = SliceModel(params, loop.part_offsets(0), loop.line({"kind": "data"}))
    model.ck2g(0.0, loop.Controls(thr_code=[0] * 8, fe_trim=0, sq_trim=32, sq_ref=2, cal_slc=False, cal_fe=False,
                                  cal_sq=False, **loop.pair_peaking(params["frontend"]["lane_peak"])))
    top = max(model.levels_mv(0)[3], model.levels_mv(1)[3])
    reach = model.threshold_mv(3, 255)
    offset = -(reach - top + 20.0) / 1000
    figures["error_offset_mv"] = round(1000 * offset, 1)
    run = Run(dut, options, {"kind": "data"}, {"a_error": offset, "b_error": offset})
    await run.start()
    figures.update(await run.train(RUN_US))
    state = figures["state"]
    assert not figures["trained"] and run.loop.trained_at is None, "reported trained"
    assert state["order_fail"], f"pinned level estimate not flagged: {state}"


@case
async def calibration_failure_sets_fail_bit(dut, options, figures):
    # a mid slicer offset beyond the reach of its DAC: the search rails
    params = loop.load(options["params"])
    reach = SliceModel(params, loop.part_offsets(0), loop.line({"kind": "data"})).threshold_mv(1, -256)
    offset = OFFSET_LIMIT_V
    assert offset * 1000 + reach > 0, f"an offset of {offset} V lies within the DAC's reach ({reach:.0f} mV)"
    run = Run(dut, options, {"kind": "data"}, {"a_mid": offset})
    await run.start()
    figures.update(await run.train(RUN_US / 2))
    state = figures["state"]
    figures["offset_mv"] = offset * 1000
    assert state["slicer_fail"] == 0b10, f"slicer fail bits {state['slicer_fail']:#04x}"
    assert figures["zero_code"][1] == 0, f"failed slicer kept code {figures['zero_code'][1]}"
    assert not figures["trained"] and run.loop.trained_at is None, "reported trained"


@case
async def idle_line_then_data_trains(dut, options, figures):
    start = 8e-6
    run = Run(dut, options, {"kind": "data", "start": start})
    await run.start()
    figures.update(await run.train(start * 1e6 + LIMIT_US))
    figures["training_after_data_us"] = None if figures["training_us"] is None else \
        round(figures["training_us"] - start * 1e6, 3)
    good_training(figures, start * 1e6 + LIMIT_US)


@case
async def oob_sequence_then_data_trains(dut, options, figures):
    bursts = oob_bursts(OOB_START_S, 0)
    data = bursts[-1][1] + 1.5e-6
    run = Run(dut, options, {"kind": "oob", "bursts": bursts, "data_from": data})
    await run.start()
    figures.update(await run.train(data * 1e6 + LIMIT_US))
    good_training(figures, data * 1e6 + LIMIT_US)
    assert figures["oob_reports"] == [0], f"OOB reports {figures['oob_reports']}"


@case
async def levels_30_percent_low_train(dut, options, figures):
    run = Run(dut, options, {"kind": "data", "gain": 0.7})
    await run.start()
    figures.update(await run.train())
    good_training(figures)


@case
async def levels_30_percent_high_train(dut, options, figures):
    run = Run(dut, options, {"kind": "data", "gain": 1.3})
    await run.start()
    figures.update(await run.train())
    good_training(figures)


def idle_offset_mv(run, word):
    """The part's offset at the slicer inputs with no signal at trim word, mV: what the shunted search nulls.

    On data the inner levels' centre differs from it by the front end's
    compression, which an offset ahead of it makes lopsided.
    """
    model = SliceModel(run.params, run.offsets, loop.line({"kind": "data", "levels": [0, 0, 0, 0]}),
                       noise_seed=loop.NOISE_SEED)
    model.ck2g(0.0, loop.Controls(thr_code=[0] * 8, fe_trim=word))
    return model.levels_mv(0)[0]


def centred(run, figures, target_mv, centre):
    """A centre within 1.5 trim steps of zero, with a trim of the sign that opposes the offset."""
    figures["front_offset_mv"] = target_mv
    figures["residual_mv"] = round(centre, 2)
    figures["fe_steps"] = h.fe_steps(figures["fe_trim"])
    bound = 1.5 * run.settings["fe_step_mv"]
    assert abs(centre) <= bound, f"left {centre:.1f} mV off centre, more than {bound:.1f} mV"
    assert (figures["fe_steps"] < 0) == (target_mv > 0), \
        f"fe_trim {figures['fe_trim']:#04x} ({figures['fe_steps']} steps) against an offset of {target_mv} mV"


async def front_end_case(dut, options, figures, target_mv):
    ctle = front_offset_volts(options, target_mv)
    run = Run(dut, options, {"kind": "data"}, {"ctle": ctle, "cml_gain": 0.0})
    await run.start()
    figures.update(await run.train())
    centre = inner_centre(run.model, run.loop.cycle_start())
    figures["residual_mv"] = round(centre, 2)
    good_training(figures)
    centred(run, figures, target_mv, centre)


async def small_front_end_case(dut, options, figures, target_mv):
    """A few steps of trim: the 7-bit word holds its sign in bit 6 and leaves bit 5 clear."""
    await front_end_case(dut, options, figures, target_mv)
    word = figures["fe_trim"]
    assert word >> 6 == (target_mv > 0) and 0 < word & 63 < 32, f"fe_trim {word:#04x} for {target_mv} mV"


@case
async def front_end_offset_small_positive(dut, options, figures):
    await small_front_end_case(dut, options, figures, 12.0)


@case
async def front_end_offset_small_negative(dut, options, figures):
    await small_front_end_case(dut, options, figures, -12.0)


@case
async def front_end_offset_3_sigma(dut, options, figures):
    await front_end_case(dut, options, figures, 3 * FE_SIGMA_MV)


@case
async def front_end_offset_4_sigma(dut, options, figures):
    await front_end_case(dut, options, figures, -4 * FE_SIGMA_MV)


@case
async def front_end_offset_plus_170_mv(dut, options, figures):
    await front_end_case(dut, options, figures, FRONT_LARGE_MV)


@case
async def front_end_offset_minus_170_mv(dut, options, figures):
    await front_end_case(dut, options, figures, -FRONT_LARGE_MV)


async def shunted_search_case(dut, options, figures, target_mv):
    """Calibration on an idle line: the shunted search alone sets the trim."""
    ctle = front_offset_volts(options, target_mv)
    run = Run(dut, options, {"kind": "idle"}, {"ctle": ctle, "cml_gain": 0.0})
    await run.start()
    reached = await loop.until(dut, lambda: int(dut.train.state.value) >= WAIT_STAGE, CALIBRATE_CKW)
    trims = h.trims(await h.read(dut, h.TRIMS))
    state = h.status(await h.read(dut, h.STATUS))
    figures.update({"fe_trim": trims["fe_trim"], "state": state, "finished": reached})
    assert reached, f"calibration not done after {CALIBRATE_CKW} CKW, stage {state['stage']}"
    assert not state["frontend_fail"] and not state["timeouts"] and not state["line_mismatch"], \
        f"calibration flagged a failure: {state}"
    centred(run, figures, target_mv, idle_offset_mv(run, trims["fe_trim"]))


@case
async def shunted_search_plus_170_mv(dut, options, figures):
    await shunted_search_case(dut, options, figures, FRONT_LARGE_MV)


@case
async def shunted_search_minus_170_mv(dut, options, figures):
    await shunted_search_case(dut, options, figures, -FRONT_LARGE_MV)


@case
async def front_end_trim_step_set_low(dut, options, figures):
    # FE_STEP set at 80% of the part's trim step and an offset of 6.9 of its
    # steps: the data passes move the trim from 0 to -8, -6 and -7, and the next
    # would move it back up one code. That move undoing the one before ends the
    # search with the trim kept; without it the passes ran out and the part
    # failed to train with the trim restored to 0.
    ctle = front_offset_volts(options, 6.9 * loop.nominal(loop.load(options["params"]))["fe_step_mv"])
    run = Run(dut, options, {"kind": "data"}, {"ctle": ctle, "cml_gain": 0.0})
    run.settings["fe_step"] = round(0.8 * run.settings["fe_step"])
    await run.start()
    figures.update(await run.train())
    figures["residual_mv"] = round(inner_centre(run.model, run.loop.cycle_start()), 2)
    figures["fe_steps"] = h.fe_steps(figures["fe_trim"])
    good_training(figures)
    assert figures["fe_steps"] in (-6, -7), f"trim left at {figures['fe_steps']} steps, not next to the offset"


@case
async def slicer_offsets_4_sigma_train(dut, options, figures):
    signs = (1, -1, -1, 1, -1, 1, 1, -1)
    names = ("a_low", "a_mid", "a_high", "a_error", "b_low", "b_mid", "b_high", "b_error")
    run = Run(dut, options, {"kind": "data"}, {name: 4 * loop.SIGMA * sign for name, sign in zip(names, signs)})
    await run.start()
    figures.update(await run.train())
    good_training(figures)


async def squelch_case(dut, options, figures, offset):
    bursts = oob_bursts(OOB_START_S, 0)
    run = Run(dut, options, {"kind": "oob", "bursts": bursts, "data_from": bursts[-1][1] + 1.5e-6},
              {"squelch_cmp": offset})
    await run.start()
    figures.update(await run.train(bursts[-1][1] * 1e6 + 1.5 + LIMIT_US))
    figures["squelch_cmp_mv"] = offset * 1000
    assert not figures["state"]["squelch_fail"], "squelch calibration failed"
    assert figures["oob_reports"] == [0], f"OOB reports {figures['oob_reports']}"
    assert figures["trained"], f"not trained; status {figures['state']}"


@case
async def squelch_offset_positive(dut, options, figures):
    await squelch_case(dut, options, figures, 2 * loop.SIGMA)


@case
async def squelch_offset_negative(dut, options, figures):
    await squelch_case(dut, options, figures, -2 * loop.SIGMA)


@case
async def no_oob_report_during_calibration(dut, options, figures):
    run = Run(dut, options, {"kind": "idle"}, seed=3)
    await run.start()
    await loop.until(dut, lambda: int(dut.train.state.value) == 6, 5000)
    await h.ckw_cycles(dut, 500)
    figures["squelch_toggles"] = run.loop.squelch_toggles
    figures["reports"] = len(run.loop.reports)
    assert run.loop.squelch_toggles >= 2, "the squelch trim never toggled sq_active"
    assert not run.loop.reports, f"OOB reported on an idle line: {run.loop.reports}"


@case
async def power_up_with_reset_held_1_ms_trains(dut, options, figures):
    run = Run(dut, options, {"kind": "data", "power_up": -1e-3})
    await run.start()
    figures.update(await run.train())
    good_training(figures)


@case
async def power_up_with_early_release_is_flagged(dut, options, figures):
    # coupling capacitors start to charge as reset is released, 1 ms too early
    run = Run(dut, options, {"kind": "data", "power_up": 0.0})
    await run.start()
    figures.update(await run.train(RUN_US))
    state = figures["state"]
    flagged = (state["slicer_fail"] or state["squelch_fail"] or state["frontend_fail"]
               or state["order_fail"] or state["line_mismatch"] or state["timeouts"] or state["restarts"])
    figures["flagged"] = bool(flagged)
    if figures["trained"]:
        assert figures["threshold_error_mv"] <= THRESHOLD_MV, \
            f"trained silently with a threshold {figures['threshold_error_mv']} mV off"
    else:
        assert flagged, f"not trained and nothing flagged: {state}"


@case
async def line_that_never_idles(dut, options, figures):
    run = Run(dut, options, {"kind": "data"})
    await run.start()
    figures.update(await run.train())
    good_training(figures)
    await h.ckw_cycles(dut, 200)
    await h.write(dut, h.PRBS_ERRORS, 0)
    await h.ckw_cycles(dut, 5000)
    prbs = await h.read(dut, h.PRBS_STATUS)
    errors = await h.read(dut, h.PRBS_ERRORS)
    after = h.status(await h.read(dut, h.STATUS))
    figures["prbs_errors"] = errors
    figures["prbs_words"] = 5000
    assert prbs & 1, "PRBS checker not locked on the trained line"
    assert errors == 0, f"{errors} symbol errors after training"
    assert after["trained"] and after["restarts"] == 0, f"status after training {after}"
    assert not run.loop.reports, f"OOB reported on a data line: {run.loop.reports}"


# ----------------------------------------------------------------------------
# OOB sequences on the line
# ----------------------------------------------------------------------------

async def oob_on_the_line(dut, options, figures, mode):
    """Both classes twice, each sequence six bursts, judged one by one."""
    schedule, start = [], OOB_START_S
    for klass in (0, 1, 0, 1):
        schedule.append((klass, start))
        start += 6 * SPACING_S[klass] + 2.5e-6
    bursts = [pair for klass, begin in schedule for pair in oob_bursts(begin, klass)]
    run = Run(dut, options, {"kind": "oob", "bursts": bursts}, seed=2)
    await run.start(mode=(mode, 4))
    await loop.until(dut, lambda: h.now_ps() > start * 1e12, int(start * 1e6 * 500) + 1000)
    misclassified = []
    ends = [begin for _, begin in schedule[1:]] + [start]
    for (klass, begin), end in zip(schedule, ends):
        seen = [report for time, report in run.loop.reports if begin * 1e12 <= time < end * 1e12]
        if seen != [klass]:
            misclassified.append(f"class {klass} at {begin * 1e6:.1f} us: reported {seen}")
    figures["sq_ref"] = h.control(await h.read(dut, h.CONTROL))["sq_ref"]
    figures["sequences"] = len(schedule)
    figures["misclassified"] = len(misclassified)
    figures["reports"] = run.loop.reports
    assert not misclassified, "; ".join(misclassified)


@case
async def oob_run_spacing(dut, options, figures):
    await oob_on_the_line(dut, options, figures, 0)


@case
async def oob_run_timing(dut, options, figures):
    await oob_on_the_line(dut, options, figures, 1)


# ----------------------------------------------------------------------------
# Peaking selection
# ----------------------------------------------------------------------------

class Watch:
    """Stage, rung in use, rung under trial and the selection's fail flag, on every change, every `every` CKW.

    Started once reset is released, when every one of them is known. Each
    row also checks that the peaking pins carry the rung's codes.
    """

    def __init__(self, dut, every=2):
        self.dut, self.every, self.rows, self.mismatches = dut, every, [], []
        cocotb.start_soon(self._run())

    def now(self):
        dut = self.dut
        return (int(dut.train.state.value), int(dut.train.rung.value), int(dut.train.trial_rung.value),
                int(dut.train.peak_fail.value))

    async def _run(self):
        while True:
            row = self.now()
            pins = (int(self.dut.ctle_peak.value), int(self.dut.ctle2_peak.value))
            if pins != h.LADDER[min(row[1], len(h.LADDER) - 1)]:
                self.mismatches.append((h.now_ps(), row[1], pins))
            if not self.rows or self.rows[-1][1:] != row:
                self.rows.append((h.now_ps(), *row))
            await Timer(self.every * h.CKW_PS, "ps")

    def first(self, condition):
        """Time (ps) of the first row that meets condition(stage, rung, trial, fail), or None."""
        return next((row[0] for row in self.rows if condition(*row[1:])), None)

    def trials(self):
        """Rungs tried by each selection, in order, from the rows in the selection's stage."""
        found, last = [], None
        for _, stage, _, trial, _ in self.rows:
            if stage == PEAK_STAGE and (last != PEAK_STAGE or not found):
                found.append([trial])
            elif stage == PEAK_STAGE and found[-1][-1] != trial:
                found[-1].append(trial)
            last = stage
        return found


class Counts:
    """Rung and the two post-cursor counts of each trial, read mid-cycle once its count is complete.

    It looks every CKW only while a trial counts, to spare the simulation.
    """

    def __init__(self, dut):
        self.dut, self.trials = dut, []
        cocotb.start_soon(self._run())

    async def _run(self):
        train = self.dut.train
        while True:
            await ValueChange(train.trial_step)
            while int(train.state.value) == PEAK_STAGE and int(train.trial_step.value) == COUNTING:
                await FallingEdge(self.dut.ckw)
                if int(train.peak_symbols.value) >= PEAK_SYMBOLS:
                    self.trials.append((int(train.trial_rung.value), h.signed(int(train.first_sum.value), 12),
                                        h.signed(int(train.second_sum.value), 12)))
                    break


def corner_options(options, corner):
    """The case's options with the parameter set of another corner, or of the cable at a corner (tt_cable).

    An option params_CORNER names another file for that set.
    """
    name = CORNER_PARAMS[corner]
    path = options.get(f"params_{corner}", str(h.ROOT / "tb" / name))
    return {**options, "params": path}


def pair_of(rung):
    ctle, ctle2 = h.LADDER[rung]
    return ctle + 4 * ctle2


async def kept_rung_case(dut, options, figures, corner, ctle2_on=False, first_rung=None):
    """Training at a corner's parameter set keeps a rung near the best of all 16 pairs on the model.

    Its error-rate estimate lies within DECADES of the best pair's, and its
    eye within EYE_SHARE of the widest pair's and at least EYE_MV. The walk
    starts at first_rung, written to CONTROL as firmware would, or at the
    reset rung if None.
    """
    if corner != "tt":
        options = corner_options(options, corner)
    if first_rung is not None:
        options = {**options, "first_rung": first_rung}
    run = Run(dut, options, {"kind": "data"})
    await run.start()
    watch = Watch(dut)
    counts = Counts(dut)
    figures.update(await run.train())
    figures["trials"] = watch.trials()
    figures["counts"] = counts.trials
    rung = figures["rung"]
    pair = pair_of(rung)
    sections = [build.eye_section(run.params, index) for index in range(PAIRS)]
    heights = [section["height_mv"] for section in sections]
    exponents = [section["ber_exponent"] for section in sections]
    figures["pair"] = pair
    figures["eyes_mv"] = [round(height, 1) for height in heights]
    figures["ber_exponents"] = [round(exponent, 2) for exponent in exponents]

    good_training(figures)
    expected = h.FIRST_RUNG if first_rung is None else first_rung
    assert figures["first_rung"] == expected, f"CONTROL's first rung {figures['first_rung']}, not {expected}"
    tried, kept = logic.walk(figures["first_rung"], {trial[0]: trial[1:] for trial in counts.trials})
    assert [trial[0] for trial in counts.trials] == tried and rung == kept, \
        f"walk over {counts.trials} kept rung {rung}; its rules try {tried} and keep {kept}"
    codes = (figures["ctle_peak"], figures["ctle2_peak"])
    assert codes == h.LADDER[rung], f"TRIMS reads codes {codes} on rung {rung}"
    assert not watch.mismatches, f"pins off their rung's codes: {watch.mismatches[:3]}"
    assert not figures["peak_fail"] and not figures["peak_timeout"], "the selection failed or timed out"
    if ctle2_on:
        assert codes[1] > 0, f"kept rung {rung}, ctle2 at its flat code"
    best, widest = max(range(PAIRS), key=exponents.__getitem__), max(range(PAIRS), key=heights.__getitem__)
    assert exponents[pair] >= exponents[best] - DECADES, \
        f"rung {rung} (pair {pair}): error rate 1e-{exponents[pair]:.2f} against 1e-{exponents[best]:.2f} at pair {best}"
    assert heights[pair] >= EYE_SHARE * heights[widest] and heights[pair] >= EYE_MV, \
        f"rung {rung} (pair {pair}): eye {heights[pair]:.1f} mVppd against the widest {heights[widest]:.1f} at pair {widest}"


@case
async def peaking_kept_at_the_crossing(dut, options, figures):
    # ss with resistors 15% low and capacitors 10% low
    await kept_rung_case(dut, options, figures, "crossing")


@case
async def peaking_kept_at_tt(dut, options, figures):
    await kept_rung_case(dut, options, figures, "tt")


@case
async def peaking_kept_at_ss(dut, options, figures):
    # the board route at ss needs more boost near 8 GHz than the ctle alone gives
    await kept_rung_case(dut, options, figures, "ss", ctle2_on=True)


@case
async def peaking_kept_at_ff(dut, options, figures):
    await kept_rung_case(dut, options, figures, "ff")


@case
async def peaking_selection_off_keeps_control_code(dut, options, figures):
    """With the selection off, CONTROL's rung is used throughout and the selection never runs."""
    run = Run(dut, options, {"kind": "data"})
    await run.start()
    watch = Watch(dut)
    # selection off and rung 1, with a restart, so that training runs again from calibration
    control = await h.read(dut, h.CONTROL)
    await h.write(dut, h.CONTROL, (control & ~(7 << h.RUNG_SHIFT)) | 1 << 10 | 1 << h.RUNG_SHIFT | 1)
    written = h.now_ps()
    figures.update(await run.train())
    figures["trials"] = watch.trials()
    good_training(figures)
    rungs = {row[2] for row in watch.rows if row[0] >= written + h.CKW_PS}
    assert figures["rung"] == 1 and rungs == {1}, f"rungs {sorted(rungs)} used, TRIMS {figures['rung']}"
    assert (figures["ctle_peak"], figures["ctle2_peak"]) == h.LADDER[1], "TRIMS reads other codes than rung 1's"
    assert not watch.mismatches, f"pins off their rung's codes: {watch.mismatches[:3]}"
    assert watch.first(lambda stage, *_: stage == PEAK_STAGE) is None, "the selection ran"


def selection_on_data(figures, watch, data_s):
    """The selection began only after data reached the line, and did not fail."""
    begun = watch.first(lambda stage, *_: stage == PEAK_STAGE)
    figures["selection_from_us"] = None if begun is None else round(begun / 1e6, 3)
    figures["trials"] = watch.trials()
    assert begun is not None and begun > data_s * 1e12, f"selection began at {figures['selection_from_us']} us"
    assert not figures["peak_fail"], "the selection failed"


@case
async def peaking_after_an_idle_line(dut, options, figures):
    start = 8e-6
    run = Run(dut, options, {"kind": "data", "start": start})
    await run.start()
    watch = Watch(dut)
    figures.update(await run.train(start * 1e6 + LIMIT_US))
    good_training(figures, start * 1e6 + LIMIT_US)
    selection_on_data(figures, watch, start)


@case
async def peaking_after_an_oob_sequence(dut, options, figures):
    bursts = oob_bursts(OOB_START_S, 0)
    data = bursts[-1][1] + 1.5e-6
    run = Run(dut, options, {"kind": "oob", "bursts": bursts, "data_from": data})
    await run.start()
    watch = Watch(dut)
    figures.update(await run.train(data * 1e6 + LIMIT_US))
    good_training(figures, data * 1e6 + LIMIT_US)
    assert figures["oob_reports"] == [0], f"OOB reports {figures['oob_reports']}"
    selection_on_data(figures, watch, data)


async def second_trial(dut):
    """Return once the selection tries its second rung, one away from CONTROL's."""
    def trying():
        return int(dut.train.state.value) == PEAK_STAGE and int(dut.train.trial_rung.value) != h.FIRST_RUNG
    assert await loop.until(dut, trying, int(LIMIT_US * 500), every=2), "no second trial"


def fail_safe(figures, watch):
    """After the selection failed, CONTROL's rung is back on the pins until the next selection."""
    failed = watch.first(lambda stage, rung, trial, fail: fail == 1)
    figures["failed_at_us"] = None if failed is None else round(failed / 1e6, 3)
    assert failed is not None, "the selection's fail flag was never set"
    # the pins are registered, so they follow the flag by one CKW
    after = [row for row in watch.rows if row[0] >= failed + h.CKW_PS]
    resumed = next((row[0] for row in after if row[1] == PEAK_STAGE), None)
    rungs = {row[2] for row in after if resumed is None or row[0] < resumed}
    figures["rungs_after_fail"] = sorted(rungs)
    assert rungs == {h.FIRST_RUNG}, f"rungs {sorted(rungs)} on the pins after the selection failed"
    assert not watch.mismatches, f"pins off their rung's codes: {watch.mismatches[:3]}"


@case
async def line_quiet_during_selection(dut, options, figures):
    """The line goes quiet in the second trial: CONTROL's rung, the fail flag, and training again on data."""
    run = Run(dut, options, {"kind": "data"}, swappable=True)
    await run.start()
    watch = Watch(dut)
    await second_trial(dut)
    quiet = h.now_ps()
    await run.swap({"kind": "idle"})
    await h.ckw_cycles(dut, 1500)
    back = h.now_ps()
    await run.swap({"kind": "data"})
    figures.update(await run.train(2 * LIMIT_US))
    figures["quiet_us"] = round(quiet / 1e6, 3)
    figures["data_again_us"] = round(back / 1e6, 3)
    fail_safe(figures, watch)
    good_training(figures, 2 * LIMIT_US)
    figures["training_after_data_us"] = round((run.loop.trained_at - back) / 1e6, 3)
    assert len(watch.trials()) >= 2, f"the selection did not run again: trials {watch.trials()}"
    assert figures["state"]["restarts"] >= 1, "training was not re-armed"
    assert figures["training_after_data_us"] <= LIMIT_US, \
        f"trained {figures['training_after_data_us']} us after data came back"


@case
async def pinned_estimate_fails_the_selection(dut, options, figures):
    """An error-slicer offset that pins the top-level estimate in the second trial fails the selection safe."""
    run = Run(dut, options, {"kind": "data"}, swappable=True)
    await run.start()
    watch = Watch(dut)
    await second_trial(dut)
    # the top level beyond the error slicers' last code, 20 mV further than its reach
    top = max(run.model.levels_mv(0)[3], run.model.levels_mv(1)[3])
    reach = run.model.threshold_mv(3, 255)
    offset = -(reach - top + 20.0) / 1000
    figures["error_offset_mv"] = round(1000 * offset, 1)
    await run.swap({"kind": "data"}, {**run.offsets, "a_error": offset, "b_error": offset})
    figures.update(await run.train(RUN_US))
    fail_safe(figures, watch)
    assert not figures["trained"] and run.loop.trained_at is None, "reported trained"


# ----------------------------------------------------------------------------
# Training on the cable
# ----------------------------------------------------------------------------

@case
async def cable_trains_at_tt(dut, options, figures):
    await kept_rung_case(dut, options, figures, "tt_cable", first_rung=logic.CABLE_FIRST_RUNG)


@case
async def cable_trains_at_ss(dut, options, figures):
    await kept_rung_case(dut, options, figures, "ss_cable", first_rung=logic.CABLE_FIRST_RUNG)


@case
async def cable_trains_at_ff(dut, options, figures):
    await kept_rung_case(dut, options, figures, "ff_cable", first_rung=logic.CABLE_FIRST_RUNG)


@case
async def cable_trains_from_the_reset_rung(dut, options, figures):
    """Firmware that leaves CONTROL's first rung at its reset value, for the board route, on the cable."""
    run = Run(dut, corner_options(options, "tt_cable"), {"kind": "data"})
    await run.start()
    counts = Counts(dut)
    figures.update(await run.train())
    figures["counts"] = counts.trials
    figures["pair"] = pair_of(figures["rung"])
    good_training(figures)
    assert figures["first_rung"] == h.FIRST_RUNG, f"CONTROL's first rung {figures['first_rung']}, not the reset value"
