import sys

import harness
from harness import Period

# codes under random starts, then the sequences that once broke the plan, then every start select
RANDOM_CODES = [0, 1, 4, 7, 128, 255, 64, 0, 1, 1, 4, 7, 7]
FORCED = [(7, 0), (7, 1), (7, 2), (7, 3), (3, 1), (3, 2)]


def function(corner):
    code, step, offset = harness.tester_trim(corner)
    periods = [Period(each) for each in RANDOM_CODES] + [Period(each, True, select) for each, select in FORCED]
    periods.append(Period(0))
    run = harness.simulate(corner, "function", periods, code)
    faults = harness.measure.judge_periods(run.expected, run.groups(), step, offset)
    widths = run.widths()
    for index, (expected, fault) in enumerate(zip(run.expected, faults)):
        width = widths[index]
        shown = f"{width * 1e9:8.3f} ns" if width is not None else "      none"
        print(f"period {index:2d} start {run.starts[index]} code {expected:3d} {shown} {fault}", file=sys.stderr)
    released = {start for start in run.starts[1:len(RANDOM_CODES) + 1] if start is not None}
    return {
        "bad_periods": sum(1 for fault in faults if fault),
        "trim_code": code,
        "step_ps": step * 1e12,
        "offset_ps": offset * 1e12,
        "random_starts_seen": len(released),
    }


if __name__ == "__main__":
    harness.main(function)
