"""Block runs that give the real-number model its delays: ring_core released from each start, and edge_path."""

import numpy as np

import core_release
import harness
import measure

STAGES = 8
TAPS = 4
STARTS = 3
# tap k reads stage 2k + 1, the stage after start stage 2k
TAP_STAGES = [2 * tap + 1 for tap in range(TAPS)]
HOLD_TIME = 2e-9
HOLD_EDGE = 100e-12
# laps left out after each release while the ring settles
SETTLE_LAPS = 1
# a release runs this many ring laps at the slowest step that the trim range gives
RUN_LAPS = 3
# At ss the ring speeds up over a pulse as the rail settles to the running load, so the model
# bench averages over as many laps as code 64 spans there.
PULSE_LAPS = 9
SLOWEST_STEP = 500e-12
# print step, which ngspice also takes as its largest time step
PRINT_STEP = 20e-12
RING_NODES = [f"xcore.xring.{side}{stage}" for stage in range(STAGES) for side in ("p", "n")]
TAP_NODES = [f"tap{polarity}{tap}" for tap in range(TAPS) for polarity in ("p", "n")]
HOLD_NODES = [f"hold{line}" for line in range(STARTS)]


def ring_deck(corner, trim, start, laps):
    """ring_core held at one start from its operating point, then released and left running.

    In the macro a release follows a hold of most of a period. A run that stops and restarts the
    ring after a few ns would release it on a rail that has not recovered, which at ss slows the
    first edges by about 40%, so each start has a run of its own.
    """
    vdd = corner.vdd
    stop = HOLD_TIME + laps * 8 * SLOWEST_STEP
    hold = f"pwl(0 {vdd} {HOLD_TIME:.6g} {vdd} {HOLD_TIME + HOLD_EDGE:.6g} 0)"
    trims = " ".join(f"trim{bit}" for bit in range(5))
    taps = " ".join(TAP_NODES)
    saved = RING_NODES + TAP_NODES + [f"hold{start}"]
    lines = [
        "* ring core released from one start, for the model's delays",
        corner.header,
        f".include {corner.netlist}",
        *corner.includes(["ring_core", "trim_dac", "rail_reg"]),
        f".include {harness.ROOT / 'spice' / 'dalpwm_core.sp'}",
        f".include {core_release.EDGE_PATH}",
        f"vdd vdd 0 {vdd}",
        "vref vref_src 0 0.9",
        "rref vref_src vref 1k",
        "iref vdd iref 10u",
        *[f"vtrim{bit} trim{bit} 0 {vdd if (trim >> bit) & 1 else 0}" for bit in range(5)],
        *[f"vhold{line} hold{line}_src 0 {hold if line == start else 0}" for line in range(STARTS)],
        *[f"rhold{line} hold{line}_src hold{line} 200" for line in range(STARTS)],
        f"xcore iref vref {trims} hold0 hold1 hold2 {taps} vrail vdd 0 dalpwm_core",
        # the edge path's input cells and routed wires, as in the whole circuit
        *core_release.edge_side(hold=False),
        f"xtaps {taps} vdd vdd 0 edge_taps",
        harness.SOLVER,
        f".tran {PRINT_STEP:.6g} {stop:.6g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "run",
        "wrdata waves.txt " + " ".join(f"v({name})" for name in saved),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", saved


def released_run(corner, trim, start, name, laps):
    """Crossing times of every stage and converter edges after one release."""
    deck, saved = ring_deck(corner, trim, start, laps)
    folder = harness.run_ngspice(corner.folder / name, deck)
    time, columns = harness.load_waves(folder / "waves.txt", saved)
    level = corner.vdd / 2
    found = measure.crossings(time, columns[f"hold{start}"], level, False)
    if found.size != 1:
        raise harness.BenchError(f"ring run {name}: HOLD{start} must fall exactly once")
    outputs = []
    for stage in range(STAGES):
        difference = columns[f"xcore.xring.p{stage}"] - columns[f"xcore.xring.n{stage}"]
        outputs.append((measure.crossings(time, difference, 0.0, True), measure.crossings(time, difference, 0.0, False)))
    taps = [(measure.crossings(time, columns[f"tapp{tap}"], level, True),
             measure.crossings(time, columns[f"tapn{tap}"], level, True)) for tap in range(TAPS)]
    return float(found[0]), float(time[-1]), outputs, taps


def ring_delays(corner, trim, name, starts=STARTS, laps=RUN_LAPS):
    """Stage rise and fall, release, launch and converter delays of ring_core at one trim code, in seconds.

    Each release runs for laps ring periods at the slowest step, and the delays are averaged over
    every lap after the first.

    With starts=1 the ring is released from start 0 alone, and its release and launch delays stand
    for all three starts. That serves the trim task, whose codes 8 and 200 have the same start
    and end tap, so that neither delay enters the step.
    """
    rise = [[] for _ in range(STAGES)]
    fall = [[] for _ in range(STAGES)]
    release, launch, conv_p, conv_n = [], [], [[] for _ in range(TAPS)], [[] for _ in range(TAPS)]
    first_tap, first_conv = [], []
    for start in range(starts):
        begin, end, outputs, taps = released_run(corner, trim, start, f"{name}_start{start}", laps)

        # the held stage sits a few tens of mV from its crossing, so it can cross before HOLD is halfway down
        first = measure.first_after(outputs[2 * start][0], begin - HOLD_EDGE, end)
        release.append(first - begin)
        second = measure.first_after(outputs[2 * start + 1][0], first, end)
        third = measure.first_after(outputs[2 * start + 2][0], second, end)
        launch.append([second - first, third - second])
        first_tap.append(measure.first_after(taps[start][0], begin, end) - begin)
        first_conv.append(first_tap[-1] - release[-1])

        for stage in range(STAGES):
            # stage 0 takes stage 7 crossed, so its rise follows stage 7's fall
            before_rise, before_fall = outputs[stage - 1] if stage else outputs[STAGES - 1][::-1]
            rise[stage] += measure.follow_delays(before_rise, outputs[stage][0], begin, end, SETTLE_LAPS)
            fall[stage] += measure.follow_delays(before_fall, outputs[stage][1], begin, end, SETTLE_LAPS)
        for tap in range(TAPS):
            stage = TAP_STAGES[tap]
            conv_p[tap] += measure.follow_delays(outputs[stage][0], taps[tap][0], begin, end, SETTLE_LAPS)
            conv_n[tap] += measure.follow_delays(outputs[stage][1], taps[tap][1], begin, end, SETTLE_LAPS)
    release += release[-1:] * (STARTS - starts)
    launch += launch[-1:] * (STARTS - starts)
    first_conv += first_conv[-1:] * (STARTS - starts)
    return {
        "stage_rise": [float(np.mean(values)) for values in rise],
        "stage_fall": [float(np.mean(values)) for values in fall],
        "release": release,
        "first_conv": first_conv,
        "launch": launch,
        "conv_p": [float(np.mean(values)) for values in conv_p],
        "conv_n": [float(np.mean(values)) for values in conv_n],
        "first_tap": first_tap,
    }


# each end mux input once, with a start on another tap so that the start edge never clocks the end flop
EDGE_CASES = [((tap + 1) % STARTS, tap, polarity) for tap in range(TAPS) for polarity in ("p", "n")]
# The selects change SELECT_LEAD before CLKIN, which must come after the previous stop path (3.9 ns
# at ss with the kit cells as extracted from their layouts) has taken armed low. Every time step of
# this run is at the 20 ps print step, so its cost follows its length.
EDGE_PERIOD = 9e-9
SELECT_LEAD = 1e-9
# A CLKIN fall during the end path's edges shortens their time steps and moves the end path by 0.7 ps.
CLOCK_HIGH = 4.5e-9
EDGE_FIRST = 6e-9
START_EDGE_AT = 1.5e-9
END_EDGE_AT = 3e-9
TAP_EDGE = 60e-12
TAP_HIGH = 2e-9
EDGE_NODES = ["clkin", "pwm", *HOLD_NODES, *TAP_NODES]


def edge_instance():
    """edge_path on the deck's nets, with the loads of its HOLD and PWM pins."""
    taps = [f"tap{polarity}{tap}" for polarity in ("p", "n") for tap in range(TAPS)]
    return [
        f"xedge {' '.join(taps)} clkin_core resetb ssel0 ssel1 ssel2 esel0 esel1 esel2 match hsel0 hsel1 hsel2 code_nz "
        + " ".join(f"counter_{name}" for name in taps) + " pwm hold0 hold1 hold2 armed vdd 0 edge_path",
        # the hold gates of a stage and their line, the pin and its wire
        *[f"chold{line} hold{line} 0 20f" for line in range(STARTS)],
        "cpwm pwm 0 20f",
    ]


def edge_deck(corner):
    vdd = corner.vdd
    clocks = [EDGE_FIRST + index * EDGE_PERIOD for index in range(len(EDGE_CASES))]
    stop = clocks[-1] + EDGE_PERIOD

    def levels(bits):
        """PWL of a static pin that takes each case's value before its CLKIN, while armed is low."""
        changes = [(0.0, bits[0])] + [(clock - SELECT_LEAD, bit) for clock, bit in zip(clocks[1:], bits[1:])]
        return harness.pwl(changes, vdd)

    def pulses(times):
        points = [(0.0, 0.0)]
        for time in times:
            points += [(time, 0.0), (time + TAP_EDGE, vdd), (time + TAP_HIGH, vdd), (time + TAP_HIGH + TAP_EDGE, 0.0)]
        return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)

    pins = {
        **{f"ssel{bit}": [(start >> bit) & 1 for start, _, _ in EDGE_CASES] for bit in range(2)},
        "ssel2": [0] * len(EDGE_CASES),
        **{f"esel{bit}": [(tap >> bit) & 1 for _, tap, _ in EDGE_CASES] for bit in range(2)},
        "esel2": [int(polarity == "n") for _, _, polarity in EDGE_CASES],
        **{f"hsel{line}": [int(start == line) for start, _, _ in EDGE_CASES] for line in range(STARTS)},
    }
    lines = [
        "* edge path alone, each end mux input once, for the model's delays",
        corner.header,
        f".include {corner.netlist}",
        f".include {harness.ROOT / 'build' / 'spice' / 'edge_path.sp'}",
        f"vdd vdd 0 {vdd}",
        f"vclkin clkin_src 0 pulse(0 {vdd} {EDGE_FIRST - 50e-12:.6g} 100p 100p {CLOCK_HIGH:.6g} {EDGE_PERIOD:.6g})",
        "rclkin clkin_src clkin 50",
        "xclkin_buffer clkin 0 0 vdd vdd clkin_core sky130_fd_sc_hd__buf_2",
        # the operating point leaves the flops where it finds them, so RESETB clears armed first
        f"vresetb resetb 0 pwl(0 0 {EDGE_FIRST / 2:.6g} 0 {EDGE_FIRST / 2 + 100e-12:.6g} {vdd})",
        f"vmatch match 0 {vdd}",
        f"vcode_nz code_nz 0 {vdd}",
    ]
    for name, bits in pins.items():
        lines += [f"v{name} {name}_src 0 pwl({levels(bits)})", f"r{name} {name}_src {name} 1k", f"c{name} {name} 0 5f"]
    for tap in range(TAPS):
        starts = [clock + START_EDGE_AT for clock, (start, _, _) in zip(clocks, EDGE_CASES) if start == tap]
        for polarity in ("p", "n"):
            times = [clock + END_EDGE_AT for clock, (_, each, kind) in zip(clocks, EDGE_CASES)
                     if each == tap and kind == polarity]
            if polarity == "p":
                times = sorted(times + starts)
            name = f"tap{polarity}{tap}"
            wave = pulses(times) if times else "0 0"
            lines += [f"v{name} {name}_src 0 pwl({wave})", f"r{name} {name}_src {name} 200"]
    lines += [
        *edge_instance(),
        harness.SOLVER,
        f".tran {PRINT_STEP:.6g} {stop:.6g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "run",
        "wrdata waves.txt " + " ".join(f"v({name})" for name in EDGE_NODES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", clocks


def edge_delays(corner, name):
    """Start, end, arm and stop path delays of edge_path on the kit's transistors, in seconds."""
    deck, clocks = edge_deck(corner)
    folder = harness.run_ngspice(corner.folder / name, deck)
    time, columns = harness.load_waves(folder / "waves.txt", EDGE_NODES)
    level = corner.vdd / 2

    def edge(node, rising, begin, end):
        return measure.first_after(measure.crossings(time, columns[node], level, rising), begin, end)

    start_path = [[] for _ in range(STARTS)]
    arm_path = [[] for _ in range(STARTS)]
    end_path, stop_path = {}, []
    for clock, (start, tap, polarity) in zip(clocks, EDGE_CASES):
        begin, end = clock - 1e-9, clock + EDGE_PERIOD - 1e-9
        clock_edge = edge("clkin", True, begin, end)
        start_edge = edge(f"tapp{start}", True, begin, end)
        end_edge = edge(f"tap{polarity}{tap}", True, start_edge + 1e-9, end)
        arm_path[start].append(edge(f"hold{start}", False, begin, end) - clock_edge)
        start_path[start].append(edge("pwm", True, begin, end) - start_edge)
        end_path[(tap, polarity)] = edge("pwm", False, start_edge, end) - end_edge
        stop_path.append(edge(f"hold{start}", True, end_edge, end) - end_edge)
    return {
        "start_path": [float(np.mean(values)) for values in start_path],
        "end_path": end_path,
        "arm_path": [float(np.mean(values)) for values in arm_path],
        "stop_path": float(np.mean(stop_path)),
    }


DAC_OFFSET = 26
# trim codes that bracket each process's production code at 1.8 V and 27 C, from the trim bench
BRACKETS = {"tt": (8, 16), "ss": (24, 31), "ff": (0, 8)}


def write_file(path, ring_sets, edge):
    """The model's delay file: ring delays at one or two trim codes, then the edge path, in ps."""
    lines = [f"dac_offset {DAC_OFFSET}"]
    for trim, ring in sorted(ring_sets.items()):
        lines.append(f"set {trim}")
        for name in ("stage_rise", "stage_fall", "release", "first_conv", "conv_p", "conv_n"):
            lines += [f"{name} {index} {value * 1e12:.4f}" for index, value in enumerate(ring[name])]
        lines += [f"launch {start} {stage} {value * 1e12:.4f}" for start, pair in enumerate(ring["launch"])
                  for stage, value in enumerate(pair)]
    lines += [f"start_path {start} {value * 1e12:.4f}" for start, value in enumerate(edge["start_path"])]
    lines += [f"end_path {tap} {polarity} {value * 1e12:.4f}" for (tap, polarity), value in sorted(edge["end_path"].items())]
    lines += [f"arm_path {start} {value * 1e12:.4f}" for start, value in enumerate(edge["arm_path"])]
    lines.append(f"stop_path {edge['stop_path'] * 1e12:.4f}")
    path.write_text("\n".join(lines) + "\n")
    return path


# Codes 8 and 200 both end on TAPP of their start tap, so the edge path drops out of the tester's
# step but for the mix of starts in each code's periods, and a trim task without edge-path block
# runs takes these round delays in their place. Start-to-start differences of 100 ps in the edge
# path move the model's step by about 0.1 ps.
TRIM_EDGE = {
    "start_path": [2e-9] * STARTS,
    "end_path": {(tap, polarity): 2e-9 for tap in range(TAPS) for polarity in ("p", "n")},
    "arm_path": [1e-9] * STARTS,
    "stop_path": 3e-9,
}


def trim_file(corner, edge, log):
    """Delays at the two bracketing codes, at 1.8 V and 27 C on the corner's process, for the trim task."""
    tested = corner.at(vdd=harness.TRIM_VDD, temp=harness.TRIM_TEMP)
    sets = {}
    for trim in BRACKETS[corner.process]:
        sets[trim] = ring_delays(tested, trim, f"model_ring{trim:02d}", starts=1)
        print(f"ring at trim {trim:2d}: half lap {sum(sets[trim]['stage_rise']) * 1e12:.1f} ps rising, "
              f"{sum(sets[trim]['stage_fall']) * 1e12:.1f} ps falling", file=log)
    return write_file(corner.folder / "trim_delays.txt", sets, edge)


def model_trim(corner, log, edge=TRIM_EDGE):
    """The code that the model's trim task picks on ring_core block runs at 1.8 V and 27 C."""
    import model_sim

    code, steps = model_sim.trim(trim_file(corner, edge, log), corner.folder / "model_trim")
    for trial, step in sorted(steps.items()):
        print(f"model trim {trial:2d}: step {step * 1e12:.2f} ps", file=log)
    return code
