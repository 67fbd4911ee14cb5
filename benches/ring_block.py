"""ring_core with trim_dac and rail_reg, released once from start 0: ring period and step."""

import sys

import harness
import measure

HOLD_TIME = 3e-9
# laps skipped while the released ring settles, then laps averaged
SETTLE_LAPS = 2
LAPS = 4
# long enough for six laps of a ring at 800 ps a step, far slower than any trim code gives
RUN_TIME = 40e-9
TAPS = [f"tap{polarity}{tap}" for tap in range(4) for polarity in ("p", "n")]
SUPPLIES = (1.62, 1.98)


def deck(corner, trim):
    vdd = corner.vdd
    hold = f"pwl(0 {vdd} {HOLD_TIME:.6g} {vdd} {HOLD_TIME + 100e-12:.6g} 0)"
    trims = " ".join(f"trim{bit}" for bit in range(5))
    taps = " ".join(f"tap{polarity}{tap}" for tap in range(4) for polarity in ("p", "n"))
    lines = [
        "* ring core with its trim dac and rail regulator",
        corner.header,
        f".include {corner.netlist}",
        *corner.includes(["ring_core", "trim_dac", "rail_reg"]),
        f".include {harness.ROOT / 'spice' / 'dalpwm_core.sp'}",
        f"vdd vdd 0 {vdd}",
        "vref vref_src 0 0.9",
        "rref vref_src vref 1k",
        "iref vdd iref 10u",
        *[f"vtrim{bit} trim{bit} 0 {vdd if (trim >> bit) & 1 else 0}" for bit in range(5)],
        f"vhold0 hold0_src 0 {hold}",
        "rhold0 hold0_src hold0 200",
        "rhold1 hold1 0 200",
        "rhold2 hold2 0 200",
        f"xcore iref vref {trims} hold0 hold1 hold2 {taps} vrail vdd 0 dalpwm_core",
        # two mux inputs and their wire on every converter output
        *[f"c{name} {name} 0 10f" for name in TAPS],
        harness.SOLVER,
        f".tran 20p {HOLD_TIME + RUN_TIME:.6g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "run",
        "wrdata waves.txt v(tapp0)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ring_step(corner, trim, name):
    """Ring period over eight, the step that a code of the trim gives."""
    folder = harness.run_ngspice(corner.folder / name, deck(corner, trim))
    time, columns = harness.load_waves(folder / "waves.txt", ["tapp0"])
    edges = measure.crossings(time, columns["tapp0"], corner.vdd / 2, True)
    first = edges[edges > HOLD_TIME]
    if first.size <= SETTLE_LAPS:
        raise harness.BenchError(f"ring run {name}: the ring did not run after its release")
    period = measure.ring_period(edges, first[SETTLE_LAPS - 1], LAPS)
    return period / 8


def production_code(corner, log=sys.stderr):
    """The code whose ring step is nearest 300 ps at 1.8 V and 27 C on the corner's process."""
    trimmed = corner.at(vdd=harness.TRIM_VDD, temp=harness.TRIM_TEMP)

    def step(trim):
        value = ring_step(trimmed, trim, f"ring_trim{trim:02d}")
        print(f"ring at trim {trim:2d}: step {value * 1e12:.2f} ps", file=log)
        return value

    code, steps = measure.nearest_trim(step)
    return code, steps[code]


def supply_change(corner, step_at, code, trimmed=None):
    """The step that step_at measures at both ends of the supply range, one code, and its change."""
    steps = {}
    for vdd in SUPPLIES:
        steps[vdd] = step_at(corner.at(vdd=vdd))
        print(f"{vdd:.2f} V, {corner.temp} C: step {steps[vdd] * 1e12:.3f} ps", file=sys.stderr)
    low, high = (steps[vdd] for vdd in SUPPLIES)
    figures = {
        "step_change_pct": measure.step_change_pct(low, high),
        "step_low_ps": low * 1e12,
        "step_high_ps": high * 1e12,
        "trim_code": code,
    }
    if trimmed is not None:
        figures["ring_step_ps"] = trimmed * 1e12
    return figures
