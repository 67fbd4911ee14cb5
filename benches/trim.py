import sys

import harness


def figures(code, step, offset, release):
    return {
        "step_ps": step * 1e12,
        "trim_code": code,
        "offset_ps": offset * 1e12,
        "release_step_ps": release * 1e12,
        "release_difference_pct": (release - step) / step * 100,
    }


def trim(corner):
    return figures(*harness.tested_trim(corner))


def trim_here(corner):
    """The tester's procedure run at the corner's own supply and temperature, for the crossings."""
    return figures(*harness.tester_trim(corner))


if __name__ == "__main__":
    harness.main(trim_here if "--here" in sys.argv[1:] else trim)
