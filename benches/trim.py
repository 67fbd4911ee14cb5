import harness


def trim(corner):
    code, step, offset = harness.tester_trim(corner)
    return {"step_ps": step * 1e12, "trim_code": code, "offset_ps": offset * 1e12}


if __name__ == "__main__":
    harness.main(trim)
