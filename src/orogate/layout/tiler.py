import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from orogate.netlist import DRIVEN, PERIPHERY, instances

# GDS layer and datatype of the kit
DRAWING = {"li": (67, 20), "m1": (68, 20), "m2": (69, 20), "m3": (70, 20), "m4": (71, 20)}
PIN_TYPE = 16
TEXT_TYPE = 5
CUTS = {"via1": (68, 44), "via2": (69, 44), "via3": (70, 44)}
BOUNDARY = (235, 4)
LAYER_NAMES = {number: name for name, (number, _) in DRAWING.items()}

# metal 2 tracks that the tiler runs through the periphery, each from the cell named
TRACKS = {"BLB": "bitcell", "WAB": "bitcell", "WA": "bitcell", "CSB": "header"}
FOOT_PIN = 0.5


class LayoutError(Exception):
    """A leaf layout that can't be tiled."""


@dataclass
class Pin:
    name: str
    layer: str
    box: db.DBox


@dataclass
class LeafLayout:
    name: str
    cell: db.Cell
    boundary: db.DBox
    pins: dict = field(default_factory=dict)
    probes: dict = field(default_factory=dict)

    def pin(self, name):
        shapes = self.pins.get(name)
        if not shapes:
            raise LayoutError(f"the {self.name} layout has no pin {name}")
        return shapes[0]


def read_boundary(cell, layout, where):
    index = layout.find_layer(*BOUNDARY)
    boxes = [] if index is None else [shape.dbox for shape in cell.shapes(index).each()]
    if len(boxes) != 1:
        raise LayoutError(f"{where} has {len(boxes) or 'no'} boundary shapes on {BOUNDARY[0]}/{BOUNDARY[1]}, "
                          "not one")
    return boxes[0]


def read_pins(cell, layout):
    """Port shapes: a text on a metal's label datatype inside a rectangle on its pin datatype."""
    pins = {}
    for name, (number, _) in DRAWING.items():
        text_index = layout.find_layer(number, TEXT_TYPE)
        pin_index = layout.find_layer(number, PIN_TYPE)
        if text_index is None or pin_index is None:
            continue
        boxes = [shape.dbox for shape in cell.shapes(pin_index).each() if shape.is_box()]
        for shape in cell.shapes(text_index).each():
            if not shape.is_text():
                continue
            point = shape.dtext.position()
            for box in boxes:
                if box.contains(point):
                    pins.setdefault(shape.dtext.string, []).append(Pin(shape.dtext.string, name, box))
                    break
    return pins


SHAPE_LINE = re.compile(r"^lappend probes \{(\S+) (\S+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+)\}$")


def read_probes(path):
    """Probe shapes of a leaf, from the shapes file that its drawing script wrote."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise LayoutError(f"no shapes file at {path}") from None
    probes = {}
    for line in lines:
        if not line.startswith("lappend probes"):
            continue
        match = SHAPE_LINE.match(line.strip())
        if not match or match.group(2) not in DRAWING:
            raise LayoutError(f"{path}: unreadable probe line: {line}")
        name, layer, *numbers = match.groups()
        probes[name] = Pin(name, layer, db.DBox(*(float(number) for number in numbers)))
    return probes


def load_leaf(layout, name, gds, shapes=None):
    """Copy the one top cell of a leaf GDS into layout, with its boundary, pins and probes."""
    gds = Path(gds)
    if not gds.is_file():
        raise LayoutError(f"no leaf layout at {gds}")
    source = db.Layout()
    try:
        source.read(str(gds))
    except RuntimeError as error:
        raise LayoutError(f"{gds} can't be read: {error}") from None
    tops = [cell for cell in source.top_cells() if cell.name == name]
    if len(tops) != 1:
        raise LayoutError(f"{gds} holds no top cell {name}")
    if abs(source.dbu - layout.dbu) > 1e-12:
        raise LayoutError(f"{gds} has a database unit of {source.dbu} um, not {layout.dbu}")
    boundary = read_boundary(tops[0], source, gds)
    cell = layout.create_cell(name)
    cell.copy_tree(tops[0])
    leaf = LeafLayout(name, cell, boundary, read_pins(tops[0], source))
    if shapes is not None:
        leaf.probes = read_probes(shapes)
    return leaf


def layer(layout, name, datatype=None):
    number, drawing = DRAWING[name] if name in DRAWING else CUTS[name]
    return layout.layer(number, drawing if datatype is None else datatype)


@dataclass
class Placement:
    instance: object
    trans: db.DCplxTrans
    box: db.DBox


def place(rows, columns, leaves, word=None):
    """Origin and orientation of every instance of the netlister's list. A column is
    stacked from its foot: the periphery cells by their heights, then the rows at
    the bitcell's height, with row 0 and every second row after it mirrored. The
    word-line drivers of an array stand left of column 0 in their rows'
    orientation."""
    periphery = PERIPHERY if word is None else DRIVEN
    bitcell = leaves["bitcell"].boundary
    pitch = bitcell.width()
    for cell in periphery:
        width = leaves[cell].boundary.width()
        if abs(width - pitch) > 1e-6:
            raise LayoutError(f"the {cell} cell is {width:.3f} um wide, not the column pitch of {pitch:.3f} um")
    if word is not None and abs(leaves["wldriver"].boundary.height() - bitcell.height()) > 1e-6:
        raise LayoutError(f"the wldriver cell is {leaves['wldriver'].boundary.height():.3f} um high, "
                          f"not the row pitch of {bitcell.height():.3f} um")
    bottoms = [0.0]
    for cell in periphery:
        bottoms.append(bottoms[-1] + leaves[cell].boundary.height())
    placements = []
    for instance in instances(rows, columns, word=word):
        boundary = leaves[instance.cell].boundary
        if instance.cell == "wldriver":
            x = -boundary.width() - boundary.left
        else:
            x = instance.column * pitch - boundary.left
        if instance.row is None:
            y = bottoms[instance.level] - boundary.bottom
            trans = db.DCplxTrans(1.0, 0.0, False, x, y)
        else:
            row_bottom = bottoms[-1] + instance.row * bitcell.height()
            if instance.mirrored:
                trans = db.DCplxTrans(1.0, 0.0, True, x, row_bottom + boundary.top)
            else:
                trans = db.DCplxTrans(1.0, 0.0, False, x, row_bottom - boundary.bottom)
        placements.append(Placement(instance, trans, trans * boundary))
    return placements, pitch, bottoms


def draw(cell, layout, name, box, datatype=None):
    cell.shapes(layer(layout, name, datatype)).insert(box)


def label(cell, layout, name, layer_name, box, port):
    """Metal under a label in the top cell; a port also gets its pin shape."""
    number = DRAWING[layer_name][0]
    draw(cell, layout, layer_name, box)
    if port:
        draw(cell, layout, layer_name, box, PIN_TYPE)
    centre = box.center()
    cell.shapes(layout.layer(number, TEXT_TYPE)).insert(db.DText(name, db.DTrans(db.DVector(centre.x, centre.y))))


def via_stack(cell, layout, x, y, top):
    """Cuts from the metal 1 rail at x y up to top (m2 or m4), with their landing pads."""
    draw(cell, layout, "via1", db.DBox(x - 0.075, y - 0.075, x + 0.075, y + 0.075))
    if top == "m2":
        draw(cell, layout, "m2", db.DBox(x - 0.13, y - 0.16, x + 0.13, y + 0.16))
        return
    draw(cell, layout, "m2", db.DBox(x - 0.14, y - 0.185, x + 0.14, y + 0.185))
    draw(cell, layout, "via2", db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    draw(cell, layout, "m3", db.DBox(x - 0.165, y - 0.365, x + 0.165, y + 0.365))
    draw(cell, layout, "via3", db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))


@dataclass
class Column:
    layout: db.Layout
    top: db.Cell
    placements: list
    pitch: float
    rows_bottom: float
    height: float
    ports: dict
    probes: dict
    boundary: db.DBox


# control lines of an array's routing channel below the column drivers, from the top
CHANNEL_PITCH = 0.8
CHANNEL_LINE = 0.4


def channel_lines(columns, word):
    """Each line of the channel with the column driver pin it collects and the columns on it."""
    lines = [("WE", "WE", list(range(columns)))]
    lines += [(f"CS{index}", "CS", list(range(index * word, (index + 1) * word))) for index in range(columns // word)]
    for pin in ("DIN", "DOUT"):
        lines += [(f"{pin}{bit}", pin, list(range(bit, columns, word))) for bit in range(word)]
    return lines


def tile(name, rows, columns, gds_folder, shapes_folder, word=None, progress=None):
    """The array layout: leaf instances of the netlister's list, column tracks and
    straps, ports and probe labels in the top cell. Without word it is the bare
    column, with word the array with its column and word-line drivers."""
    driven = word is not None
    periphery = DRIVEN if driven else PERIPHERY
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    leaves = {}
    for cell in ("bitcell", *periphery, *(("wldriver",) if driven else ())):
        shapes = Path(shapes_folder) / "bitcell" / "shapes.tcl" if cell == "bitcell" else None
        leaves[cell] = load_leaf(layout, cell, Path(gds_folder) / f"{cell}.gds", shapes)
    for probe in ("Q", "QB"):
        if probe not in leaves["bitcell"].probes:
            raise LayoutError(f"the bitcell's shapes file has no probe {probe}")

    placements, pitch, bottoms = place(rows, columns, leaves, word)
    for placement in (progress or iter)(placements):
        top.insert(db.DCellInstArray(leaves[placement.instance.cell].cell.cell_index(), placement.trans))
    rows_bottom = bottoms[-1]
    row_height = leaves["bitcell"].boundary.height()
    height = rows_bottom + rows * row_height
    width = columns * pitch
    left = -leaves["wldriver"].boundary.width() if driven else 0.0
    ports, probes = {}, {}

    def local(cell, pin):
        return leaves[cell].pin(pin).box

    def bottom_of(cell):
        return bottoms[periphery.index(cell)]

    # the channel's lines, centred below the column drivers
    lines = channel_lines(columns, word) if driven else []
    line_y = {line: -(index + 1) * CHANNEL_PITCH for index, (line, _, _) in enumerate(lines)}
    foot = -(len(lines) + 0.5) * CHANNEL_PITCH if driven else 0.0

    header_bottom = bottom_of("header")
    for column in range(columns):
        x = column * pitch

        # column tracks through the periphery: CSB down to the foot, WA and WAB from
        # the column driver or the foot, BLB from the sense inverter
        for net, cell in TRACKS.items():
            box = local(cell, net)
            if net == "CSB":
                span = (foot, header_bottom + box.top)
            elif net == "BLB":
                span = (bottom_of("sense"), rows_bottom)
            elif driven:
                span = (bottom_of("sense"), rows_bottom)
            else:
                span = (0.0, rows_bottom)
            draw(top, layout, "m2", db.DBox(x + box.left, span[0], x + box.right, span[1]))

        # VSS strap on metal 2 beside WA, from the header's substrate rail to the last VSS line
        wa = local("bitcell", "WA")
        strap_x = x + wa.right + 0.28
        vss_lines = [header_bottom + 0.24] + [rows_bottom + line * row_height
                                              for line in range(1, rows + 1, 2)]
        draw(top, layout, "m2", db.DBox(strap_x - 0.07, vss_lines[0], strap_x + 0.07, vss_lines[-1]))
        for y in vss_lines:
            via_stack(top, layout, strap_x, y, "m2")

        # VDDA strap on metal 4 over the rows, down to the header's top rail
        blb = local("bitcell", "BLB")
        vdda_x = x + blb.left - 0.28
        vdda_lines = [rows_bottom + line * row_height for line in range(0, rows + 1, 2)]
        for y in vdda_lines:
            via_stack(top, layout, vdda_x, y, "m4")
        draw(top, layout, "m4", db.DBox(vdda_x - 0.165, vdda_lines[0] - 0.365,
                                        vdda_x + 0.165, vdda_lines[-1] + 0.365))

        # ports at the column foot
        csb = local("header", "CSB")
        ports[f"CSB{column}"] = ("m2", db.DBox(x + csb.left, foot, x + csb.right, foot + FOOT_PIN))
        if not driven:
            for net in ("WA", "WAB"):
                box = local("bitcell", net)
                ports[f"{net}{column}"] = ("m2", db.DBox(x + box.left, 0.0, x + box.right, FOOT_PIN))
            so = local("sense", "SO")
            ports[f"SO{column}"] = ("m2", db.DBox(x + so.left, 0.0, x + so.right, FOOT_PIN))

        # the column driver's pins down to their lines of the channel
        for line, pin, on in lines:
            if column not in on:
                continue
            box = local("coldriver", pin)
            centre = x + box.center().x
            y = line_y[line]
            draw(top, layout, "m2", db.DBox(x + box.left, y, x + box.right, box.top))
            draw(top, layout, "m2", db.DBox(centre - 0.14, y - 0.185, centre + 0.14, y + 0.185))
            draw(top, layout, "via2", db.DBox(centre - 0.1, y - 0.1, centre + 0.1, y + 0.1))

        # Probes carry the flat schematic name of their net (x1/n as x1_n), which is
        # also the name that signoff gives the net of a clean extraction, so a bench
        # finds the same node with and without a layout fault.
        vc = local("bitcell", "VC")
        far = rows_bottom + (rows - 0.5) * row_height
        probes[f"VC{column}"] = ("m2", db.DBox(x + vc.left, far, x + vc.right, far + 0.4))
        probes[f"BLB{column}"] = ("m2", db.DBox(x + blb.left, far, x + blb.right, far + 0.4))
        for placement in placements:
            instance = placement.instance
            if instance.cell != "bitcell" or instance.column != column:
                continue
            for probe in ("Q", "QB"):
                shape = leaves["bitcell"].probes[probe]
                probes[f"{instance.name}_{probe.lower()}"] = (shape.layer, placement.trans * shape.box)

    # channel lines, each from the array's left edge to its last column's pin
    for line, pin, on in lines:
        box = local("coldriver", pin)
        right = on[-1] * pitch + box.center().x + 0.2
        ports[line] = ("m3", db.DBox(left, line_y[line] - CHANNEL_LINE / 2, right, line_y[line] + CHANNEL_LINE / 2))

    # word lines across the row, or their drivers' inputs; rails and shared controls across the array
    wl = local("bitcell", "WL")
    for placement in placements:
        instance = placement.instance
        if driven and instance.cell == "wldriver":
            ports[f"WLIN_B{instance.row}"] = ("m3", placement.trans * local("wldriver", "WLIN_B"))
            if instance.row == 0:
                ports["VDDB"] = (leaves["wldriver"].pin("VDDB").layer, placement.trans * local("wldriver", "VDDB"))
        elif not driven and instance.cell == "bitcell" and instance.column == 0:
            box = placement.trans * wl
            ports[f"WL{instance.row}"] = ("m3", db.DBox(0.0, box.bottom, width, box.top))
    # The column drivers' VSS rail at the foot meets no other VSS rail, so a bar
    # left of column 0 joins it to the sense inverters' VSS rail on metal 1.
    if driven:
        foot_rail = local("coldriver", "VSS")
        sense_rail = local("sense", "VSS")
        sense_top = bottom_of("sense") + sense_rail.top
        draw(top, layout, "m1", db.DBox(-0.8, foot_rail.bottom, -0.5, sense_top))
        draw(top, layout, "m1", db.DBox(-0.8, foot_rail.bottom, 0.0, foot_rail.top))
        draw(top, layout, "m1", db.DBox(-0.8, bottom_of("sense") + sense_rail.bottom, 0.0, sense_top))

    rails = [("PD", "predischarge"), ("VDD", "sense"), ("VSS", "predischarge"), ("VDDA", "header")]
    for net, cell in rails:
        box = local(cell, net)
        bottom = bottom_of(cell)
        ports[net] = ("m1", db.DBox(0.0, bottom + box.bottom, width, bottom + box.top))

    for net, (layer_name, box) in ports.items():
        label(top, layout, net, layer_name, box, True)
    for net, (layer_name, box) in probes.items():
        label(top, layout, net, layer_name, box, False)

    # The rails of the last row and the straps' pads reach past the leaf boundaries,
    # so the array's boundary is widened to hold every shape, on the 5 nm grid.
    drawn = top.dbbox() + db.DBox(left, foot, width, height)
    grid = 0.005
    boundary = db.DBox(math.floor(drawn.left / grid + 1e-6) * grid, math.floor(drawn.bottom / grid + 1e-6) * grid,
                       math.ceil(drawn.right / grid - 1e-6) * grid, math.ceil(drawn.top / grid - 1e-6) * grid)
    top.shapes(layout.layer(*BOUNDARY)).insert(boundary)

    # move the lower left corner to the origin, where the LEF puts it
    shift = db.DCplxTrans(1.0, 0.0, False, -boundary.left, -boundary.bottom)
    if boundary.left or boundary.bottom:
        top.transform(db.DTrans(db.DVector(-boundary.left, -boundary.bottom)))
        ports = {net: (layer_name, shift * box) for net, (layer_name, box) in ports.items()}
        probes = {net: (layer_name, shift * box) for net, (layer_name, box) in probes.items()}
        placements = [Placement(placement.instance, shift * placement.trans, shift * placement.box)
                      for placement in placements]
        boundary = shift * boundary
    return Column(layout, top, placements, pitch, rows_bottom + shift.disp.y, height + shift.disp.y,
                  ports, probes, boundary)


def write_gds(layout, path):
    """Write the GDS beside its final name and move it into place once complete."""
    path = Path(path)
    partial = path.with_name(path.name + ".partial")
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(str(partial), options)
    os.replace(partial, path)
