"""Parsing in the flow bench."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches/flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

CLOCKS = ["clk_ctrl", "pclk", "fb_div2"]


def session(corner, rows, unconstrained=0, done=True):
    lines = ["[INFO ORD-0030] Using 1 thread(s).", "read_sdc flow/melclk_ctrl.sdc"]
    lines += [f"timing {corner} {name} {check} {value}" for name, check, value in rows]
    lines.append(f"timing {corner} unconstrained {unconstrained}")
    if done:
        lines.append(f"timing {corner} done")
    return "\n".join(lines) + "\n"


def full_rows():
    return [("clk_ctrl", "setup", "1.2508"), ("clk_ctrl", "hold", "0.3003"),
            ("clk_ctrl.fall", "setup", "none"), ("clk_ctrl.fall", "hold", "none"),
            ("pclk", "setup", "0.0412"), ("pclk", "hold", "0.0809"),
            ("fb_div2", "setup", "5.6396"), ("fb_div2", "hold", "0.5578"),
            ("fb_div2.fall", "setup", "5.7000"), ("fb_div2.fall", "hold", "0.6000")]


def test_known_figures():
    slacks, unconstrained = flow.parse_timing(session("slow", full_rows()), "slow", CLOCKS)
    assert unconstrained == 0
    assert slacks[("clk_ctrl", "setup")] == pytest.approx(1.2508)
    assert slacks[("pclk", "hold")] == pytest.approx(0.0809)
    assert slacks[("fb_div2.fall", "setup")] == pytest.approx(5.7)
    assert len(slacks) == 8


@pytest.mark.parametrize("values", [(-0.25, 0.5), (0.5, -0.25)])
def test_worst_in_both_orders(values):
    assert flow.worst(values) == pytest.approx(-0.25)


def test_worst_of_nothing_fails():
    with pytest.raises(flow.FlowError):
        flow.worst([])


def test_missing_clock_fails():
    rows = [row for row in full_rows() if row[0] != "pclk"]
    with pytest.raises(flow.FlowError, match="pclk is missing"):
        flow.parse_timing(session("fast", rows), "fast", CLOCKS)


def test_clock_without_paths_fails():
    rows = [row if row[:2] != ("fb_div2", "hold") else ("fb_div2", "hold", "none") for row in full_rows()]
    with pytest.raises(flow.FlowError, match="no hold path"):
        flow.parse_timing(session("fast", rows), "fast", CLOCKS)


def test_garbled_line_fails():
    text = session("slow", full_rows()).replace("timing slow pclk setup 0.0412", "timing slow pclk setup 0.04.12")
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.parse_timing(text, "slow", CLOCKS)


def test_unfinished_session_fails():
    with pytest.raises(flow.FlowError, match="did not finish"):
        flow.parse_timing(session("slow", full_rows(), done=False), "slow", CLOCKS)


def test_declared_clocks():
    text = ("create_clock -name clk_ctrl -period $ctrl_period [get_ports clk_ctrl]\n"
            "create_clock -name pclk -period 2.5 [get_ports pclk]\n")
    assert flow.declared_clocks(text) == ["clk_ctrl", "pclk"]
    with pytest.raises(flow.FlowError):
        flow.declared_clocks("set_load 0.01 [all_outputs]\n")


def test_route_violations():
    report = "violation type: Short\n  srcs: net1 net2\nviolation type: EOL\n  srcs: net3\n"
    log = ("[INFO DRT-0199]   Number of violations = 12.\n[INFO DRT-0199]   Number of violations = 2.\n"
           "[INFO ANT-0002] Found 1 net violations.\n")
    assert flow.count_route_violations(report, log) == (2, 1)
    with pytest.raises(flow.FlowError):
        flow.count_route_violations(report, "[INFO ANT-0002] Found 0 net violations.\n")
    with pytest.raises(flow.FlowError):
        flow.count_route_violations("", log)


NETLIST = r"""
module melclk_ctrl (hold, park, lock);
 output hold;
 output park;
 output lock;
 sky130_fd_sc_hd__dfrtp_1 \lost_seen$_DFF_PN0_  (.CLK(c), .D(d1), .RESET_B(r), .Q(lost_seen));
 sky130_fd_sc_hd__dfrtp_1 \u_watchdog.lost_toggle$_DFFE_PN0P_  (.CLK(f), .D(d2), .RESET_B(r), .Q(lost_toggle));
 sky130_fd_sc_hd__dfrtp_1 \u_sequencer.hold$_DFF_PN0_  (.CLK(c), .D(d3), .RESET_B(r), .Q(hold_q));
 sky130_fd_sc_hd__dfrtp_1 \u_sequencer.locked$_DFF_PN0_  (.CLK(c), .D(d4), .RESET_B(r), .Q(locked));
 sky130_fd_sc_hd__buf_2 hold_buffer (.A(hold_q), .X(net7));
 sky130_fd_sc_hd__xor2_1 \u_pending_gate/_0_  (.A(lost_toggle), .B(lost_seen), .X(pending));
 sky130_fd_sc_hd__nor2b_4 \u_lock_gate/_0_  (.A(pending), .B_N(locked), .Y(lock));
 sky130_fd_sc_hd__or2_1 \u_hold_gate/_0_  (.A(net7), .B(pending), .X(hold));
 sky130_fd_sc_hd__or2_1 \u_park_gate/_0_  (.A(hold_q), .B(pending), .X(net9));
 sky130_fd_sc_hd__buf_2 output9 (.A(net9), .X(park));
endmodule
"""


def test_kept_gates_pass():
    lines = flow.check_kept_gates(NETLIST)
    assert len(lines) == 4
    assert any(line.startswith("park: u_park_gate/_0_") for line in lines)


def test_reshaped_gate_fails():
    text = NETLIST.replace(r"sky130_fd_sc_hd__or2_1 \u_park_gate/_0_  (.A(hold_q), .B(pending), .X(net9));",
                           r"sky130_fd_sc_hd__or2_1 \u_park_gate/_0_  (.A(hold_q), .B(pending), .X(net10));"
                           "\n sky130_fd_sc_hd__and2_1 extra (.A(net10), .B(hold_q), .X(net9));")
    with pytest.raises(flow.FlowError, match="park"):
        flow.check_kept_gates(text)


def test_merged_gate_fails():
    text = NETLIST.replace(r" sky130_fd_sc_hd__or2_1 \u_park_gate/_0_  (.A(hold_q), .B(pending), .X(net9));", "")
    text = text.replace(".A(net9), .X(park)", ".A(hold), .X(park)")
    with pytest.raises(flow.FlowError, match="park"):
        flow.check_kept_gates(text)
