# ============================================================================
# test_flow_bench.py   delays file of the flow bench
# ============================================================================
import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("flow_bench", Path(__file__).resolve().parent.parent / "bench" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)


def test_delays_read_back_as_written(tmp_path):
    written = {"slow": {"ckw_delay_min": 116.71, "data_delay_max": 350.03},
               "fast": {"ckw_delay_min": 64.04, "data_delay_max": 332.44}}
    flow.write_delays(tmp_path / "delays.tcl", written)
    assert flow.read_delays(tmp_path / "delays.tcl") == written


@pytest.mark.parametrize("text", ["set ckw_delay_min(slow) 116.7\n",
                                  "set ckw_delay_min(slow) 116.7\nset ckw_delay_min(fast) x64\n",
                                  "set ckw_delay_min(slow) 116.7\nset ckw_delay_min(typical) 80\n"])
def test_garbled_or_missing_delays_fail(tmp_path, text):
    (tmp_path / "delays.tcl").write_text(text)
    with pytest.raises(flow.FlowError):
        flow.read_delays(tmp_path / "delays.tcl")


def test_missing_delays_file_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_delays(tmp_path / "delays.tcl")
