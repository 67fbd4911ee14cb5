#!/usr/bin/env python3
"""Cosimulation smoke test of dalpwm_control and the transistor edge path.

The ring is replaced by ideal tap waveforms that start a fixed delay after
each CLKIN rise, so the widths check the decode, the counters and the edge
path, not the analog core.
"""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from edge_path_spice import KIT_SPICE, read_kit  # noqa: E402

TAU = 150e-12
CLOCK_PERIOD = 100e-9
FIRST_CLOCK = 20e-9
CLOCK_EDGE = 50e-12
TAP_EDGE = 30e-12
RELEASE = 1.0e-9
CODES = (0, 1, 4, 7, 64, 200, 255)


def sequence():
    return [(code, start) for start in (0, 1, 2) for code in CODES]


def tap_levels(start):
    # a held ring sits with OUTP low from the start stage on and high before it
    return [1 if k < start else 0 for k in range(4)]


def tap_edges(code, start, release):
    laps, fine = code >> 2, code & 3
    end_tap = (fine + start) % 4
    stop = release + 2 * TAU * (((end_tap - start) % 4) + 4 * laps) + 16 * TAU
    edges = []
    for k in range(4):
        times = []
        m = 0
        while True:
            t = release + 2 * TAU * ((k - start) % 4) + 8 * TAU * m
            if t > stop:
                break
            times.append(t)
            m += 1
        edges.append(times)
    return edges, stop


def pwl(points):
    return " ".join(f"{t * 1e9:.4f}n {v}" for t, v in points)


def level_source(name, node, changes, initial):
    points = [(0.0, f"{{{initial}*vdd}}")]
    level = initial
    for t, value in changes:
        if value != level:
            points += [(t, f"{{{level}*vdd}}"), (t + CLOCK_EDGE, f"{{{value}*vdd}}")]
            level = value
    return f"v{name} {node} 0 pwl({pwl(points)})"


def build_deck(output):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("cosim_smoke: PDK_ROOT is not set")
    edge_path = ROOT / "build/spice/edge_path.sp"
    library = ROOT / "build/cosim/dalpwm_cosim.so"
    for needed in (edge_path, library):
        if not needed.exists():
            sys.exit(f"cosim_smoke: {needed} is missing, run make all")
    kit = read_kit(Path(pdk_root) / KIT_SPICE)

    # period 0 runs the reset configuration, so each input leads its period by one clock
    periods = [(0, 0)] + sequence()
    clocks = [FIRST_CLOCK + CLOCK_PERIOD * p for p in range(len(periods))]
    stop_time = clocks[-1] + CLOCK_PERIOD

    lines = [
        "dalpwm cosimulation smoke test",
        "",
        f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt",
        f".include {edge_path}",
        ".param vdd=1.8",
        ".temp 27",
        "",
        "vdd vdd 0 {vdd}",
        "",
        "* clock and reset",
        f"vclock clock_source 0 pulse(0 {{vdd}} {FIRST_CLOCK * 1e9:g}n {CLOCK_EDGE * 1e12:g}p "
        f"{CLOCK_EDGE * 1e12:g}p {(CLOCK_PERIOD / 2 - CLOCK_EDGE) * 1e9:g}n {CLOCK_PERIOD * 1e9:g}n)",
        "vreset reset_source 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 5n 0 5.05n {vdd})",
        "xclock_buffer clock_source 0 0 vdd vdd clkin sky130_fd_sc_hd__buf_1",
        "xreset_buffer reset_source 0 0 vdd vdd resetb sky130_fd_sc_hd__buf_1",
        "",
        "* period inputs, changed on the falling clock",
    ]

    changes = {f"code{b}": [] for b in range(8)}
    changes.update(start_force=[], start_sel0=[], start_sel1=[])
    for p, clock in enumerate(clocks):
        if p + 1 < len(periods):
            code, start = periods[p + 1]
            t = clock - CLOCK_PERIOD / 2 if p else clock / 2
            for b in range(8):
                changes[f"code{b}"].append((t, (code >> b) & 1))
            changes["start_force"].append((t, 1))
            changes["start_sel0"].append((t, start & 1))
            changes["start_sel1"].append((t, start >> 1))
    for node, node_changes in changes.items():
        lines.append(level_source(node, node, node_changes, 0))

    lines += ["", "* ideal ring taps"]
    tap_points = {f"{kind}{k}": [] for kind in ("tapp", "tapn") for k in range(4)}
    rest = tap_levels(0)
    for k in range(4):
        tap_points[f"tapp{k}"].append((0.0, rest[k]))
        tap_points[f"tapn{k}"].append((0.0, 1 - rest[k]))
    checks = []
    for p, ((code, start), clock) in enumerate(zip(periods, clocks)):
        release = clock + RELEASE
        edges, stop = tap_edges(code, start, release)
        level = tap_levels(start)
        for k in range(4):
            for t in edges[k]:
                new = 1 - level[k]
                tap_points[f"tapp{k}"] += [(t, level[k]), (t + TAP_EDGE, new)]
                tap_points[f"tapn{k}"] += [(t, 1 - level[k]), (t + TAP_EDGE, 1 - new)]
                level[k] = new
        next_start = periods[p + 1][1] if p + 1 < len(periods) else start
        settle = stop + 2e-9
        for k, target in enumerate(tap_levels(next_start)):
            if level[k] != target:
                tap_points[f"tapp{k}"] += [(settle, level[k]), (settle + TAP_EDGE, target)]
                tap_points[f"tapn{k}"] += [(settle, 1 - level[k]), (settle + TAP_EDGE, 1 - target)]
        checks.append((p, code, start, clock))
    for node, points in tap_points.items():
        text = pwl([(t, f"{{{v}*vdd}}") for t, v in points])
        lines.append(f"v{node} {node}_source 0 pwl({text})")
        lines.append(f"x{node}_buffer {node}_source 0 0 vdd vdd {node} sky130_fd_sc_hd__buf_1")

    din = ([f"d_counter_tapn{k}" for k in (3, 2, 1, 0)] + [f"d_counter_tapp{k}" for k in (3, 2, 1, 0)]
           + ["d_armed_control", "d_start_sel1", "d_start_sel0", "d_start_force"]
           + [f"d_code{b}" for b in range(7, -1, -1)] + ["d_resetb_control", "d_clkin_control"])
    dout = (["d_code_nz"] + [f"d_hsel{i}" for i in (2, 1, 0)] + ["d_match"]
            + [f"d_esel{i}" for i in (2, 1, 0)] + [f"d_ssel{i}" for i in (2, 1, 0)])
    lines += [
        "",
        "* the control's own copies of CLKIN, RESETB and armed",
        "xclkin_control_buffer clkin 0 0 vdd vdd clkin_control sky130_fd_sc_hd__buf_1",
        "xresetb_control_buffer resetb 0 0 vdd vdd resetb_control sky130_fd_sc_hd__buf_1",
        "xarmed_buffer armed 0 0 vdd vdd armed_control sky130_fd_sc_hd__buf_1",
        "",
        "* control through d_cosim",
        "* d_cosim hands out vector bits from the most significant one down",
        f"abridge_in [{' '.join(n[2:] for n in din)}] [{' '.join(din)}] to_logic",
        f"acontrol [{' '.join(din)}] [{' '.join(dout)}] control",
        f"abridge_out [{' '.join(dout)}] [{' '.join('a_' + n[2:] for n in dout)}] to_analog",
        ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        ".model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1p t_fall=1p",
        f".model control d_cosim simulation=\"{library}\" delay=1p",
    ]
    for n in dout:
        name = n[2:]
        lines.append(f"x{name}_buffer a_{name} 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_1")

    lines += [
        "",
        "* edge path",
        "xdut tapp0 tapp1 tapp2 tapp3 tapn0 tapn1 tapn2 tapn3 clkin resetb ssel0 ssel1 ssel2",
        "+ esel0 esel1 esel2 match hsel0 hsel1 hsel2 code_nz",
        "+ counter_tapp0 counter_tapp1 counter_tapp2 counter_tapp3 counter_tapn0 counter_tapn1 counter_tapn2 counter_tapn3",
        "+ pwm hold0 hold1 hold2 armed vdd 0 edge_path",
        "cpwm pwm 0 20f",
        "chold0 hold0 0 5f",
        "chold1 hold1 0 5f",
        "chold2 hold2 0 5f",
        "",
    ]

    for p, code, start, clock in checks:
        t0 = f"{clock * 1e9:.3f}n"
        t1 = f"{(clock + CLOCK_PERIOD - 5e-9) * 1e9:.3f}n"
        lines.append(f".meas tran release_p{p} when v(hold{start})={{vdd/2}} fall=1 td={t0}")
        if code == 0:
            lines.append(f".meas tran peak_p{p}_c{code}_s{start} max v(pwm) from={t0} to={t1}")
        else:
            lines.append(f".meas tran width_p{p}_c{code}_s{start} trig v(pwm) val={{vdd/2}} "
                         f"rise=1 td={t0} targ v(pwm) val={{vdd/2}} fall=1 td={t0}")

    lines += [
        "",
        ".control",
        "set num_threads=1",
        "save pwm hold0 hold1 hold2",
        f"tran 1n {stop_time * 1e9:.1f}n",
        "rusage totaltime",
        ".endc",
        "",
        "* kit buffer for the bench drivers",
    ]
    lines += kit["sky130_fd_sc_hd__buf_1"]["lines"]
    lines += ["", ".end"]

    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(lines) + "\n")


def report(log):
    text = Path(log).read_text()
    values = dict(re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", text, re.M))
    widths = [(name, float(v)) for name, v in values.items() if name.startswith("width_")]
    peaks = [(name, float(v)) for name, v in values.items() if name.startswith("peak_")]
    releases = {name: float(v) for name, v in values.items() if name.startswith("release_")}
    expected = len([1 for code, _ in sequence() if code])
    if len(widths) != expected:
        sys.exit(f"cosim_smoke: {len(widths)} widths in {log}, expected {expected}")

    print(f"{'period':>6} {'code':>5} {'start':>5} {'width ns':>9} {'offset ps':>9}")
    offsets = []
    for name, width in widths:
        p, code, start = (int(x) for x in re.match(r"width_p(\d+)_c(\d+)_s(\d+)", name).groups())
        offset = width - 2 * TAU * code
        offsets.append(offset)
        print(f"{p:>6} {code:>5} {start:>5} {width * 1e9:9.4f} {offset * 1e12:9.1f}")
    for name, peak in peaks:
        print(f"{name}: PWM peak {peak:.3f} V")
    clocks = [FIRST_CLOCK + CLOCK_PERIOD * p for p in range(len(releases))]
    delays = [releases[f"release_p{p}"] - clocks[p] for p in range(len(releases))]
    print(f"HOLD fall after CLKIN: {min(delays) * 1e12:.0f} to {max(delays) * 1e12:.0f} ps "
          f"(taps start {RELEASE * 1e12:.0f} ps after CLKIN)")
    print(f"offset spread {min(offsets) * 1e12:.1f} to {max(offsets) * 1e12:.1f} ps")
    cpu = re.search(r"Total analysis time.*?=\s*([0-9.]+)", text)
    if cpu:
        seconds = float(cpu.group(1))
        print(f"analysis time {seconds:.1f} s, {seconds / len(releases):.2f} s per period")

    failed = [name for name, peak in peaks if peak > 0.9]
    failed += [n for (n, _), o in zip(widths, offsets) if abs(o) > TAU]
    if failed:
        sys.exit(f"cosim_smoke: failed {' '.join(failed)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--output", help="deck to write")
    parser.add_argument("--report", help="ngspice log to summarise")
    args = parser.parse_args()
    if args.output:
        build_deck(args.output)
    if args.report:
        report(args.report)
    if not (args.output or args.report):
        parser.error("give --output or --report")


if __name__ == "__main__":
    main()
