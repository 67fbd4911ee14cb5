#!/usr/bin/env python3
"""Extract the kit cells of a structural module from their layouts, for its transistor view.

The kit's SPICE netlists of its standard cells carry no junction areas and no wiring inside the
cell. Magic extracts each cell that the module instantiates from the kit's own layout, with the
kit's rules: every device with its drain and source areas and perimeters, and the capacitance of
the cell's internal wiring. Each extracted cell must hold the same devices, by type and size, and
the same pins in the same order as the kit's netlist.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from edge_path_spice import KIT_PREFIX, KIT_SPICE, NetlistError, parse_module, read_kit  # noqa: E402

KIT_LAYOUTS = "sky130A/libs.ref/sky130_fd_sc_hd/mag"
MAGIC_RC = "sky130A/libs.tech/magic/sky130A.magicrc"
MOS = re.compile(r"sky130_fd_pr__\w*[np]fet\w*")
JUNCTION = ("ad", "as", "pd", "ps")
SUFFIX = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3}


def parameter(word):
    name, _, value = word.partition("=")
    found = re.fullmatch(r"([-+0-9.eE]+)([unpm]?)", value)
    if not found:
        raise NetlistError(f"parameter {word} is not a number")
    return name.lower(), float(found.group(1)) * SUFFIX[found.group(2)]


def devices(cell, lines):
    """Sorted (model, w, l) of every device line of a cell, sizes in the kit's units."""
    found = []
    for line in lines[1:]:
        words = line.split("$")[0].split()
        if not words or not words[0].upper().startswith("X"):
            continue
        models = [word for word in words if word.startswith("sky130_fd_pr__")]
        if len(models) != 1:
            raise NetlistError(f"{cell}: device line {line!r} names no single model")
        values = dict(parameter(word) for word in words if "=" in word)
        if "w" not in values or "l" not in values:
            raise NetlistError(f"{cell}: device line {line!r} has no w and l")
        found.append((models[0], round(values["w"], 4), round(values["l"], 4), values))
    return found


def check_cell(cell, extracted, kit):
    """Problems of one extracted cell against the kit's netlist of it."""
    problems = []
    if extracted["pins"] != kit["pins"]:
        problems.append(f"{cell}: pins {extracted['pins']} differ from the kit's {kit['pins']}")
    ours = devices(cell, extracted["lines"])
    theirs = devices(cell, kit["lines"])
    if sorted(device[:3] for device in ours) != sorted(device[:3] for device in theirs):
        problems.append(f"{cell}: devices differ from the kit's netlist")
    for model, _, _, values in ours:
        if MOS.fullmatch(model) and not all(values.get(name, 0) > 0 for name in JUNCTION):
            problems.append(f"{cell}: a {model} has no junction area or perimeter")
    if not any(line.split()[0].upper().startswith("C") for line in extracted["lines"][1:] if line.split()):
        problems.append(f"{cell}: no wiring capacitance was extracted")
    return problems


def magic_script(cells, folder, layouts):
    lines = [f"addpath {layouts}", f"extract path {folder}"]
    for cell in cells:
        lines += [
            f"load {cell} -dereference",
            "select top cell",
            "extract all",
            "ext2spice cthresh 0",
            "ext2spice subcircuit top on",
            "ext2spice format ngspice",
            f"ext2spice -o {folder / (cell + '.spice')}",
        ]
    return "\n".join(lines + ["quit -noprompt"]) + "\n"


def extract(cells, folder, pdk_root):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        for suffix in (".spice", ".ext"):
            (folder / (cell + suffix)).unlink(missing_ok=True)
    script = folder / "extract.tcl"
    script.write_text(magic_script(cells, folder, Path(pdk_root) / KIT_LAYOUTS))
    log = folder / "extract.log"
    try:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(Path(pdk_root) / MAGIC_RC), str(script)],
                              cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except OSError as error:
        raise NetlistError(f"magic did not run: {error}") from None
    log.write_text(done.stdout + done.stderr)
    # magic exits with 0 after a script error, so a missing netlist is the failure
    extracted = {}
    for cell in cells:
        path = folder / (cell + ".spice")
        if done.returncode != 0 or not path.exists():
            raise NetlistError(f"magic wrote no netlist of {cell}; see {log}")
        found = read_kit(path)
        if cell not in found:
            raise NetlistError(f"{path} holds no subcircuit {cell}")
        extracted[cell] = found[cell]
    return extracted


def write_cells(source, output, folder, pdk_root, module="edge_path"):
    _, _, instances = parse_module(Path(source).read_text(), module)
    cells = sorted({cell for cell, _, _ in instances})
    kit = read_kit(Path(pdk_root) / KIT_SPICE)
    unknown = [cell for cell in cells if not cell.startswith(KIT_PREFIX) or cell not in kit]
    if unknown:
        raise NetlistError(f"{unknown[0]} is not a {KIT_PREFIX} cell")

    extracted = extract(cells, folder, pdk_root)
    problems = [problem for cell in cells for problem in check_cell(cell, extracted[cell], kit[cell])]
    if problems:
        raise NetlistError("; ".join(problems))

    lines = [f"* generated by tools/kit_cells.py from the kit's layouts of the cells of {source}, do not edit"]
    for cell in cells:
        lines += [""] + extracted[cell]["lines"]
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(lines) + "\n")
    return cells


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--source", default="rtl/edge_path.sv")
    parser.add_argument("--output", default="build/spice/kit_cells.sp")
    parser.add_argument("--folder", default="build/kit_cells", help="Magic's run folder")
    args = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("kit_cells: PDK_ROOT is not set")
    try:
        cells = write_cells(args.source, args.output, args.folder, pdk_root)
    except (NetlistError, OSError) as error:
        Path(args.output).unlink(missing_ok=True)
        sys.exit(f"kit_cells: {error}")
    print(f"{args.output}: {len(cells)} cells extracted from their layouts")


if __name__ == "__main__":
    main()
