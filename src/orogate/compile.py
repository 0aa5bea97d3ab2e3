import os
import re
import shutil
import sys
import tempfile
from pathlib import Path

from orogate.kit import ROOT
from orogate.layout import lef, tiler
from orogate.netlist import MAX_ROWS, PERIPHERY, NetlistError, array, read_leaf

LEAVES = ("bitcell", *PERIPHERY)
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")


class CompileError(Exception):
    """A compile request that is refused before anything is written."""


def check(rows, columns, out, gds, shapes, schematics, name):
    if not IDENTIFIER.match(name):
        raise CompileError(f"--name must be a SPICE and Verilog identifier, not {name!r}")
    if name in LEAVES:
        raise CompileError(f"--name {name} is the name of a leaf cell")
    if not 1 <= rows <= MAX_ROWS:
        raise CompileError(f"--rows must be 1 to {MAX_ROWS}, not {rows}")
    if columns > 1:
        raise CompileError(f"{columns} columns need the row and column drivers of the next step; "
                           "this version compiles one column (--cols 1)")
    if columns < 1:
        raise CompileError(f"--cols must be 1, not {columns}")
    for cell in LEAVES:
        if not (Path(gds) / f"{cell}.gds").is_file():
            raise CompileError(f"no leaf layout {Path(gds) / f'{cell}.gds'}; run make cells")
        if not (Path(schematics) / f"{cell}.spice").is_file():
            raise CompileError(f"no leaf schematic {Path(schematics) / f'{cell}.spice'}")
    if not (Path(shapes) / "bitcell" / "shapes.tcl").is_file():
        raise CompileError(f"no {Path(shapes) / 'bitcell' / 'shapes.tcl'}; run make cells")
    out = Path(out).resolve()
    for role, folder in (("the leaf layouts (--gds)", gds), ("the shapes files (--shapes)", shapes),
                         ("the leaf schematics (--schematics)", schematics), ("the repository", ROOT),
                         ("the current folder", Path.cwd())):
        folder = Path(folder).resolve()
        if folder == out or out in folder.parents:
            raise CompileError(f"{out} holds {role}, which the compile would replace")
    if out.exists() and not out.is_dir():
        raise CompileError(f"{out} is not a folder")
    parent = out.parent
    if not parent.is_dir():
        raise CompileError(f"{parent} is not a folder that exists")
    if not os.access(parent, os.W_OK) or (out.exists() and not os.access(out, os.W_OK)):
        raise CompileError(f"{out} can't be written")


def leaf_pins(leaf):
    return {net: [(pin.layer, pin.box) for pin in shapes] for net, shapes in leaf.pins.items()}


def build(name, rows, columns, folder, gds, shapes, schematics, progress=None):
    """Write the layout, netlist and views of the array into folder."""
    folder = Path(folder)
    say = progress or (lambda text: None)
    say(f"tiling {name}: {rows} rows, {columns} column")
    column = tiler.tile(name, rows, columns, gds, shapes)
    tiler.write_gds(column.layout, folder / f"{name}.gds")

    say("netlist")
    leaves = {cell: read_leaf(Path(schematics) / f"{cell}.spice", cell) for cell in LEAVES}
    (folder / f"{name}.spice").write_text(array(name, rows, columns, leaves))

    say("views")
    from orogate.layout import verilog
    pins = {net: [(layer_name, box)] for net, (layer_name, box) in column.ports.items()}
    (folder / f"{name}.lef").write_text(lef.write_lef(name, column.layout, column.top, column.boundary, pins,
                                                      verilog.column_directions(rows), enclosed=True))
    (folder / f"{name}.v").write_text(verilog.column_model(name, rows))
    for cell in LEAVES:
        layout = tiler.db.Layout()
        leaf = tiler.load_leaf(layout, cell, Path(gds) / f"{cell}.gds")
        (folder / f"{cell}.lef").write_text(lef.write_lef(cell, layout, leaf.cell, leaf.boundary, leaf_pins(leaf),
                                                          verilog.MODELS[cell][0]))
        (folder / f"{cell}.v").write_text(verilog.leaf_model(cell, Path(schematics) / f"{cell}.spice"))
    return column


def install(partial, out):
    """Put the finished folder in place of out, which is left as it was until then."""
    if not out.exists():
        os.rename(partial, out)
        return
    old = Path(tempfile.mkdtemp(dir=out.parent, prefix=f".{out.name}.old."))
    moved = old / out.name
    try:
        os.rename(out, moved)
        try:
            os.rename(partial, out)
        except OSError:
            os.rename(moved, out)
            raise
    finally:
        # keep the earlier output only if it could not be put back
        if out.exists() or not moved.exists():
            shutil.rmtree(old, ignore_errors=True)


def add_parser(commands):
    parser = commands.add_parser("compile", help="tile a column and write its views",
                                 description="Tiles R bitcells over the column periphery from the leaf GDS, "
                                             "and writes NAME.gds, NAME.spice and one LEF and one Verilog "
                                             "model per cell into the output folder.")
    parser.add_argument("--rows", type=int, required=True)
    parser.add_argument("--cols", type=int, default=1)
    parser.add_argument("--out", required=True, help="output folder, replaced whole when the compile completes")
    parser.add_argument("--name", help="array name (default: sram_RxC)")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"), help="leaf layouts (default: build/gds)")
    parser.add_argument("--shapes", default=str(ROOT / "build" / "magic"),
                        help="shapes files of the leaf drawings (default: build/magic)")
    parser.add_argument("--schematics", default=str(ROOT / "cells"), help="leaf schematics (default: cells)")
    parser.set_defaults(run=run)


def run(args):
    name = args.name or f"sram_{args.rows}x{args.cols}"
    out = Path(args.out).resolve()
    try:
        check(args.rows, args.cols, out, args.gds, args.shapes, args.schematics, name)
        partial = Path(tempfile.mkdtemp(dir=out.parent, prefix=f".{out.name}.partial."))
        mask = os.umask(0)
        os.umask(mask)
        os.chmod(partial, 0o777 & ~mask)
        try:
            build(name, args.rows, args.cols, partial, args.gds, args.shapes, args.schematics,
                  progress=lambda text: print(f"orogate compile: {text}", file=sys.stderr))
            install(partial, out)
        finally:
            if partial.exists():
                shutil.rmtree(partial)
    except (CompileError, tiler.LayoutError, NetlistError) as error:
        print(f"orogate compile: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"orogate compile: can't write {out}: {error.strerror or error}", file=sys.stderr)
        return 2
    print(f"{name}: {Path(args.out) / (name + '.gds')}")
    return 0
