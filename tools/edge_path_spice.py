#!/usr/bin/env python3
"""Write the transistor view of the structural edge path.

The subcircuit's pins are the module's ports in declaration order, each bus
expanded from bit 0 up without brackets (TAPP[0] becomes TAPP0), followed by
VDD and VSS. Every kit cell gets VPWR and VPB on VDD, VGND and VNB on VSS.

With --wires, each net of the routed wire file (tools/edge_wires.py) is drawn as
a pi: half its wire capacitance at its source (the input port, or the one kit
cell output on it), half at its loads, and between them the resistance that
gives the routed Elmore delay, 2 x delay / capacitance.
"""

import argparse
import os
import re
import sys
from pathlib import Path

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_PREFIX = "sky130_fd_sc_hd__"
# output pins of the kit's standard cells
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO"}
WIRE_SUFFIX = "_wire"
SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}

IDENT = r"[A-Za-z_][A-Za-z0-9_]*"
RANGE = r"\[\s*(\d+)\s*:\s*(\d+)\s*\]"
PORT_RE = re.compile(rf"^(input|output)\s+(?:wire\s+|logic\s+)?(?:{RANGE}\s*)?({IDENT})$")
WIRE_RE = re.compile(rf"^wire\s+(?:{RANGE}\s*)?({IDENT}(?:\s*,\s*{IDENT})*)$")
INSTANCE_RE = re.compile(rf"^({IDENT})\s+({IDENT})\s*\((.*)\)$", re.S)
PIN_RE = re.compile(rf"^\.({IDENT})\s*\(\s*({IDENT})\s*(?:\[\s*(\d+)\s*\])?\s*\)$")


class NetlistError(Exception):
    pass


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def bit_names(name, bounds):
    if bounds is None:
        return [name]
    msb, lsb = bounds
    low, high = min(msb, lsb), max(msb, lsb)
    return [f"{name}{i}" for i in range(low, high + 1)]


def parse_module(text, module):
    text = strip_comments(text)
    header = re.search(rf"\bmodule\s+{module}\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if header is None:
        raise NetlistError(f"module {module} not found")

    nets = {}
    ports = []
    for item in header.group(1).split(","):
        item = " ".join(item.split())
        match = PORT_RE.match(item)
        if match is None:
            raise NetlistError(f"cannot parse port declaration '{item}'")
        direction, msb, lsb, name = match.groups()
        bounds = (int(msb), int(lsb)) if msb is not None else None
        if name in nets:
            raise NetlistError(f"port {name} declared twice")
        nets[name] = bounds
        ports.append((direction, name, bounds))

    instances = []
    for statement in header.group(2).split(";"):
        statement = statement.strip()
        if not statement:
            continue
        flat = " ".join(statement.split())
        wire = WIRE_RE.match(flat)
        if wire is not None:
            msb, lsb, names = wire.groups()
            bounds = (int(msb), int(lsb)) if msb is not None else None
            for name in (n.strip() for n in names.split(",")):
                if name in nets:
                    raise NetlistError(f"net {name} declared twice")
                nets[name] = bounds
            continue
        instance = INSTANCE_RE.match(flat)
        if instance is None:
            raise NetlistError(f"cannot parse statement '{flat[:60]}'")
        cell, name, body = instance.groups()
        pins = {}
        for connection in body.split(","):
            connection = connection.strip()
            pin = PIN_RE.match(connection)
            if pin is None:
                raise NetlistError(f"{name}: cannot parse connection '{connection}'")
            pin_name, net, index = pin.groups()
            if pin_name in pins:
                raise NetlistError(f"{name}: pin {pin_name} connected twice")
            pins[pin_name] = (net, None if index is None else int(index))
        instances.append((cell, name, pins))

    if not instances:
        raise NetlistError(f"module {module} has no instances")
    return ports, nets, instances


def resolve_net(nets, owner, net, index):
    if net not in nets:
        raise NetlistError(f"{owner}: net {net} is not declared")
    bounds = nets[net]
    if bounds is None:
        if index is not None:
            raise NetlistError(f"{owner}: {net} is not a bus")
        return net
    if index is None:
        raise NetlistError(f"{owner}: bus {net} needs a bit index")
    if not min(bounds) <= index <= max(bounds):
        raise NetlistError(f"{owner}: {net}[{index}] is out of range")
    return f"{net}{index}"


def read_kit(path):
    cells = {}
    lines = Path(path).read_text().splitlines()
    current = None
    for number, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            header = line
            follow = number + 1
            while follow < len(lines) and lines[follow].startswith("+"):
                header += " " + lines[follow][1:]
                follow += 1
            current = header.split()[1]
            cells[current] = {"pins": header.split()[2:], "lines": [line]}
        elif current is not None:
            cells[current]["lines"].append(line)
            if words and words[0].lower() == ".ends":
                current = None
    if not cells:
        raise NetlistError(f"no subcircuits found in {path}")
    return cells


def parse_wires(text):
    """{net: (capacitance in F, Elmore delay in s)} of a wire file written by tools/edge_wires.py."""
    wires = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 3:
                raise ValueError
            capacitance, delay = float(fields[1]) * 1e-15, float(fields[2]) * 1e-12
        except ValueError:
            raise NetlistError(f"line {number} of the wire file is garbled: {line!r}") from None
        if capacitance <= 0 or delay < 0 or fields[0] in wires:
            raise NetlistError(f"line {number} of the wire file is not a new net with a positive capacitance")
        wires[fields[0]] = (capacitance, delay)
    if not wires:
        raise NetlistError("the wire file has no nets")
    return wires


def wire_lines(wires, rows, inputs, known):
    """Rewire the rows for each wire's pi and return its elements.

    rows is a list of [instance, cell, [(pin, net)]] that is changed in place; known maps each
    net's lower-case spelling to the net."""
    lines = []
    for net, (capacitance, delay) in sorted(wires.items()):
        if known.get(net.lower()) != net:
            raise NetlistError(f"wire file net {net} is not a net of the module")
        far = net + WIRE_SUFFIX
        if far.lower() in known:
            raise NetlistError(f"wire node {far} collides with a net")
        drivers = [(row, index) for row in rows for index, (pin, each) in enumerate(row[2])
                   if each == net and pin in OUTPUT_PINS]
        if net in inputs:
            if drivers:
                raise NetlistError(f"input {net} is also driven by {drivers[0][0][0]}")
            # the port is the source, the cell pins move to the far node
            for row in rows:
                row[2] = [(pin, far if each == net else each) for pin, each in row[2]]
            source, load = net, far
        else:
            if len(drivers) != 1:
                raise NetlistError(f"net {net} has {len(drivers)} cell outputs on it")
            row, index = drivers[0]
            row[2][index] = (row[2][index][0], far)
            source, load = far, net
        resistance = 2 * delay / capacitance
        lines += [f"Cwire_{net}_source {source} VSS {capacitance / 2:.6g}",
                  f"Rwire_{net} {source} {load} {max(resistance, 1e-3):.6g}",
                  f"Cwire_{net}_load {load} VSS {capacitance / 2:.6g}"]
    return lines


def write_spice(source, output, kit_path, module="edge_path", wires_path=None):
    ports, nets, instances = parse_module(Path(source).read_text(), module)
    kit = read_kit(kit_path)

    pin_order = []
    for _, name, bounds in ports:
        pin_order += bit_names(name, bounds)
    pin_order += ["VDD", "VSS"]

    # spice folds case, so a bus bit must not meet a scalar of the same spelling
    seen = {}
    for name, bounds in nets.items():
        for bit in bit_names(name, bounds):
            key = bit.lower()
            if key in seen or key in ("vdd", "vss", "0"):
                raise NetlistError(f"net {bit} collides with {seen.get(key, key)}")
            seen[key] = bit

    lines = [
        f"* generated by tools/edge_path_spice.py from {source}, do not edit",
        f"* pins: {' '.join(pin_order)}",
        f".subckt {module} {' '.join(pin_order)}",
    ]
    used = []
    names = set()
    rows = []
    for cell, name, pins in instances:
        if not cell.startswith(KIT_PREFIX) or cell not in kit:
            raise NetlistError(f"{name}: {cell} is not a {KIT_PREFIX} cell")
        if name.lower() in names:
            raise NetlistError(f"instance {name} appears twice")
        names.add(name.lower())
        logic_pins = [p for p in kit[cell]["pins"] if p not in SUPPLY_PINS]
        missing = set(logic_pins) - set(pins)
        extra = set(pins) - set(logic_pins)
        if missing or extra:
            raise NetlistError(
                f"{name}: pins of {cell} differ (missing {sorted(missing)}, unknown {sorted(extra)})")
        row = []
        for pin in kit[cell]["pins"]:
            if pin in SUPPLY_PINS:
                row.append((pin, SUPPLY_PINS[pin]))
            else:
                row.append((pin, resolve_net(nets, name, *pins[pin])))
        rows.append([name, cell, row])
        if cell not in used:
            used.append(cell)

    wiring = []
    if wires_path is not None:
        inputs = {bit for direction, name, bounds in ports if direction == "input" for bit in bit_names(name, bounds)}
        wiring = wire_lines(parse_wires(Path(wires_path).read_text()), rows, inputs, seen)
        lines[0] = f"* generated by tools/edge_path_spice.py from {source} and {wires_path}, do not edit"
    for name, cell, row in rows:
        lines.append(f"X{name} {' '.join(net for _, net in row)} {cell}")
    if wiring:
        lines.append("* routed wires, each as a pi")
        lines += wiring
    lines.append(f".ends {module}")

    for cell in used:
        lines.append("")
        lines += kit[cell]["lines"]

    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(lines) + "\n")
    return pin_order, instances


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--source", default="rtl/edge_path.sv")
    parser.add_argument("--output", default="build/spice/edge_path.sp")
    parser.add_argument("--kit", help="kit cell netlist (default: from $PDK_ROOT)")
    parser.add_argument("--wires", help="routed wire file from tools/edge_wires.py")
    args = parser.parse_args()

    kit_path = args.kit
    if kit_path is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            sys.exit("edge_path_spice: PDK_ROOT is not set")
        kit_path = os.path.join(pdk_root, KIT_SPICE)

    try:
        pins, instances = write_spice(args.source, args.output, kit_path, wires_path=args.wires)
    except (NetlistError, OSError) as error:
        sys.exit(f"edge_path_spice: {error}")
    print(f"{args.output}: {len(instances)} instances, {len(pins)} pins")


if __name__ == "__main__":
    main()
