"""Whole-circuit testbench: stimulus, deck, ngspice run and the tester's trim."""

import os
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import flow
import measure

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 100e-9
FIRST_CLOCK = 10e-9
# RESETB rises this long before the first CLKIN
RESET_LEAD = 6e-9
# The operating point is found with the control's outputs undefined and the ring not held, so
# VRAIL starts about 50 mV off once HOLD0 asserts. Benches that judge the first periods keep
# the part in reset this long first, as it sits after power-up.
SETTLE = 200e-9
PIN_EDGE = 200e-12
CLOCK_EDGE = 100e-12
# print step
TRANSIENT_STEP = 100e-12
# Largest time step. The running ring's own steps stay below 60 ps, so this bound acts only while
# the ring is held. It is not 1 ns, because there the linearity widths at ss moved by twice the
# scatter that a bound of 99 ps in place of 100 ps gives.
HELD_STEP = 300e-12
# PWM of the last period has risen by then at every corner (6.3 ns after CLKIN at ss), so the run
# may end as it falls
LAST_PULSE_GUARD = 8e-9
SAVED = ["pwm", "xdut.hold0", "xdut.hold1", "xdut.hold2"]
# the tester trims every part at this supply and temperature
TRIM_VDD = 1.8
TRIM_TEMP = 27
# KLU factors these decks' matrices in less time than ngspice's default solver, on the same time points
SOLVER = ".option klu"
# the flow's library corner for each process corner of the benches
ANSWER_LIBRARY = {"tt": "typical", "ss": "slow", "ff": "fast"}
BLOCK_FILES = {
    "ring_core": ["spice/ring_stage.sp", "spice/tap_conv.sp", "spice/ring_core.sp"],
    "trim_dac": ["spice/trim_dac.sp"],
    "rail_reg": ["spice/rail_reg.sp"],
}


class BenchError(RuntimeError):
    pass


@dataclass
class Period:
    """What the pins hold at one CLKIN rise."""

    code: int
    force: bool = False
    select: int = 0


@dataclass
class Corner:
    vdd: float
    temp: float
    header: str
    netlist: Path
    folder: Path
    process: str = "tt"

    @classmethod
    def from_environment(cls):
        try:
            folder = Path(os.environ["SIGNOFF_DIR"])
            header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            return cls(float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]), header,
                       Path(os.environ["SIGNOFF_NETLIST"]), folder, os.environ["SIGNOFF_PROCESS"])
        except KeyError as missing:
            raise BenchError(f"run under signoff: {missing} is not set") from None

    def includes(self, blocks):
        """.include lines for the blocks that signoff did not hand over as cells, from their schematics."""
        given = self.netlist.read_text().lower()
        lines = []
        for block in blocks:
            if f".subckt {block} " not in given:
                lines += [f".include {ROOT / path}" for path in BLOCK_FILES[block]]
        return lines

    def at(self, vdd=None, temp=None):
        """The same process corner at another supply or temperature."""
        header = self.header
        if vdd is not None:
            lines = [line for line in header.splitlines() if not line.lower().startswith(".param vdd=")]
            header = "\n".join(lines + [f".param vdd={vdd}"]) + "\n"
        if temp is not None:
            lines = [line for line in header.splitlines() if not line.lower().startswith(".temp")]
            header = "\n".join(lines + [f".temp {temp}"]) + "\n"
        return Corner(self.vdd if vdd is None else vdd, self.temp if temp is None else temp, header, self.netlist,
                      self.folder, self.process)


@dataclass
class Run:
    time: np.ndarray
    columns: dict
    clock_rises: list
    expected: list
    vdd: float
    starts: list = field(default_factory=list)

    def groups(self):
        found = measure.pulses(self.time, self.columns["pwm"], self.vdd / 2)
        return measure.pulses_by_period(found, self.clock_rises)

    def widths(self):
        """Width of each period's single pulse, None where there is not exactly one."""
        return [found[0][1] - found[0][0] if len(found) == 1 and found[0][1] is not None else None
                for found in self.groups()]


def pwl(changes, vdd, edge=PIN_EDGE):
    """PWL points for a logic level that changes at the given times; changes are (time, bit)."""
    points, level = [], changes[0][1]
    points.append((0.0, level * vdd))
    for time, bit in changes[1:]:
        if bit != level:
            points.append((time, level * vdd))
            points.append((time + edge, bit * vdd))
            level = bit
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def stimulus(periods, vdd, trim, first_clock=FIRST_CLOCK):
    """Pin sources: each period's pins settle half a period before its CLKIN rise."""
    lines = []
    count = len(periods)
    clock_rises = [first_clock + index * PERIOD for index in range(count)]
    reset_release = first_clock - RESET_LEAD
    set_times = [0.0] + [rise - PERIOD / 2 for rise in clock_rises[1:]]

    def pin(name, bits):
        lines.append(f"v{name} {name}_src 0 pwl({pwl(list(zip(set_times, bits)), vdd)})")
        lines.append(f"r{name} {name}_src {name} 1k")
        lines.append(f"c{name} {name} 0 5f")

    for bit in range(8):
        pin(f"code{bit}", [(period.code >> bit) & 1 for period in periods])
    pin("start_force", [int(period.force) for period in periods])
    for bit in range(2):
        pin(f"start_sel{bit}", [(period.select >> bit) & 1 for period in periods])
    lines.append(f"vresetb resetb_src 0 pwl(0 0 {reset_release:.6g} 0 {reset_release + PIN_EDGE:.6g} {vdd})")
    lines.append("rresetb resetb_src resetb 1k")
    lines.append("cresetb resetb 0 5f")
    lines.append(f"vclkin clkin_src 0 pulse(0 {vdd} {first_clock - CLOCK_EDGE / 2:.6g} {CLOCK_EDGE:.6g} {CLOCK_EDGE:.6g} "
                 f"{PERIOD / 2 - CLOCK_EDGE:.6g} {PERIOD:.6g})")
    lines.append("rclkin clkin_src clkin 50")
    for bit in range(5):
        lines.append(f"vtrim{bit} trim{bit}_src 0 dc {vdd if (trim >> bit) & 1 else 0}")
        lines.append(f"rtrim{bit} trim{bit}_src trim{bit} 1k")
    return lines, clock_rises


def control_answer(corner):
    """The routed control's delay from a counter's tap edge to its match, at the library corner nearest the process.

    The end flop takes its match from the other polarity's counter half a ring period ahead, and its
    clock comes through the edge muxes and two delay cells, so a cosimulated control that answered at
    once would be timed against the wrong tap edge.
    """
    try:
        answers = flow.parse_answer(flow.CONTROL_ANSWER.read_text())
    except (OSError, flow.FlowError) as error:
        raise BenchError(f"no control answer: {error}") from None
    if corner.process not in ANSWER_LIBRARY:
        raise BenchError(f"no library corner for process {corner.process}")
    return answers[ANSWER_LIBRARY[corner.process]] * 1e-9


def top_deck(corner, periods, trim, stop, saved=SAVED, extra=(), end_after=None, first_clock=FIRST_CLOCK,
             step=TRANSIENT_STEP, largest=HELD_STEP):
    vdd = corner.vdd
    pins, clock_rises = stimulus(periods, vdd, trim, first_clock)
    cosim = ROOT / "build" / "cosim" / "dalpwm_cosim.so"
    edge_path = ROOT / "build" / "spice" / "edge_path.sp"
    for needed in (cosim, edge_path):
        if not needed.exists():
            raise BenchError(f"{needed} is missing: run make first")
    trims = " ".join(f"trim{bit}" for bit in range(5))
    codes = " ".join(f"code{bit}" for bit in range(8))
    lines = [
        "* dalpwm whole circuit",
        corner.header,
        f".include {corner.netlist}",
        *corner.includes(["ring_core", "trim_dac", "rail_reg"]),
        f".include {ROOT / 'spice' / 'dalpwm_core.sp'}",
        f".include {edge_path}",
        f".include {ROOT / 'spice' / 'dalpwm.sp'}",
        f'.model dalpwm_control d_cosim simulation="{cosim}" delay={control_answer(corner):.6g}',
        f"vdd vdd 0 {vdd}",
        f"vdda vdda 0 {vdd}",
        "vref vref_src 0 0.9",
        "rref vref_src vref 1k",
        "iref vdda iref 10u",
        *pins,
        f"xdut vdd vdda 0 vref iref clkin resetb {codes} {trims} start_force start_sel0 start_sel1 pwm vrail dalpwm",
        "cpwm pwm 0 20f",
        *extra,
        SOLVER,
        f".tran {step:.6g} {stop:.6g} 0 {largest:.6g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        *([f"stop when time > {end_after:.6g} when v(pwm) < {vdd / 2:.6g}"] if end_after is not None else []),
        "run",
        "wrdata waves.txt " + " ".join(f"v({name})" if not name.startswith("i(") else name for name in saved),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", clock_rises


def load_waves(path, names):
    try:
        text = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"ngspice wrote no waveform: {error}") from None
    if len(text) < 3:
        raise BenchError(f"{path} holds no waveform")
    header = text[0].split()
    data = np.loadtxt(text[1:], ndmin=2)
    if data.shape[1] != len(names) + 1 or header[0].lower() != "time":
        raise BenchError(f"{path} has columns {header}, not time and {names}")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)}


def run_ngspice(folder, deck):
    """Runs the deck in batch mode in its own folder, which holds run.sp, run.log and what the deck writes."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    before = children_cpu()
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    print(f"ngspice {folder.name}: {children_cpu() - before:.1f} s of CPU", file=sys.stderr)
    if done.returncode != 0 or "Error" in done.stdout or "error:" in done.stdout.lower():
        raise BenchError(f"ngspice failed in {folder}; see run.log")
    return folder


def simulate(corner, name, periods, trim, tail=PERIOD, saved=SAVED, extra=(), last_pulse=False, settle=0.0,
             step=TRANSIENT_STEP, largest=HELD_STEP):
    """One transient of the whole circuit over the given periods. Returns the Run.

    With last_pulse the run ends as PWM falls in the last period, so its tail costs nothing once the
    pulse is over. settle holds the part in reset that much longer before the first CLKIN.
    """
    first_clock = FIRST_CLOCK + settle
    stop = first_clock + (len(periods) - 1) * PERIOD + tail
    end_after = first_clock + (len(periods) - 1) * PERIOD + LAST_PULSE_GUARD if last_pulse else None
    deck, clock_rises = top_deck(corner, periods, trim, stop, saved, extra, end_after, first_clock, step, largest)
    folder = run_ngspice(corner.folder / name, deck)
    time, columns = load_waves(folder / "waves.txt", saved)
    expected = [0] + [period.code for period in periods[:-1]]
    run = Run(time, columns, clock_rises, expected, corner.vdd)
    run.starts = starts(run)
    return run


def starts(run):
    """The start stage released in each period, read from which HOLD line was high just before CLKIN."""
    found = []
    for rise in run.clock_rises:
        index = max(int(np.searchsorted(run.time, rise)) - 1, 0)
        high = [line for line in range(3) if run.columns[f"xdut.hold{line}"][index] > run.vdd / 2]
        found.append(high[0] if len(high) == 1 else None)
    return found


def step_and_offset(widths):
    """Step and offset from the widths of the two trim codes."""
    step = measure.tester_step(*widths)
    return step, widths[0] - measure.TRIM_CODES[0] * step


def main(bench):
    """Runs a bench function that returns its figures, and prints them for signoff."""
    try:
        figures = bench(Corner.from_environment())
    except (BenchError, measure.MeasureError) as failure:
        print(f"bench stopped: {failure}", file=sys.stderr)
        sys.exit(1)
    print_figures(figures)


def children_cpu():
    """CPU time of every simulation that this process has run and waited for, in seconds."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def print_figures(figures):
    """Prints a bench's figures for signoff, with the CPU time of its simulations."""
    figures["cpu_s"] = children_cpu()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
