# ============================================================================
# test_spice.py   ngspice runs fail loudly
# ============================================================================
import pytest

from elbrx import spice

DIVIDER = """divider
V1 top 0 1
R1 top mid 1k
R2 mid 0 1k
C1 mid 0 1p
{extra}
.tran 1p 10p uic
.control
run
print v(mid)[0]
.endc
.end
"""


def test_clean_run_passes(tmp_path):
    log = spice.run(DIVIDER.format(extra=".ic v(mid)=0.5"), tmp_path)
    assert "v(mid)[0]" in log


def test_initial_condition_on_a_missing_node_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(DIVIDER.format(extra=".ic v(xlane.gone)=0.5"), tmp_path)


def test_unknown_subcircuit_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(DIVIDER.format(extra="X1 mid 0 nothing_here"), tmp_path)
