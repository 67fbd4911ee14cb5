import sys

import core_release
import delays
import harness

TEMPERATURES = (-40, 125)


def temperature(corner):
    trimmed_corner = corner.at(vdd=harness.TRIM_VDD, temp=harness.TRIM_TEMP)
    code = delays.model_trim(trimmed_corner, sys.stderr)
    trimmed = core_release.release_step(trimmed_corner, code, "release_temp27")[0]
    worst = 0.0
    figures = {"trim_code": code, "step_27c_ps": trimmed * 1e12}
    for temp in TEMPERATURES:
        step = core_release.release_step(trimmed_corner.at(temp=temp), code, f"release_temp{temp}")[0]
        deviation = (step - trimmed) / trimmed * 100
        print(f"{temp} C: step {step * 1e12:.2f} ps, {deviation:+.2f} %", file=sys.stderr)
        figures[f"step_{'m' if temp < 0 else ''}{abs(temp)}c_ps"] = step * 1e12
        worst = max(worst, abs(deviation))
    figures["step_deviation_pct"] = worst
    return figures


if __name__ == "__main__":
    harness.main(temperature)
