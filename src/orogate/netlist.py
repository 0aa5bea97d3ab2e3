import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from orogate.kit import ROOT

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)(.*)$", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)
HEADER_DEVICE = "sky130_fd_pr__pfet_01v8_hvt"
KEEPER_DEVICES = {"pfethvt": "sky130_fd_pr__pfet_01v8_hvt", "pfet": "sky130_fd_pr__pfet_01v8"}


class NetlistError(Exception):
    """A leaf netlist or an array request that can't be turned into a netlist."""


@dataclass(frozen=True)
class Leaf:
    name: str
    ports: tuple
    text: str


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    row: int | None
    column: int
    mirrored: bool
    nets: dict


def read_leaf(path, name=None):
    """Read the one subcircuit of a leaf netlist, with its ports in order."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NetlistError(f"no leaf netlist at {path}") from None
    return parse_leaf(text, name or path.stem, str(path))


def parse_leaf(text, name, where="the leaf netlist"):
    lines = text.splitlines()
    for index, line in enumerate(lines):
        match = SUBCKT.match(line)
        if not match or match.group(1).lower() != name.lower():
            continue
        ports = match.group(2).split()
        for more in lines[index + 1:]:
            if not more.startswith("+"):
                break
            ports += more[1:].split()
        ports = [port for port in ports if "=" not in port]
        if not any(ENDS.match(rest) for rest in lines[index + 1:]):
            raise NetlistError(f"subcircuit {name} in {where} has no .ends")
        if not ports:
            raise NetlistError(f"subcircuit {name} in {where} has no ports")
        return Leaf(match.group(1), tuple(ports), text.rstrip() + "\n")
    raise NetlistError(f"{where} holds no subcircuit {name}")


def ports(rows, columns):
    """Ports of the array subcircuit, in order."""
    names = [f"WL{row}" for row in range(rows)]
    for column in range(columns):
        names += [f"BLB{column}", f"WA{column}", f"WAB{column}", f"CSB{column}"]
    return names + ["PD", "VDDA", "VSS"]


def rail_node(row, column, split):
    return f"VC{column}_{row}" if split else f"VC{column}"


def instances(rows, columns, split_rail=False):
    """Every leaf instance of the array. Row 0 is mirrored about the VSS line it
    shares with row 1, as in the 2x2 tile, and every second row after it."""
    if rows < 1 or columns < 1:
        raise NetlistError(f"an array needs at least one row and one column, not {rows} x {columns}")
    placed = []
    for row in range(rows):
        for column in range(columns):
            nets = {"BLB": f"BLB{column}", "WL": f"WL{row}", "WA": f"WA{column}",
                    "WAB": f"WAB{column}", "VC": rail_node(row, column, split_rail),
                    "VDDA": "VDDA", "VSS": "VSS"}
            placed.append(Instance(f"xr{row}c{column}", "bitcell", row, column, row % 2 == 0, nets))
    for column in range(columns):
        placed.append(Instance(f"xheader{column}", "header", None, column, False,
                               {"CSB": f"CSB{column}", "VC": f"VC{column}", "VDDA": "VDDA"}))
        placed.append(Instance(f"xpredischarge{column}", "predischarge", None, column, False,
                               {"PD": "PD", "BLB": f"BLB{column}", "VSS": "VSS"}))
    return placed


def instance_line(instance, leaf):
    nets = []
    for port in leaf.ports:
        net = instance.nets.get(port.upper())
        if net is None:
            raise NetlistError(f"the {leaf.name} leaf has a port {port} that the array does not wire")
        nets.append(net)
    missing = set(instance.nets) - {port.upper() for port in leaf.ports}
    if missing:
        raise NetlistError(f"the {leaf.name} leaf has no port {sorted(missing)[0]}")
    return f"{instance.name} {' '.join(nets)} {leaf.name}"


def array(name, rows, columns, leaves, rail_ohms=None):
    """Hierarchical SPICE of a rows x columns array over the leaf netlists.

    rail_ohms puts that resistance on VC between the header and row 0 and
    between every pair of rows, for benches run before the array is extracted
    with resistance. The netlist for layout versus schematic leaves it out."""
    for cell in ("bitcell", "header", "predischarge"):
        if cell not in leaves:
            raise NetlistError(f"no {cell} leaf given")
    split = rail_ohms is not None
    if split and not rail_ohms > 0:
        raise NetlistError(f"the rail resistance must be positive, not {rail_ohms}")
    body = []
    for instance in instances(rows, columns, split):
        body.append(instance_line(instance, leaves[instance.cell]))
    if split:
        for column in range(columns):
            below = f"VC{column}"
            for row in range(rows):
                body.append(f"rvcr{row}c{column} {below} {rail_node(row, column, True)} {rail_ohms:.6g}")
                below = rail_node(row, column, True)
    text = [f"* {name}: {rows} rows by {columns} columns over the leaf netlists, written by orogate.netlist"]
    for cell in ("bitcell", "header", "predischarge"):
        text.append(leaves[cell].text)
    text.append(f".subckt {name} {' '.join(ports(rows, columns))}")
    text += body
    text.append(f".ends {name}")
    return "\n".join(text) + "\n"


def header_schematic(fingers, finger_width, length, keeper_device, keeper_width, keeper_length,
                     source="design/sizing.toml and cells/header.tcl"):
    """Schematic of the header pair, one instance per header finger."""
    if fingers < 1:
        raise NetlistError(f"the header needs at least one finger, not {fingers}")
    device = KEEPER_DEVICES.get(keeper_device)
    if device is None:
        raise NetlistError(f"unknown keeper device {keeper_device}")
    lines = [f"* header pair of one column, generated by python -m orogate.netlist header from {source}",
             ".subckt header CSB VC VDDA"]
    for finger in range(1, fingers + 1):
        lines.append(f"XMH{finger} VC CSB VDDA VDDA {HEADER_DEVICE} w={finger_width:g} l={length:g}")
    lines.append(f"XMK VC VC VDDA VDDA {device} w={keeper_width:g} l={keeper_length:g}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def tcl_settings(path=ROOT / "cells" / "header.tcl"):
    """The plain `set name value` lines of a drawing script."""
    values = {}
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise NetlistError(f"no drawing script at {path}") from None
    for line in text.splitlines():
        match = re.match(r"^set\s+(\w+)\s+([\w.+-]+)\s*$", line)
        if match:
            values[match.group(1)] = match.group(2)
    return values


def header_from_sizing(sizing=ROOT / "design" / "sizing.toml", script=ROOT / "cells" / "header.tcl"):
    """The header schematic that matches the sizing table and the drawing script."""
    try:
        table = tomllib.loads(Path(sizing).read_text())["header"]
        fingers = int(table["fingers"])
        finger_width = float(table["finger_width_um"])
        length = float(table["length_um"])
    except FileNotFoundError:
        raise NetlistError(f"no sizing table at {sizing}") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise NetlistError(f"the sizing table has no usable [header] table ({error})") from None
    settings = tcl_settings(script)
    try:
        drawn = (float(settings["header_width"]), float(settings["header_length"]))
        keeper = (settings["keeper_device"], float(settings["keeper_width"]), float(settings["keeper_length"]))
    except (KeyError, ValueError):
        raise NetlistError("the header script sets no header and keeper sizes") from None
    if abs(drawn[0] - finger_width) > 1e-6 or abs(drawn[1] - length) > 1e-6:
        raise NetlistError(f"the sizing table is for a {finger_width:g}/{length:g} finger and the "
                           f"script draws {drawn[0]:g}/{drawn[1]:g}; run orogate size")
    return header_schematic(fingers, finger_width, length, *keeper)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m orogate.netlist")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("header", help="print the header schematic of design/sizing.toml")
    parser.parse_args(argv)
    try:
        sys.stdout.write(header_from_sizing())
    except NetlistError as error:
        print(f"orogate: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
