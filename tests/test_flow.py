import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import flow  # noqa: E402


def figure_lines(corner, first_edge=0.2, holds=(1.0, 0.8), arrivals=None, latency=None, recovery=None):
    arrivals = arrivals or {"a/RESET_B": 0.05, "b/RESET_B": 0.30}
    latency = latency or {("a/RESET_B", "tapp0"): 0.6, ("b/RESET_B", "tapp0"): 0.6,
                          ("a/RESET_B", "tapn0"): 0.5}
    recovery = recovery or {("a/RESET_B", "tapp0"): 0.2, ("b/RESET_B", "tapp0"): 0.1,
                            ("a/RESET_B", "tapn0"): 0.2}
    lines = [f"{corner} first_edge - - {first_edge}"]
    lines += [f"{corner} hold_release HOLD[{index}] - {value}" for index, value in enumerate(holds)]
    lines += [f"{corner} reset_arrival {pin} - {value}" for pin, value in arrivals.items()]
    lines += [f"{corner} tap_latency {pin} {clock} {value}" for (pin, clock), value in latency.items()]
    lines += [f"{corner} recovery {pin} {clock} {value}" for (pin, clock), value in recovery.items()]
    return lines


def path_lines(corner, starts, ends):
    lines = [f"{corner} start_path TAPP[{tap}] tapp{tap} {value}" for tap, value in enumerate(starts)]
    for (tap, polarity), value in ends.items():
        lines.append(f"{corner} end_path TAP{polarity.upper()}[{tap}] tap{polarity}{tap} {value}")
    return lines


def ends_from(values):
    keys = [(tap, polarity) for tap in range(4) for polarity in ("p", "n")]
    return dict(zip(keys, values))


def test_figures_parse_and_garbled_lines_fail():
    figures = flow.parse_figures("slow setup_slack - - -2.25\n\nfast hold_slack - - 0.18\n")
    assert figures[("slow", "setup_slack", "-", "-")] == -2.25
    assert figures[("fast", "hold_slack", "-", "-")] == 0.18
    with pytest.raises(flow.FlowError):
        flow.parse_figures("slow setup_slack - -2.25\n")
    with pytest.raises(flow.FlowError):
        flow.parse_figures("slow setup_slack - - nan_or_so\n")


def test_reset_margin_known_answer():
    # worst pair is b with tapp0: 0.8 + 0.2 + 0.6 - 0.30 - 0.1
    figures = flow.parse_figures("\n".join(figure_lines("slow")))
    assert flow.reset_margin(figures, "slow") == pytest.approx(1.2)


def test_reset_margin_takes_the_worst_in_either_order():
    swapped = figure_lines("slow", holds=(0.8, 1.0), arrivals={"a/RESET_B": 0.30, "b/RESET_B": 0.05},
                           latency={("a/RESET_B", "tapp0"): 0.6, ("b/RESET_B", "tapp0"): 0.6,
                                    ("b/RESET_B", "tapn0"): 0.5},
                           recovery={("a/RESET_B", "tapp0"): 0.1, ("b/RESET_B", "tapp0"): 0.2,
                                     ("b/RESET_B", "tapn0"): 0.2})
    assert flow.reset_margin(flow.parse_figures("\n".join(swapped)), "slow") == pytest.approx(1.2)


def test_negative_recovery_time_adds_to_the_margin():
    lines = figure_lines("fast", first_edge=0.12, holds=(0.21,), arrivals={"a/RESET_B": 0.01},
                         latency={("a/RESET_B", "tapp0"): 0.22}, recovery={("a/RESET_B", "tapp0"): -0.02})
    assert flow.reset_margin(flow.parse_figures("\n".join(lines)), "fast") == pytest.approx(0.56)


def test_reset_margin_with_a_missing_piece_fails():
    lines = [line for line in figure_lines("slow") if "first_edge" not in line]
    with pytest.raises(flow.FlowError):
        flow.reset_margin(flow.parse_figures("\n".join(lines)), "slow")
    lines = [line for line in figure_lines("slow") if not line.startswith("slow recovery b/")]
    with pytest.raises(flow.FlowError):
        flow.reset_margin(flow.parse_figures("\n".join(lines)), "slow")


@pytest.mark.parametrize("setup, hold, expected", [(-2.3, 0.4, -2.3), (0.4, 0.18, 0.18), (3.0, 2.0, 1.2)])
def test_slack_is_the_worst_of_setup_hold_and_reset_margin(setup, hold, expected):
    lines = figure_lines("slow") + [f"slow setup_slack - - {setup}", f"slow hold_slack - - {hold}"]
    assert flow.slack(flow.parse_figures("\n".join(lines)), "slow") == pytest.approx(expected)


def test_spreads_in_ps_over_both_corners():
    slow = path_lines("slow", [1.990, 1.995, 2.000], ends_from([2.000, 2.025, 2.010, 2.005, 2.015, 2.020, 2.001, 2.002]))
    fast = path_lines("fast", [0.700, 0.701, 0.702], ends_from([0.700, 0.712, 0.705, 0.706, 0.707, 0.708, 0.709, 0.710]))
    for lines in (slow + fast, fast + slow):
        delays = flow.edge_delays(flow.parse_figures("\n".join(lines)))
        assert delays["slow"][("end", 0, "n")] == pytest.approx(2025.0)
        end_spread, start_end = flow.spreads(delays)
        assert end_spread == pytest.approx(25.0)
        assert start_end == pytest.approx(35.0)


def test_start_later_than_every_end_counts_by_its_size():
    slow = path_lines("slow", [2.060, 2.000, 2.000], ends_from([2.000 + 0.001 * index for index in range(8)]))
    fast = path_lines("fast", [0.700, 0.700, 0.700], ends_from([0.700] * 8))
    end_spread, start_end = flow.spreads(flow.edge_delays(flow.parse_figures("\n".join(slow + fast))))
    assert end_spread == pytest.approx(7.0)
    assert start_end == pytest.approx(60.0)


def test_missing_end_path_fails():
    slow = path_lines("slow", [2.0, 2.0, 2.0], ends_from([2.0] * 8))[:-1]
    fast = path_lines("fast", [0.7, 0.7, 0.7], ends_from([0.7] * 8))
    with pytest.raises(flow.FlowError):
        flow.edge_delays(flow.parse_figures("\n".join(slow + fast)))


def test_delays_file_lists_every_path(tmp_path):
    slow = path_lines("slow", [2.0, 2.0, 2.0], ends_from([2.0] * 8))
    fast = path_lines("fast", [0.7, 0.7, 0.7], ends_from([0.7] * 8))
    target = tmp_path / "edge_path_delays.txt"
    flow.write_delays(target, flow.edge_delays(flow.parse_figures("\n".join(slow + fast))))
    rows = [line.split() for line in target.read_text().splitlines() if not line.startswith("#")]
    assert len(rows) == 22
    assert ["slow", "end", "3", "n", "2000.00"] in rows
    assert ["fast", "start", "2", "p", "700.00"] in rows


DRC_REPORT = """violation type: Short
    srcs: net1 net2
    bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1
violation type: Metal Spacing
    srcs: net3
    bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met2
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 44.
[INFO DRT-0199]   Number of violations = 2.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
"""


def test_route_violations_add_drc_and_antenna_nets():
    assert flow.route_violations(DRC_REPORT, ROUTE_LOG) == 5
    assert flow.route_violations("", ROUTE_LOG.replace("= 2.", "= 0.")) == 3


def test_route_reports_that_disagree_or_lack_counts_fail():
    with pytest.raises(flow.FlowError):
        flow.route_violations("", ROUTE_LOG)
    with pytest.raises(flow.FlowError):
        flow.route_violations(DRC_REPORT, "[INFO DRT-0199]   Number of violations = 2.\n")
    with pytest.raises(flow.FlowError):
        flow.route_violations(DRC_REPORT, "[INFO ANT-0002] Found 3 net violations.\n")


POWER_REPORT = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           2.296134e-04 3.854800e-06 6.974630e-10 2.334689e-04  22.3%
Combinational        1.320494e-04 5.404532e-05 8.842779e-10 1.860956e-04  17.8%
Clock                4.529095e-04 1.753883e-04 1.546369e-10 6.282980e-04  60.0%
------------------------------------------------------------------------
Total                8.145720e-04 2.332884e-04 1.736378e-09 1.047862e-03 100.0%
                            77.7%        22.3%         0.0%
running fraction 0.3940
"""


def test_logic_power_in_mw():
    assert flow.logic_power_mw(POWER_REPORT) == pytest.approx(1.047862)


def test_power_report_without_total_fails():
    with pytest.raises(flow.FlowError):
        flow.logic_power_mw(POWER_REPORT.replace("Total       ", "Summed      "))
    with pytest.raises(flow.FlowError):
        flow.logic_power_mw("Total 8.1e-04 2.3e-04\n")


def test_running_fraction_read_once():
    assert flow.running_fraction(POWER_REPORT) == pytest.approx(0.394)
    for garbled in (POWER_REPORT.replace("running fraction 0.3940\n", ""),
                    POWER_REPORT + "running fraction 0.5\n",
                    POWER_REPORT.replace("0.3940", "1.394"),
                    POWER_REPORT.replace("0.3940", "O.394")):
        with pytest.raises(flow.FlowError):
            flow.running_fraction(garbled)


EDGE_RTL = """module edge_path (input wire A, output wire Y);
    wire mid;
    // first stage
    sky130_fd_sc_hd__mux2_1 first (
        .A0 (A),
        .A1 (A),
        .S  (A),
        .X  (mid)
    );
    sky130_fd_sc_hd__buf_4 last (.A (mid), .X (Y));
endmodule
"""

SYNTHESIZED = """module top (A, Y);
  input A;
  output Y;
  wire \\edges.mid ;
  (* src = "rtl/edge_path.sv:4" *)
  sky130_fd_sc_hd__mux2_1 \\edges.first  (
    .A0(A),
    .A1(A),
    .S(A),
    .X(\\edges.mid )
  );
  sky130_fd_sc_hd__buf_4 \\edges.last  (.A(\\edges.mid ), .X(Y));
  sky130_fd_sc_hd__inv_1 _10_ (.A(A), .Y(unused));
endmodule
"""


def test_edge_path_kept_as_written_passes():
    reference = flow.edge_path_cells(EDGE_RTL)
    assert reference == {"first": "sky130_fd_sc_hd__mux2_1", "last": "sky130_fd_sc_hd__buf_4"}
    routed = SYNTHESIZED.replace("_10_ (.A(A)", "_10_ (.A(A)").replace("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2")
    routed = routed.replace("endmodule", "sky130_fd_sc_hd__diode_2 ANTENNA_1 (.DIODE(\\edges.mid ));\nendmodule")
    assert flow.check_edge_path(reference, flow.netlist(SYNTHESIZED), flow.netlist(routed)) == []


def test_buffer_on_an_edge_net_fails():
    reference = flow.edge_path_cells(EDGE_RTL)
    routed = SYNTHESIZED.replace(".A(\\edges.mid ), .X(Y)", ".A(net7), .X(Y)").replace(
        "endmodule", "sky130_fd_sc_hd__buf_1 rebuffer1 (.A(\\edges.mid ), .X(net7));\nendmodule")
    problems = flow.check_edge_path(reference, flow.netlist(SYNTHESIZED), flow.netlist(routed))
    assert any("edges.mid" in problem for problem in problems)


def test_buffer_on_an_edge_port_fails():
    reference = flow.edge_path_cells(EDGE_RTL)
    routed = SYNTHESIZED.replace(".X(Y));", ".X(net9));").replace(
        "endmodule", "sky130_fd_sc_hd__buf_2 output1 (.A(net9), .X(Y));\nendmodule")
    problems = flow.check_edge_path(reference, flow.netlist(SYNTHESIZED), flow.netlist(routed))
    assert any("port/Y" in problem for problem in problems)


def test_resized_or_missing_edge_cell_fails():
    reference = flow.edge_path_cells(EDGE_RTL)
    resized = SYNTHESIZED.replace("sky130_fd_sc_hd__buf_4 \\edges.last", "sky130_fd_sc_hd__buf_8 \\edges.last")
    problems = flow.check_edge_path(reference, flow.netlist(SYNTHESIZED), flow.netlist(resized))
    assert problems == ["edges.last is sky130_fd_sc_hd__buf_8, written as sky130_fd_sc_hd__buf_4"]
    renamed = SYNTHESIZED.replace("\\edges.last ", "\\edges.last_1 ")
    problems = flow.check_edge_path(reference, flow.netlist(SYNTHESIZED), flow.netlist(renamed))
    assert problems == ["edges.last is not in the routed netlist"]


def test_netlist_joined_by_assign_fails():
    with pytest.raises(flow.FlowError):
        flow.netlist(SYNTHESIZED.replace("endmodule", "assign Y = A;\nendmodule"))


def test_netlist_reads_bus_ports():
    _, ports = flow.netlist("module top (TAPP, PWM);\n input [3:0] TAPP;\n output PWM;\nendmodule\n")
    assert ports == {"TAPP[0]", "TAPP[1]", "TAPP[2]", "TAPP[3]", "PWM"}


def answer_lines(values):
    lines = []
    for corner, each in values.items():
        lines += [f"{corner} control_answer control.counters[{index // 2}].hit_{'pn'[index % 2]} tap{'pn'[index % 2]}{index // 2} "
                  f"{value}" for index, value in enumerate(each)]
    return lines


ANSWERS = {"slow": [1.8, 2.0, 1.7, 1.9, 1.8, 2.0, 1.7, 1.9], "fast": [0.5] * 8, "typical": [0.7, 0.8] * 4}


def test_control_answer_is_the_mean_of_the_hit_flops():
    answers = flow.control_answer(flow.parse_figures("\n".join(answer_lines(ANSWERS))))
    assert answers == pytest.approx({"slow": 1.85, "fast": 0.5, "typical": 0.75})


def test_control_answer_with_a_flop_missing_fails():
    short = dict(ANSWERS, fast=[0.5] * 7)
    with pytest.raises(flow.FlowError):
        flow.control_answer(flow.parse_figures("\n".join(answer_lines(short))))
    without = {corner: each for corner, each in ANSWERS.items() if corner != "typical"}
    with pytest.raises(flow.FlowError):
        flow.control_answer(flow.parse_figures("\n".join(answer_lines(without))))


def test_answer_file_round_trip_and_staleness():
    answers = {"slow": 1.85, "fast": 0.5, "typical": 0.75}
    text = flow.answer_text(answers)
    assert text.startswith("# generated by benches/flow.py")
    assert flow.parse_answer(text) == pytest.approx(answers)
    assert flow.stale_answer(answers, text) == []
    moved = dict(answers, slow=1.90)
    assert len(flow.stale_answer(moved, text)) == 1
    assert flow.stale_answer(dict(answers, slow=1.86), text) == []


@pytest.mark.parametrize("text", ["slow 1.8\nfast 0.5\n", "slow 1.8\nfast 0.5\ntypical x\n",
                                  "slow 1.8\nfast 0.5\ntypical 0.7\ntypical 0.7\n", "slow 1.8 fast\n"])
def test_garbled_answer_file_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_answer(text)
