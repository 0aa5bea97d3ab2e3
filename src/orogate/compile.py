import os
import re
import shutil
import sys
import tempfile
import time
from functools import partial
from pathlib import Path

from tqdm import tqdm

from orogate.kit import ROOT
from orogate.layout import lef, tiler
from orogate.netlist import DRIVEN, MAX_COLUMNS, MAX_ROWS, PERIPHERY, NetlistError, array, read_leaf

LEAVES = ("bitcell", *PERIPHERY)
ARRAY_LEAVES = ("bitcell", *DRIVEN, "wldriver")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
# rows and columns of the arrays that signoff/sram.toml judges; the word-line clear
# and the VDDB load grow with rows times columns, so no larger array is compiled
SIGNED_OFF = ((32, 1), (16, 16))


class CompileError(Exception):
    """A compile request that is refused before anything is written."""


def leaves_of(columns):
    return LEAVES if columns == 1 else ARRAY_LEAVES


def check(rows, columns, out, gds, shapes, schematics, name, word=None):
    if not IDENTIFIER.match(name):
        raise CompileError(f"--name must be a SPICE and Verilog identifier, not {name!r}")
    if name in ARRAY_LEAVES:
        raise CompileError(f"--name {name} is the name of a leaf cell")
    if not 1 <= rows <= MAX_ROWS:
        raise CompileError(f"--rows must be 1 to {MAX_ROWS}, not {rows}")
    if columns < 1:
        raise CompileError(f"--cols must be 1 to {MAX_COLUMNS}, not {columns}")
    if columns > MAX_COLUMNS:
        raise CompileError(f"{columns} columns are more than any signed-off array has ({MAX_COLUMNS}); a larger "
                           "array needs its own drivers, timing and sign-off run")
    if not any(rows <= bound_rows and columns <= bound_columns for bound_rows, bound_columns in SIGNED_OFF):
        names = ", ".join(f"sram_{bound_rows}x{bound_columns}" for bound_rows, bound_columns in SIGNED_OFF)
        raise CompileError(f"a {rows} x {columns} array is larger than every signed-off array ({names}); it needs "
                           "its own drivers, timing and sign-off run")
    if columns == 1 and word not in (None, 1):
        raise CompileError(f"--word {word} needs at least {word} columns")
    if word is not None and (word < 1 or columns % word):
        raise CompileError(f"--word {word} does not divide {columns} columns")
    for cell in leaves_of(columns):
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


def floating_outputs(directions):
    """The read data lines float while their column is not selected, which LEF calls a
    tristate output and Verilog a plain one."""
    return {port: "tristate" if port.rstrip("0123456789") == "DOUT" and direction == "output" else direction
            for port, direction in directions.items()}


def build(name, rows, columns, folder, gds, shapes, schematics, word=None, progress=None):
    """Write the layout, netlist and views of the array into folder: the bare column
    for one column, and the array with its drivers for more."""
    from orogate.layout import verilog
    folder = Path(folder)
    say = progress or (lambda text: None)
    word = None if columns == 1 else word or min(4, columns)
    say(f"tiling {name}: {rows} rows by {columns} column{'s' if columns > 1 else ''}")
    bar = partial(tqdm, desc="orogate compile: placing", unit=" cells", file=sys.stderr, leave=False,
                  disable=progress is None)
    column = tiler.tile(name, rows, columns, gds, shapes, word, progress=bar)
    tiler.write_gds(column.layout, folder / f"{name}.gds")

    say("netlist")
    cells = leaves_of(columns)
    leaves = {cell: read_leaf(Path(schematics) / f"{cell}.spice", cell) for cell in cells}
    (folder / f"{name}.spice").write_text(array(name, rows, columns, leaves, word=word))

    say("views")
    pins = {net: [(layer_name, box)] for net, (layer_name, box) in column.ports.items()}
    if word is None:
        directions, model = verilog.column_directions(rows), verilog.column_model(name, rows)
    else:
        directions = floating_outputs(verilog.array_directions(rows, columns, word))
        model = verilog.array_model(name, rows, columns, word)
    (folder / f"{name}.lef").write_text(lef.write_lef(name, column.layout, column.top, column.boundary, pins,
                                                      directions, enclosed=True))
    (folder / f"{name}.v").write_text(model)
    for cell in cells:
        layout = tiler.db.Layout()
        leaf = tiler.load_leaf(layout, cell, Path(gds) / f"{cell}.gds")
        (folder / f"{cell}.lef").write_text(lef.write_lef(cell, layout, leaf.cell, leaf.boundary, leaf_pins(leaf),
                                                          floating_outputs(verilog.MODELS[cell][0])))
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
    parser.add_argument("--cols", type=int, default=1,
                        help="columns; one gives the bare column, more the array with its drivers (default: 1)")
    parser.add_argument("--word", type=int, help="columns of a word (default: 4, or the columns if fewer)")
    parser.add_argument("--out", required=True, help="output folder, replaced whole when the compile completes")
    parser.add_argument("--name", help="array name (default: sram_RxC)")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"), help="leaf layouts (default: build/gds)")
    parser.add_argument("--shapes", default=str(ROOT / "build" / "magic"),
                        help="shapes files of the leaf drawings (default: build/magic)")
    parser.add_argument("--schematics", default=str(ROOT / "cells"), help="leaf schematics (default: cells)")
    parser.set_defaults(run=run)


def run(args):
    name = args.name or f"sram_{args.rows}x{args.cols}"
    if args.cols > 1 and args.word is None:
        args.word = min(4, args.cols)
    out = Path(args.out).resolve()
    try:
        check(args.rows, args.cols, out, args.gds, args.shapes, args.schematics, name, args.word)
        started = time.monotonic()
        folder = Path(tempfile.mkdtemp(dir=out.parent, prefix=f".{out.name}.partial."))
        mask = os.umask(0)
        os.umask(mask)
        os.chmod(folder, 0o777 & ~mask)
        try:
            build(name, args.rows, args.cols, folder, args.gds, args.shapes, args.schematics, args.word,
                  progress=lambda text: print(f"orogate compile: {text}", file=sys.stderr))
            install(folder, out)
        finally:
            if folder.exists():
                shutil.rmtree(folder)
    except (CompileError, tiler.LayoutError, NetlistError) as error:
        print(f"orogate compile: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"orogate compile: can't write {out}: {error.strerror or error}", file=sys.stderr)
        return 2
    print(f"{name}: {Path(args.out) / (name + '.gds')} in {time.monotonic() - started:.2f} s")
    return 0
