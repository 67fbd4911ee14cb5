import os
import resource
import sys
from pathlib import Path

import logic_model
import reset_test


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    try:
        failures = logic_model.failures(folder / "bench")
        unknown = reset_test.unknown_outputs(folder / "reset")
    except (logic_model.LogicBenchError, reset_test.ResetTestError) as failure:
        print(f"bench stopped: {failure}", file=sys.stderr)
        sys.exit(1)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.6g}")


if __name__ == "__main__":
    main()
