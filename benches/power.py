import sys

import numpy as np

import harness
from harness import Period

CODE = 128


def power(corner):
    code, step, _ = harness.production_trim(corner)
    periods = [Period(CODE), Period(CODE), Period(CODE)]
    run = harness.simulate(corner, "power", periods, code, saved=harness.SAVED + ["i(vdda)"])
    widths = run.widths()
    if widths[2] is None or abs(widths[2] - CODE * step) > 4 * step:
        raise harness.BenchError(f"code {CODE} gave no proper pulse in the measured period")
    start, stop = run.clock_rises[2], run.clock_rises[2] + harness.PERIOD
    inside = (run.time >= start) & (run.time <= stop)
    current = -np.trapezoid(run.columns["i(vdda)"][inside], run.time[inside]) / (run.time[inside][-1] - run.time[inside][0])
    print(f"average analog supply current {current * 1e3:.4f} mA over {start * 1e9:.1f} to {stop * 1e9:.1f} ns", file=sys.stderr)
    return {"analog_mw": current * corner.vdd * 1e3, "analog_ma": current * 1e3, "trim_code": code}


if __name__ == "__main__":
    harness.main(power)
