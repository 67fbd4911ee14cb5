import harness
import ring_block
from harness import measure


def supply(corner):
    code, trimmed = ring_block.production_code(corner)

    def step_at(supplied):
        widths = harness.trim_widths(supplied, code, f"vdd{supplied.vdd:.2f}")
        return measure.tester_step(*widths)

    return ring_block.supply_change(corner, step_at, code, trimmed)


if __name__ == "__main__":
    harness.main(supply)
