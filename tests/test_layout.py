import os
from pathlib import Path

import klayout.db as db
import pytest

from orogate.cli import main
from orogate.layout import lef, tiler
from orogate.layout.verilog import MODELS, column_directions
from orogate.netlist import PERIPHERY, array, instances, read_leaf

CASES = Path(__file__).parent / "cases"

# leaf outlines and pins of a made-up kit of cells, in um
WIDTH = 2.0
HEIGHTS = {"bitcell": 5.0, "sense": 3.0, "predischarge": 2.0, "header": 10.0}
PINS = {
    "bitcell": [("BLB", "m2", (0.49, 0, 0.63, 5)), ("VC", "m2", (0.83, 0, 1.13, 5)),
                ("WAB", "m2", (1.0, 0, 1.1, 5)), ("WA", "m2", (1.3, 0, 1.44, 5)),
                ("WL", "m3", (0, 0.9, 2, 1.2)), ("VDDA", "m1", (0, 4.84, 2, 5.16)),
                ("VSS", "m1", (0, -0.16, 2, 0.16))],
    "sense": [("BLB", "m2", (0.49, 0, 0.63, 3)), ("SO", "m2", (1.6, 0, 1.74, 1)),
              ("VDD", "m1", (0, 0, 2, 0.48)), ("VSS", "m1", (0, 2.52, 2, 3))],
    "predischarge": [("BLB", "m2", (0.49, 0, 0.63, 2)), ("PD", "m1", (0, 0.8, 2, 1.1)),
                     ("WAB", "m2", (1.0, 0, 1.1, 2)), ("VSS", "m1", (0, 0, 2, 0.48))],
    "header": [("CSB", "m2", (0.14, 0, 0.28, 3)), ("VC", "m2", (0.83, 0, 1.13, 10)),
               ("VSS", "m1", (0, 0, 2, 0.48)), ("VDDA", "m1", (0, 9.52, 2, 10))],
}
PROBES = "lappend probes {Q li 0.7 0.8 0.9 3.4}\nlappend probes {QB m1 0.9 0.4 1.0 3.0}\n"


def write_leaf(folder, name, width=WIDTH, boundary=True, heights=HEIGHTS, pins=PINS):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    if boundary:
        cell.shapes(layout.layer(235, 4)).insert(db.DBox(0, 0, width, heights[name]))
    for net, layer_name, box in pins[name]:
        number = tiler.DRAWING[layer_name][0]
        shape = db.DBox(*box)
        cell.shapes(layout.layer(number, 20)).insert(shape)
        cell.shapes(layout.layer(number, 16)).insert(shape)
        centre = shape.center()
        cell.shapes(layout.layer(number, 5)).insert(db.DText(net, db.DTrans(db.DVector(centre.x, centre.y))))
    layout.write(str(Path(folder) / f"{name}.gds"))


@pytest.fixture
def kit(tmp_path):
    gds = tmp_path / "gds"
    shapes = tmp_path / "magic" / "bitcell"
    gds.mkdir()
    shapes.mkdir(parents=True)
    for name in HEIGHTS:
        write_leaf(gds, name)
    (shapes / "shapes.tcl").write_text("set boundary {0 0 2 5}\n" + PROBES)
    return gds, tmp_path / "magic"


def origins(column):
    return {placement.instance.name: (placement.trans.disp.x, placement.trans.disp.y, placement.trans.is_mirror())
            for placement in column.placements}


def test_three_rows_placed_by_boundary(kit):
    column = tiler.tile("col", 3, 1, *kit)
    # periphery stacked from the foot: sense 3 um, pre-discharge 2 um, header 10 um
    # the rows start at 15 um; a mirrored row is placed by its top edge
    assert origins(column) == {"xsense0": (0, 0, False), "xpredischarge0": (0, 3, False),
                               "xheader0": (0, 5, False), "xr0c0": (0, 20, True),
                               "xr1c0": (0, 20, False), "xr2c0": (0, 30, True)}
    boxes = {placement.instance.name: placement.box for placement in column.placements}
    assert boxes["xr0c0"] == db.DBox(0, 15, 2, 20)
    assert boxes["xr2c0"] == db.DBox(0, 25, 2, 30)
    assert column.height == pytest.approx(30)


def test_mirrored_row_puts_its_word_line_near_the_shared_vss(kit):
    column = tiler.tile("col", 2, 1, *kit)
    assert column.ports["WL0"][1] == db.DBox(0, 18.8, 2, 19.1)
    assert column.ports["WL1"][1] == db.DBox(0, 20.9, 2, 21.2)


def test_second_column_is_translated_by_the_pitch(kit):
    placements, pitch, bottoms = tiler.place(1, 2, {name: tiler.load_leaf(db.Layout(), name, kit[0] / f"{name}.gds")
                                                   for name in HEIGHTS})
    assert pitch == 2
    assert bottoms == [0, 3, 5, 15]
    moved = {placement.instance.name: placement.box.left for placement in placements}
    assert moved["xr0c1"] == moved["xheader1"] == 2


def test_ports_and_probes_in_the_top_cell(kit, tmp_path):
    column = tiler.tile("col", 2, 1, *kit)
    path = tmp_path / "col.gds"
    tiler.write_gds(column.layout, path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("col")
    pins = tiler.read_pins(top, layout)
    assert sorted(pins) == sorted(["WL0", "WL1", "WA0", "WAB0", "CSB0", "SO0", "PD", "VDDA", "VDD", "VSS"])
    texts = set()
    for number, _ in tiler.DRAWING.values():
        index = layout.find_layer(number, 5)
        if index is not None:
            texts |= {shape.text.string for shape in top.shapes(index).each() if shape.is_text()}
    probes = {"xr0c0_q", "xr0c0_qb", "xr1c0_q", "xr1c0_qb", "VC0", "BLB0"}
    assert probes <= texts
    assert not probes & set(pins)
    assert not path.with_name("col.gds.partial").exists()


def flat_names(rows):
    """Net names of the flattened schematic as signoff gives them (x1/n as x1_n)."""
    leaves = {name: read_leaf(CASES / f"leaf_{name}.spice", name) for name in ("bitcell", *PERIPHERY)}
    top = array("col", rows, 1, leaves).split(".subckt col")[1]
    names = {word for line in top.splitlines()[1:] for word in line.split()[1:-1]}
    for instance in instances(rows, 1):
        if instance.cell == "bitcell":
            names |= {f"{instance.name}_q", f"{instance.name}_qb"}
    return names


def test_every_probe_names_a_net_of_the_schematic(kit):
    # signoff names the nets of a clean extraction after the schematic, and those
    # of a layout under a fault after the labels, so the two must agree
    column = tiler.tile("col", 3, 1, *kit)
    assert len(column.probes) == 2 * 3 + 2
    assert set(column.probes) <= flat_names(3)
    assert {"VC0", "BLB0", "xr2c0_q"} <= flat_names(3)


def lef_of(column, rows):
    pins = {net: [shape] for net, shape in column.ports.items()}
    return lef.write_lef("col", column.layout, column.top, column.boundary, pins, column_directions(rows),
                         enclosed=True)


def test_lef_has_the_ports_and_no_probe(kit):
    column = tiler.tile("col", 2, 1, *kit)
    text = lef_of(column, 2)
    # the last row's VDDA rail overhangs its cell by 0.16 um, and the VDDA strap's pad by 0.365 um
    assert "  SIZE 2 BY 25.365 ;" in text
    named = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert sorted(named) == sorted(column.ports)
    assert not set(named) & set(column.probes)
    assert "    DIRECTION OUTPUT ;" in text.split("  PIN SO0")[1].split("END SO0")[0]
    assert "USE GROUND" in text.split("  PIN VSS")[1].split("END VSS")[0]
    assert "  OBS" in text


def test_leaf_without_a_boundary_fails(kit):
    write_leaf(kit[0], "header", boundary=False)
    with pytest.raises(tiler.LayoutError, match="boundary"):
        tiler.tile("col", 2, 1, *kit)


def test_missing_leaf_layout_fails(kit):
    os.remove(kit[0] / "sense.gds")
    with pytest.raises(tiler.LayoutError, match="no leaf layout"):
        tiler.tile("col", 2, 1, *kit)


def test_periphery_off_the_pitch_fails(kit):
    write_leaf(kit[0], "predischarge", width=3.5)
    with pytest.raises(tiler.LayoutError, match="not the column pitch"):
        tiler.tile("col", 2, 1, *kit)


@pytest.mark.parametrize("text", ["lappend probes {Q li 0.7 0.8}\n", "lappend probes {Q m9 0 0 1 1}\n"])
def test_garbled_probe_line_fails(kit, text):
    (kit[1] / "bitcell" / "shapes.tcl").write_text(text)
    with pytest.raises(tiler.LayoutError):
        tiler.tile("col", 2, 1, *kit)


def test_missing_probe_fails(kit):
    (kit[1] / "bitcell" / "shapes.tcl").write_text("lappend probes {Q li 0.7 0.8 0.9 3.4}\n")
    with pytest.raises(tiler.LayoutError, match="no probe QB"):
        tiler.tile("col", 2, 1, *kit)


# compile: refusals leave the output folder as it was

def compile_args(kit, out, *more):
    return ["compile", "--gds", str(kit[0]), "--shapes", str(kit[1]), "--out", str(out), *more]


@pytest.fixture
def previous(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    (out / "kept.txt").write_text("earlier compile\n")
    return out


@pytest.mark.parametrize("more, problem", [
    (["--rows", "0"], "--rows must be 1 to 32, not 0"),
    (["--rows", "33"], "--rows must be 1 to 32, not 33"),
    (["--rows", "16", "--cols", "17"], "17 columns are more than any signed-off array has (16)"),
    (["--rows", "32", "--cols", "0"], "--cols must be 1 to 16, not 0"),
    (["--rows", "16", "--cols", "6", "--word", "4"], "--word 4 does not divide 6 columns"),
    (["--rows", "16", "--cols", "16", "--word", "0"], "--word 0 does not divide 16 columns"),
    (["--rows", "16", "--cols", "1", "--word", "2"], "--word 2 needs at least 2 columns"),
    (["--rows", "32", "--cols", "16"], "a 32 x 16 array is larger than every signed-off array"),
    (["--rows", "17", "--cols", "2"], "a 17 x 2 array is larger than every signed-off array"),
    (["--rows", "32", "--cols", "2"], "a 32 x 2 array is larger than every signed-off array"),
])
def test_refused_requests(capsys, kit, previous, more, problem):
    assert main(compile_args(kit, previous, *more)) == 2
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and problem in lines[0]
    assert [path.name for path in previous.iterdir()] == ["kept.txt"]
    assert sorted(path.name for path in previous.parent.iterdir() if path.name.startswith(".out")) == []


@pytest.mark.parametrize("missing", ["gds", "schematic", "shapes"])
def test_missing_leaf_is_refused(capsys, kit, previous, tmp_path, missing):
    arguments = compile_args(kit, previous, "--rows", "2")
    if missing == "gds":
        os.remove(kit[0] / "header.gds")
    elif missing == "shapes":
        os.remove(kit[1] / "bitcell" / "shapes.tcl")
    else:
        (tmp_path / "cells").mkdir()
        arguments += ["--schematics", str(tmp_path / "cells")]
    assert main(arguments) == 2
    assert len(capsys.readouterr().err.strip().splitlines()) == 1
    assert [path.name for path in previous.iterdir()] == ["kept.txt"]


def test_output_under_a_file_is_refused(capsys, kit, tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("")
    assert main(compile_args(kit, blocker / "out", "--rows", "2")) == 2
    assert "is not a folder" in capsys.readouterr().err


@pytest.mark.parametrize("rows", [1, 2, 3])
def test_array_boundary_holds_every_shape(kit, rows):
    column = tiler.tile("col", rows, 1, *kit)
    assert column.top.dbbox().inside(column.boundary)
    lef_of(column, rows)


def test_metal_outside_a_block_boundary_fails(kit):
    column = tiler.tile("col", 2, 1, *kit)
    column.boundary = db.DBox(0, 0, 2, 25)
    with pytest.raises(tiler.LayoutError, match="outside its boundary"):
        lef_of(column, 2)


def test_leaf_lef_directions_are_those_of_its_model(kit):
    layout = db.Layout()
    leaf = tiler.load_leaf(layout, "sense", kit[0] / "sense.gds")
    pins = {net: [(pin.layer, pin.box) for pin in shapes] for net, shapes in leaf.pins.items()}
    text = lef.write_lef("sense", layout, leaf.cell, leaf.boundary, pins, MODELS["sense"][0])
    for net, direction in MODELS["sense"][0].items():
        assert f"  PIN {net}\n    DIRECTION {direction.upper()} ;" in text


def test_pin_without_a_model_port_fails(kit):
    layout = db.Layout()
    leaf = tiler.load_leaf(layout, "sense", kit[0] / "sense.gds")
    pins = {net: [(pin.layer, pin.box) for pin in shapes] for net, shapes in leaf.pins.items()}
    with pytest.raises(tiler.LayoutError, match="differ from the ports"):
        lef.write_lef("sense", layout, leaf.cell, leaf.boundary, pins, MODELS["predischarge"][0])


@pytest.mark.parametrize("name, problem", [("sense", "name of a leaf cell"), ("sram-2x1", "identifier"),
                                           ("2sram", "identifier"), ("a b", "identifier")])
def test_bad_names_are_refused(capsys, kit, previous, name, problem):
    assert main(compile_args(kit, previous, "--rows", "2", "--name", name)) == 2
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and problem in lines[0]
    assert [path.name for path in previous.iterdir()] == ["kept.txt"]


@pytest.mark.parametrize("target", ["gds", "shapes"])
def test_output_onto_an_input_folder_is_refused(capsys, kit, target):
    folder = kit[0] if target == "gds" else kit[1]
    before = sorted(path.name for path in folder.iterdir())
    assert main(compile_args(kit, folder, "--rows", "2")) == 2
    assert "which the compile would replace" in capsys.readouterr().err
    assert sorted(path.name for path in folder.iterdir()) == before


def test_output_holding_the_current_folder_is_refused(capsys, kit, previous, monkeypatch):
    monkeypatch.chdir(previous)
    for out in (".", "../out"):
        assert main(compile_args(kit, out, "--rows", "2")) == 2
        assert "the current folder" in capsys.readouterr().err
        assert [path.name for path in previous.iterdir()] == ["kept.txt"]
        assert sorted(path.name for path in previous.parent.iterdir() if path.name.startswith(".")) == []


def test_compile_replaces_the_earlier_output(capsys, kit, previous, tmp_path):
    schematics = tmp_path / "cells"
    schematics.mkdir()
    for name in ("bitcell", *PERIPHERY):
        (schematics / f"{name}.spice").write_text((CASES / f"leaf_{name}.spice").read_text())
    assert main(compile_args(kit, previous, "--rows", "2", "--schematics", str(schematics))) == 0
    names = sorted(path.name for path in previous.iterdir())
    assert "kept.txt" not in names and "sram_2x1.gds" in names and "sram_2x1.lef" in names
    assert sorted(path.name for path in previous.parent.iterdir() if path.name.startswith(".")) == []


# the array with its drivers

ARRAY_HEIGHTS = dict(HEIGHTS, coldriver=4.0, wldriver=5.0)
ARRAY_PINS = dict(PINS, coldriver=[("CS", "m2", (0.49, 0, 0.63, 0.5)), ("WE", "m2", (0.91, 0, 1.05, 0.5)),
                                   ("DIN", "m2", (1.33, 0, 1.47, 0.5)), ("DOUT", "m2", (1.68, 0, 1.82, 0.5)),
                                   ("WAB", "m2", (1.0, 3.5, 1.1, 4)), ("WA", "m2", (1.3, 3.5, 1.44, 4)),
                                   ("SO", "m2", (1.6, 3.5, 1.74, 4)), ("VDD", "m1", (0, 3.52, 2, 4)),
                                   ("VSS", "m1", (0, 0, 2, 0.48))],
                  wldriver=[("WLIN_B", "m3", (0, 3.0, 0.5, 3.3)), ("WL", "m3", (2.5, 0.9, 3.0, 1.2)),
                            ("VDDB", "m2", (0.2, 0, 0.34, 5)), ("VSS", "m1", (0, -0.16, 3, 0.16))])


def write_array_leaf(folder, name):
    write_leaf(folder, name, 3.0 if name == "wldriver" else WIDTH, heights=ARRAY_HEIGHTS, pins=ARRAY_PINS)


@pytest.fixture
def array_kit(kit):
    for name in ("coldriver", "wldriver"):
        write_array_leaf(kit[0], name)
    return kit


def test_two_by_two_array_placed_by_boundary(array_kit):
    array_layout = tiler.tile("tile", 2, 2, *array_kit, word=2)
    # column drivers 4 um at the foot, then sense 3, pre-discharge 2 and header 10 um, so
    # the rows start 19 um up, and each word-line driver (3 um wide) takes its row's
    # orientation left of column 0; below the column drivers the channel holds six lines
    # 0.8 um apart and reaches 6.5 pitches (5.2 um) down, and the whole array is moved
    # by (3, 5.2) to put its lower left corner at the origin
    expected = {
        "xcoldriver0": (0, 0, False), "xsense0": (0, 4, False), "xpredischarge0": (0, 7, False),
        "xheader0": (0, 9, False), "xcoldriver1": (2, 0, False), "xsense1": (2, 4, False),
        "xpredischarge1": (2, 7, False), "xheader1": (2, 9, False),
        "xr0c0": (0, 24, True), "xr0c1": (2, 24, True), "xr1c0": (0, 24, False), "xr1c1": (2, 24, False),
        "xwldriver0": (-3, 24, True), "xwldriver1": (-3, 24, False)}
    found = origins(array_layout)
    assert set(found) == set(expected)
    for name, (x, y, mirrored) in expected.items():
        assert found[name] == (pytest.approx(x + 3), pytest.approx(y + 5.2), mirrored)
    assert array_layout.boundary.left == 0 and array_layout.boundary.bottom == pytest.approx(0)


def test_array_channel_and_ports(array_kit):
    array_layout = tiler.tile("tile", 2, 2, *array_kit, word=2)
    ports = array_layout.ports
    assert sorted(ports) == sorted(["WLIN_B0", "WLIN_B1", "CSB0", "CSB1", "CS0", "WE", "PD", "DIN0", "DIN1",
                                    "DOUT0", "DOUT1", "VDDA", "VDD", "VDDB", "VSS"])
    # lines from the top: WE, CS0, DIN0, DIN1, DOUT0, DOUT1, 0.8 um apart, from the drivers'
    # left edge, in the coordinates before the move by (3, 5.2)
    moved = {net: box.moved(-3, -5.2) for net, (_, box) in ports.items()}
    assert moved["WE"] == db.DBox(-3, -1.0, 2 + 0.98 + 0.2, -0.6)
    assert moved["DIN1"] == db.DBox(-3, -3.4, 2 + 1.4 + 0.2, -3.0)
    assert moved["DOUT0"] == db.DBox(-3, -4.2, 1.75 + 0.2, -3.8)
    # CSB reaches the foot of the channel, 6.5 line pitches down
    assert moved["CSB1"] == db.DBox(2.14, -5.2, 2.28, -4.7)
    assert moved["WLIN_B0"] == db.DBox(-3, 20.7, -2.5, 21.0)
    assert array_layout.top.dbbox().inside(array_layout.boundary)


def test_customers_array_compiles(capsys, array_kit, tmp_path):
    schematics = tmp_path / "cells"
    schematics.mkdir()
    for name in ("bitcell", "coldriver", "wldriver", *PERIPHERY):
        (schematics / f"{name}.spice").write_text((CASES / f"leaf_{name}.spice").read_text())
    out = tmp_path / "col16x16"
    assert main(compile_args(array_kit, out, "--rows", "16", "--cols", "16", "--schematics", str(schematics))) == 0
    names = sorted(path.name for path in out.iterdir())
    assert "sram_16x16.gds" in names and "sram_16x16.lef" in names and "sram_16x16.v" in names
    assert {"coldriver.lef", "wldriver.lef", "coldriver.v", "wldriver.v"} <= set(names)
    text = (out / "sram_16x16.spice").read_text()
    assert sum(line.startswith("xr") for line in text.splitlines()) == 256
    pins = [line.split()[1] for line in (out / "sram_16x16.lef").read_text().splitlines() if line.startswith("  PIN ")]
    assert len(pins) == 16 + 16 + 4 + 2 + 4 + 4 + 4


def test_array_lef_marks_its_supplies_and_the_floating_read_data(capsys, array_kit, tmp_path):
    schematics = tmp_path / "cells"
    schematics.mkdir()
    for name in ("bitcell", "coldriver", "wldriver", *PERIPHERY):
        (schematics / f"{name}.spice").write_text((CASES / f"leaf_{name}.spice").read_text())
    out = tmp_path / "arr"
    assert main(compile_args(array_kit, out, "--rows", "2", "--cols", "2", "--schematics", str(schematics))) == 0
    text = (out / "sram_2x2.lef").read_text()
    assert "  PIN VDDB\n    DIRECTION INOUT ;\n    USE POWER ;" in text
    assert "  PIN DOUT0\n    DIRECTION OUTPUT TRISTATE ;\n    USE SIGNAL ;" in text
