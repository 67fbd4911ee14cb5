"""The self-checking logic testbench around the model, on its uniform delay set."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
IMAGE = ROOT / "build" / "model" / "logic_tb.vvp"
DELAYS = ROOT / "tests" / "cases" / "uniform_150ps.delays"
SUMMARY = re.compile(r"logic failures (\d+) checks (\d+)")
FAILURE = re.compile(r"fail period -?\d+: .+")


class LogicBenchError(RuntimeError):
    pass


def failures(folder, image=IMAGE, delays=DELAYS):
    """Failed checks of the logic testbench, run in folder; raises if the testbench could not run."""
    image, delays = Path(image), Path(delays)
    if not image.exists():
        raise LogicBenchError(f"{image} is missing: run make first")
    if not delays.exists():
        raise LogicBenchError(f"{delays} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["vvp", "-n", str(image), f"+delays={delays.resolve()}"], cwd=folder,
                          capture_output=True, text=True)
    (folder / "logic.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or done.stderr.strip() or "FATAL" in done.stdout:
        raise LogicBenchError(f"the logic testbench stopped in {folder}; see logic.log")
    summaries = []
    for line in done.stdout.splitlines():
        match = SUMMARY.fullmatch(line.strip())
        if match:
            summaries.append((int(match.group(1)), int(match.group(2))))
        elif not FAILURE.fullmatch(line.strip()):
            raise LogicBenchError(f"the logic testbench printed a line that is not understood: {line!r}")
    if len(summaries) != 1 or summaries[0][1] == 0:
        raise LogicBenchError(f"the logic testbench gave no single summary in {folder}; see logic.log")
    return summaries[0][0]
