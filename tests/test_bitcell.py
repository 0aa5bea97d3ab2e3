import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
CASES = Path(__file__).parent / "cases"

# the device table of the architecture: drain, gate, source, body, model
DEVICES = {
    "XMP1": ("Q", "QB", "VC", "VDDA", "sky130_fd_pr__pfet_01v8_hvt"),
    "XMP2": ("QB", "Q", "VC", "VDDA", "sky130_fd_pr__pfet_01v8_hvt"),
    "XMN3": ("X", "WAB", "Q", "VSS", "sky130_fd_pr__nfet_01v8_lvt"),
    "XMN4": ("X", "WA", "QB", "VSS", "sky130_fd_pr__nfet_01v8_lvt"),
    "XMN5": ("BLB", "WL", "X", "VSS", "sky130_fd_pr__nfet_01v8_lvt"),
    "XMN6": ("Q", "QB", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"),
}
SIZE_NAMES = {"XMP1": ("wp", "lp1"), "XMP2": ("wp", "lp2"), "XMN3": ("wn", "ln"),
              "XMN4": ("wn", "ln"), "XMN5": ("wn", "ln"), "XMN6": ("wf", "lf")}


def tcl(tmp_path, body, sizes=None):
    """Run body after cells/draw.tcl in plain tclsh and return what it prints."""
    script = tmp_path / "run.tcl"
    script.write_text(f"source {{{CELLS / 'draw.tcl'}}}\n{body}\n")
    env = dict(os.environ)
    env.pop("OROGATE_BITCELL_SIZES", None)
    if sizes is not None:
        env["OROGATE_BITCELL_SIZES"] = sizes
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True, env=env, cwd=tmp_path)
    if result.returncode != 0:
        raise RuntimeError(result.stderr.strip())
    return result.stdout.strip()


def sizing_lines():
    """The lines of cells/bitcell.tcl that read and check the sizes."""
    lines = (CELLS / "bitcell.tcl").read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("set sizes [read_sizes"))
    return "\n".join(lines[start:lines.index("dict with sizes {}")])


def read_sizes(tmp_path, sizes=None):
    text = tcl(tmp_path, f"{sizing_lines()}\nputs $sizes", sizes)
    words = text.split()
    return dict(zip(words[0::2], map(float, words[1::2])))


def test_sizes_without_override_are_the_defaults(tmp_path):
    assert read_sizes(tmp_path) == {"wp": 1.0, "lp1": 0.5, "lp2": 0.35, "wn": 0.42, "ln": 0.15,
                                    "wf": 0.42, "lf": 0.15}


@pytest.mark.parametrize("override, lengths", [("lp1 0.15 lp2 0.5", (0.15, 0.5)),
                                               ("lp2 0.15 lp1 0.5", (0.5, 0.15))])
def test_override_changes_only_the_sizes_named(tmp_path, override, lengths):
    sizes = read_sizes(tmp_path, f"wp 3.0 {override}")
    assert (sizes["lp1"], sizes["lp2"]) == lengths
    assert (sizes["wp"], sizes["ln"], sizes["wf"]) == (3.0, 0.15, 0.42)


def test_shared_length_of_the_former_drawing_fails(tmp_path):
    with pytest.raises(RuntimeError, match="names no size lp "):
        read_sizes(tmp_path, "wp 1.0 lp 0.35")


@pytest.mark.parametrize("override", ["lp1 0.145", "lp1 0.505", "lp2 0.145", "lp2 0.505", "lp2 0.3025"])
def test_pmos_length_past_a_limit_or_off_grid_fails(tmp_path, override):
    name = override.split()[0]
    with pytest.raises(RuntimeError, match=f"^{name} = "):
        read_sizes(tmp_path, override)


@pytest.mark.parametrize("garbled", ["wp", "wp 1.5 lp", "wz 1.0", "wp 1.5um", "wp {}"])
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


def test_shapes_are_read_back(tmp_path):
    text = tcl(tmp_path, f"set shapes [read_shapes {{{CASES / 'shapes_two_pins.tcl'}}}]\n"
                         "puts [dict get $shapes boundary]\nputs [llength [dict get $shapes pins]]")
    assert text.split("\n") == ["0.000 0.000 1.950 4.730", "2"]


@pytest.mark.parametrize("name", ["shapes_without_pins.tcl", "no_such_shapes.tcl"])
def test_shapes_without_pins_or_file_fail(tmp_path, name):
    with pytest.raises(RuntimeError):
        tcl(tmp_path, f"read_shapes {{{CASES / name}}}")


def schematic_devices(path):
    devices = {}
    for line in path.read_text().splitlines():
        if line.startswith("X"):
            name, drain, gate, source, body, model, *params = line.split()
            devices[name] = ((drain, gate, source, body, model),
                             dict(param.split("=") for param in params))
    return devices


def test_hand_written_schematic_follows_the_device_table():
    devices = schematic_devices(CELLS / "bitcell.spice")
    assert {name: terminals for name, (terminals, _) in devices.items()} == DEVICES
    assert ".subckt bitcell BLB WL WA WAB VC VDDA VSS" in (CELLS / "bitcell.spice").read_text()


def test_hand_written_schematic_has_the_drawing_defaults():
    match = re.search(r"read_sizes \{([^}]*)\} OROGATE_BITCELL_SIZES", (CELLS / "bitcell.tcl").read_text())
    words = match.group(1).split()
    defaults = dict(zip(words[0::2], map(float, words[1::2])))
    for name, (_, params) in schematic_devices(CELLS / "bitcell.spice").items():
        width, length = SIZE_NAMES[name]
        assert (float(params["w"]), float(params["l"])) == (defaults[width], defaults[length]), name


def test_sized_schematic_carries_both_pmos_lengths(tmp_path):
    lines = (CELLS / "bitcell.tcl").read_text().splitlines()
    start = lines.index("set out [open sized.spice w]")
    writer = "\n".join(lines[start:lines.index("close $out", start) + 1])
    tcl(tmp_path, f"{sizing_lines()}\ndict with sizes {{}}\n{writer}", "lp1 0.45 lp2 0.2")
    devices = schematic_devices(tmp_path / "sized.spice")
    assert {name: terminals for name, (terminals, _) in devices.items()} == DEVICES
    assert (devices["XMP1"][1]["l"], devices["XMP2"][1]["l"]) == ("0.45", "0.2")
    assert (devices["XMP1"][1]["w"], devices["XMP2"][1]["w"]) == ("1.0", "1.0")


def test_tile_schematic_repeats_the_bitcell():
    lines = [line.split() for line in (CELLS / "bitcell_2x2.spice").read_text().splitlines()
             if line.startswith("x")]
    assert [line[0] for line in lines] == ["xr0c0", "xr0c1", "xr1c0", "xr1c1"]
    for name, *nets, cell in lines:
        row, column = name[2], name[4]
        assert cell == "bitcell"
        assert nets == [f"BLB{column}", f"WL{row}", f"WA{column}", f"WAB{column}", f"VC{column}", "VDDA", "VSS"]
