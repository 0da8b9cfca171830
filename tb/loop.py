# ============================================================================
# loop.py   the slice model closed around the logic
# ============================================================================
import dataclasses
import os

import cocotb
from cocotb.handle import Immediate
from cocotb.triggers import RisingEdge, Timer, ValueChange

import harness as h
from elbrx import mismatch
from elbrx.model import params as model_params
from elbrx.model.slice import Controls, Line, SliceModel

# threshold offset of each input pair, the corner's under sign-off
SIGMA      = float(os.environ.get("SIGNOFF_VTH_SIGMA", "0.020"))
NOISE_SEED = 1

# A model without the second stage's code runs on ctle_peak alone.
SECOND_STAGE = "ctle2_peak" in {field.name for field in dataclasses.fields(Controls)}


# ----------------------------------------------------------------------------
# Parts and lines
# ----------------------------------------------------------------------------

def load(path):
    return model_params.load(path)


def part_offsets(seed, overrides=None):
    offsets = mismatch.offsets(int(seed), SIGMA)
    for key, value in (overrides or {}).items():
        if key not in offsets:
            raise KeyError(f"no input pair named {key!r}")
        offsets[key] = float(value)
    return offsets


def line(spec):
    """A Line from its JSON form: kind data, idle or oob, the constructor's arguments, power_up."""
    spec = dict(spec or {"kind": "data"})
    kind = spec.pop("kind", "data")
    power_up = spec.pop("power_up", None)
    if kind == "data":
        made = Line.data(**spec, power_up=power_up)
    elif kind == "idle":
        made = Line.idle(power_up=power_up)
    elif kind == "oob":
        spec["bursts"] = [tuple(pair) for pair in spec["bursts"]]
        made = Line.oob(**spec, power_up=power_up)
    else:
        raise ValueError(f"no line of kind {kind!r}")
    return made


def peaking(ctle_peak, ctle2_peak):
    """The Controls fields of a pair of peaking codes."""
    if SECOND_STAGE:
        return {"ctle_peak": ctle_peak, "ctle2_peak": ctle2_peak}
    return {"ctle_peak": ctle_peak}


def pair_peaking(pair):
    """The Controls fields of a combined pair index, ctle_peak + 4 * ctle2_peak."""
    return peaking(pair % 4, pair // 4)


def controls(dut):
    return Controls(thr_code=h.codes(int(dut.thr_code.value)), fe_trim=int(dut.fe_trim.value),
                    sq_trim=int(dut.sq_trim.value), sq_ref=int(dut.sq_ref.value),
                    cal_slc=bool(int(dut.cal_slc.value)), cal_fe=bool(int(dut.cal_fe.value)),
                    cal_sq=bool(int(dut.cal_sq.value)),
                    **peaking(int(dut.ctle_peak.value), int(dut.ctle2_peak.value)))


def nominal(params):
    """Register settings for the parameter set, from a part without mismatch.

    The threshold curve is written at codes -256 + 16*i in 1/8 mV (code 256
    carried on straight from the last step), thr_default is the code nearest
    two thirds of the outer level, and the front-end trim step is in 1/8 mV.
    """
    model = SliceModel(params, mismatch.offsets(0, SIGMA), Line.data(), noise_seed=NOISE_SEED)
    curve = {code: model.threshold_mv(1, code) for code in range(-256, 256)}
    curve[256] = 2 * curve[255] - curve[254]
    base = Controls(thr_code=[0] * 8, fe_trim=0, sq_trim=32, sq_ref=2, cal_slc=False, cal_fe=False,
                    cal_sq=False, **pair_peaking(params["frontend"]["lane_peak"]))
    model.ck2g(0.0, base)
    levels = model.levels_mv(0)
    model.ck2g(0.5e-9, Controls(**{**base.__dict__, "fe_trim": 8}))
    moved = model.levels_mv(0)
    fe_step = abs(sum(moved) - sum(levels)) / 4 / 8
    outer = (levels[3] - levels[0]) / 2
    target = curve[0] + 2 / 3 * outer
    return {"step_mv": (curve[32] - curve[-32]) / 64, "outer_mv": outer, "fe_step_mv": fe_step,
            "thr_default": min(range(256), key=lambda code: abs(curve[code] - target)),
            "fe_step": int(round(8 * fe_step)),
            "curve": [int(round(8 * curve[-256 + 16 * index])) for index in range(33)]}


def threshold_error(model, codes, until=None):
    """Largest distance of a data threshold from its level midpoint, mV, and each one."""
    worst, errors = 0.0, []
    for phase in (0, 1):
        levels = model.levels_mv(phase, until)
        for slicer in range(3):
            middle = (levels[slicer] + levels[slicer + 1]) / 2
            error = model.threshold_mv(4 * phase + slicer, codes[4 * phase + slicer]) - middle
            errors.append(round(error, 3))
            worst = max(worst, abs(error))
    return worst, errors


# ----------------------------------------------------------------------------
# elbrx_feed's buses
# ----------------------------------------------------------------------------

DEPTH = 16                     # CKW that one load can decide, as elbrx_feed.sv holds them
ENTRY = 97                     # bits of one CKW in the load
FIRST = 8                      # entries of the first load


def feed_load(now, entries):
    """elbrx_feed's load from the present cycle's word and up to DEPTH entries of (squelch decision, four words)."""
    if not 1 <= len(entries) <= DEPTH:
        raise ValueError(f"a load holds 1 to {DEPTH} entries, not {len(entries)}")
    load = (now[0] | now[1] << 8 | now[2] << 16) << (DEPTH * ENTRY)
    for index, (decision, words) in enumerate(entries):
        entry = decision << 96
        for later, (msb, lsb, err) in enumerate(words):
            entry |= (msb | lsb << 8 | err << 16) << (24 * later)
        load |= entry << (ENTRY * index)
    return load


def seen_controls(word):
    """Controls from elbrx_feed's seen bus, less its three flag bits."""
    setting = word >> 3
    return Controls(thr_code=h.codes(setting >> 22), fe_trim=setting >> 15 & 0x7F,
                    sq_trim=setting >> 9 & 0x3F, sq_ref=setting >> 7 & 3, cal_slc=bool(setting >> 6 & 1),
                    cal_fe=bool(setting >> 5 & 1), cal_sq=bool(setting >> 4 & 1),
                    **peaking(setting >> 2 & 3, setting & 3))


def seen_flags(word):
    """(oob_detect, oob_class, trained) from elbrx_feed's seen bus."""
    return word >> 2 & 1, word >> 1 & 1, word & 1


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------

class Loop:
    """Runs the model on every CK2G cycle and every CKW edge with the logic's controls.

    Controls change at CKW edges, so they are read 100 ps after each one and
    apply from the next CK2G cycle; the cycle that starts 30 ps before a
    CKW edge and that edge's squelch decision see the controls before it.

    From the first CK2G cycle that CKW follows, the loop decides several CKW
    at a time: the present one as above, and the next ones on the guess that
    the controls hold, with the model's state kept before each. elbrx_feed
    drives every entry at the time that one write a cycle would, and at the
    first edge where the guess fails (or an OOB report or a change of trained
    is seen, or the entries run out) wakes the loop, which takes the model
    back to that edge and decides again. The model so runs ahead of the
    simulator, which cycle_start() allows for. While the controls change
    every few CKW, as the adaptation changes them, a load holds as many
    entries as the change before last took, so little is decided in vain,
    and it doubles while they hold.
    """

    def __init__(self, dut, model):
        self.dut = dut
        self.model = model
        self.feed = cocotb.tops.get("elbrx_feed")
        if self.feed is None:
            raise RuntimeError("the simulation has no elbrx_feed top level to drive the logic's inputs")
        self.reports = []              # (time ps, class) of every oob_detect pulse
        self.reports_in_calibration = 0
        self.trained_at = None
        self._toggles = 0
        self._active = 0
        self._hold = 0
        self._ahead = []               # per guessed edge: (edge ps, model state before it, toggled, decision, hold)
        self._count = FIRST
        self._since = 0                # CKW since the controls last changed
        self._spacings = (0, 0)        # CKW between the last two changes and the two before
        self._seen = None
        self._present = None
        cocotb.start_soon(self.run())

    @property
    def squelch_toggles(self):
        """sq_active changes while cal_sq is set, up to the present CKW edge."""
        played = [entry for entry in self._ahead if entry[0] + h.INPUT_PS <= h.now_ps()]
        return self._toggles + sum(entry[2] for entry in played)

    async def run(self):
        dut, model = self.dut, self.model
        await RisingEdge(dut.ck2g)
        edge = h.now_ps()
        await Timer(h.INPUT_PS, "ps")
        present = controls(dut)

        # cycles ahead of the first one that CKW follows, one write each
        while ((edge - h.CLOCKS_PS) // h.CK2G_PS) % 4:
            msb, lsb, err = model.ck2g(edge * 1e-12, present)
            dut.d_msb.value = msb
            dut.d_lsb.value = lsb
            dut.d_err.value = err
            await Timer(h.CK2G_PS, "ps")
            edge += h.CK2G_PS

        now = model.ck2g(edge * 1e-12, present)
        wake = ValueChange(self.feed.wake)
        edges = None
        while True:
            present = self.decide(edge, present, now, edges)
            now = (0, 0, 0)
            await wake
            woken = h.now_ps() - h.INPUT_PS
            edges = (woken - edge) // h.CKW_PS
            self.settle(edges)
            edge = woken

    def decide(self, edge, present, now, edges=None):
        """Load elbrx_feed at the input time of the CK2G cycle at edge (ps), which CKW follows.

        present holds the controls of the edge before; edges is the count of
        CKW since the last load, or None for the first.
        """
        model = self.model
        decision = int(model.ckw((edge + h.CKW_LAG_PS) * 1e-12, present))
        if present.cal_sq and decision != self._active:
            self._toggles += 1
        guessed = present
        present, flags = self.seen()
        if edges is not None:
            self._since += edges
            if present is not guessed:
                # the adaptation's changes come in a repeating pattern of two spacings
                self._spacings = (self._since, self._spacings[0])
                self._since = 0
                self._count = min(self._spacings[1] or self._spacings[0], DEPTH)
            else:
                self._count = min(2 * self._count, DEPTH)
        self.look(present, self._hold, flags)
        self._hold = 64 if present.cal_sq else max(self._hold - 1, 0)
        self._active = decision
        entries = [(decision, model.ck2g_cycles(self.cycles(edge), present))]

        # the next edges on the guess that the controls hold
        self._ahead = []
        active, hold = decision, self._hold
        for index in range(1, self._count):
            later = edge + index * h.CKW_PS
            state = model.checkpoint()
            decision = int(model.ckw((later + h.CKW_LAG_PS) * 1e-12, present))
            toggled = present.cal_sq and decision != active
            hold = 64 if present.cal_sq else max(hold - 1, 0)
            self._ahead.append((later, state, toggled, decision, hold))
            entries.append((decision, model.ck2g_cycles(self.cycles(later), present)))
            active = decision

        # written at once rather than in the ReadWrite phase, which spares a callback
        self.feed.guess.value = Immediate(self._seen << 3 | flags[2])
        self.feed.count.value = Immediate(len(entries))
        self.feed.load.value = Immediate(feed_load(now, entries))
        return present

    def settle(self, edges):
        """Keep the guessed entries that elbrx_feed drove before waking the loop `edges` CKW after its load."""
        if not 1 <= edges <= len(self._ahead) + 1:
            raise RuntimeError(f"elbrx_feed woke the loop {edges} CKW after a load of {len(self._ahead) + 1}")
        kept = self._ahead[:edges - 1]
        self._toggles += sum(entry[2] for entry in kept)
        if kept:
            self._active, self._hold = kept[-1][3], kept[-1][4]
        if edges <= len(self._ahead):
            self.model.restore(self._ahead[edges - 1][1])
        self._ahead = []

    def flush(self):
        """Have elbrx_feed wake the loop at the next CKW edge, as after a change of model behind it."""
        self.feed.flush.value = Immediate(1 - int(self.feed.flush.value))

    @staticmethod
    def cycles(edge):
        """Model times (s) of the four CK2G cycles that an entry at edge (ps) drives."""
        return [(edge + later * h.CK2G_PS) * 1e-12 for later in (1, 2, 3, 4)]

    def cycle_start(self):
        """Model time (s) of the latest CK2G cycle whose inputs are on the pins by now."""
        edge = h.CLOCKS_PS + (h.now_ps() - h.INPUT_PS - h.CLOCKS_PS) // h.CK2G_PS * h.CK2G_PS
        return edge * 1e-12

    def seen(self):
        """Controls and (oob_detect, oob_class, trained) from elbrx_feed's one wide read."""
        word = int(self.feed.seen.value)
        if word >> 3 != self._seen:
            self._seen = word >> 3
            self._present = seen_controls(word)
        return self._present, seen_flags(word)

    def look(self, present, hold, flags):
        """Registered outputs just after a CKW edge."""
        detect, klass, trained = flags
        if detect:
            self.reports.append((h.now_ps(), klass))
            if present.cal_slc or present.cal_fe or present.cal_sq or hold:
                self.reports_in_calibration += 1
        if self.trained_at is None and trained:
            self.trained_at = h.now_ps()


async def program(dut, settings, restart=True):
    """Registers from the parameter set, then a restart so that training uses them."""
    await h.write(dut, h.THRESHOLD, settings["thr_default"])
    timing = await h.read(dut, h.TIMING)
    await h.write(dut, h.TIMING, (timing & ~0x00FF0000) | (min(settings["fe_step"], 255) << 16))
    points = settings["curve"]
    for index in range(0, 33, 2):
        low = points[index] & 0x3FFF
        high = points[index + 1] & 0x3FFF if index + 1 < 33 else 0
        await h.write(dut, h.CURVE + 2 * index, low | high << 16)
    if restart:
        control = await h.read(dut, h.CONTROL)
        await h.write(dut, h.CONTROL, control | 1)


async def until(dut, condition, limit_ckw, every=25):
    """Wait until condition() holds, looking every `every` CKW, at most limit_ckw CKW."""
    waited = 0
    while waited < limit_ckw:
        if condition():
            return True
        await h.ckw_cycles(dut, every)
        waited += every
    return condition()
