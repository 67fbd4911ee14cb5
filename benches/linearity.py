import sys

import delays
import harness
from harness import Period

CODES = [4, 5, 6, 7, 64, 200]


def linearity(corner):
    # the line through codes 4 and 200 sets its own slope, so only the code is needed
    code = delays.model_trim(corner, sys.stderr)
    periods = [Period(each, True, start) for start in range(3) for each in CODES] + [Period(0, True, 0)]
    run = harness.simulate(corner, "linearity", periods, code, settle=harness.SETTLE)
    widths = run.widths()
    table = {}
    for index, period in enumerate(periods[:-1]):
        table[(period.code, period.select)] = widths[index + 1]
        if run.starts[index + 1] != period.select:
            raise harness.BenchError(f"period {index + 1} ran from start {run.starts[index + 1]}, not {period.select}")
    error, slope = harness.measure.line_error_lsb(table)
    for (each, start), width in sorted(table.items()):
        print(f"code {each:3d} start {start} width {width * 1e9:.4f} ns", file=sys.stderr)
    return {"error_lsb": error, "slope_ps": slope * 1e12, "trim_code": code}


if __name__ == "__main__":
    harness.main(linearity)
