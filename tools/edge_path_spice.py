#!/usr/bin/env python3
"""Write the transistor view of the structural edge path.

The subcircuit's pins are the module's ports in declaration order, each bus
expanded from bit 0 up without brackets (TAPP[0] becomes TAPP0), followed by
VDD and VSS. Every kit cell gets VPWR and VPB on VDD, VGND and VNB on VSS.
"""

import argparse
import os
import re
import sys
from pathlib import Path

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_PREFIX = "sky130_fd_sc_hd__"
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


def write_spice(source, output, kit_path, module="edge_path"):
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
                row.append(SUPPLY_PINS[pin])
            else:
                row.append(resolve_net(nets, name, *pins[pin]))
        lines.append(f"X{name} {' '.join(row)} {cell}")
        if cell not in used:
            used.append(cell)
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
    args = parser.parse_args()

    kit_path = args.kit
    if kit_path is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            sys.exit("edge_path_spice: PDK_ROOT is not set")
        kit_path = os.path.join(pdk_root, KIT_SPICE)

    try:
        pins, instances = write_spice(args.source, args.output, kit_path)
    except (NetlistError, OSError) as error:
        sys.exit(f"edge_path_spice: {error}")
    print(f"{args.output}: {len(instances)} instances, {len(pins)} pins")


if __name__ == "__main__":
    main()
