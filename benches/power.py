import sys

import core_release
import delays
import harness
import measure

CODE = 128


def power(corner):
    code = delays.model_trim(corner, sys.stderr)

    # the second period is measured, so that the rail has seen a code-128 period before it
    codes = (CODE, CODE)
    begin = harness.FIRST_CLOCK + harness.PERIOD
    end = begin + harness.PERIOD
    run = core_release.release(corner, code, codes, "power", saved=core_release.SAVED + ["i(vdd)"], through=end)
    widths = measure.release_widths(run.rises, run.releases, run.stops, codes, core_release.STOP_DELAY)
    current = -measure.mean_over(run.time, run.columns["i(vdd)"], begin, end)
    print(f"trim {code}: code {CODE} ran {widths[1] * 1e9:.3f} ns from edge 0 to its end edge; average VDD current "
          f"{current * 1e3:.4f} mA from {begin * 1e9:.1f} to {end * 1e9:.1f} ns", file=sys.stderr)
    return {"analog_mw": current * corner.vdd * 1e3, "analog_ma": current * 1e3, "trim_code": code}


if __name__ == "__main__":
    harness.main(power)
