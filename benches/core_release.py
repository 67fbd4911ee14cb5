"""dalpwm_core released at start 0 without the logic, HOLD0 driven as the periods of a code drive it."""

import sys
from dataclasses import dataclass

import numpy as np

import harness
import measure
from harness import BenchError

DRIVER = harness.ROOT / "build" / "hold_driver" / "hold_driver.so"
EDGE_PATH = harness.ROOT / "build" / "spice" / "edge_path.sp"
TAPS = [f"TAP{polarity}{tap}" for tap in range(4) for polarity in ("P", "N")]
# codes 200 and 8, each released twice, the second release of each taken
SEQUENCE = (200, 200, 8, 8)
# The model bench's edge-path run at tt gives CLKIN to armed rising 0.69 ns, and the end edge to armed
# falling 2.03 ns. The hold driver's d_cosim delay stands for the stop path, so its clock leads each
# period start by the difference. The stop path is close to a ring period, so the ring may give one
# more TAPP0 rise before HOLD0 rises.
RELEASE_DELAY = 0.69e-9
STOP_DELAY = 2.03e-9
# the start and end muxes select tap 0 from start 0, for every code that ends on its TAPP
SELECTS = {"ssel0_wire", "ssel1_wire", "esel0_wire", "esel1_wire"}
SAVED = ["tapp0", "hold0", "vrail"]
# Largest time step, so that the held ring costs little. The running ring's steps stay far shorter,
# because the d_cosim instance lowers trtol to 1 as in the whole circuit.
MAX_STEP = 1e-9
# With the default reltol of 1e-3 the running ring's time steps make the step 0.7% long at tt, against
# a 20 ps bound or a reltol of 1e-4. This reltol comes within 0.2% of both, as the whole circuit does,
# whose logic events shorten its steps.
RELTOL = 3e-4


@dataclass
class Release:
    time: np.ndarray
    columns: dict
    period_starts: list
    rises: np.ndarray
    releases: np.ndarray
    stops: np.ndarray


def edge_side(hold=True):
    """The edge path's input cells and routed wires on the tap nets, and its HOLD0 gate and buffer with their wires.

    RUN stands for armed, and the hold select of stage 0 is tied high. Without hold, the subcircuit
    is the tap nets' load alone, with ports for the taps and the supplies.
    """
    try:
        text = EDGE_PATH.read_text()
    except OSError as error:
        raise BenchError(f"{EDGE_PATH} is missing: run make first ({error})") from None
    wires = {f"{tap}_wire" for tap in TAPS}
    hold_cells = ("Xhold_and_0", "Xhold_buffer_0") if hold else ()
    nets = set(TAPS) | wires | ({"HOLD0", "HOLD0_wire", "hold_gate0", "hold_gate0_wire"} if hold else set())
    renamed = {name: "VSS" for name in SELECTS} | {"armed": "RUN", "hsel0_wire": "VDD"}
    body, pins = [], {wire: 0 for wire in wires}
    for line in text.splitlines():
        tokens = line.split()
        if not tokens or tokens[0].startswith(("*", ".")):
            continue
        if tokens[0].startswith(("Cwire_", "Rwire_")):
            if set(tokens[1:3]) <= nets | {"VSS"}:
                body.append(line)
        elif tokens[0].startswith("X"):
            connected = [pin for pin in tokens[1:-1] if pin in wires]
            for pin in connected:
                pins[pin] += 1
            if connected or tokens[0] in hold_cells:
                body.append(" ".join(renamed.get(token, token) for token in tokens))
    wired = sum(1 for line in body if line.startswith("Rwire_"))
    held = sum(1 for line in body if line.split()[0] in ("Xhold_and_0", "Xhold_buffer_0"))
    if wired != len(TAPS) + 2 * hold or held != 2 * hold or any(count != 3 for count in pins.values()):
        raise BenchError(f"{EDGE_PATH}: expected a wire on every tap{' and on the HOLD0 path, its gate and buffer' if hold else ''}, "
                         f"and three input pins a tap; found {wired} wires, {held} hold cells and pins {pins}")
    if hold:
        return [f".subckt edge_side {' '.join(TAPS)} RUN HOLD0 VDD VSS", *body, ".ends edge_side"]
    return [f".subckt edge_taps {' '.join(TAPS)} RUN VDD VSS", *body, ".ends edge_taps"]


def deck(corner, trim, codes, stop, end_after, saved):
    vdd = corner.vdd
    for code in codes:
        measure.end_edge(code)
    if not DRIVER.exists():
        raise BenchError(f"{DRIVER} is missing: run make first")
    period_starts = [harness.FIRST_CLOCK + index * harness.PERIOD for index in range(len(codes))]
    lead = RELEASE_DELAY - STOP_DELAY
    set_times = [0.0] + [start + lead - harness.PERIOD / 2 for start in period_starts[1:]]
    pins = []
    for bit in range(3, 8):
        points = harness.pwl(list(zip(set_times, [(code >> bit) & 1 for code in codes])), vdd)
        pins += [f"vcode{bit} code{bit}_src 0 pwl({points})", f"rcode{bit} code{bit}_src code{bit} 1k",
                 f"ccode{bit} code{bit} 0 5f"]
    edge = harness.CLOCK_EDGE
    first = period_starts[0] + lead
    trims = " ".join(f"trim{bit}" for bit in range(5))
    taps = " ".join(tap.lower() for tap in TAPS)
    codes_in = " ".join(f"code{bit}" for bit in range(7, 2, -1))
    codes_digital = " ".join(f"d_code{bit}" for bit in range(7, 2, -1))
    lines = [
        "* dalpwm_core released at start 0, HOLD0 from the hold driver",
        corner.header,
        f".include {corner.netlist}",
        *corner.includes(["ring_core", "trim_dac", "rail_reg"]),
        f".include {harness.ROOT / 'spice' / 'dalpwm_core.sp'}",
        # for the kit cells that the edge path uses
        f".include {EDGE_PATH}",
        *edge_side(),
        f"vdd vdd 0 {vdd}",
        f"vlogic vlogic 0 {vdd}",
        f"vbias bias 0 {vdd}",
        "vref vref_src 0 0.9",
        "rref vref_src vref 1k",
        "iref bias iref 10u",
        *[f"vtrim{bit} trim{bit}_src 0 {vdd if (trim >> bit) & 1 else 0}" for bit in range(5)],
        *[f"rtrim{bit} trim{bit}_src trim{bit} 1k" for bit in range(5)],
        f"xcore iref vref {trims} hold0 hold1 hold2 {taps} vrail vdd 0 dalpwm_core",
        "rhold1 hold1 0 200",
        "rhold2 hold2 0 200",
        f"xedge {taps} run hold0 vlogic 0 edge_side",
        # period clock of the hold driver
        f"vclock clock_src 0 pulse(0 {vdd} {first - edge / 2:.6g} {edge:.6g} {edge:.6g} "
        f"{harness.PERIOD / 2 - edge:.6g} {harness.PERIOD:.6g})",
        "rclock clock_src clock 50",
        "cclock clock 0 5f",
        *pins,
        f"aread [{codes_in} tapp0 clock] [{codes_digital} d_tapp0 d_clock] to_driver",
        f"adriver [{codes_digital} d_tapp0 d_clock] [d_run] hold_driver",
        "awrite [d_run] [run] to_hold",
        f".model to_driver adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p",
        f'.model hold_driver d_cosim simulation="{DRIVER}" delay={STOP_DELAY:.6g}',
        # an unknown driver output holds the ring, as at the operating point
        f".model to_hold dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=1p t_fall=1p",
        f".option reltol={RELTOL:g}",
        harness.SOLVER,
        f".tran {MAX_STEP:.6g} {stop:.6g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        *([f"stop when time > {end_after:.6g} when v(hold0) > {0.75 * vdd:.6g}"] if end_after is not None else []),
        "run",
        "wrdata waves.txt " + " ".join(name if name.startswith("i(") else f"v({name})" for name in saved),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", period_starts


def release(corner, trim, codes, name, saved=SAVED, through=None):
    """One run over a period of each code. It ends as HOLD0 asserts after the last end edge, or at through."""
    last = harness.FIRST_CLOCK + (len(codes) - 1) * harness.PERIOD
    if through is None:
        stop, end_after = last + harness.PERIOD, last + RELEASE_DELAY + 1e-9
    else:
        stop, end_after = through, None
    text, period_starts = deck(corner, trim, codes, stop, end_after, saved)
    folder = harness.run_ngspice(corner.folder / name, text)
    time, columns = harness.load_waves(folder / "waves.txt", saved)
    level = corner.vdd / 2
    return Release(time, columns, period_starts,
                   measure.crossings(time, columns["tapp0"], level, True),
                   measure.crossings(time, columns["hold0"], level, False),
                   measure.crossings(time, columns["hold0"], level, True))


def release_step(corner, trim, name, log=sys.stderr):
    """W200 - W8 over 192 from the second of two releases of each code. Returns the step and the widths."""
    run = release(corner, trim, SEQUENCE, name)
    step, low, high = measure.release_step(run.rises, run.releases, run.stops, SEQUENCE, STOP_DELAY)
    rail = measure.values_at(run.time, run.columns["vrail"], run.releases)
    print(f"release trim {trim:2d} at {corner.vdd} V and {corner.temp} C: step {step * 1e12:.3f} ps, "
          f"W8 {low * 1e9:.4f} ns, W200 {high * 1e9:.4f} ns, VRAIL at the releases "
          + " ".join(f"{value:.4f}" for value in rail) + " V", file=log)
    return step, low, high


def tester_search(corner, log=sys.stderr):
    """The tester's five search steps on releases at the corner's supply and temperature.

    Returns the code and the release step of every code tried.
    """
    return measure.tester_trim(lambda trim: release_step(corner, trim, f"release_trim{trim:02d}", log)[0])
