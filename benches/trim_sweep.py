import sys

import harness
import ring_block


def trim_sweep(corner):
    """Ring step at every trim code at 1.8 V and 27 C on the corner's process, for the datasheet."""
    tested = corner.at(vdd=harness.TRIM_VDD, temp=harness.TRIM_TEMP)
    figures = {}
    for trim in range(32):
        step = ring_block.ring_step(tested, trim, f"ring_trim{trim:02d}")
        print(f"trim {trim:2d}: step {step * 1e12:.2f} ps", file=sys.stderr)
        figures[f"step_trim{trim:02d}_ps"] = step * 1e12
    return figures


if __name__ == "__main__":
    harness.main(trim_sweep)
