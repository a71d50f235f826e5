import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure.sequencer_flow import figures
from measure.table import MeasureError
from model.bench import ROOT, SYNC_STAGES, hold_cycles, rtl_parameter
from synth.gates_to_spice import NetlistError, convert

CASES = Path(__file__).parent / "cases"
STAGES = "sky130hd/sequencer/base"
LOGS = Path("logs") / STAGES
REPORTS = Path("reports") / STAGES
RESULTS = Path("results") / STAGES


# flow reports

@pytest.fixture
def flow(tmp_path):
    work = tmp_path / "flow"
    shutil.copytree(CASES / "sequencer_flow", work)
    return work


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def set_metric(path, key, value):
    metrics = json.loads(path.read_text())
    metrics[key] = value
    path.write_text(json.dumps(metrics))


def test_flow_figures_of_a_clean_run(flow):
    assert figures(flow) == {"route_violations": 0, "setup_slack_ns": 3196.52, "hold_slack_ns": 0.158073}


def test_flow_counts_route_and_antenna_violations(flow):
    set_metric(flow / LOGS / "5_2_route.json", "detailedroute__route__drc_errors", 2)
    set_metric(flow / LOGS / "5_2_route.json", "detailedroute__antenna__violating__nets", 1)
    (flow / REPORTS / "5_route_drc.rpt").write_text(
        "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1\n"
        "violation type: Metal Spacing\n\tsrcs: net3 net4\n\tbbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer met2\n")
    assert figures(flow)["route_violations"] == 3


def test_flow_reads_a_negative_hold_slack(flow):
    set_metric(flow / LOGS / "6_report.json", "finish__timing__hold__ws", -0.0412)
    edit(flow / REPORTS / "6_finish.rpt", "0.16   slack (MET)", "-0.04   slack (VIOLATED)")
    result = figures(flow)
    assert result["hold_slack_ns"] == -0.0412
    assert result["setup_slack_ns"] == 3196.52


def test_flow_refuses_swapped_slacks(flow):
    set_metric(flow / LOGS / "6_report.json", "finish__timing__setup__ws", 0.158073)
    set_metric(flow / LOGS / "6_report.json", "finish__timing__hold__ws", 3196.52)
    with pytest.raises(MeasureError, match="differs"):
        figures(flow)


def test_flow_refuses_route_report_that_disagrees(flow):
    set_metric(flow / LOGS / "5_2_route.json", "detailedroute__route__drc_errors", 1)
    with pytest.raises(MeasureError, match="lists 0 violations"):
        figures(flow)


@pytest.mark.parametrize("name", [
    LOGS / "5_2_route.json", LOGS / "6_report.json", LOGS / "6_report.log",
    REPORTS / "5_route_drc.rpt", REPORTS / "6_finish.rpt", RESULTS / "6_final.sdc"])
def test_flow_refuses_missing_report(flow, name):
    (flow / name).unlink()
    with pytest.raises(MeasureError, match="was not written"):
        figures(flow)


def test_flow_refuses_garbled_metrics(flow):
    path = flow / LOGS / "6_report.json"
    path.write_text(path.read_text()[:120])
    with pytest.raises(MeasureError, match="not JSON"):
        figures(flow)


@pytest.mark.parametrize("value", [None, "0.2", float("nan")])
def test_flow_refuses_metric_that_is_no_number(flow, value):
    set_metric(flow / LOGS / "6_report.json", "finish__timing__hold__ws", value)
    with pytest.raises(MeasureError):
        figures(flow)


def test_flow_refuses_cut_timing_report(flow):
    path = flow / REPORTS / "6_finish.rpt"
    path.write_text(path.read_text().split("finish report_checks -path_delay max")[0])
    with pytest.raises(MeasureError, match="path_delay max"):
        figures(flow)


def test_flow_refuses_one_corner(flow):
    edit(flow / LOGS / "6_report.log", "read_liberty -corner fast ", "read_liberty ")
    with pytest.raises(MeasureError, match="fast"):
        figures(flow)


def test_flow_refuses_missing_derate(flow):
    edit(flow / RESULTS / "6_final.sdc", "set_timing_derate -late 1.0500\n", "")
    with pytest.raises(MeasureError, match="derate"):
        figures(flow)


# gate netlist to SPICE

def gates(netlist):
    return convert(netlist, (CASES / "gates" / "cells.spice").read_text(), (CASES / "gates" / "cells.lib").read_text(),
                   "pair_gates", "good.v")


def good_netlist():
    return (CASES / "gates" / "good.v").read_text()


def test_gates_known_netlist():
    assert gates(good_netlist()) == (CASES / "gates" / "good.spice").read_text()


@pytest.mark.parametrize("old, new, message", [
    ("  wire [1:0] state;", "  wire [1:0] state;\n  assign q = a;", "assign"),
    ("    .D(q),\n", "", "input D"),
    ("    .B(state[1]),", "    .B(1'h1),", "not a net"),
    ("    .B(state[1]),", "    .B({a, q}),", "not a net"),
    ("sky130_fd_sc_hd__nand2_1 _1_", "sky130_fd_sc_hd__nor2_1 _1_", "nor2_1"),
    ("    .Y(\\stage[0] )", "    .Z(\\stage[0] )", "no pin Z"),
    ("endmodule", "", "no complete module"),
    ("    .CLK(clk),\n    .D(q),", "    .CLK(clk) .D(q),", "commas"),
    ("    .CLK(clk),\n    .D(q),", "    .CLK(clk),\n    D(q),", "not by name"),
    ("  wire clk;", "  wire clk; ?", "cannot read"),
])
def test_gates_refuses_bad_netlist(old, new, message):
    netlist = good_netlist()
    assert old in netlist
    with pytest.raises(NetlistError, match=message):
        gates(netlist.replace(old, new))


def test_gates_refuses_colliding_node_names():
    netlist = good_netlist()
    for old, new in (("pair(clk, a,", "pair(clk, stage_0,"), ("input a;\n  wire a;", "input stage_0;\n  wire stage_0;"),
                     ("    .A(a),", "    .A(stage_0),")):
        assert old in netlist
        netlist = netlist.replace(old, new)
    with pytest.raises(NetlistError, match="both become node"):
        gates(netlist)


def taps(netlist):
    return convert(netlist, (CASES / "gates" / "cells.spice").read_text(), (CASES / "gates" / "cells.lib").read_text(),
                   "taps_gates", "taps.v")


def taps_netlist():
    return (CASES / "gates" / "taps.v").read_text()


def subcircuit_ports(text):
    line = next(line for line in text.splitlines() if line.startswith(".subckt "))
    return line.split()[2:]


def test_gates_known_vector_netlist():
    assert taps(taps_netlist()) == (CASES / "gates" / "taps.spice").read_text()


@pytest.mark.parametrize("code, sel, order", [
    ("[1:0]", "[2:3]", ["en", "code_1", "code_0", "sel_2", "sel_3"]),
    ("[0:1]", "[3:2]", ["en", "code_0", "code_1", "sel_3", "sel_2"]),
])
def test_gates_vector_bits_follow_the_declared_range(code, sel, order):
    netlist = taps_netlist().replace("[1:0] code;", f"{code} code;").replace("[2:3] sel;", f"{sel} sel;")
    assert subcircuit_ports(taps(netlist)) == order + ["VDD", "VSS"]


@pytest.mark.parametrize("old, new, message", [
    ("    .B(code[1]),", "    .B(code[2]),", "outside the declared range"),
    ("    .B(code[1]),", "    .B(code),", "2 bits wide"),
    ("    .A(en),", "    .A(en[0]),", "outside the declared range"),
    ("  input [1:0] code;", "  input [1:] code;", "bad range"),
    ("  input [1:0] code;", "  input [1:x] code;", "bad range"),
    ("  output [2:3] sel;", "  output [2:3] sel;\n  input [1:0] sel;", "two ranges"),
    ("  input [1:0] code;\n", "", "no direction"),
    ("module taps(en, code, sel);", "module taps(en, sel);", "not in the module header"),
    ("    .Y(sel[3])", "    .Y(sel[2])", "more than one driver"),
    ("    .Y(inner[0])", "    .Y(inner[1])", "inner\\[0\\] has no driver"),
])
def test_gates_refuses_bad_vector_netlist(old, new, message):
    netlist = taps_netlist()
    assert old in netlist
    with pytest.raises(NetlistError, match=message):
        taps(netlist.replace(old, new))


def test_gates_refuses_an_output_bit_without_driver():
    netlist = taps_netlist()
    first, rest = netlist.split("  sky130_fd_sc_hd__nand2_1 _1_ (", 1)
    netlist = first + rest.split(");\n", 1)[1]
    with pytest.raises(NetlistError, match="sel\\[3\\] has no driver but reaches port sel\\[3\\]"):
        taps(netlist)


def test_gates_refuses_a_bit_and_a_net_on_one_node():
    netlist = taps_netlist().replace("  wire [1:0] inner;", "  wire [1:0] inner;\n  wire code_1;")
    netlist = netlist.replace("    .Y(inner[0])", "    .Y(code_1)").replace("    .A(inner[0]),", "    .A(code_1),")
    with pytest.raises(NetlistError, match="nets code\\[1\\] and code_1 both become node code_1"):
        taps(netlist)


@pytest.mark.parametrize("cut", [0.3, 0.6, 0.9])
def test_gates_refuses_a_cut_netlist(cut):
    netlist = taps_netlist()
    with pytest.raises(NetlistError):
        taps(netlist[:int(len(netlist) * cut)])


def test_gates_command_fails_on_a_missing_netlist(tmp_path):
    output = tmp_path / "taps.spice"
    result = subprocess.run(
        [sys.executable, "-m", "synth.gates_to_spice", str(tmp_path / "missing.v"),
         "--cells", str(CASES / "gates" / "cells.spice"), "--liberty", str(CASES / "gates" / "cells.lib"),
         "--subcircuit", "taps_gates", "--output", str(output)],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "gates_to_spice:" in result.stderr
    assert not output.exists()


# supply bench

def test_supply_bench_checks_the_hold_of_the_rtl():
    deck = (ROOT / "benches/supply.sp").read_text()
    assert f"\nlet hold_cycles = {hold_cycles()}\n" in deck


# mismatch bench

def test_mismatch_bench_follows_the_settle_count_of_the_rtl():
    deck = (ROOT / "benches/mismatch.sp").read_text()
    assert re.search(rf"\bsettle_cycles={rtl_parameter('SETTLE_CYCLES')}\b", deck)


# stop times of the decks with the sequencer, on the CLK of the benches (rising edges at 1 us + k 4 us)

def ready_edge_us():
    """Time of the CLK edge where READY rises: two synchronizer edges, then the hold and settle counts."""
    return 1 + 4 * (SYNC_STAGES + rtl_parameter("HOLD_CYCLES") + rtl_parameter("SETTLE_CYCLES"))


def test_wakeup_deck_stops_two_periods_after_ready():
    deck = (ROOT / "benches/wakeup.sp").read_text()
    assert re.search(rf"(?m)^tran 20n {ready_edge_us() + 8}u ", deck)


def test_clock_stop_deck_stops_the_clock_after_ready():
    deck = (ROOT / "benches/clock_stop.sp").read_text()
    cycles = (ready_edge_us() - 1) // 4 + 2
    assert re.search(rf"(?m)^vclk clk_first 0 pulse\(0 {{vdd}} 1u 3n 3n 1\.997u 4u {cycles}\)$", deck)
    assert re.search(rf"(?m)^vclk_again clk_src clk_first pulse\(0 {{vdd}} {ready_edge_us() + 22}u ", deck)
