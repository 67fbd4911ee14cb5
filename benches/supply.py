import harness
import ring_block


def supply(corner):
    code, trimmed = ring_block.production_code(corner)

    def step_at(supplied):
        return harness.step_and_offset(harness.trim_widths(supplied, code, f"vdd{supplied.vdd:.2f}"))[0]

    return ring_block.supply_change(corner, step_at, code, trimmed)


if __name__ == "__main__":
    harness.main(supply)
