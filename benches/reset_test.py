"""Reset test of the logic in Icarus: unknown outputs after RESETB is asserted."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL_FILES = ["edge_path.sv", "dalpwm_control.sv", "dalpwm_logic.sv"]
TESTBENCH = ROOT / "tests" / "reset_tb.sv"
# The kit's functional cell models need UNIT_DELAY. 10 ps keeps every flop output
# off the edge that clocked it.
DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#0.01"]
SUMMARY = re.compile(r"^reset test: samples (\d+), unknown (\d+), pulses (\d+)\s*$", re.MULTILINE)


class ResetTestError(RuntimeError):
    pass


def cell_models():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise ResetTestError(f"missing cell model {model}")
    return models


def parse_summary(text):
    """Samples, unknown samples and PWM pulses from the testbench's last summary line."""
    found = SUMMARY.findall(text)
    if not found:
        raise ResetTestError("the testbench printed no summary line")
    samples, unknown, pulses = (int(value) for value in found[-1])
    if samples == 0:
        raise ResetTestError("the testbench took no samples")
    return samples, unknown, pulses


def run(folder, rtl=ROOT / "rtl"):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"{tool} is not installed")
    sources = cell_models() + [Path(rtl) / name for name in RTL_FILES] + [TESTBENCH]
    for source in sources:
        if not source.is_file():
            raise ResetTestError(f"missing source {source}")

    image = folder / "reset_tb.vvp"
    image.unlink(missing_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", *DEFINES, "-s", "reset_tb", "-o", str(image),
                               *map(str, sources)], capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise ResetTestError(f"iverilog failed, see {folder / 'compile.log'}:\n{compiled.stderr[-2000:]}")

    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "reset_test.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise ResetTestError(f"vvp failed, see {folder / 'reset_test.log'}")
    return parse_summary(simulated.stdout)


def unknown_outputs(folder, rtl=ROOT / "rtl"):
    """Samples at which an output or a control output was X or Z once reset had been asserted."""
    return run(folder, rtl)[1]


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(ROOT / "build" / "reset"))
    parser.add_argument("--rtl", default=str(ROOT / "rtl"))
    options = parser.parse_args()
    try:
        samples, unknown, pulses = run(options.folder, options.rtl)
    except ResetTestError as failure:
        print(f"reset test stopped: {failure}", file=sys.stderr)
        sys.exit(1)
    print(f"unknown_outputs = {unknown}")
    print(f"samples = {samples}")
    print(f"pulses = {pulses}")
    sys.exit(1 if unknown else 0)
