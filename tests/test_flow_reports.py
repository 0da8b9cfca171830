# ============================================================================
# test_flow_reports.py   figures read from the logic's flow logs
# ============================================================================
import pytest

from elbrx import flow_reports

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 12.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {final}.
[INFO ANT-0002] Found {antennas} net violations.
"""

TIMING_LOG = """figure setup_slack_ps 41.25
figure hold_slack_ps 3.5
figure setup_violations 0
figure hold_violations 0
figure slew_violations 0
figure capacitance_violations 2
figure fanout_violations 0
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Total                  1.20e-03   3.00e-04   5.00e-06   1.505e-03 100.0%
Design area 1234.5 um^2 42.0% utilization.
"""


def test_route_violations_take_the_last_iteration_and_antennas():
    assert flow_reports.route_violations(ROUTE_LOG.format(final=0, antennas=0)) == 0
    assert flow_reports.route_violations(ROUTE_LOG.format(final=3, antennas=0)) == 3
    assert flow_reports.route_violations(ROUTE_LOG.format(final=0, antennas=2)) == 2


@pytest.mark.parametrize("log", ["", "[INFO ANT-0002] Found 0 net violations.\n",
                                 "[INFO DRT-0199]   Number of violations = 0.\n"])
def test_route_log_without_counts_fails(log):
    with pytest.raises(flow_reports.FlowReportError):
        flow_reports.route_violations(log)


def test_timing_figures():
    found = flow_reports.timing_figures(TIMING_LOG)
    assert found["setup_slack_ps"] == 41.25
    assert found["hold_slack_ps"] == 3.5
    assert found["capacitance_violations"] == 2


def test_timing_figure_missing_twice_or_garbled_fails():
    with pytest.raises(flow_reports.FlowReportError, match="hold_slack_ps"):
        flow_reports.timing_figures(TIMING_LOG.replace("figure hold_slack_ps 3.5\n", ""))
    with pytest.raises(flow_reports.FlowReportError, match="twice"):
        flow_reports.timing_figures(TIMING_LOG + "figure hold_slack_ps 2.0\n")
    with pytest.raises(flow_reports.FlowReportError, match="not a number"):
        flow_reports.timing_figures(TIMING_LOG.replace("3.5", "INF?"))


def test_area_and_power():
    assert flow_reports.design_area(TIMING_LOG) == (1234.5, 42.0)
    assert flow_reports.total_power(TIMING_LOG) == pytest.approx(1.505e-3)
    with pytest.raises(flow_reports.FlowReportError):
        flow_reports.design_area("no area here\n")
    with pytest.raises(flow_reports.FlowReportError):
        flow_reports.total_power("no power here\n")


def test_derate_of_early_and_late():
    sdc = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
    assert flow_reports.derate_pct(sdc) == pytest.approx(5.0)


@pytest.mark.parametrize("early, late, least", [(0.97, 1.05, 3.0), (0.95, 1.03, 3.0)])
def test_smaller_derate_wins_in_either_order(early, late, least):
    sdc = f"set_timing_derate -early {early}\nset_timing_derate -late {late}\n"
    assert flow_reports.derate_pct(sdc) == pytest.approx(least)


def test_derate_on_cells_alone_counts_none():
    sdc = "set_timing_derate -cell_delay -early 0.9500\nset_timing_derate -cell_delay -late 1.0500\n"
    assert flow_reports.derate_pct(sdc) == 0.0


def test_derate_by_kind_and_path():
    sdc = """set_timing_derate -cell_delay -early 0.9500
set_timing_derate -net_delay -early 0.9000
set_timing_derate -cell_delay -late -clock 1.0800
set_timing_derate -cell_delay -late -data 1.0600
set_timing_derate -net_delay -late 1.0500
set_timing_derate -cell_check -late 1.0100
"""
    assert flow_reports.derate_pct(sdc) == pytest.approx(5.0)
    assert flow_reports.derate_pct(sdc.replace("-late -data 1.0600", "-late -data -rise 1.0600")) == 0.0


def test_derate_with_wrong_sense_is_negative():
    sdc = "set_timing_derate -early 1.0200\nset_timing_derate -late 1.0500\n"
    assert flow_reports.derate_pct(sdc) == pytest.approx(-2.0)


@pytest.mark.parametrize("line", ["set_timing_derate -early x0.95", "set_timing_derate -early -bogus 0.95",
                                  "set_timing_derate 0.95"])
def test_garbled_derate_fails(line):
    with pytest.raises(flow_reports.FlowReportError):
        flow_reports.derate_pct(line + "\n")


@pytest.mark.parametrize("value", ["1e+42", "inf", "-1e+42", "nan"])
def test_untimed_slack_fails(value):
    with pytest.raises(flow_reports.FlowReportError, match="no path was timed"):
        flow_reports.timing_figures(TIMING_LOG.replace("figure setup_slack_ps 41.25", f"figure setup_slack_ps {value}"))


CHECK_LOG = """[INFO ORD-0030] Using 2 thread(s).
constraint check begins
{body}constraint check ends
"""


def test_complete_constraints_count_none_but_the_reset():
    body = "Warning: There is 1 input port missing set_input_delay.\n  rst_n\n"
    assert flow_reports.constraint_figures(CHECK_LOG.format(body=body)) == {
        "unclocked_registers": 0, "unconstrained_endpoints": 0, "inputs_without_delay": 0}


def test_each_gap_counted_under_its_own_heading():
    body = """Warning: There are 2 input ports missing set_input_delay.
  rst_n
  sq_active
Warning: There are 3 unclocked register/latch pins.
  u_regs/r1/CLK
  u_regs/r2/CLK
  u_regs/r3/CLK
Warning: There is 1 unconstrained endpoint.
  u_regs/r1/D
"""
    assert flow_reports.constraint_figures(CHECK_LOG.format(body=body)) == {
        "unclocked_registers": 3, "unconstrained_endpoints": 1, "inputs_without_delay": 1}


def test_reset_alone_is_left_out_of_the_inputs():
    body = "Warning: There is 1 input port missing set_input_delay.\n  sq_active\n"
    assert flow_reports.constraint_figures(CHECK_LOG.format(body=body))["inputs_without_delay"] == 1


@pytest.mark.parametrize("log", [
    "constraint check begins\nWarning: There are 2 unclocked register/latch pins.\n  r1/CLK\n",
    "Warning: There are 2 unclocked register/latch pins.\n",
    CHECK_LOG.format(body="Warning: There are 2 unclocked register/latch pins.\n  r1/CLK\n"),
    CHECK_LOG.format(body="Warning: There are 2 generated clocks that are not connected.\n  CKW\n"),
    CHECK_LOG.format(body="Error: read_sdc failed\n"),
    CHECK_LOG.format(body="") + CHECK_LOG.format(body=""),
])
def test_unfinished_miscounted_or_unparsed_check_fails(log):
    with pytest.raises(flow_reports.FlowReportError):
        flow_reports.constraint_figures(log)


HELD_SDC = """create_clock -name CK2G -period 500.0000 [get_ports {ck2g}]
set_clock_transition 84.5000 [get_clocks {CK2G}]
create_generated_clock -name CKW -source [get_ports {ck2g}] -divide_by 4 [get_ports {ckw}]
set_clock_latency -source -min 64.0000 [get_clocks {CKW}]
set_clock_latency -source -max 116.7000 [get_clocks {CKW}]
"""


def test_clock_periods_and_latencies_as_held():
    clocks = flow_reports.clock_figures(HELD_SDC)
    assert clocks["CK2G"] == {"period_ps": 500.0}
    assert clocks["CKW"] == {"period_ps": 2000.0, "latency_min_ps": 64.0, "latency_max_ps": 116.7}


def test_min_and_max_latency_not_swapped():
    swapped = HELD_SDC.replace("-min 64.0000", "-min 116.7000").replace("-max 116.7000", "-max 64.0000")
    assert flow_reports.clock_figures(swapped)["CKW"]["latency_min_ps"] == 116.7


def test_missing_generated_clock_is_absent_not_zero():
    clocks = flow_reports.clock_figures(HELD_SDC.splitlines()[0] + "\n")
    assert "CKW" not in clocks


@pytest.mark.parametrize("line", ["create_clock -name CK2G -period x500 [get_ports {ck2g}]",
                                  "create_generated_clock -name CKW -source [get_ports {nowhere}] -divide_by 4 [get_ports {ckw}]",
                                  "set_clock_latency -source -min 64.0000 [get_ports {ckw}]"])
def test_garbled_clock_line_fails(line):
    with pytest.raises(flow_reports.FlowReportError):
        flow_reports.clock_figures(HELD_SDC.splitlines()[0] + "\n" + line + "\n")


STAGE_LOG = "Elapsed time: 1:20.68[h:]min:sec. CPU time: user {user} sys {system} (109%). Peak memory: 420624KB.\n"


def test_cpu_added_by_stage():
    logs = {"1_1_yosys_canonicalize.log": STAGE_LOG.format(user=3.5, system=0.5),
            "1_2_yosys.log": STAGE_LOG.format(user=136.0, system=2.0),
            "2_1_floorplan.log": STAGE_LOG.format(user=80.0, system=4.0),
            "5_1_grt.log": STAGE_LOG.format(user=400.0, system=10.0),
            "5_2_route.log": STAGE_LOG.format(user=2000.0, system=20.0),
            "constraints.log": "no stage\n"}
    spent = flow_reports.stage_cpu(logs)
    assert spent == {"synthesis": 142.0, "floorplan": 84.0, "global route": 410.0, "detailed route": 2020.0}


def test_stage_log_without_cpu_fails():
    with pytest.raises(flow_reports.FlowReportError):
        flow_reports.stage_cpu({"3_3_place_gp.log": "placement stopped\n"})
