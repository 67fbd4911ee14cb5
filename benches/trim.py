import sys

import harness


def trim(corner):
    code, step, offset = harness.production_trim(corner, tester=True)
    return {"step_ps": step * 1e12, "trim_code": code, "offset_ps": offset * 1e12}


def trim_here(corner):
    """The tester's procedure run at the corner's own supply and temperature, for the crossings."""
    code, step, offset = harness.tester_trim(corner)
    return {"step_ps": step * 1e12, "trim_code": code, "offset_ps": offset * 1e12}


if __name__ == "__main__":
    harness.main(trim_here if "--here" in sys.argv[1:] else trim)
