# ============================================================================
# test_reset.py   no unknown output after reset, Icarus
# ============================================================================
import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.types import Logic, LogicArray

from harness import (CKW_PS, FIRST_RUNG, LADDER, OUTPUTS, case, ckw_cycles, start_clocks)

RESET_VALUES = {"thr_code": 0, "fe_trim": 0, "sq_trim": 32, "sq_ref": 2, "cal_slc": 0, "cal_fe": 0,
                "cal_sq": 0, "ctle_peak": LADDER[FIRST_RUNG][0], "ctle2_peak": LADDER[FIRST_RUNG][1],
                "rx_word": 0, "rx_valid": 0, "trained": 0, "oob_detect": 0, "oob_class": 0, "prdata": 0,
                "pready": 1}

INPUTS = ("d_msb", "d_lsb", "d_err", "sq_active", "psel", "penable", "pwrite", "paddr", "pwdata")


def unknown_inputs(dut):
    for name in INPUTS:
        signal = getattr(dut, name)
        width = len(signal)
        signal.value = Logic("X") if width == 1 else LogicArray("X" * width)


def known_inputs(dut):
    for name in INPUTS:
        getattr(dut, name).value = 0


class Watch:
    """Output bits seen unknown (X or Z) at any look, each counted once."""

    def __init__(self, dut):
        self.dut = dut
        self.unknown = {}
        self.looks = 0
        self.wrong_reset = []

    def look(self, in_reset=False):
        self.looks += 1
        for name in OUTPUTS:
            value = getattr(self.dut, name).value
            text = str(value)
            bad = {len(text) - 1 - index for index, bit in enumerate(text) if bit not in "01"}
            if bad:
                self.unknown.setdefault(name, set()).update(bad)
            elif in_reset and int(value) != RESET_VALUES[name]:
                self.wrong_reset.append(f"{name}={int(value):#x}")

    def count(self):
        return sum(len(bits) for bits in self.unknown.values())

    def report(self, figures):
        figures["unknown_outputs"] = self.count()
        figures["looks"] = self.looks
        assert not self.unknown, "unknown output bits: " + ", ".join(
            f"{name}[{','.join(str(bit) for bit in sorted(bits)[:8])}]" for name, bits in self.unknown.items())
        assert not self.wrong_reset, "outputs off their reset values: " + ", ".join(self.wrong_reset[:8])


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

@case
async def outputs_known_in_reset_before_clocks(dut, options, figures):
    """Reset asserted with no clock running and every input unknown."""
    watch = Watch(dut)
    unknown_inputs(dut)
    dut.ck2g.value = 0
    dut.ckw.value = 0
    dut.rst_n.value = 0
    await Timer(1000, "ps")
    watch.look(in_reset=True)
    await start_clocks(dut)
    for _ in range(24):
        await FallingEdge(dut.ckw)
        watch.look(in_reset=True)
    watch.report(figures)


@case
async def outputs_known_after_release_with_unknown_inputs(dut, options, figures):
    """Inputs unknown until rst_n rises; every output known at every clock edge after."""
    watch = Watch(dut)
    unknown_inputs(dut)
    dut.rst_n.value = 0
    await start_clocks(dut)
    await ckw_cycles(dut, 20)
    await Timer(700, "ps")
    dut.rst_n.value = 1
    known_inputs(dut)

    # the logic's reset must release on exactly the 16th CKW edge
    released = None
    for edge in range(1, 21):
        await RisingEdge(dut.ckw)
        await Timer(1, "ps")
        watch.look(in_reset=edge < 16)
        if released is None and str(dut.reset.rst_logic_n.value) == "1":
            released = edge
    figures["release_edge"] = released
    assert released == 16, f"logic reset released on CKW edge {released}, not 16"

    for _ in range(400):
        await RisingEdge(dut.ck2g)
        await Timer(1, "ps")
        watch.look()
    watch.report(figures)


@case
async def reset_asserts_without_a_clock_edge(dut, options, figures):
    """rst_n falling between clock edges returns every output to its reset value at once."""
    watch = Watch(dut)
    known_inputs(dut)
    dut.rst_n.value = 0
    await start_clocks(dut)
    await ckw_cycles(dut, 20)
    await Timer(700, "ps")
    dut.rst_n.value = 1
    await ckw_cycles(dut, 200)
    figures["cal_slc_before"] = int(dut.cal_slc.value)
    assert int(dut.cal_slc.value) == 1, "training was not calibrating the slicers when reset came"

    await Timer(CKW_PS // 4, "ps")
    dut.rst_n.value = 0
    await Timer(50, "ps")
    watch.look(in_reset=True)
    for _ in range(8):
        await FallingEdge(dut.ckw)
        watch.look(in_reset=True)
    watch.report(figures)
