import re
import shutil
import subprocess
from pathlib import Path

import pytest

from orogate.kit import ROOT
from orogate.layout.verilog import LEAVES, column_model, leaf_model
from orogate.netlist import NetlistError, ports, read_leaf

CASES = Path(__file__).parent / "cases"
HEADER = re.compile(r"^module\s+(\w+)\s*\(([^)]*)\);", re.M)
DECLARATION = re.compile(r"^\s*(input|output|inout)\s+([^;]+);", re.M)


def header(text):
    match = HEADER.search(text)
    assert match, "no module header"
    return match.group(1), [port.strip() for port in match.group(2).split(",")]


def directions(text):
    found = {}
    for direction, names in DECLARATION.findall(text):
        for name in names.split(","):
            found[name.strip()] = direction
    return found


def simulate(tmp_path, testbench, models, defines=()):
    """Compile the testbench with the models under iverilog and return the lines it prints."""
    compiler, runner = shutil.which("iverilog"), shutil.which("vvp")
    if not compiler or not runner:
        pytest.fail("iverilog and vvp must be installed to run the Verilog models")
    sources = []
    for name, text in models.items():
        sources.append(tmp_path / f"{name}.v")
        sources[-1].write_text(text)
    binary = tmp_path / "bench.vvp"
    compiled = subprocess.run([compiler, "-g2005", "-Wall", *[f"-D{name}" for name in defines], "-o", str(binary),
                               str(CASES / testbench), *map(str, sources)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0 and "warning" not in compiled.stderr.lower(), compiled.stdout + compiled.stderr
    run = subprocess.run([runner, "-n", str(binary)], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return [line for line in run.stdout.splitlines() if "$finish" not in line]


def column_expected(first, second):
    lines = ["rest 1"]
    for value in (1, 0):
        lines += [f"write {first} 1", f"write {second} 1"]
        for label in ("written", "held", "cleared"):
            lines += [f"{label} {first} {value}", f"{label} {second} {1 - value}"]

    # access with CSB high, two rows, a floating write and WA with WAB
    lines += [f"idle {first} x", f"after {first} x", f"after {second} 1"]
    lines += [f"write {first} 1", f"write {second} 1", f"double {first} x", f"after {first} x", f"after {second} x"]
    lines += [f"write {first} 1", f"write {second} 1", f"floating {first} x", f"after {first} x",
              f"after {second} 1"]
    lines += [f"write {first} 1", f"write {second} 1", "crossed x", f"after {first} x", f"after {second} x"]

    # a read after a read with no pre-discharge between
    lines += [f"write {first} 1", f"write {second} 1", f"kept {first} 0", f"stale {second} x", f"after {first} 0",
              f"after {second} x"]

    # supplies and PD at x
    lines += ["pd x", f"write {first} 1", "vdd x", "rest 1", f"after {first} 1", "vdda x", f"after {first} x"]
    return lines


@pytest.mark.parametrize("rows, defines, first, second", [(32, ["ROWS32"], 3, 30), (2, [], 0, 1)])
def test_column_reads_and_writes(tmp_path, rows, defines, first, second):
    name = f"sram_{rows}x1"
    printed = simulate(tmp_path, "verilog_column.v", {name: column_model(name, rows)}, defines)
    assert printed == column_expected(first, second)


def test_leaves_on_one_bitline(tmp_path):
    printed = simulate(tmp_path, "verilog_leaves.v", {cell: leaf_model(cell) for cell in LEAVES})
    assert printed == ["rest 1", "write 1", "read 1", "write 1", "read 0", "idle x", "read x",
                       "write 1", "vdd x", "pd x", "rail 1", "rail x", "rail x", "read x",
                       "write 1", "bitline x", "read x", "write 1", "read 1", "read x"]


@pytest.mark.parametrize("cell", LEAVES)
def test_leaf_ports_are_those_of_the_schematic(cell):
    text = leaf_model(cell)
    name, named = header(text)
    assert name == cell
    assert named == list(read_leaf(ROOT / "cells" / f"{cell}.spice", cell).ports)
    declared = directions(text)
    assert list(declared) != [] and sorted(declared) == sorted(named)
    for supply in {"VC", "VDDA", "VDD", "VSS"} & set(named):
        assert declared[supply] == "inout"


def test_leaf_follows_a_reordered_schematic(tmp_path):
    schematic = tmp_path / "predischarge.spice"
    schematic.write_text(".subckt predischarge VSS BLB PD\nXMN1 BLB PD VSS VSS nfet\n.ends\n")
    assert header(leaf_model("predischarge", schematic))[1] == ["VSS", "BLB", "PD"]


@pytest.mark.parametrize("subckt", [".subckt sense BLB SO VDD VSS EN", ".subckt sense BLB SO VSS",
                                    ".subckt sense BLB SO VDD VDD"])
def test_leaf_with_other_ports_fails(tmp_path, subckt):
    schematic = tmp_path / "sense.spice"
    schematic.write_text(f"{subckt}\nXMN1 SO BLB VSS VSS nfet\n.ends\n")
    with pytest.raises(NetlistError):
        leaf_model("sense", schematic)


def test_leaf_without_schematic_fails(tmp_path):
    with pytest.raises(NetlistError):
        leaf_model("bitcell", tmp_path / "bitcell.spice")


def test_unknown_leaf_fails():
    with pytest.raises(ValueError):
        leaf_model("decoder")


@pytest.mark.parametrize("rows", [1, 2, 32])
def test_column_ports_are_those_of_the_netlist(rows):
    text = column_model(f"sram_{rows}x1", rows)
    assert header(text) == (f"sram_{rows}x1", ports(rows, 1))
    declared = directions(text)
    assert declared["SO0"] == "output"
    assert [name for name, direction in declared.items() if direction == "inout"] == ["VDDA", "VDD", "VSS"]


@pytest.mark.parametrize("rows", [0, 33, -1, 2.0, True, "32"])
def test_column_rows_out_of_range_fail(rows):
    with pytest.raises(ValueError):
        column_model("sram_column", rows)


@pytest.mark.parametrize("name", ["", "2sram", "sram 32x1", "sram-32x1"])
def test_column_name_must_be_an_identifier(name):
    with pytest.raises(ValueError):
        column_model(name, 32)


def test_every_text_says_where_it_came_from():
    texts = [leaf_model(cell) for cell in LEAVES] + [column_model("sram_32x1", 32)]
    for text in texts:
        first = text.splitlines()[0]
        assert first.startswith("//") and "generated by orogate compile" in first


def test_models_pass_verilator_lint(tmp_path):
    verilator = shutil.which("verilator")
    if not verilator:
        pytest.skip("verilator is not installed, so the models are not linted")
    models = {cell: leaf_model(cell) for cell in LEAVES}
    models.update({f"sram_{rows}x1": column_model(f"sram_{rows}x1", rows) for rows in (1, 2, 32)})
    for name, text in models.items():
        source = tmp_path / f"{name}.v"
        source.write_text(text)
        lint = subprocess.run([verilator, "--lint-only", "-Wall", str(source)], capture_output=True, text=True,
                              cwd=tmp_path)
        assert lint.returncode == 0, f"{name}: {lint.stdout}{lint.stderr}"
