"""The real-number model in Icarus: delay files, the tester's trim task, period runs and the code sweep."""

import math
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
IMAGE = ROOT / "build" / "model" / "model_tb.vvp"
PS = 1e-12
RING_COUNTS = {"stage_rise": 8, "stage_fall": 8, "release": 3, "first_conv": 3, "conv_p": 4, "conv_n": 4}
# first-edge delays of the two stages after the released one, a pair for each start
LAUNCHES = 3


class ModelError(RuntimeError):
    pass


@dataclass
class DelaySet:
    """Delays in seconds: ring sets by trim code, and the edge path, which trim does not move.

    rings maps a trim code to {name: list} for the names of RING_COUNTS, and "launch" to three
    pairs. end_path maps (tap, "p" or "n") to the delay from that mux input rising to PWM falling.
    A release delay may be a little below zero.
    """

    rings: dict
    start_path: list
    end_path: dict
    arm_path: list
    stop_path: float
    dac_offset: float = 26

    def check(self):
        if not 1 <= len(self.rings) <= 2:
            raise ModelError(f"the model takes one or two ring sets, not {len(self.rings)}")
        groups = [(f"set {trim} {name}", ring.get(name), count)
                  for trim, ring in self.rings.items() for name, count in RING_COUNTS.items()]
        groups += [("start_path", self.start_path, 3), ("arm_path", self.arm_path, 3)]
        for trim in self.rings:
            if trim not in range(32):
                raise ModelError(f"ring set at trim {trim}, which is no trim code")
        for name, values, count in groups:
            if values is None or len(values) != count:
                raise ModelError(f"{name} needs {count} delays")
        for trim, ring in self.rings.items():
            pairs = ring.get("launch")
            if pairs is None or len(pairs) != LAUNCHES or any(len(pair) != 2 for pair in pairs):
                raise ModelError(f"set {trim} launch needs a pair of delays for each of {LAUNCHES} starts")
            groups.append((f"set {trim} launch", [value for pair in pairs for value in pair], 2 * LAUNCHES))
        if sorted(self.end_path) != sorted((tap, polarity) for tap in range(4) for polarity in "pn"):
            raise ModelError("end_path needs taps 0 to 3 on p and n")
        every = [value for name, values, _ in groups if not name.endswith("release") for value in values]
        every += list(self.end_path.values())
        releases = [value for name, values, _ in groups if name.endswith("release") for value in values]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in releases):
            raise ModelError("a release delay is not a number")
        for value in every + [self.stop_path, self.dac_offset]:
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ModelError(f"delay {value!r} is not a positive number")

    def write(self, path):
        self.check()
        lines = [f"dac_offset {self.dac_offset:g}"]
        for trim, ring in sorted(self.rings.items()):
            lines.append(f"set {trim}")
            for name in RING_COUNTS:
                lines += [f"{name} {index} {value / PS:.6f}" for index, value in enumerate(ring[name])]
            lines += [f"launch {start} {stage} {value / PS:.6f}" for start, pair in enumerate(ring["launch"])
                      for stage, value in enumerate(pair)]
        lines += [f"start_path {start} {value / PS:.6f}" for start, value in enumerate(self.start_path)]
        lines += [f"end_path {tap} {polarity} {self.end_path[tap, polarity] / PS:.6f}"
                  for tap in range(4) for polarity in "pn"]
        lines += [f"arm_path {start} {value / PS:.6f}" for start, value in enumerate(self.arm_path)]
        lines.append(f"stop_path {self.stop_path / PS:.6f}")
        path = Path(path)
        path.write_text("\n".join(lines) + "\n")
        return path


@dataclass
class Record:
    """One CLKIN period: the start released (None if none was) and its first pulse, from its CLKIN rise."""

    start: object
    pulses: int
    rise: object
    fall: object

    def width(self):
        if self.pulses != 1 or self.fall is None:
            return None
        return self.fall - self.rise


def run(delays_path, folder, job, *plusargs, image=None):
    """Runs one job of the model's testbench in folder and returns its output lines."""
    image = Path(image or IMAGE)
    if not image.exists():
        raise ModelError(f"{image} is missing: run make first")
    delays_path = Path(delays_path).resolve()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = ["vvp", "-n", str(image), f"+delays={delays_path}", f"+job={job}", *plusargs]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / f"{job}.log").write_text(done.stdout + done.stderr)
    used = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"model {job} in {folder.name}: {used:.1f} s of CPU", file=sys.stderr)
    # vvp writes $fatal to stdout and its own errors to stderr, and a clean run writes no stderr
    fatal = [line for line in done.stdout.splitlines() if "FATAL" in line] + done.stderr.splitlines()
    if done.returncode != 0 or fatal:
        raise ModelError(f"model job {job} failed in {folder}: {fatal[0] if fatal else f'exit {done.returncode}'}")
    return done.stdout.splitlines()


def parse(lines, patterns, job):
    """Matches every line against one of the patterns; returns (name, match) pairs."""
    found = []
    for line in lines:
        for name, pattern in patterns.items():
            match = pattern.fullmatch(line.strip())
            if match:
                found.append((name, match))
                break
        else:
            raise ModelError(f"model job {job} printed a line that is not understood: {line!r}")
    return found


NUMBER = r"(-?[0-9.]+(?:e[-+]?[0-9]+)?)"
TIME = r"(none|" + NUMBER[1:-1] + r")"
TRIM_LINES = {
    "trial": re.compile(rf"trial (\d+) low {NUMBER} high {NUMBER} step {NUMBER}"),
    "trim": re.compile(r"trim (\d+)"),
}
PERIOD_LINE = {"period": re.compile(rf"period (\d+) start (none|\d) pulses (\d+) rise {TIME} fall {TIME}")}
SWEEP_LINE = {"code": re.compile(rf"code (\d+) width {NUMBER} bad (\d+)")}


def trim(delays_path, folder, periods_per_code=48):
    """The tester's procedure on the model. Returns the code and {trial: step in s}."""
    lines = run(delays_path, folder, "trim", f"+count={int(periods_per_code)}")
    steps, codes = {}, []
    for name, match in parse(lines, TRIM_LINES, "trim"):
        if name == "trial":
            trial = int(match.group(1))
            if trial in steps:
                raise ModelError(f"trim trial {trial} was measured twice")
            steps[trial] = float(match.group(4)) * PS
        else:
            codes.append(int(match.group(1)))
    if len(codes) != 1 or codes[0] not in steps:
        raise ModelError(f"the trim task gave codes {codes} from trials {sorted(steps)}")
    return codes[0], steps


def stimulus_lines(periods):
    lines = []
    for period in periods:
        if isinstance(period, (tuple, list)):
            code, force, select = period
        else:
            code, force, select = period.code, period.force, period.select
        if code not in range(256) or select not in range(4):
            raise ModelError(f"period code {code} select {select} is out of range")
        lines.append(f"{code} {int(bool(force))} {select}")
    return lines


def records(delays_path, folder, trim_code, periods):
    """Every period's Record. periods holds (code, force, select) or objects with those fields.

    Period i carries the code given for period i - 1, and the first period after reset none.
    """
    if trim_code not in range(32):
        raise ModelError(f"trim code {trim_code} is out of range")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stimulus = folder / "periods.txt"
    stimulus.write_text("\n".join(stimulus_lines(periods)) + "\n")
    lines = run(delays_path, folder, "periods", f"+trim={int(trim_code)}", f"+stimulus={stimulus.resolve()}")

    def time(text):
        return None if text == "none" else float(text) * PS

    found = []
    for _, match in parse(lines, PERIOD_LINE, "periods"):
        index, start, pulses, rise, fall = match.groups()
        if int(index) != len(found):
            raise ModelError(f"period {index} came out of order")
        found.append(Record(None if start == "none" else int(start), int(pulses), time(rise), time(fall)))
    if len(found) != len(periods):
        raise ModelError(f"the model reported {len(found)} periods of {len(periods)}")
    return found


def widths(delays_path, folder, trim_code, periods):
    """(start, width in s) of every period, with None where it has not exactly one finished pulse."""
    return [(record.start, record.width()) for record in records(delays_path, folder, trim_code, periods)]


def sweep(delays_path, folder, trim_code, periods_per_code=48):
    """Every code from 0 to 255 with LFSR starts, periods_per_code periods each.

    Returns {code: mean width in s}, with None for a code that had a period without exactly one
    finished pulse (code 0: any pulse), as when a long code outlasts the CLKIN period.
    """
    if trim_code not in range(32):
        raise ModelError(f"trim code {trim_code} is out of range")
    lines = run(delays_path, folder, "sweep", f"+trim={int(trim_code)}", f"+count={int(periods_per_code)}")
    averaged = {}
    for _, match in parse(lines, SWEEP_LINE, "sweep"):
        code, width, bad = int(match.group(1)), float(match.group(2)) * PS, int(match.group(len(match.groups())))
        averaged[code] = None if bad else width
    if sorted(averaged) != list(range(256)):
        raise ModelError(f"the sweep gave {len(averaged)} codes, not 256")
    return averaged
