import sys

import harness
from harness import measure

TEMPERATURES = (-40, 125)


def temperature(corner):
    code, trimmed, _ = harness.production_trim(corner)
    worst = 0.0
    figures = {"trim_code": code, "step_27c_ps": trimmed * 1e12}
    for temp in TEMPERATURES:
        widths = harness.trim_widths(corner.at(temp=temp), code, f"temp{temp}")
        step = measure.tester_step(*widths)
        deviation = (step - trimmed) / trimmed * 100
        print(f"{temp} C: step {step * 1e12:.2f} ps, {deviation:+.2f} %", file=sys.stderr)
        figures[f"step_{'m' if temp < 0 else ''}{abs(temp)}c_ps"] = step * 1e12
        worst = max(worst, abs(deviation))
    figures["step_deviation_pct"] = worst
    return figures


if __name__ == "__main__":
    harness.main(temperature)
