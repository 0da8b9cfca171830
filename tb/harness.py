# ============================================================================
# harness.py   clocks, reset, APB and result file of the logic testbench
# ============================================================================
import functools
import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.handle import Immediate
from cocotb.triggers import RisingEdge, Timer

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from elbrx import logic  # noqa: E402

CK2G_PS     = 500
CKW_PS      = 2000
CKW_LAG_PS  = 30           # CKW rises this long after a CK2G rising edge
INPUT_PS    = 100          # deserialiser outputs and sq_active change this long after their clock
CLOCKS_PS   = 1000         # first CK2G edge
SETTINGS    = "ELBRX_CASE_SETTINGS"

ORIGIN      = 0            # simulation time at which the present case started, ps

# ----------------------------------------------------------------------------
# Register map
# ----------------------------------------------------------------------------
CONTROL      = 0x00
STATUS       = 0x04
THRESHOLD    = 0x08
TIMING       = 0x0C
OOB_BURST    = 0x10
OOB_IDLE_0   = 0x14
OOB_IDLE_1   = 0x18
OOB_SPACE_0  = 0x1C
OOB_SPACE_1  = 0x20
OOB_NEGATION = 0x24
OOB_COUNT    = 0x28
PRBS_STATUS  = 0x2C
PRBS_ERRORS  = 0x30
TRAIN_TIME   = 0x34
OOB_GAP      = 0x38
SLICER       = 0x40
TRIMS        = 0x60
LEVEL        = 0x64
CURVE        = 0x84

# peaking ladder and reset values that the RTL states
LADDER        = logic.LADDER
FIRST_RUNG    = logic.FIRST_RUNG
FE_STEP_RESET = logic.localparam(logic.RTL / "elbrx_regs.sv", "FE_STEP_RESET")
RUNG_SHIFT    = 11                 # CONTROL's first rung in bits 13..11
SQ_REF_SHIFT  = 3                  # CONTROL's squelch reference in bits 4..3

# stage numbers of the STATUS register
STAGES = ("start", "slicers_a", "slicers_b", "squelch", "line", "frontend", "wait",
          "frontend_data", "adapt_1", "adapt_2", "done", "peak")

OUTPUTS = ("thr_code", "fe_trim", "sq_trim", "sq_ref", "cal_slc", "cal_fe", "cal_sq", "ctle_peak", "ctle2_peak",
           "rx_word", "rx_valid", "trained", "oob_detect", "oob_class", "prdata", "pready")


# ----------------------------------------------------------------------------
# Case settings and results
# ----------------------------------------------------------------------------

def settings(name):
    """Settings of case name, from the JSON file that the runner names.

    The file holds one case's settings, or under "cases" those of each
    case that the simulation runs one after another.
    """
    path = os.environ.get(SETTINGS)
    if not path:
        return {}
    found = json.loads(Path(path).read_text())
    if "cases" in found:
        return found["cases"].get(name, {})
    return found


def case(function):
    """A cocotb test that records its figures and verdict in the case's result file.

    The runner reads only that file, so a case that crashes before writing
    it is counted as failed. Time in the case runs from its own start, and
    elbrx_feed lets go of the pins that an earlier case in the same
    simulation left it driving, so each case starts as in a simulation of
    its own: every flop of the logic is reset by rst_n, which each case
    asserts before its clocks start.
    """
    @functools.wraps(function)
    async def run(dut):
        global ORIGIN
        ORIGIN = int(round(cocotb.utils.get_sim_time("ps")))
        feed = cocotb.tops.get("elbrx_feed")
        if feed is not None and str(feed.taken.value) == "1":
            feed.restart.value = Immediate(1 - int(feed.restart.value))
        options = settings(function.__name__)
        record = {"case": function.__name__, "passed": False, "figures": {}, "message": ""}
        try:
            await function(dut, options, record["figures"])
            record["passed"] = True
        except BaseException as error:
            record["message"] = f"{type(error).__name__}: {error}"
            raise
        finally:
            target = Path(options.get("result", "result.json"))
            target.write_text(json.dumps(record, indent=1, default=float) + "\n")
    return cocotb.test()(run)


# ----------------------------------------------------------------------------
# Clocks and reset
# ----------------------------------------------------------------------------

def idle_inputs(dut):
    dut.d_msb.value = 0
    dut.d_lsb.value = 0
    dut.d_err.value = 0
    dut.sq_active.value = 0
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0
    dut.paddr.value = 0
    dut.pwdata.value = 0


async def start_clocks(dut):
    """CK2G from CLOCKS_PS after the call, CKW rising CKW_LAG_PS after every fourth CK2G edge."""
    dut.ck2g.value = 0
    dut.ckw.value = 0
    await Timer(CLOCKS_PS, "ps")
    Clock(dut.ck2g, CK2G_PS, unit="ps", impl="gpi").start()
    await Timer(CKW_LAG_PS, "ps")
    Clock(dut.ckw, CKW_PS, unit="ps", impl="gpi").start()


def now_ps():
    """Time since the start of the present case."""
    return int(round(cocotb.utils.get_sim_time("ps"))) - ORIGIN


async def ckw_cycles(dut, count):
    """Return at the count-th rising CKW edge from now.

    A long wait sleeps from the first edge to the middle of the cycle before
    the last, since CKW runs at a fixed period once started, so Python wakes
    three times whatever the count.
    """
    if count <= 3:
        for _ in range(count):
            await RisingEdge(dut.ckw)
        return
    await RisingEdge(dut.ckw)
    await Timer((count - 2) * CKW_PS + CKW_PS // 2, "ps")
    await RisingEdge(dut.ckw)


async def reset(dut, held=20):
    """Chip reset held for `held` CKW cycles with the clocks running; returns release time in ps."""
    dut.rst_n.value = 0
    await ckw_cycles(dut, held)
    await Timer(700, "ps")
    dut.rst_n.value = 1
    return now_ps()


async def bring_up(dut):
    idle_inputs(dut)
    dut.rst_n.value = 0
    await start_clocks(dut)
    return await reset(dut)


# ----------------------------------------------------------------------------
# Recording
# ----------------------------------------------------------------------------

class Recorder:
    """Readings every `every` CKW, halfway between two edges, for a case asked to record.

    readings maps each name to a function of no arguments. Only reads are
    made, so a recorded case runs as one that is not.
    """

    def __init__(self, dut, path, every, readings):
        if not isinstance(every, int) or every < 1:
            raise ValueError(f"a recording needs a whole number of CKW between rows, not {every!r}")
        self.dut, self.path, self.every, self.readings = dut, Path(path), every, dict(readings)
        self.rows = []
        self._task = None

    def start(self):
        self._task = cocotb.start_soon(self._run())

    async def _run(self):
        await RisingEdge(self.dut.ckw)
        await Timer(CKW_PS // 2, "ps")
        while True:
            self.rows.append({"time_ps": now_ps(), **{name: read() for name, read in self.readings.items()}})
            await Timer(self.every * CKW_PS, "ps")

    def save(self, **facts):
        if self._task is not None:
            self._task.cancel()
        record = {**facts, "every_ckw": self.every, "rows": self.rows}
        self.path.write_text(json.dumps(record, default=float) + "\n")
        return self.path


# ----------------------------------------------------------------------------
# APB
# ----------------------------------------------------------------------------

async def _phase(dut):
    await RisingEdge(dut.ckw)
    await Timer(400, "ps")


async def write(dut, address, value):
    await _phase(dut)
    dut.psel.value = 1
    dut.penable.value = 0
    dut.pwrite.value = 1
    dut.paddr.value = address
    dut.pwdata.value = value & 0xFFFFFFFF
    await _phase(dut)
    dut.penable.value = 1
    await _phase(dut)
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0


async def read(dut, address):
    await _phase(dut)
    dut.psel.value = 1
    dut.penable.value = 0
    dut.pwrite.value = 0
    dut.paddr.value = address
    await _phase(dut)
    dut.penable.value = 1
    await _phase(dut)
    value = int(dut.prdata.value)
    dut.psel.value = 0
    dut.penable.value = 0
    return value


async def write_firmware_registers(dut, options):
    """CONTROL's first rung and squelch reference from the case's options, as firmware writes them.

    A key that the options leave out keeps its register's value. A value out
    of the field's range raises before anything is written.
    """
    fields = logic.register_options(options.get("first_rung"), options.get("sq_ref"))
    if not fields:
        return {}
    control = await read(dut, CONTROL)
    if "first_rung" in fields:
        control = control & ~(7 << RUNG_SHIFT) | fields["first_rung"] << RUNG_SHIFT
    if "sq_ref" in fields:
        control = control & ~(3 << SQ_REF_SHIFT) | fields["sq_ref"] << SQ_REF_SHIFT
    await write(dut, CONTROL, control & ~1)
    return fields


def control(word):
    """Fields of the CONTROL register that the cases read back."""
    return {"sq_ref": word >> SQ_REF_SHIFT & 3, "oob_mode": word >> 5 & 1, "peak_fixed": bool(word >> 10 & 1),
            "first_rung": word >> RUNG_SHIFT & 7}


# ----------------------------------------------------------------------------
# Decoding
# ----------------------------------------------------------------------------

def signed(value, bits):
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def codes(word):
    """Eight signed slicer codes from the 72-bit thr_code bus."""
    return [signed(word >> (9 * k), 9) for k in range(8)]


def status(word):
    return {
        "trained":       bool(word & 1),
        "done":          bool(word >> 1 & 1),
        "stage":         STAGES[min(word >> 2 & 0xF, len(STAGES) - 1)],
        "slicer_fail":   word >> 6 & 0xFF,
        "squelch_fail":  bool(word >> 14 & 1),
        "frontend_fail": bool(word >> 15 & 1),
        "order_fail":    bool(word >> 16 & 1),
        "line_mismatch": bool(word >> 17 & 1),
        "timeouts":      word >> 18 & 0x7F,
        "restarts":      word >> 25 & 0x7F,
    }


def trims(word):
    """Fields of the TRIMS register: the trims, the peaking rung and codes in use and the selection's flags."""
    return {
        "fe_trim":      word & 0x7F,
        "sq_trim":      word >> 8 & 0x3F,
        "sq_ref":       word >> 16 & 3,
        "ctle2_peak":   word >> 18 & 3,
        "ctle_peak":    word >> 24 & 3,
        "peak_fail":    bool(word >> 26 & 1),
        "peak_timeout": bool(word >> 27 & 1),
        "rung":         word >> 28 & 7,
    }


def fe_steps(trim):
    """Signed trim steps of the sign-magnitude fe_trim word (bit 6 set moves negative)."""
    return -(trim & 63) if trim & 64 else trim & 63
