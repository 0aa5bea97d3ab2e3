import re
import sys
from dataclasses import dataclass
from pathlib import Path

from orogate.kit import CELLS, ROOT, KitError, cell_sizes, read_toml, size_value

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)(.*)$", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)
SIZING = ROOT / "design" / "sizing.toml"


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
    level: int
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


# periphery of a column from its foot up to row 0; an array with drivers has the
# column driver below the sense inverter and a word-line driver left of each row
PERIPHERY = ("sense", "predischarge", "header")
DRIVEN = ("coldriver", *PERIPHERY)
MAX_ROWS = 32
MAX_COLUMNS = 16


def ports(rows, columns, word=None):
    """Ports of the array subcircuit, in order: of the bare column without word, and of
    the array with its drivers with word."""
    if word is not None:
        return ([f"WLIN_B{row}" for row in range(rows)] + [f"CSB{column}" for column in range(columns)]
                + [f"CS{index}" for index in range(columns // word)] + ["WE", "PD"]
                + [f"DIN{bit}" for bit in range(word)] + [f"DOUT{bit}" for bit in range(word)]
                + ["VDDA", "VDD", "VDDB", "VSS"])
    names = [f"WL{row}" for row in range(rows)]
    for column in range(columns):
        names += [f"WA{column}", f"WAB{column}", f"CSB{column}", f"SO{column}"]
    return names + ["PD", "VDDA", "VDD", "VSS"]


def rail_node(row, column, split):
    return f"VC{column}_{row}" if split else f"VC{column}"


def periphery_nets(cell, column, word=None):
    nets = {"sense": {"BLB": f"BLB{column}", "SO": f"SO{column}", "VDD": "VDD", "VSS": "VSS"},
            "predischarge": {"PD": "PD", "WAB": f"WAB{column}", "BLB": f"BLB{column}", "VSS": "VSS"},
            "header": {"CSB": f"CSB{column}", "VC": f"VC{column}", "VDDA": "VDDA", "VSS": "VSS"}}
    if word is not None:
        nets["coldriver"] = {"CS": f"CS{column // word}", "WE": "WE", "DIN": f"DIN{column % word}",
                             "SO": f"SO{column}", "DOUT": f"DOUT{column % word}", "WA": f"WA{column}",
                             "WAB": f"WAB{column}", "VDD": "VDD", "VSS": "VSS"}
    return nets[cell]


def check_word(columns, word):
    if word is not None and (word < 1 or columns % word):
        raise NetlistError(f"a word of {word} does not divide {columns} columns")


def instances(rows, columns, split_rail=False, word=None):
    """Every leaf instance of the array, the list that both the netlist and the layout
    are made from. level counts the cells of a column from its foot: the periphery
    first, then row 0 to the last row. Row 0 is mirrored about the VDDA edge it
    shares with the header, and every second row after it, so adjacent rows share
    their VSS and VDDA lines. With word, the array has a column driver at the foot
    of every column and a word-line driver (column -1) beside every row, which takes
    its row's orientation."""
    if rows < 1 or columns < 1:
        raise NetlistError(f"an array needs at least one row and one column, not {rows} x {columns}")
    check_word(columns, word)
    periphery = PERIPHERY if word is None else DRIVEN
    placed = []
    for row in range(rows):
        for column in range(columns):
            nets = {"BLB": f"BLB{column}", "WL": f"WL{row}", "WA": f"WA{column}",
                    "WAB": f"WAB{column}", "VC": rail_node(row, column, split_rail),
                    "VDDA": "VDDA", "VSS": "VSS"}
            placed.append(Instance(f"xr{row}c{column}", "bitcell", row, column, row % 2 == 0,
                                   len(periphery) + row, nets))
    for column in range(columns):
        for level, cell in enumerate(periphery):
            placed.append(Instance(f"x{cell}{column}", cell, None, column, False, level,
                                   periphery_nets(cell, column, word)))
    if word is not None:
        for row in range(rows):
            placed.append(Instance(f"xwldriver{row}", "wldriver", row, -1, row % 2 == 0, len(periphery) + row,
                                   {"WLIN_B": f"WLIN_B{row}", "WL": f"WL{row}", "VDDB": "VDDB", "VSS": "VSS"}))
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


def array(name, rows, columns, leaves, rail_ohms=None, word=None):
    """Hierarchical SPICE of a rows x columns array over the leaf netlists, the bare
    column without word and the array with its drivers with word.

    rail_ohms puts that resistance on VC between the header and row 0 and
    between every pair of rows, for benches run before the array is extracted
    with resistance. The netlist for layout versus schematic leaves it out."""
    cells = ("bitcell", *PERIPHERY) if word is None else ("bitcell", *DRIVEN, "wldriver")
    for cell in cells:
        if cell not in leaves:
            raise NetlistError(f"no {cell} leaf given")
    split = rail_ohms is not None
    if split and not rail_ohms > 0:
        raise NetlistError(f"the rail resistance must be positive, not {rail_ohms}")
    body = []
    for instance in instances(rows, columns, split, word):
        body.append(instance_line(instance, leaves[instance.cell]))
    if split:
        for column in range(columns):
            below = f"VC{column}"
            for row in range(rows):
                body.append(f"rvcr{row}c{column} {below} {rail_node(row, column, True)} {rail_ohms:.6g}")
                below = rail_node(row, column, True)
    text = [f"* {name}: {rows} rows by {columns} columns over the leaf netlists, written by orogate.netlist"]
    for cell in cells:
        text.append(leaves[cell].text)
    text.append(f".subckt {name} {' '.join(ports(rows, columns, word))}")
    text += body
    text.append(f".ends {name}")
    return "\n".join(text) + "\n"


MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "nfetlvt": "sky130_fd_pr__nfet_01v8_lvt",
          "pfet": "sky130_fd_pr__pfet_01v8", "pfethvt": "sky130_fd_pr__pfet_01v8_hvt"}

# device, drain, gate, source, body, type, width and length names of design/cells.toml
BITCELL = (("XMP1", "Q", "QB", "VC", "VDDA", "pfethvt", "wp", "lp1"),
           ("XMP2", "QB", "Q", "VC", "VDDA", "pfethvt", "wp", "lp2"),
           ("XMN3", "X", "WAB", "Q", "VSS", "nfetlvt", "wn3", "ln3"),
           ("XMN4", "X", "WA", "QB", "VSS", "nfetlvt", "wn4", "ln4"),
           ("XMN5", "BLB", "WL", "X", "VSS", "nfetlvt", "wn5", "ln5"),
           ("XMN6", "Q", "QB", "VSS", "VSS", "nfet", "wf", "lf"))
BITCELL_PORTS = "BLB WL WA WAB VC VDDA VSS"
HEADER_PORTS = "CSB VC VDDA VSS"
BITCELL_SIZES = ("wp", "lp1", "lp2", "wn3", "ln3", "wn4", "ln4", "wn5", "ln5", "wf", "lf")
DIFFUSION = 0.29


def value(number):
    """A size as ngspice reads it: a number, or an expression in braces kept as it is."""
    return number if isinstance(number, str) else f"{number:g}"


def device(name, drain, gate, source, body, model, width, length, **extra):
    """One MOS instance line of the kit; extra holds further instance parameters."""
    if model not in MODELS.values():
        raise NetlistError(f"{model} is not a device of the kit")
    words = [name, drain, gate, source, body, model, f"w={value(width)}", f"l={value(length)}"]
    words += [f"{key}={value(number)}" for key, number in extra.items()]
    return " ".join(words)


def diffusion(width):
    """Drain and source area and perimeter estimated as W x 0.29 um, for cells not yet extracted."""
    if isinstance(width, str):
        inner = width.strip("{}")
        area, perimeter = f"{{{inner}*{DIFFUSION:g}}}", f"{{2*({inner}+{DIFFUSION:g})}}"
    else:
        area, perimeter = width * DIFFUSION, 2 * (width + DIFFUSION)
    return {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}


def bitcell_schematic(sizes, name="bitcell", estimated=False, title=None):
    """The bitcell at the given sizes, which may be numbers or brace expressions."""
    missing = [key for key in BITCELL_SIZES if key not in sizes]
    if missing:
        raise NetlistError(f"the bitcell sizes have no {missing[0]}")
    lines = [title or f"* {name}, generated by orogate netlist bitcell from design/cells.toml",
             f".subckt {name} {BITCELL_PORTS}"]
    for device_name, drain, gate, source, body, kind, width, length in BITCELL:
        extra = diffusion(sizes[width]) if estimated else {}
        lines.append(device(device_name, drain, gate, source, body, MODELS[kind], sizes[width], sizes[length],
                            **extra))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def predischarge_schematic(width, length, fingers, hold_width, hold_fingers):
    """The pre-discharge NMOS of total width on PD and the write-0 hold NMOS of
    hold_width on WAB, one instance per finger."""
    if fingers < 1 or hold_fingers < 1:
        raise NetlistError(f"the pre-discharge and hold devices need a finger each, not {fingers} and {hold_fingers}")
    finger = round(width / fingers, 6)
    if abs(finger * 200 - round(finger * 200)) > 1e-6:
        raise NetlistError(f"{width:g} um in {fingers} fingers puts a finger off the 5 nm grid")
    if abs(hold_width / hold_fingers - finger) > 1e-6:
        raise NetlistError(f"the write-0 hold fingers of {hold_width / hold_fingers:g} um differ from "
                           f"the pre-discharge fingers of {finger:g} um")
    lines = ["* pre-discharge and write-0 hold devices of one column, generated by orogate netlist predischarge "
             "from design/cells.toml",
             ".subckt predischarge PD WAB BLB VSS"]
    gates = ["PD"] * fingers + ["WAB"] * hold_fingers
    lines += [device(f"XMN{index}", "BLB", gate, "VSS", "VSS", MODELS["nfet"], finger, length)
              for index, gate in enumerate(gates, start=1)]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def wldriver_schematic(sizes):
    """The word-line driver of one row, WLIN_B to WL on VDDB."""
    pmos = [size_value(sizes, f"pmos_{key}", "wldriver") for key in ("width", "length")]
    nmos = [size_value(sizes, f"nmos_{key}", "wldriver") for key in ("width", "length")]
    lines = ["* word-line driver of one row, generated by orogate netlist wldriver from design/cells.toml",
             ".subckt wldriver WLIN_B WL VDDB VSS",
             device("XMP1", "WL", "WLIN_B", "VDDB", "VDDB", MODELS["pfet"], *pmos),
             device("XMN1", "WL", "WLIN_B", "VSS", "VSS", MODELS["nfet"], *nmos),
             ".ends"]
    return "\n".join(lines) + "\n"


def coldriver_schematic(sizes):
    """The column driver: WA and WAB from CS, WE and DIN, and SO onto DOUT while CS is high."""
    nmos = (size_value(sizes, "nmos_width", "coldriver"), size_value(sizes, "length", "coldriver"))
    pmos = (size_value(sizes, "pmos_width", "coldriver"), nmos[1])
    fingers = sizes.get("driver_fingers")
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise NetlistError(f"the coldriver driver_fingers must be a whole number of at least 1, not {fingers!r}")
    # drain, gate and source; each series stack runs from the output as the layout does
    pullups = [("din_n", "DIN", "VDD"), ("wa_sel", "din_n", "VDD"), ("wa_sel", "WE", "VDD"),
               ("wab_sel", "wa_sel", "VDD"), ("wa_n", "CS", "VDD"), ("wa_n", "wa_sel", "VDD"),
               ("wab_n", "wab_sel", "VDD"), ("wab_n", "CS", "VDD"),
               *[("WA", "wa_n", "VDD")] * fingers, *[("WAB", "wab_n", "VDD")] * fingers,
               ("cs_n", "CS", "VDD"), ("so_n", "SO", "VDD"), ("dout_up", "so_n", "VDD"),
               ("DOUT", "cs_n", "dout_up")]
    pulldowns = [("din_n", "DIN", "VSS"), ("wa_sel", "din_n", "wa_sel_stack"), ("wa_sel_stack", "WE", "VSS"),
                 ("wab_sel", "wa_sel", "VSS"), ("wa_n", "CS", "wa_stack"), ("wa_stack", "wa_sel", "VSS"),
                 ("wab_n", "CS", "wab_stack"), ("wab_stack", "wab_sel", "VSS"),
                 *[("WA", "wa_n", "VSS")] * fingers, *[("WAB", "wab_n", "VSS")] * fingers,
                 ("cs_n", "CS", "VSS"), ("so_n", "SO", "VSS"), ("dout_down", "so_n", "VSS"),
                 ("DOUT", "CS", "dout_down")]
    lines = ["* column driver of one column, generated by orogate netlist coldriver from design/cells.toml",
             ".subckt coldriver CS WE DIN SO DOUT WA WAB VDD VSS"]
    for prefix, body, model, size, devices in (("XMP", "VDD", MODELS["pfet"], pmos, pullups),
                                               ("XMN", "VSS", MODELS["nfet"], nmos, pulldowns)):
        lines += [device(f"{prefix}{index}", drain, gate, source, body, model, *size)
                  for index, (drain, gate, source) in enumerate(devices, 1)]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


SENSE_KEYS = ("nmos_width", "nmos_length", "pmos_width", "pmos_length")


def sense_schematic(sizes):
    """The sense inverter from BLB to SO, skewed low by a strong NMOS and a weak PMOS."""
    lines = ["* sense inverter of one column, generated by orogate netlist sense from design/cells.toml",
             ".subckt sense BLB SO VDD VSS"]
    for prefix, name, source in (("nmos", "XMN1", "VSS"), ("pmos", "XMP1", "VDD")):
        kind = sizes.get(f"{prefix}_device")
        model = MODELS.get(kind) if isinstance(kind, str) else None
        if model is None or kind[0] != prefix[0]:
            raise NetlistError(f"the sense {prefix}_device must be one of the kit's "
                               f"{'nfet, nfetlvt' if prefix == 'nmos' else 'pfet, pfethvt'}, not {kind}")
        lines.append(device(name, "SO", "BLB", source, source, model,
                            size_value(sizes, f"{prefix}_width", "sense"),
                            size_value(sizes, f"{prefix}_length", "sense")))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def header_devices(fingers, finger_width, length, keeper_device, keeper_width, keeper_length,
                   nets=("VC", "CSB", "VDDA", "VSS")):
    """The header fingers, one instance each, and the diode-connected keeper: a PMOS with
    gate and drain on VC in the VDDA well, or an NMOS with gate and drain on VDDA, its
    source on VC and its body on the substrate (VSS)."""
    if fingers < 1:
        raise NetlistError(f"the header needs at least one finger, not {fingers}")
    model = MODELS.get(keeper_device)
    if model is None:
        raise NetlistError(f"unknown keeper device {keeper_device}")
    rail, gate, supply, ground = nets
    lines = [device(f"XMH{finger}", rail, gate, supply, supply, MODELS["pfethvt"], finger_width, length)
             for finger in range(1, fingers + 1)]
    if keeper_device.startswith("pfet"):
        lines.append(device("XMK", rail, rail, supply, supply, model, keeper_width, keeper_length))
    else:
        lines.append(device("XMK", supply, supply, rail, ground, model, keeper_width, keeper_length))
    return lines


def header_schematic(fingers, finger_width, length, keeper_device, keeper_width, keeper_length,
                     source="design/sizing.toml and design/cells.toml"):
    """Schematic of the header pair, one instance per header finger."""
    lines = [f"* header pair of one column, generated by orogate netlist header from {source}",
             f".subckt header {HEADER_PORTS}"]
    lines += header_devices(fingers, finger_width, length, keeper_device, keeper_width, keeper_length)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def header_sizes(cells=CELLS):
    """Finger width and length, keeper device, width and length of design/cells.toml."""
    sizes = cell_sizes("header", cells)
    finger = (size_value(sizes, "finger_width", "header"), size_value(sizes, "finger_length", "header"))
    keeper = (size_value(sizes, "keeper_width", "header"), size_value(sizes, "keeper_length", "header"))
    device_name = sizes.get("keeper_device")
    if not isinstance(device_name, str):
        raise KitError("the header's keeper_device is missing or not a name")
    return (*finger, device_name, *keeper)


def header_fingers(sizing=SIZING, cells=CELLS):
    """The finger count of the sizing table, which must be for the finger of design/cells.toml."""
    table = read_toml(sizing).get("header", {})
    try:
        fingers = int(table["fingers"])
        finger_width = float(table["finger_width_um"])
        length = float(table["length_um"])
    except (KeyError, TypeError, ValueError):
        raise KitError(f"{Path(sizing).name} has no usable [header] table") from None
    drawn_width, drawn_length = header_sizes(cells)[:2]
    if abs(drawn_width - finger_width) > 1e-6 or abs(drawn_length - length) > 1e-6:
        raise KitError(f"the sizing table is for a {finger_width:g}/{length:g} finger and design/cells.toml "
                       f"draws {drawn_width:g}/{drawn_length:g}; run orogate size")
    return fingers


def bitcell_sizes(cells=CELLS, override=None):
    """The bitcell sizes of design/cells.toml, with name and value pairs of override in place."""
    sizes = dict(cell_sizes("bitcell", cells))
    if override:
        words = override.split()
        if len(words) % 2:
            raise KitError(f"--sizes needs name and value pairs: {override}")
        for name, text in zip(words[0::2], words[1::2]):
            if name not in sizes:
                raise KitError(f"--sizes names no size {name} (known: {' '.join(sizes)})")
            try:
                sizes[name] = float(text)
            except ValueError:
                raise KitError(f"--sizes gives {name} a value that is not a number: {text}") from None
    return {name: size_value(sizes, name) for name in sizes}


def add_parser(commands):
    parser = commands.add_parser("netlist", help="print the schematic of a leaf cell",
                                 description="Prints the schematic of a leaf cell at the sizes of "
                                             "design/cells.toml, and the header at the fingers of "
                                             "design/sizing.toml.")
    parser.add_argument("cell", choices=("bitcell", "header", "predischarge", "sense", "wldriver", "coldriver"))
    parser.add_argument("--cells", default=str(CELLS), help="cell sizes (default: design/cells.toml)")
    parser.add_argument("--sizes", help="bitcell sizes in place of those of the file, as name and value pairs")
    parser.set_defaults(run=run)


def run(args):
    try:
        if args.sizes and args.cell != "bitcell":
            raise KitError("--sizes applies to the bitcell only")
        if args.cell == "bitcell":
            text = bitcell_schematic(bitcell_sizes(args.cells, args.sizes))
        elif args.cell == "predischarge":
            sizes = cell_sizes("predischarge", args.cells)
            fingers = sizes.get("fingers", 1)
            hold_fingers = sizes.get("hold_fingers")
            for name, value in (("fingers", fingers), ("hold_fingers", hold_fingers)):
                if not isinstance(value, int) or isinstance(value, bool):
                    raise KitError(f"the pre-discharge {name} must be a whole number, not {value!r}")
            text = predischarge_schematic(size_value(sizes, "width", "predischarge"),
                                          size_value(sizes, "length", "predischarge"), fingers,
                                          size_value(sizes, "hold_width", "predischarge"), hold_fingers)
        elif args.cell == "sense":
            text = sense_schematic(cell_sizes("sense", args.cells))
        elif args.cell == "wldriver":
            text = wldriver_schematic(cell_sizes("wldriver", args.cells))
        elif args.cell == "coldriver":
            text = coldriver_schematic(cell_sizes("coldriver", args.cells))
        else:
            text = header_schematic(header_fingers(cells=args.cells), *header_sizes(args.cells))
    except (KitError, NetlistError) as error:
        print(f"orogate netlist: {error}", file=sys.stderr)
        return 2
    sys.stdout.write(text)
    return 0
