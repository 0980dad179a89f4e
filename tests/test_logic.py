# ==========================================================================
# test_logic.py    Reset test and flow figures of the trim FSM
# ==========================================================================

import pytest

from dockcoil.logic import (count_route_violations, parse_figures, parse_fsm, parse_reset,
                            reset_test, worst_slack)
from dockcoil.waveform import InputError


def reset_output(counts, total=None, cases=None):
    lines = ["VCD info: nothing dumped"]
    lines += [f"fsm_reset case {name} unknown {count}" for name, count in counts]
    total = sum(count for _, count in counts) if total is None else total
    cases = len(counts) if cases is None else cases
    lines.append(f"fsm_reset result cases {cases} unknown_outputs {total}")
    lines.append("fsm_reset_tb.sv:161: $finish called at 6351000 (1ps)")
    return "\n".join(lines)


# ==========================================================================
# Reset result
# ==========================================================================

def test_reset_sums_cases():
    text = reset_output([("off/running/set0/pd0", 0), ("trim/stopped_high/set21/pd1", 3),
                         ("transmit/stopped_low/set31/pd0", 1)])
    assert parse_reset(text) == 4


@pytest.mark.parametrize("order", [(("a", 2), ("b", 0)), (("b", 0), ("a", 2))])
def test_reset_sum_in_both_orders(order):
    assert parse_reset(reset_output(list(order))) == 2


def test_reset_clean():
    assert parse_reset(reset_output([("a", 0), ("b", 0)])) == 0


@pytest.mark.parametrize("text", [
    "",
    "fsm_reset case a unknown 0\n",
    reset_output([("a", 1)]).replace("unknown_outputs 1", "unknown_outputs one"),
    reset_output([("a", 1)]).replace("case a unknown 1", "case a unknown -1"),
    reset_output([("a", 1)]) + "\nfsm_reset result cases 1 unknown_outputs 1",
    reset_output([("a", 1), ("a", 1)]),
    reset_output([("a", 1), ("b", 1)], total=1),
    reset_output([("a", 1), ("b", 1)], cases=3),
    reset_output([], total=0, cases=0),
])
def test_reset_garbled_fails(text):
    with pytest.raises(InputError):
        parse_reset(text)


# ==========================================================================
# Reset bench with a known answer
# ==========================================================================

# One unknown bit (HALF) in trim mode and a floating CODE[0] in transmit mode
# with the clock running: 18 trim cases and 6 transmit cases, one bit each.
STUB = """
`timescale 1ns / 1ps
module trim_fsm (
    input  logic clk, rst_n, tx_en, trim_en, pd,
    input  logic [4:0] trim_set,
    output logic [4:0] code,
    output logic done, trim_range, bias_en,
    output logic [4:0] bank,
    output logic half
);
    int edges = 0;
    always @(clk) edges++;
    assign code       = {4'b0, (tx_en && !trim_en && edges > 2) ? 1'bz : 1'b0};
    assign done       = 1'b0;
    assign trim_range = 1'b0;
    assign bias_en    = 1'b0;
    assign bank       = trim_set;
    assign half       = trim_en ? 1'bx : 1'b1;
endmodule
"""


def test_reset_bench_counts_unknown_bits(tmp_path):
    stub = tmp_path / "stub.sv"
    stub.write_text(STUB)
    assert reset_test(tmp_path, design=[stub]) == {"unknown_outputs": 24}


def test_reset_bench_fails_without_design(tmp_path):
    with pytest.raises(InputError):
        reset_test(tmp_path, design=[tmp_path / "missing.sv"])


# ==========================================================================
# Flow figures
# ==========================================================================

def test_figures_read():
    text = "[INFO ANT-0002] Found 0 net violations.\nsetup_slack_ns = 3.2442\nhold_slack_ns = -0.0150\n"
    assert parse_figures(text, ("setup_slack_ns", "hold_slack_ns")) == {
        "setup_slack_ns": 3.2442, "hold_slack_ns": -0.015}


@pytest.mark.parametrize("text", [
    "setup_slack_ns = 3.2\n",
    "setup_slack_ns = 3.2\nhold_slack_ns = fast\n",
    "setup_slack_ns = 3.2\nhold_slack_ns = nan\n",
    "setup_slack_ns = 3.2\nhold_slack_ns = 0.1\nhold_slack_ns = 0.2\n",
])
def test_figures_garbled_fail(text):
    with pytest.raises(InputError):
        parse_figures(text, ("setup_slack_ns", "hold_slack_ns"))


@pytest.mark.parametrize("slow, fast", [(1.5, -0.2), (-0.2, 1.5)])
def test_worst_slack_in_both_orders(slow, fast):
    corners = {"slow": {"hold_slack_ns": slow}, "fast": {"hold_slack_ns": fast}}
    assert worst_slack(corners, "hold_slack_ns") == -0.2


def test_untimed_slack_fails():
    corners = {"slow": {"setup_slack_ns": 1e30}, "fast": {"setup_slack_ns": 2.0}}
    with pytest.raises(InputError):
        worst_slack(corners, "setup_slack_ns")


DRC_REPORT = """violation type: Short
\tsrcs: net12 net15
\tbbox = ( 10.12, 20.4 ) - ( 10.3, 20.58 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net3 PIN/VPWR
\tbbox = ( 4.1, 8.2 ) - ( 4.2, 8.4 ) on Layer met2
"""


def test_route_violations_counted(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text(DRC_REPORT)
    assert count_route_violations(report) == 2
    report.write_text("")
    assert count_route_violations(report) == 0


def test_route_report_missing_or_garbled_fails(tmp_path):
    with pytest.raises(InputError):
        count_route_violations(tmp_path / "5_route_drc.rpt")
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("Segmentation fault\n")
    with pytest.raises(InputError):
        count_route_violations(report)


# ==========================================================================
# Self-checking bench around the model
# ==========================================================================

FSM_PASS = """ok   coil 1.00 uH done
     coil 1.00 uH: code 14, best 15, phase 6.32 deg, 84 periods
checks = 2
failures = 0
BENCH PASS
"""

FSM_FAILS = """FAIL coil 0.90 uH code: code 20, model's best 23
ok   PD stuck high done
FAIL TX_EN low: no search: TRIM_DONE with TX_EN low
checks = 3
failures = 2
BENCH FAIL
"""


def test_fsm_pass_and_fail_counted():
    assert parse_fsm(FSM_PASS) == 0
    assert parse_fsm(FSM_FAILS) == 2


@pytest.mark.parametrize("text", [
    "",
    FSM_PASS.replace("BENCH PASS\n", ""),
    FSM_PASS.replace("failures = 0", "failures = 1"),
    FSM_FAILS.replace("BENCH FAIL", "BENCH PASS"),
    FSM_PASS.replace("checks = 2", "checks = 0"),
    FSM_PASS + "failures = 0\n",
    FSM_PASS.replace("BENCH PASS", "BENCH FAIL watchdog"),
])
def test_fsm_garbled_fails(text):
    with pytest.raises(InputError):
        parse_fsm(text)
