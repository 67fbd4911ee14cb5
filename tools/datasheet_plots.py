"""Plots of the datasheet from the benches' own run folders: step against trim code, DNL and INL, step against temperature."""

import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
SIZE = (5.0, 3.2)


def figures(log):
    found = {name: float(value) for name, value in FIGURE.findall(log.read_text())}
    if not found:
        raise SystemExit(f"{log} holds no figures")
    return found


def corner_folder(bench_folder, corner):
    """The run folder of one corner: its own name, or the one that starts with it."""
    exact = bench_folder / corner
    if exact.is_dir():
        return exact
    found = sorted(path for path in bench_folder.glob(f"{corner}_*") if path.is_dir())
    if not found:
        raise SystemExit(f"no run of {corner} in {bench_folder}")
    return found[0]


def step_against_trim(spec, output):
    fig, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        values = figures(corner_folder(spec / "trim_sweep", corner) / "command.log")
        codes = list(range(32))
        axes.plot(codes, [values[f"step_trim{code:02d}_ps"] for code in codes], marker=".", color=COLOURS[corner],
                  label=corner)
    axes.axhspan(288, 312, color="0.9", zorder=0, label="300 ps ± 4%")
    axes.set_xlabel("TRIM")
    axes.set_ylabel("step (ps)")
    axes.set_title("ring_core step at 1.8 V, 27 C (extracted)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(output, dpi=100)


def read_widths(path):
    widths = {}
    for line in path.read_text().splitlines():
        code, value = line.split()
        widths[int(code)] = None if value == "none" else float(value)
    if sorted(widths) != list(range(256)):
        raise SystemExit(f"{path} does not hold codes 0 to 255")
    return widths


def linearity(widths_path, output):
    widths = read_widths(widths_path)
    codes = [code for code in range(1, 256) if widths[code] is not None]
    first, last = codes[0], codes[-1]
    lsb = (widths[last] - widths[first]) / (last - first)
    dnl = [(widths[code] - widths[code - 1]) / lsb - 1 for code in codes[1:]]
    inl = [(widths[code] - widths[first]) / lsb - (code - first) for code in codes]
    fig, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), sharex=True)
    upper.plot(codes[1:], dnl, linewidth=0.8)
    upper.set_ylabel("DNL (LSB)")
    lower.plot(codes, inl, linewidth=0.8, color="tab:orange")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("CODE")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    upper.set_title("model over 256 codes, 48 periods each")
    fig.tight_layout()
    fig.savefig(output, dpi=100)


def step_against_temperature(spec, output):
    fig, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        values = figures(corner_folder(spec / "temperature", corner) / "command.log")
        temps = [-40, 27, 125]
        steps = [values["step_m40c_ps"], values["step_27c_ps"], values["step_125c_ps"]]
        axes.plot(temps, steps, marker="o", color=COLOURS[corner], label=f"{corner}, TRIM {int(values['trim_code'])}")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("step (ps)")
    axes.set_title("trimmed at 27 C, extracted ring_core")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(output, dpi=100)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sweep", type=Path, required=True, help="spec folder of the trim_sweep run")
    parser.add_argument("--runs", type=Path, required=True, help="spec folder of a signoff run with dnl and temperature")
    parser.add_argument("--widths", type=Path, required=True, help="widths.txt of one dnl run")
    parser.add_argument("--output", type=Path, default=Path("doc"))
    arguments = parser.parse_args()
    step_against_trim(arguments.sweep, arguments.output / "step_trim.png")
    linearity(arguments.widths, arguments.output / "dnl_inl.png")
    step_against_temperature(arguments.runs, arguments.output / "step_temperature.png")


if __name__ == "__main__":
    main()
