import math
import sys

import delays
import harness
from harness import Period, measure

# codes under random starts, with the sequences 0 to 1, 1 to 4 and 7 to 7 that once broke the
# plan, then every start select
RANDOM_CODES = [0, 1, 4, 7, 7, 128, 255, 64]
FORCED = [(7, 0), (7, 1), (7, 2), (7, 3), (3, 1), (3, 2)]
# the tester's codes from start 0 give the step and offset that every width is judged against
TRIM_PERIODS = [Period(code, True, 0) for code in measure.TRIM_CODES]

# code 255 after code 255 (the shortest hold) and after code 0 (a whole period held), from start 0
HISTORY_CODE = 255
HISTORY = [HISTORY_CODE, HISTORY_CODE, 0, HISTORY_CODE]


def function(corner):
    code = delays.model_trim(corner, sys.stderr)
    periods = [Period(each) for each in RANDOM_CODES] + [Period(each, True, select) for each, select in FORCED]
    first_trim = len(periods)
    periods += TRIM_PERIODS + [Period(each, True, 0) for each in HISTORY]
    periods.append(Period(0))
    run = harness.simulate(corner, "function", periods, code, saved=harness.SAVED + ["vrail"], last_pulse=True,
                           settle=harness.SETTLE)

    # a period's pulse comes one CLKIN after its code
    widths = run.widths()
    trim_widths = widths[first_trim + 1:first_trim + 1 + len(TRIM_PERIODS)]
    if None in trim_widths:
        raise harness.BenchError(f"codes {measure.TRIM_CODES} gave no single ended pulse: {trim_widths}")
    step, offset = harness.step_and_offset(trim_widths)
    print(f"trim {code:2d} at {corner.vdd} V and {corner.temp} C: step {step * 1e12:.2f} ps", file=sys.stderr)

    faults = measure.judge_periods(run.expected, run.groups(), step, offset)
    for index, (expected, fault) in enumerate(zip(run.expected, faults)):
        width = widths[index]
        shown = f"{width * 1e9:8.3f} ns" if width is not None else "      none"
        print(f"period {index:2d} start {run.starts[index]} code {expected:3d} {shown} {fault}", file=sys.stderr)
    released = {start for start in run.starts[1:len(RANDOM_CODES) + 1] if start is not None}

    last = len(periods) - 1
    after_short, after_long = widths[last - 2], widths[last]
    if after_short is None or after_long is None:
        # printed as nan, which signoff takes as no value, so the bad periods still reach the report
        print(f"code {HISTORY_CODE} of the history case gave no single ended pulse", file=sys.stderr)
        history = math.nan
    else:
        history = measure.history_lsb(after_short, after_long, step)
        print(f"code {HISTORY_CODE} after a short hold {after_short * 1e9:.4f} ns, after a long hold "
              f"{after_long * 1e9:.4f} ns", file=sys.stderr)

    holds = [run.columns[f"xdut.hold{line}"] for line in range(3)]
    instants = measure.releases(run.time, holds, corner.vdd / 2)
    rail = measure.values_at(run.time, run.columns["vrail"], instants)
    print("vrail at release: " + " ".join(f"{value:.5f}" for value in rail) + " V", file=sys.stderr)

    return {
        "bad_periods": sum(1 for fault in faults if fault),
        "history_lsb": abs(history),
        "vrail_spread_mv": measure.spread(rail) * 1e3,
        "releases": len(instants),
        "trim_code": code,
        "step_ps": step * 1e12,
        "offset_ps": offset * 1e12,
        "random_starts_seen": len(released),
    }


if __name__ == "__main__":
    harness.main(function)
