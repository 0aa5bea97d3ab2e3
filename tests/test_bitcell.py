import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
CASES = Path(__file__).parent / "cases"
DESIGN = ROOT / "design"

# the device table of the architecture: drain, gate, source, body, model
DEVICES = {
    "XMP1": ("Q", "QB", "VC", "VDDA", "sky130_fd_pr__pfet_01v8_hvt"),
    "XMP2": ("QB", "Q", "VC", "VDDA", "sky130_fd_pr__pfet_01v8_hvt"),
    "XMN3": ("X", "WAB", "Q", "VSS", "sky130_fd_pr__nfet_01v8_lvt"),
    "XMN4": ("X", "WA", "QB", "VSS", "sky130_fd_pr__nfet_01v8_lvt"),
    "XMN5": ("BLB", "WL", "X", "VSS", "sky130_fd_pr__nfet_01v8_lvt"),
    "XMN6": ("Q", "QB", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"),
}
SIZE_NAMES = {"XMP1": ("wp", "lp1"), "XMP2": ("wp", "lp2"), "XMN3": ("wn3", "ln3"),
              "XMN4": ("wn4", "ln4"), "XMN5": ("wn5", "ln5"), "XMN6": ("wf", "lf")}
# the drawn range of each size in um
RANGES = {"wp": (0.84, 3.0), "lp1": (0.15, 0.75), "lp2": (0.15, 0.75), "wn3": (0.42, 1.68), "ln3": (0.15, 0.3),
          "wn4": (0.42, 1.68), "ln4": (0.15, 0.3), "wn5": (0.42, 1.68), "ln5": (0.15, 0.3), "wf": (0.42, 1.26),
          "lf": (0.15, 0.5)}
# a bitcell table unlike that of design/cells.toml
OTHER = {"wp": 2.0, "lp1": 0.45, "lp2": 0.2, "wn3": 0.84, "ln3": 0.2, "wn4": 1.26, "ln4": 0.25, "wn5": 0.63,
         "ln5": 0.18, "wf": 0.84, "lf": 0.2}
VARIABLES = ("OROGATE_BITCELL_SIZES", "OROGATE_CELLS", "OROGATE_SIZING")


def tcl(tmp_path, body, sizes=None, cells=None, sizing=None):
    """Run body after cells/draw.tcl in plain tclsh and return what it prints."""
    script = tmp_path / "run.tcl"
    script.write_text(f"source {{{CELLS / 'draw.tcl'}}}\n{body}\n")
    env = {name: value for name, value in os.environ.items() if name not in VARIABLES}
    for name, value in zip(VARIABLES, (sizes, cells, sizing)):
        if value is not None:
            env[name] = str(value)
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True, env=env, cwd=tmp_path)
    if result.returncode != 0:
        raise RuntimeError(result.stderr.strip())
    return result.stdout.strip()


def table(path, name):
    with open(path, "rb") as file:
        return tomllib.load(file)[name]


def cells_file(tmp_path, sizes):
    """A cells file whose [bitcell] table holds sizes."""
    path = tmp_path / "cells.toml"
    path.write_text("[bitcell]\n" + "".join(f"{name} = {value}\n" for name, value in sizes.items()))
    return path


def sizing_lines():
    """The lines of cells/bitcell.tcl that read and check the sizes."""
    lines = (CELLS / "bitcell.tcl").read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("set sizes [read_sizes"))
    return "\n".join(lines[start:lines.index("dict with sizes {}")])


def read_sizes(tmp_path, sizes=None, cells=None):
    text = tcl(tmp_path, f"{sizing_lines()}\nputs $sizes", sizes, cells)
    words = text.split()
    return dict(zip(words[0::2], map(float, words[1::2])))


def preamble(cell):
    """The lines of cells/<cell>.tcl after it sources draw.tcl and before it begins the cell."""
    lines = (CELLS / f"{cell}.tcl").read_text().splitlines()
    assert lines[0] == "source [file join [file dirname [info script]] draw.tcl]"
    return "\n".join(lines[1:lines.index(f"begin_cell {cell}")])


def header_sizes(tmp_path, cells=None):
    names = ("header_width", "header_length", "keeper_device", "keeper_width", "keeper_length", "header_fingers")
    text = tcl(tmp_path, f"{preamble('header')}\nputs [list {' '.join('$' + name for name in names)}]",
               cells=cells, sizing=DESIGN / "sizing.toml")
    return dict(zip(names, text.split()))


def test_sizes_without_override_are_those_of_cells_toml(tmp_path):
    assert read_sizes(tmp_path) == table(DESIGN / "cells.toml", "bitcell")


def test_sizes_of_cells_toml_are_the_drawn_sizes():
    assert set(table(DESIGN / "cells.toml", "bitcell")) == set(RANGES)


def test_cells_file_of_the_environment_is_used(tmp_path):
    sizes = read_sizes(tmp_path, cells=cells_file(tmp_path, OTHER))
    assert sizes == OTHER
    assert sizes != table(DESIGN / "cells.toml", "bitcell")


def test_override_applies_over_the_cells_file(tmp_path):
    sizes = read_sizes(tmp_path, "lp1 0.3 wn5 1.05", cells_file(tmp_path, OTHER))
    assert sizes == {**OTHER, "lp1": 0.3, "wn5": 1.05}


@pytest.mark.parametrize("name", RANGES)
def test_cells_file_without_a_size_fails_naming_it(tmp_path, name):
    path = cells_file(tmp_path, {key: value for key, value in OTHER.items() if key != name})
    with pytest.raises(RuntimeError, match=rf"{re.escape(str(path))} has no {name} in its \[bitcell\] table"):
        read_sizes(tmp_path, cells=path)


def test_cells_file_of_the_former_switch_sizes_fails(tmp_path):
    former = {"wp": 1.0, "lp1": 0.5, "lp2": 0.35, "wn": 0.42, "ln": 0.15, "wf": 0.42, "lf": 0.15}
    with pytest.raises(RuntimeError, match=r"has no wn3 in its \[bitcell\] table"):
        read_sizes(tmp_path, cells=cells_file(tmp_path, former))


@pytest.mark.parametrize("name, message", [
    ("draw_missing_table.toml", r"has no \[bitcell\] table"),
    ("draw_garbled_value.toml", r"line 2 in its \[bitcell\] table is not a key set to a number, string or array: "
                                r"wp = 1\.0um"),
    ("draw_string_size.toml", r"sets wp in its \[bitcell\] table to a string, not a number"),
    ("draw_repeated_key.toml", r"sets wp twice in its \[bitcell\] table"),
    ("draw_no_such_file.toml", r"^cannot read .*: no such file or directory"),
])
def test_unusable_cells_file_fails_naming_it(tmp_path, name, message):
    with pytest.raises(RuntimeError, match=message) as error:
        read_sizes(tmp_path, cells=CASES / name)
    assert str(CASES / name) in str(error.value)


def test_header_sizes_are_those_of_cells_toml_and_sizing_toml(tmp_path):
    cells = table(DESIGN / "cells.toml", "header")
    sizing = table(DESIGN / "sizing.toml", "header")
    sizes = header_sizes(tmp_path)
    assert sizes["keeper_device"] == cells["keeper_device"]
    assert int(sizes["header_fingers"]) == sizing["fingers"]
    assert ([float(sizes[name]) for name in ("header_width", "header_length", "keeper_width", "keeper_length")]
            == [cells[name] for name in ("finger_width", "finger_length", "keeper_width", "keeper_length")])


def test_header_keeper_of_another_cells_file_is_used(tmp_path):
    sizes = header_sizes(tmp_path, CASES / "draw_cells.toml")
    assert (sizes["keeper_device"], sizes["keeper_width"], sizes["keeper_length"]) == ("nfet", "0.42", "8.0")


@pytest.mark.parametrize("device", ["pfethvt", "pfet"])
def test_header_with_a_pmos_keeper_fails(tmp_path, device):
    text = (CASES / "draw_cells.toml").read_text().replace('keeper_device = "nfet"', f'keeper_device = "{device}"')
    path = tmp_path / "cells.toml"
    path.write_text(text)
    with pytest.raises(RuntimeError, match=f"gives the keeper the device {device}; the header draws only"):
        header_sizes(tmp_path, path)


def test_header_finger_unlike_that_of_the_sizing_table_fails(tmp_path):
    with pytest.raises(RuntimeError, match="was made for another header finger than 2.0/0.15"):
        header_sizes(tmp_path, CASES / "draw_other_finger.toml")


def predischarge_sizes(tmp_path, cells):
    text = tcl(tmp_path, f"{preamble('predischarge')}\n"
                         "puts \"$predischarge_width $predischarge_length $predischarge_fingers\"", cells=cells)
    width, length, fingers = text.split()
    return float(width), float(length), int(fingers)


@pytest.mark.parametrize("cells", [DESIGN / "cells.toml", CASES / "draw_cells.toml"])
def test_predischarge_sizes_are_those_of_the_cells_file(tmp_path, cells):
    device = table(cells, "predischarge")
    assert predischarge_sizes(tmp_path, cells) == (device["width"], device["length"], device.get("fingers", 1))


@pytest.mark.parametrize("entries, message", [
    ("fingers = 0", "gives the pre-discharge device 0 fingers"),
    ("fingers = 1.5", "gives the pre-discharge device 1.5 fingers"),
    ('fingers = "two"', "sets fingers in its \\[predischarge\\] table to a string"),
    ("fingers = 3", "finger = 0.666.* is off the 5 nm grid"),
    ("fingers = 2\nhold_width = 5.0\nhold_fingers = 6", "fingers of 0.833.* not 1.0 um"),
    ("fingers = 2\nhold_width = 6.0\nhold_fingers = 0", "hold device 0 fingers"),
    ("fingers = 2\nhold_width = 6.0", "hold_fingers")])
def test_predischarge_fingers_unusable_fail(tmp_path, entries, message):
    path = tmp_path / "cells.toml"
    path.write_text(f"[predischarge]\nwidth = 2.0\nlength = 0.15\n{entries}\n")
    with pytest.raises(RuntimeError, match=message):
        predischarge_sizes(tmp_path, path)


@pytest.mark.parametrize("override, lengths", [("lp1 0.15 lp2 0.75", (0.15, 0.75)),
                                               ("lp2 0.15 lp1 0.75", (0.75, 0.15))])
def test_override_changes_only_the_sizes_named(tmp_path, override, lengths):
    sizes = read_sizes(tmp_path, f"wp 3.0 wn4 0.84 ln4 0.2 {override}")
    defaults = table(DESIGN / "cells.toml", "bitcell")
    assert (sizes["lp1"], sizes["lp2"]) == lengths
    assert (sizes["wp"], sizes["wn4"], sizes["ln4"]) == (3.0, 0.84, 0.2)
    others = set(RANGES) - {"wp", "lp1", "lp2", "wn4", "ln4"}
    assert {name: sizes[name] for name in others} == {name: defaults[name] for name in others}


@pytest.mark.parametrize("override", ["wp 1.0 lp 0.35", "wn 0.84", "ln 0.2"])
def test_shared_size_of_the_former_drawing_fails(tmp_path, override):
    name = override.split()[-2]
    with pytest.raises(RuntimeError, match=f"names no size {name} "):
        read_sizes(tmp_path, override)


@pytest.mark.parametrize("end", [0, 1])
def test_every_size_at_a_limit_is_drawn(tmp_path, end):
    override = " ".join(f"{name} {limits[end]}" for name, limits in RANGES.items())
    assert read_sizes(tmp_path, override) == {name: limits[end] for name, limits in RANGES.items()}


@pytest.mark.parametrize("name", RANGES)
@pytest.mark.parametrize("where", ["below", "above", "off grid"])
def test_size_past_a_limit_or_off_grid_fails(tmp_path, name, where):
    low, high = RANGES[name]
    value = {"below": low - 0.005, "above": high + 0.005, "off grid": low + 0.0025}[where]
    with pytest.raises(RuntimeError, match=f"^{name} = "):
        read_sizes(tmp_path, f"{name} {value:.4f}")


@pytest.mark.parametrize("garbled", ["wp", "wp 1.5 lp", "wz 1.0", "wp 1.5um", "wp {}", "wn3 0.84 ln3"])
def test_garbled_override_fails(tmp_path, garbled):
    with pytest.raises(RuntimeError):
        read_sizes(tmp_path, garbled)


@pytest.mark.parametrize("value", ["0.84", "3.0"])
def test_width_at_either_limit_is_drawn(tmp_path, value):
    tcl(tmp_path, f"check_range {{wp {value}}} wp 0.84 3.0")


@pytest.mark.parametrize("value", ["0.835", "3.005", "1.502"])
def test_width_past_a_limit_or_off_grid_fails(tmp_path, value):
    with pytest.raises(RuntimeError):
        tcl(tmp_path, f"check_range {{wp {value}}} wp 0.84 3.0")


@pytest.mark.parametrize("value", ["0", "-2.0", "2.003"])
def test_size_not_positive_or_off_grid_fails(tmp_path, value):
    with pytest.raises(RuntimeError, match=f"^width = {value} is"):
        tcl(tmp_path, f"check_grid {{width {value}}} width")


def test_shapes_are_read_back(tmp_path):
    text = tcl(tmp_path, f"set shapes [read_shapes {{{CASES / 'shapes_two_pins.tcl'}}}]\n"
                         "puts [dict get $shapes boundary]\nputs [llength [dict get $shapes pins]]")
    assert text.split("\n") == ["0.000 0.000 1.950 4.730", "2"]


@pytest.mark.parametrize("name", ["shapes_without_pins.tcl", "no_such_shapes.tcl"])
def test_shapes_without_pins_or_file_fail(tmp_path, name):
    with pytest.raises(RuntimeError):
        tcl(tmp_path, f"read_shapes {{{CASES / name}}}")


def test_column_tracks_are_read_from_the_left_edge(tmp_path):
    text = tcl(tmp_path, f"set tracks [column_tracks {{{CASES / 'shapes_offset.tcl'}}}]\n"
                         "foreach name {pitch BLB VC WAB WA WL VDDA} {puts [list $name [dict exists $tracks $name]]}\n"
                         "puts [dict get $tracks pitch]\nputs [dict get $tracks VC]")
    lines = text.split("\n")
    assert lines[:7] == ["pitch 1", "BLB 1", "VC 1", "WAB 1", "WA 1", "WL 0", "VDDA 0"]
    assert float(lines[7]) == pytest.approx(2.315)
    assert [float(value) for value in lines[8].split()] == pytest.approx([0.83, 1.13])


@pytest.mark.parametrize("name, missing", [("shapes_rail.tcl", "WAB"), ("shapes_two_pins.tcl", "VC")])
def test_column_tracks_without_a_track_fail_naming_it(tmp_path, name, missing):
    with pytest.raises(RuntimeError, match=f"has no metal 2 track {missing}\n"):
        tcl(tmp_path, f"column_tracks {{{CASES / name}}}")


def schematic_devices(path):
    devices = {}
    for line in path.read_text().splitlines():
        if line.startswith("X"):
            name, drain, gate, source, body, model, *params = line.split()
            devices[name] = ((drain, gate, source, body, model),
                             dict(param.split("=") for param in params))
    return devices


def test_schematic_follows_the_device_table():
    devices = schematic_devices(CELLS / "bitcell.spice")
    assert {name: terminals for name, (terminals, _) in devices.items()} == DEVICES
    assert ".subckt bitcell BLB WL WA WAB VC VDDA VSS" in (CELLS / "bitcell.spice").read_text()


def test_schematic_has_the_sizes_of_cells_toml():
    sizes = table(DESIGN / "cells.toml", "bitcell")
    for name, (_, params) in schematic_devices(CELLS / "bitcell.spice").items():
        width, length = SIZE_NAMES[name]
        assert (float(params["w"]), float(params["l"])) == (sizes[width], sizes[length]), name


def test_tile_schematic_repeats_the_bitcell():
    lines = [line.split() for line in (CELLS / "bitcell_2x2.spice").read_text().splitlines()
             if line.startswith("x")]
    assert [line[0] for line in lines] == ["xr0c0", "xr0c1", "xr1c0", "xr1c1"]
    for name, *nets, cell in lines:
        row, column = name[2], name[4]
        assert cell == "bitcell"
        assert nets == [f"BLB{column}", f"WL{row}", f"WA{column}", f"WAB{column}", f"VC{column}", "VDDA", "VSS"]
