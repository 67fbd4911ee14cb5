import sys

import harness
import ring_block
from harness import measure

SUPPLIES = (1.62, 1.98)


def supply(corner):
    code, ring_step = ring_block.production_code(corner)
    steps = {}
    for vdd in SUPPLIES:
        widths = harness.trim_widths(corner.at(vdd=vdd), code, f"vdd{vdd:.2f}")
        steps[vdd] = measure.tester_step(*widths)
        print(f"{vdd:.2f} V: step {steps[vdd] * 1e12:.3f} ps", file=sys.stderr)
    low, high = (steps[vdd] for vdd in SUPPLIES)
    return {
        "step_change_pct": abs(high - low) / low * 100,
        "step_low_ps": low * 1e12,
        "step_high_ps": high * 1e12,
        "trim_code": code,
        "ring_step_ps": ring_step * 1e12,
    }


if __name__ == "__main__":
    harness.main(supply)
