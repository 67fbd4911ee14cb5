"""OpenROAD flow of the logic: routing violations, slack, reset removal, edge-path spread and power."""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import edge_wires  # noqa: E402
from edge_path_spice import NetlistError  # noqa: E402
RUN_SCRIPT = ROOT / "flow" / "run.sh"
EDGE_PATH = ROOT / "rtl" / "edge_path.sv"
EDGE_WIRES = ROOT / "flow" / "edge_wires.txt"
CONTROL_ANSWER = ROOT / "flow" / "control_answer.txt"
# library corners of the control's answer, and the most that a route may move it before the
# committed file is stale
ANSWER_CORNERS = ("slow", "fast", "typical")
HIT_FLOPS = 8
ANSWER_TOLERANCE_NS = 0.02
STAGE = Path("sky130hd") / "dalpwm_logic" / "base"
CORNERS = ("slow", "fast")
STARTS = (0, 1, 2)
TAPS = (0, 1, 2, 3)
# budgets of the routed edge path
END_SPREAD_LIMIT_PS = 30.0
START_END_LIMIT_PS = 50.0
CELL = re.compile(r"^(sky130_fd_sc_hd__\w+)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\((.*)\)\s*$", re.DOTALL)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
DECLARATION = re.compile(r"^(input|output|inout)\s+(?:wire\s+)?(?:\[(\d+):(\d+)\]\s*)?(.+)$", re.DOTALL)


class FlowError(RuntimeError):
    pass


def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None


# timing figures written by flow/timing.tcl

def parse_figures(text):
    """{(corner, quantity, object, clock): ns} from the lines of the timing figures file."""
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 5:
            raise FlowError(f"garbled timing figure: {line!r}")
        corner, quantity, thing, clock, value = fields
        figures[(corner, quantity, thing, clock)] = number(value, f"timing figure {line!r}")
    return figures


def select(figures, corner, quantity):
    found = {(thing, clock): value for (where, what, thing, clock), value in figures.items()
             if where == corner and what == quantity}
    if not found:
        raise FlowError(f"no {quantity} at the {corner} corner")
    return found


def single(figures, corner, quantity):
    found = select(figures, corner, quantity)
    if len(found) != 1:
        raise FlowError(f"{len(found)} values of {quantity} at the {corner} corner")
    return next(iter(found.values()))


def reset_margin(figures, corner):
    """Earliest first tap edge at a flop's clock pin less its latest reset release plus recovery, in ns.

    The first edge comes after the earliest HOLD release, the ring's release and converter delay and
    the tap's routed path to the clock pin, all from the same rise of armed.
    """
    release = min(select(figures, corner, "hold_release").values())
    first_edge = single(figures, corner, "first_edge")
    arrival = {pin: value for (pin, _), value in select(figures, corner, "reset_arrival").items()}
    latency = select(figures, corner, "tap_latency")
    recovery = select(figures, corner, "recovery")
    if set(latency) != set(recovery):
        raise FlowError(f"tap latency and recovery checks do not pair up at the {corner} corner")
    margins = []
    for (pin, clock), delay in latency.items():
        if pin not in arrival:
            raise FlowError(f"no reset arrival at {pin} at the {corner} corner")
        margins.append(release + first_edge + delay - arrival[pin] - recovery[(pin, clock)])
    missing = set(arrival) - {pin for pin, _ in latency}
    if missing:
        raise FlowError(f"no recovery check at {sorted(missing)[0]} at the {corner} corner")
    return min(margins)


def slack(figures, corner):
    """Worst of setup, hold and recovery slack and the reset removal margin, in ns."""
    return min(single(figures, corner, "setup_slack"), single(figures, corner, "hold_slack"),
               reset_margin(figures, corner))


def edge_delays(figures):
    """{corner: {("start", s, "p") or ("end", k, "p" or "n"): ps}} of the routed edge path."""
    delays = {}
    for corner in CORNERS:
        start = select(figures, corner, "start_path")
        end = select(figures, corner, "end_path")
        paths = {}
        for tap in STARTS:
            key = (f"TAPP[{tap}]", f"tapp{tap}")
            if key not in start:
                raise FlowError(f"no start path from TAPP[{tap}] at the {corner} corner")
            paths[("start", tap, "p")] = start[key] * 1e3
        for tap in TAPS:
            for polarity in ("p", "n"):
                key = (f"TAP{polarity.upper()}[{tap}]", f"tap{polarity}{tap}")
                if key not in end:
                    raise FlowError(f"no end path from {key[0]} at the {corner} corner")
                paths[("end", tap, polarity)] = end[key] * 1e3
        delays[corner] = paths
    return delays


def spreads(delays):
    """Worst end mux spread and worst start against end difference over the corners, in ps."""
    end_spread = 0.0
    start_end = 0.0
    for paths in delays.values():
        ends = [delay for (kind, _, _), delay in paths.items() if kind == "end"]
        starts = [delay for (kind, _, _), delay in paths.items() if kind == "start"]
        end_spread = max(end_spread, max(ends) - min(ends))
        start_end = max(start_end, max(abs(end - start) for end in ends for start in starts))
    return end_spread, start_end


def control_answer(figures):
    """{library corner: mean delay in ns from a hit flop's clock pin to the rise of the end flop's D}."""
    answers = {}
    for corner in ANSWER_CORNERS:
        found = select(figures, corner, "control_answer")
        if len(found) != HIT_FLOPS:
            raise FlowError(f"{len(found)} hit flops answer at the {corner} corner, not {HIT_FLOPS}")
        if any(value <= 0 for value in found.values()):
            raise FlowError(f"a control answer at the {corner} corner is not a positive delay")
        answers[corner] = sum(found.values()) / len(found)
    return answers


def answer_text(answers):
    lines = ["# generated by benches/flow.py from the routed control's timing (make control_answer), do not edit",
             "# library corner, mean over the hit flops of the delay from the clock pin to the rise of the end flop's D, ns"]
    lines += [f"{corner} {answers[corner]:.4f}" for corner in ANSWER_CORNERS]
    return "\n".join(lines) + "\n"


def parse_answer(text):
    """{library corner: ns} of a control answer file."""
    answers = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in ANSWER_CORNERS or fields[0] in answers:
            raise FlowError(f"garbled control answer line: {line!r}")
        answers[fields[0]] = number(fields[1], f"control answer {line!r}")
    if sorted(answers) != sorted(ANSWER_CORNERS):
        raise FlowError(f"the control answer file gives {sorted(answers)}, not {list(ANSWER_CORNERS)}")
    return answers


def stale_answer(answers, committed):
    """Differences between this route's control answer and the committed file, which the whole-circuit
    benches give the cosimulated control as its output delay."""
    problems = []
    for corner, value in parse_answer(committed).items():
        if abs(answers[corner] - value) > ANSWER_TOLERANCE_NS:
            problems.append(f"control answer file is stale: {corner} is {answers[corner]:.4f} ns routed against "
                            f"{value:.4f} ns in the file (make control_answer)")
    return problems


def write_delays(path, delays):
    lines = ["# routed edge-path delays from the tap edge to PWM, nominal, ps",
             "# corner path tap polarity delay_ps"]
    for corner, paths in delays.items():
        for (kind, tap, polarity), delay in sorted(paths.items()):
            lines.append(f"{corner} {kind} {tap} {polarity} {delay:.2f}")
    Path(path).write_text("\n".join(lines) + "\n")


# routing, antenna and power reports of the flow

def route_violations(drc_report, route_log):
    """Routing DRC violations of the final detailed route plus antenna net violations."""
    drc = sum(1 for line in drc_report.splitlines() if line.strip().startswith("violation type:"))
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", route_log)
    if not counts:
        raise FlowError("the route log has no violation count")
    if int(counts[-1]) != drc:
        raise FlowError(f"the route log counts {counts[-1]} violations, its DRC report {drc}")
    antenna = re.findall(r"ANT-0002\]\s+Found (\d+) net violations", route_log)
    if not antenna:
        raise FlowError("the route log has no antenna check")
    return drc + int(antenna[-1])


def logic_power_mw(report):
    for line in report.splitlines():
        fields = line.split()
        if fields and fields[0] == "Total":
            if len(fields) < 5:
                raise FlowError(f"garbled power total: {line!r}")
            return number(fields[4], "total power") * 1e3
    raise FlowError("the power report has no total")


def running_fraction(report):
    """Share of a code-128 period at which flow/power.tcl set the tap activity."""
    found = re.findall(r"^running fraction (\S+)$", report, flags=re.MULTILINE)
    if len(found) != 1:
        raise FlowError("the power report does not give the running fraction once")
    fraction = number(found[0], "running fraction")
    if not 0 < fraction <= 1:
        raise FlowError(f"running fraction {fraction} is not a share of a period")
    return fraction


# edge_path in the netlists

def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.DOTALL)
    text = re.sub(r"\(\*.*?\*\)", "", text, flags=re.DOTALL)
    return re.sub(r"//[^\n]*", "", text)


def name(text):
    return text.strip().lstrip("\\").strip()


def netlist(text):
    """Kit cells as {instance: (cell, {pin: net})} and the set of port bits of a structural netlist."""
    cells = {}
    ports = set()
    for statement in strip_comments(text).split(";"):
        statement = statement.strip()
        declared = DECLARATION.match(statement)
        if declared:
            _, high, low, names = declared.groups()
            for port in names.split(","):
                port = name(port)
                if high is None:
                    ports.add(port)
                else:
                    first, last = sorted((int(high), int(low)))
                    ports.update(f"{port}[{bit}]" for bit in range(first, last + 1))
            continue
        if statement.startswith("assign"):
            raise FlowError(f"the netlist joins nets by assign: {statement[:60]!r}")
        found = CELL.match(statement)
        if found:
            cell, instance, body = found.groups()
            pins = {pin: name(net) for pin, net in CONNECTION.findall(body) if net.strip()}
            cells[name(instance)] = (cell, pins)
    return cells, ports


def edge_path_cells(text):
    """{instance: cell} of rtl/edge_path.sv."""
    cells, _ = netlist(text)
    if not cells:
        raise FlowError("no kit cells found in edge_path")
    return {instance: cell for instance, (cell, _) in cells.items()}


def net_members(cells, ports):
    """{net: set of (instance, pin) and ("port", name)}, antenna diodes left out."""
    members = {}
    for instance, (cell, pins) in cells.items():
        if "__diode" in cell:
            continue
        for pin, net in pins.items():
            members.setdefault(net, set()).add((instance, pin))
    for net in members:
        if net in ports:
            members[net].add(("port", net))
    return members


def check_edge_path(reference, synthesized, routed, prefix="edges."):
    """Problems found in the routed netlist: an edge_path cell missing or changed, or a net on one
    of its pins that gained or lost a connection (a buffer or a resized split) since synthesis."""
    problems = []
    synth_cells, synth_ports = synthesized
    routed_cells, routed_ports = routed
    for instance, cell in reference.items():
        full = prefix + instance
        if full not in synth_cells:
            problems.append(f"{full} is not in the synthesized netlist")
        elif full not in routed_cells:
            problems.append(f"{full} is not in the routed netlist")
        elif routed_cells[full][0] != cell:
            problems.append(f"{full} is {routed_cells[full][0]}, written as {cell}")
    if problems:
        return problems

    synth_members = net_members(synth_cells, synth_ports)
    routed_members = net_members(routed_cells, routed_ports)
    for instance in reference:
        full = prefix + instance
        for pin, net in sorted(synth_cells[full][1].items()):
            routed_net = routed_cells[full][1].get(pin)
            if routed_net is None:
                problems.append(f"{full}/{pin} is unconnected in the routed netlist")
                continue
            before = synth_members[net]
            after = routed_members[routed_net]
            if before != after:
                gained = sorted("/".join(member) for member in after - before)
                lost = sorted("/".join(member) for member in before - after)
                problems.append(f"net {net} at {full}/{pin} changed: gained {gained}, lost {lost}")
    return sorted(set(problems))


# the run

def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def stale_wires(spef, source, committed):
    """Differences between this route's edge_path wires and the committed wire file, which the
    transistor view of edge_path (and with it the model and the whole-circuit benches) carries."""
    try:
        return [f"wire file is stale: {problem} (make edge_wires)"
                for problem in edge_wires.stale_nets(edge_wires.parse_wires(committed),
                                                     edge_wires.edge_wires(spef, source))]
    except (edge_wires.WireError, NetlistError) as error:
        raise FlowError(str(error)) from None


def run_flow(folder):
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    finished = subprocess.run(["bash", str(RUN_SCRIPT), str(folder)], cwd=ROOT)
    wall = time.monotonic() - started
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime
    (folder / "flow_time.txt").write_text(f"wall_s = {wall:.1f}\ncpu_s = {cpu:.1f}\n")
    print(f"flow wall time {wall:.1f} s, CPU time {cpu:.1f} s", file=sys.stderr)
    if finished.returncode != 0:
        raise FlowError(f"flow/run.sh stopped with exit code {finished.returncode}")
    return cpu


def judge(folder):
    """Figures of a finished run, and the problems that fail it."""
    results = folder / "results" / STAGE
    reports = folder / "reports" / STAGE
    logs = folder / "logs" / STAGE

    figures = parse_figures(read(folder / "timing_figures.txt"))
    delays = edge_delays(figures)
    end_spread, start_end = spreads(delays)
    write_delays(folder / "edge_path_delays.txt", delays)
    answers = control_answer(figures)
    (folder / "control_answer.txt").write_text(answer_text(answers))
    values = {
        "route_violations": route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log")),
        "slow_slack_ns": slack(figures, "slow"),
        "fast_slack_ns": slack(figures, "fast"),
        "logic_power_mw": logic_power_mw(read(folder / "power.rpt")),
        "logic_running_fraction": running_fraction(read(folder / "power.rpt")),
        "end_mux_spread_ps": end_spread,
        "start_end_ps": start_end,
        "reset_margin_slow_ns": reset_margin(figures, "slow"),
        "reset_margin_fast_ns": reset_margin(figures, "fast"),
        **{f"control_answer_{corner}_ns": value for corner, value in answers.items()},
    }

    problems = check_edge_path(edge_path_cells(read(EDGE_PATH)), netlist(read(results / "1_2_yosys.v")),
                               netlist(read(results / "6_final.v")))
    problems += stale_wires(read(results / "6_final.spef"), read(EDGE_PATH), read(EDGE_WIRES))
    problems += stale_answer(answers, read(CONTROL_ANSWER))
    if end_spread > END_SPREAD_LIMIT_PS:
        problems.append(f"end mux spread {end_spread:.1f} ps is over {END_SPREAD_LIMIT_PS:g} ps")
    if start_end > START_END_LIMIT_PS:
        problems.append(f"start against end path {start_end:.1f} ps is over {START_END_LIMIT_PS:g} ps")
    return values, problems


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    try:
        cpu = run_flow(folder)
        values, problems = judge(folder)
    except FlowError as failure:
        print(f"flow bench stopped: {failure}", file=sys.stderr)
        sys.exit(1)
    values["cpu_s"] = cpu
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    for problem in problems:
        print(f"flow check failed: {problem}", file=sys.stderr)
    sys.exit(1 if problems else 0)


if __name__ == "__main__":
    main()
