import harness
import ring_block


def ring_supply(corner):
    code, trimmed = ring_block.production_code(corner)

    def step_at(supplied):
        return ring_block.ring_step(supplied, code, f"ring_vdd{supplied.vdd:.2f}")

    return ring_block.supply_change(corner, step_at, code, trimmed)


if __name__ == "__main__":
    harness.main(ring_supply)
