import sys

import harness
import ring_block

SUPPLIES = (1.62, 1.98)


def ring_supply(corner):
    code, trimmed = ring_block.production_code(corner)
    steps = {}
    for vdd in SUPPLIES:
        steps[vdd] = ring_block.ring_step(corner.at(vdd=vdd), code, f"ring_vdd{vdd:.2f}")
        print(f"{vdd:.2f} V, {corner.temp} C: ring step {steps[vdd] * 1e12:.3f} ps", file=sys.stderr)
    low, high = (steps[vdd] for vdd in SUPPLIES)
    return {
        "step_change_pct": abs(high - low) / low * 100,
        "step_low_ps": low * 1e12,
        "step_high_ps": high * 1e12,
        "trim_code": code,
        "step_trimmed_ps": trimmed * 1e12,
    }


if __name__ == "__main__":
    harness.main(ring_supply)
