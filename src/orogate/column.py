import re
import sys
from pathlib import Path

import numpy as np

from orogate.kit import ROOT, KitError

EXTRACTED = ROOT / "build" / "extracted"
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}


def spice_value(text, line):
    match = VALUE.match(text)
    if not match:
        raise KitError(f"not a value in: {line}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def elements(text, where="the netlist"):
    """Resistors, capacitors and devices of a flat extracted netlist."""
    found = {"R": [], "C": [], "X": []}
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        kind = words[0][0].upper()
        if kind in "RC":
            if len(words) < 4:
                raise KitError(f"{where}: garbled element line: {line.strip()}")
            found[kind].append((words[1], words[2], spice_value(words[3], f"{where}: {line.strip()}")))
        elif kind == "X":
            nets = [word for word in words[1:] if "=" not in word]
            if len(nets) < 5:
                raise KitError(f"{where}: garbled device line: {line.strip()}")
            found["X"].append((nets[:-1], nets[-1]))
    return found


def is_piece(node, net):
    """With resistance extracted, a net is split into NET and pieces named NET__k,
    in either case."""
    node, net = node.lower(), net.lower()
    return node == net or node.startswith(net + "__")


def rail_resistance(found, net, start, end):
    """Resistance of the net between two sets of its pieces, each taken as shorted."""
    nodes = sorted({node for a, b, _ in found["R"] for node in (a, b) if is_piece(node, net)} | start | end)
    if not start or not end:
        raise KitError(f"no {'start' if not start else 'end'} on {net} to measure from")
    if start & end:
        raise KitError(f"the start and the end of {net} share a piece")
    group = {node: ("start" if node in start else "end" if node in end else node) for node in nodes}
    names = sorted(set(group.values()) - {"end"})
    index = {name: position for position, name in enumerate(names)}
    matrix = np.zeros((len(names), len(names)))
    for a, b, ohms in found["R"]:
        if not (is_piece(a, net) and is_piece(b, net)):
            continue
        if ohms <= 0:
            raise KitError(f"a resistor of {ohms} ohm on {net}")
        ends = [index.get(group[node]) for node in (a, b)]
        for one, other in (ends, ends[::-1]):
            if one is not None:
                matrix[one, one] += 1 / ohms
                if other is not None:
                    matrix[one, other] -= 1 / ohms
    current = np.zeros(len(names))
    current[index["start"]] = 1.0
    try:
        volts = np.linalg.solve(matrix, current)
    except np.linalg.LinAlgError:
        raise KitError(f"the pieces of {net} do not connect its start to its end") from None
    if not np.all(np.isfinite(volts)):
        raise KitError(f"the pieces of {net} do not connect its start to its end")
    return float(volts[index["start"]])


def net_capacitance(found, net):
    """Capacitance from the net's pieces to every other net."""
    total = 0.0
    for a, b, farads in found["C"]:
        if is_piece(a, net) != is_piece(b, net):
            total += farads
    return total


def device_pieces(found, net, gates, model):
    """Pieces of net on a drain or source of the devices of model whose gate is one of gates."""
    pieces = set()
    for nets, device in found["X"]:
        drain, gate, source = nets[0], nets[1], nets[2]
        if device == model and any(is_piece(gate, name) for name in gates):
            pieces |= {node for node in (drain, source) if is_piece(node, net)}
    return pieces


def track_nodes(found, net, cell):
    """Pieces of net that the resistors from a cell's own pieces reach: the track at that row."""
    nodes = set()
    for a, b, _ in found["R"]:
        if is_piece(a, net) and is_piece(b, net) and (a in cell) != (b in cell):
            nodes.add(b if a in cell else a)
    return nodes


def report(column_text, leaves, rows, where="the column netlist"):
    found = elements(column_text, where)
    if not found["R"]:
        raise KitError(f"{where} has no resistors; extract it with parasitics = \"rc\"")
    header = device_pieces(found, "VC0", ["CSB0"], "sky130_fd_pr__pfet_01v8_hvt")

    # the latch sources of a row, and the track pieces they hang from
    def at_row(row):
        cell = device_pieces(found, "VC0", [f"xr{row}c0_q", f"xr{row}c0_qb"], "sky130_fd_pr__pfet_01v8_hvt")
        track = track_nodes(found, "VC0", cell)
        return rail_resistance(found, "VC0", header, track), rail_resistance(found, "VC0", cell, track)

    near, _ = at_row(0)
    far, cell_ohms = at_row(rows - 1)
    column_farads = net_capacitance(found, "BLB0")
    parts = {name: net_capacitance(elements(text, f"the extracted {name}"), "BLB") for name, text in leaves.items()}
    if not column_farads > 0:
        raise KitError(f"{where} has no capacitance on BLB0")
    return {"vc_row0_ohms": near, "vc_ohms": far, "vc_cell_ohms": cell_ohms,
            "vc_per_row_ohms": (far - near) / (rows - 1) if rows > 1 else None,
            "blb_fF": column_farads * 1e15,
            "blb_cells_fF": (rows * parts["bitcell"] + parts["predischarge"] + parts.get("sense", 0.0)) * 1e15,
            "parts_fF": {name: farads * 1e15 for name, farads in parts.items()}}


def add_parser(commands):
    parser = commands.add_parser("column", help="rail resistance and bitline capacitance of an extracted column",
                                 description="Reads the column netlist that signoff extracted with resistance and "
                                             "prints the resistance of VC from the header to the far row and "
                                             "the wiring capacitance on BLB against the sum of the leaf "
                                             "extractions.")
    parser.add_argument("--rows", type=int, default=32)
    parser.add_argument("--netlist", help="extracted column (default: build/extracted/sram_ROWSx1.spice)")
    parser.add_argument("--leaves", default=str(EXTRACTED), help="extracted leaf netlists (default: build/extracted)")
    parser.set_defaults(run=run)


def run(args):
    netlist = Path(args.netlist or EXTRACTED / f"sram_{args.rows}x1.spice")
    try:
        if not 1 <= args.rows <= 32:
            raise KitError(f"--rows must be 1 to 32, not {args.rows}")
        texts = {}
        for name, path in [("column", netlist)] + [(cell, Path(args.leaves) / f"{cell}.spice")
                                                   for cell in ("bitcell", "predischarge", "sense")]:
            if not path.is_file():
                raise KitError(f"no extracted netlist {path}; run signoff extract signoff/sram.toml")
            texts[name] = path.read_text()
        column = texts.pop("column")
        figures = report(column, texts, args.rows, str(netlist))
    except KitError as error:
        print(f"orogate column: {error}", file=sys.stderr)
        return 2
    parts = figures["parts_fF"]
    last = args.rows - 1
    print(f"VC from the header drains to the track at row 0: {figures['vc_row0_ohms']:.2f} ohm")
    print(f"VC from the header drains to the track at row {last}: {figures['vc_ohms']:.2f} ohm")
    if figures["vc_per_row_ohms"] is not None:
        print(f"VC track per row: {figures['vc_per_row_ohms']:.3f} ohm")
    print(f"VC from the track to the latch sources of row {last}: {figures['vc_cell_ohms']:.2f} ohm")
    print(f"BLB wiring of the column: {figures['blb_fF']:.2f} fF")
    print(f"BLB wiring of the leaves: {figures['blb_cells_fF']:.2f} fF "
          f"({args.rows} x {parts['bitcell']:.3f} fF bitcell, {parts['predischarge']:.3f} fF pre-discharge, "
          f"{parts['sense']:.3f} fF sense)")
    return 0
