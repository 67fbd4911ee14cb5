import sys

import core_release
import delays
import harness
import ring_block


def supply(corner):
    code = delays.model_trim(corner, sys.stderr)

    def step_at(supplied):
        return core_release.release_step(supplied, code, f"release_vdd{supplied.vdd:.2f}")[0]

    return ring_block.supply_change(corner, step_at, code)


if __name__ == "__main__":
    harness.main(supply)
