import re
from pathlib import Path

import pytest

from orogate.cli import main
from orogate.kit import ROOT, KitError
from orogate.netlist import (NetlistError, array, bitcell_schematic, bitcell_sizes, device, header_fingers,
                             header_schematic, instances, parse_leaf, ports, predischarge_schematic, read_leaf)

CASES = Path(__file__).parent / "cases"


def leaves():
    return {cell: read_leaf(CASES / f"leaf_{cell}.spice", cell)
            for cell in ("bitcell", "header", "predischarge", "sense")}


def test_leaf_ports_in_order_across_continuation_lines():
    leaf = parse_leaf(".subckt cell A B\n+ C D\nM1 A B C D nmos\n.ends\n", "cell")
    assert leaf.ports == ("A", "B", "C", "D")


@pytest.mark.parametrize("text", ["* nothing here\n", ".subckt other A B\n.ends\n"])
def test_leaf_without_the_subcircuit_fails(text):
    with pytest.raises(NetlistError):
        parse_leaf(text, "cell")


def test_leaf_without_ends_fails():
    with pytest.raises(NetlistError):
        parse_leaf(".subckt cell A B\nM1 A B 0 0 nmos\n", "cell")


def test_missing_leaf_file_fails(tmp_path):
    with pytest.raises(NetlistError):
        read_leaf(tmp_path / "bitcell.spice", "bitcell")


def test_instance_names_and_mirroring():
    placed = instances(4, 2)
    names = [instance.name for instance in placed]
    assert names[:3] == ["xr0c0", "xr0c1", "xr1c0"]
    assert names[-6:] == ["xsense0", "xpredischarge0", "xheader0", "xsense1", "xpredischarge1", "xheader1"]
    mirrored = {instance.row: instance.mirrored for instance in placed if instance.cell == "bitcell"}
    assert mirrored == {0: True, 1: False, 2: True, 3: False}
    levels = {instance.name: instance.level for instance in placed}
    assert [levels[name] for name in ("xsense1", "xpredischarge1", "xheader1", "xr0c1", "xr3c1")] == [0, 1, 2, 3, 6]


def test_row_zero_is_the_mirrored_row_of_the_tile():
    script = (ROOT / "cells" / "bitcell_2x2.tcl").read_text()
    assert re.search(r"if \{\$row == 0\} \{\s*getcell bitcell v", script)
    assert instances(2, 1)[0].mirrored


def test_bitcells_wired_as_in_the_tile():
    tile = [line for line in (ROOT / "cells" / "bitcell_2x2.spice").read_text().splitlines()
            if line.startswith("xr")]
    leaf = read_leaf(ROOT / "cells" / "bitcell.spice", "bitcell")
    others = leaves()
    text = array("tile", 2, 2, dict(others, bitcell=leaf))
    written = [line for line in text.splitlines() if line.startswith("xr")]
    assert sorted(written) == sorted(tile)


def test_column_netlist():
    text = array("sram_32x1", 32, 1, leaves())
    assert text.startswith("* sram_32x1")
    lines = text.splitlines()
    assert f".subckt sram_32x1 {' '.join(ports(32, 1))}" in lines
    assert sum(line.startswith("xr") for line in lines) == 32
    assert "xr31c0 BLB0 WL31 WA0 WAB0 VC0 VDDA VSS bitcell" in lines
    assert "xheader0 CSB0 VC0 VDDA VSS header" in lines
    assert "xpredischarge0 PD WAB0 BLB0 VSS predischarge" in lines
    assert "xsense0 BLB0 SO0 VDD VSS sense" in lines
    assert not re.search(r"\bm\s*=", text, re.I)
    assert lines[-1] == ".ends sram_32x1"


def test_ports_are_wired_by_name_not_position():
    swapped = parse_leaf(".subckt predischarge VSS BLB WAB PD\nX1 BLB PD VSS VSS nfet\n.ends\n",
                         "predischarge")
    parts = dict(leaves(), predischarge=swapped)
    assert "xpredischarge0 VSS BLB0 WAB0 PD predischarge" in array("col", 2, 1, parts).splitlines()


def test_a_leaf_port_the_array_does_not_know_fails():
    odd = parse_leaf(".subckt header CSB VC VDDA BODY\n.ends\n", "header")
    with pytest.raises(NetlistError):
        array("col", 2, 1, dict(leaves(), header=odd))


def test_a_leaf_without_a_wired_port_fails():
    short = parse_leaf(".subckt header CSB VC\n.ends\n", "header")
    with pytest.raises(NetlistError):
        array("col", 2, 1, dict(leaves(), header=short))


@pytest.mark.parametrize("cell", ["predischarge", "sense"])
def test_missing_leaf_fails(cell):
    parts = leaves()
    del parts[cell]
    with pytest.raises(NetlistError):
        array("col", 2, 1, parts)


def test_column_ports_in_order():
    assert ports(2, 1) == ["WL0", "WL1", "WA0", "WAB0", "CSB0", "SO0", "PD", "VDDA", "VDD", "VSS"]
    assert ports(1, 2)[1:9] == ["WA0", "WAB0", "CSB0", "SO0", "WA1", "WAB1", "CSB1", "SO1"]


@pytest.mark.parametrize("rows, columns", [(0, 1), (1, 0)])
def test_empty_array_fails(rows, columns):
    with pytest.raises(NetlistError):
        array("col", rows, columns, leaves())


def test_rail_resistance_chains_the_rows():
    lines = array("col", 3, 1, leaves(), rail_ohms=2.0).splitlines()
    assert "xr2c0 BLB0 WL2 WA0 WAB0 VC0_2 VDDA VSS bitcell" in lines
    assert "xheader0 CSB0 VC0 VDDA VSS header" in lines
    chain = [line for line in lines if line.startswith("rvc")]
    assert chain == ["rvcr0c0 VC0 VC0_0 2", "rvcr1c0 VC0_0 VC0_1 2", "rvcr2c0 VC0_1 VC0_2 2"]


@pytest.mark.parametrize("ohms", [0.0, -1.0])
def test_rail_resistance_must_be_positive(ohms):
    with pytest.raises(NetlistError):
        array("col", 2, 1, leaves(), rail_ohms=ohms)


def test_header_schematic_has_one_instance_per_finger():
    text = header_schematic(4, 2.0, 0.15, "pfethvt", 0.42, 2.0)
    assert text.startswith("* header pair of one column, generated by")
    fingers = [line for line in text.splitlines() if line.startswith("XMH")]
    assert fingers == [f"XMH{n} VC CSB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15" for n in range(1, 5)]
    assert "XMK VC VC VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2" in text
    assert not re.search(r"\bm\s*=", text, re.I)


def test_nmos_keeper_hangs_from_vdda_with_its_body_on_vss():
    text = header_schematic(6, 2.0, 0.15, "nfet", 0.42, 16.0)
    assert ".subckt header CSB VC VDDA VSS" in text
    assert "XMK VDDA VDDA VC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16" in text


def test_unknown_keeper_device_fails():
    with pytest.raises(NetlistError, match="unknown keeper device"):
        header_schematic(6, 2.0, 0.15, "nokit", 0.42, 16.0)


def test_header_without_fingers_fails():
    with pytest.raises(NetlistError):
        header_schematic(0, 2.0, 0.15, "pfethvt", 0.42, 2.0)


@pytest.mark.parametrize("cell", ["bitcell", "header", "predischarge", "sense"])
def test_committed_schematics_are_those_of_the_generator(capsys, cell):
    assert main(["netlist", cell]) == 0
    assert (ROOT / "cells" / f"{cell}.spice").read_text() == capsys.readouterr().out


def test_bitcell_schematic_follows_the_sizes_in_place():
    text = bitcell_schematic(bitcell_sizes(override="wp 3.0 lp1 0.45"))
    assert "XMP1 Q QB VC VDDA sky130_fd_pr__pfet_01v8_hvt w=3 l=0.45" in text
    assert f"XMP2 QB Q VC VDDA sky130_fd_pr__pfet_01v8_hvt w=3 l={bitcell_sizes()['lp2']:g}" in text


@pytest.mark.parametrize("override, problem", [("wp", "pairs"), ("wz 1.0", "no size wz"),
                                               ("wp 1.0um", "not a number"), ("wp -1", "positive")])
def test_garbled_sizes_in_place_fail(override, problem):
    with pytest.raises(KitError, match=problem):
        bitcell_sizes(override=override)


def test_estimated_junctions_follow_a_parameter():
    sizes = {"wp": "{wp}", "lp1": 0.5, "lp2": 0.35, "wn3": 0.42, "ln3": 0.15, "wn4": 0.42, "ln4": 0.15,
             "wn5": 0.42, "ln5": 0.15, "wf": 0.42, "lf": 0.15}
    text = bitcell_schematic(sizes, "cell", estimated=True)
    assert "XMP1 Q QB VC VDDA sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.5 ad={wp*0.29} as={wp*0.29} " \
           "pd={2*(wp+0.29)} ps={2*(wp+0.29)}" in text
    assert "XMN6 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42" in text


def test_a_device_outside_the_kit_fails():
    with pytest.raises(NetlistError):
        device("X1", "d", "g", "s", "b", "nokit_nfet", 1.0, 0.15)


def test_sizing_table_for_another_finger_fails(tmp_path):
    sizing = tmp_path / "sizing.toml"
    sizing.write_text("[header]\nfingers = 3\nfinger_width_um = 2.0\nlength_um = 0.15\n")
    with pytest.raises(KitError, match="run orogate size"):
        header_fingers(sizing)


@pytest.mark.parametrize("text", ["[header]\nfingers = 3\n", "[header\nfingers = 3\n"])
def test_garbled_sizing_table_fails(tmp_path, text):
    sizing = tmp_path / "sizing.toml"
    sizing.write_text(text)
    with pytest.raises(KitError):
        header_fingers(sizing)


def test_missing_sizing_table_fails(tmp_path):
    with pytest.raises(KitError):
        header_fingers(tmp_path / "sizing.toml")


def test_predischarge_cell_holds_both_devices():
    text = predischarge_schematic(2.0, 0.15, 2, 6.0, 6)
    assert ".subckt predischarge PD WAB BLB VSS" in text.splitlines()
    gates = [line.split()[2] for line in text.splitlines() if line.startswith("XMN")]
    assert gates == ["PD", "PD"] + ["WAB"] * 6
    assert all(line.endswith("w=1 l=0.15") for line in text.splitlines() if line.startswith("XMN"))


@pytest.mark.parametrize("hold_width, hold_fingers", [(6.0, 5), (6.0, 0), (3.0, 6), (6.0, -1)])
def test_hold_device_of_other_fingers_fails(hold_width, hold_fingers):
    with pytest.raises(NetlistError):
        predischarge_schematic(2.0, 0.15, 2, hold_width, hold_fingers)


@pytest.mark.parametrize("cell, text, problem", [
    ("header", "[header]\nfinger_width = 2.0\n", "finger_length"),
    ("predischarge", "[bitcell]\nwp = 1.0\n", "no [predischarge] table"),
    ("predischarge", "[predischarge]\nwidth = 2.0\nlength = 0.15\nfingers = 2\n", "hold_fingers"),
    ("predischarge", "[predischarge]\nwidth = 2.0\nlength = 0.15\nfingers = 2\nhold_fingers = 6\n", "hold_width"),
    ("bitcell", "[bitcell]\nwp = 1.0\nlp1 = 0.5\n", "no lp2"),
    ("bitcell", "[bitcell\n", "does not parse")])
def test_garbled_cell_sizes_fail(capsys, tmp_path, cell, text, problem):
    cells = tmp_path / "cells.toml"
    cells.write_text(text)
    assert main(["netlist", cell, "--cells", str(cells)]) == 2
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and problem in error[0]


def array_leaves():
    return dict(leaves(), **{cell: read_leaf(CASES / f"leaf_{cell}.spice", cell) for cell in ("coldriver", "wldriver")})


def test_array_ports_in_order():
    assert ports(2, 4, 2) == ["WLIN_B0", "WLIN_B1", "CSB0", "CSB1", "CSB2", "CSB3", "CS0", "CS1", "WE", "PD",
                              "DIN0", "DIN1", "DOUT0", "DOUT1", "VDDA", "VDD", "VDDB", "VSS"]


def test_array_drivers_are_wired_by_word_and_bit():
    lines = array("arr", 2, 4, array_leaves(), word=2).splitlines()
    assert f".subckt arr {' '.join(ports(2, 4, 2))}" in lines
    # column 3 is bit 1 of word 1
    assert "xcoldriver3 CS1 WE DIN1 SO3 DOUT1 WA3 WAB3 VDD VSS coldriver" in lines
    assert "xcoldriver0 CS0 WE DIN0 SO0 DOUT0 WA0 WAB0 VDD VSS coldriver" in lines
    assert "xwldriver1 WLIN_B1 WL1 VDDB VSS wldriver" in lines
    assert "xr1c3 BLB3 WL1 WA3 WAB3 VC3 VDDA VSS bitcell" in lines
    assert sum(line.startswith("xwldriver") for line in lines) == 2
    assert sum(line.startswith("xcoldriver") for line in lines) == 4


@pytest.mark.parametrize("word", [0, 3])
def test_word_that_does_not_divide_fails(word):
    with pytest.raises(NetlistError, match="does not divide"):
        array("arr", 2, 4, array_leaves(), word=word)


def test_array_without_driver_leaves_fails():
    with pytest.raises(NetlistError, match="no coldriver leaf"):
        array("arr", 2, 4, leaves(), word=2)
