import re
import shutil
import subprocess
from pathlib import Path

import pytest

from orogate.kit import ROOT, limit
from orogate.layout.verilog import LEAVES, array_model, column_model, leaf_model
from orogate.netlist import NetlistError, ports, read_leaf

CASES = Path(__file__).parent / "cases"
HEADER = re.compile(r"^module\s+(\w+)\s*\(([^)]*)\);", re.M)
DECLARATION = re.compile(r"^\s*(input|output|inout)\s+([^;]+);", re.M)
TIMING = ROOT / "benches" / "timing.inc"
COLUMN_LEAVES = ("bitcell", "header", "predischarge", "sense")
DRIVER_PORTS = {"wldriver": ["WLIN_B", "WL", "VDDB", "VSS"],
                "coldriver": ["CS", "WE", "DIN", "SO", "DOUT", "WA", "WAB", "VDD", "VSS"]}
# cells/wldriver.spice and cells/coldriver.spice are not written yet, so their ports come from here
DRIVER_FIXTURE = CASES / "verilog_drivers.spice"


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


def schematic_of(cell):
    drawn = ROOT / "cells" / f"{cell}.spice"
    return drawn if cell not in DRIVER_PORTS or drawn.is_file() else DRIVER_FIXTURE


def leaf(cell):
    return leaf_model(cell, schematic_of(cell))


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
    printed = simulate(tmp_path, "verilog_leaves.v", {cell: leaf_model(cell) for cell in COLUMN_LEAVES})
    assert printed == ["rest 1", "write 1", "read 1", "write 1", "read 0", "idle x", "read x",
                       "write 1", "vdd x", "pd x", "rail 1", "rail x", "rail x", "read x",
                       "write 1", "bitline x", "read x", "write 1", "read 1", "read x"]


CYCLE_READS = ["rest 1", "write 1", "read 1", "read 1", "write 1", "read 0", "read 0"]


def test_leaves_keep_their_bit_as_wa_falls(tmp_path):
    printed = simulate(tmp_path, "verilog_leaves.v", {cell: leaf_model(cell) for cell in COLUMN_LEAVES},
                       cycle_defines())
    assert printed == CYCLE_READS


def test_cycle_catches_hold_and_access_on_wires(tmp_path):
    # a deliberate test bug in a copy of the model: hold and access back on wires
    models = {cell: leaf_model(cell) for cell in COLUMN_LEAVES}
    lines = models["bitcell"].splitlines(keepends=True)
    moved = [line for line in lines if line.startswith(("    hold = ", "    access = "))]
    assert len(moved) == 2 and "  reg Q, hold, access;\n" in lines
    wires = "  reg Q;\n" + "".join(line.replace("    ", "  wire ", 1) for line in moved)
    models["bitcell"] = "".join(wires if line == "  reg Q, hold, access;\n" else line
                                for line in lines if line not in moved)
    printed = simulate(tmp_path, "verilog_leaves.v", models, cycle_defines())
    assert printed != CYCLE_READS


@pytest.mark.parametrize("folder", [None, "views/sram_16x16"])
def test_leaves_wired_as_a_column_keep_idle_rows(tmp_path, folder):
    models = {cell: (ROOT / folder / f"{cell}.v").read_text() if folder else leaf(cell) for cell in LEAVES}
    printed = simulate(tmp_path, "verilog_leaf_column.v", models, cycle_defines())
    assert printed == ["read 3 1", "read 3 0", "read 0 0", "read 1 1", "read 2 0"]


@pytest.mark.parametrize("cell", LEAVES)
def test_leaf_ports_are_those_of_the_schematic(cell):
    text = leaf(cell)
    name, named = header(text)
    assert name == cell
    assert named == list(read_leaf(schematic_of(cell), cell).ports)
    declared = directions(text)
    assert list(declared) != [] and sorted(declared) == sorted(named)
    for supply in {"VC", "VDDA", "VDD", "VDDB", "VSS"} & set(named):
        assert declared[supply] == "inout"


@pytest.mark.parametrize("cell", DRIVER_PORTS)
def test_driver_ports_are_in_the_planned_order(cell):
    assert list(read_leaf(DRIVER_FIXTURE, cell).ports) == DRIVER_PORTS[cell]
    assert header(leaf(cell))[1] == DRIVER_PORTS[cell]
    declared = directions(leaf(cell))
    assert [port for port in DRIVER_PORTS[cell] if declared[port] == "output"] == (
        ["WL"] if cell == "wldriver" else ["DOUT", "WA", "WAB"])


def test_driver_with_other_ports_fails(tmp_path):
    schematic = tmp_path / "coldriver.spice"
    schematic.write_text(".subckt coldriver CS WE DIN SO WA WAB VDD VSS\n.ends\n")
    with pytest.raises(NetlistError):
        leaf_model("coldriver", schematic)


def level(value):
    return value if value in "01" else "x"


def inverted(value):
    return {"0": "1", "1": "0"}.get(value, "x")


def both(first, second):
    if "0" in (first, second):
        return "0"
    return "1" if first == second == "1" else "x"


def either(first, second):
    if "1" in (first, second):
        return "1"
    return "0" if first == second == "0" else "x"


def drivers_expected():
    levels = "01xz"
    lines = [f"wldriver {line} {supply} {inverted(line) if supply == '1' else 'x'}"
             for line in levels for supply in levels]
    for cs in levels:
        for we in levels:
            for din in levels:
                for so in levels:
                    for vdd in "10":
                        if vdd == "0":
                            outputs = "xxx"
                        else:
                            wa = both(cs, either(inverted(we), din))
                            wab = both(both(cs, we), inverted(din))
                            dout = "z" if cs == "0" else level(so) if cs == "1" else "x"
                            outputs = wa + wab + dout
                        lines.append(f"coldriver {cs}{we}{din}{so} {vdd} {outputs}")
    return lines + ["ground x xxx"]


def test_drivers_over_every_level(tmp_path):
    printed = simulate(tmp_path, "verilog_drivers.v", {cell: leaf(cell) for cell in DRIVER_PORTS})
    assert printed == drivers_expected()


def test_leaf_follows_a_reordered_schematic(tmp_path):
    schematic = tmp_path / "predischarge.spice"
    schematic.write_text(".subckt predischarge VSS BLB WAB PD\nXMN1 BLB PD VSS VSS nfet\n.ends\n")
    assert header(leaf_model("predischarge", schematic))[1] == ["VSS", "BLB", "WAB", "PD"]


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
    texts = [leaf(cell) for cell in LEAVES] + [column_model("sram_32x1", 32), array_model("sram_16x16", 16, 16, 4)]
    for text in texts:
        first = text.splitlines()[0]
        assert first.startswith("//") and "generated by orogate compile" in first


def test_models_pass_verilator_lint(tmp_path):
    verilator = shutil.which("verilator")
    if not verilator:
        pytest.skip("verilator is not installed, so the models are not linted")
    models = {cell: leaf(cell) for cell in LEAVES}
    models.update({f"sram_{rows}x1": column_model(f"sram_{rows}x1", rows) for rows in (1, 2, 32)})
    for rows, columns, word in ARRAY_LIMITS:
        name = f"sram_{rows}x{columns}w{word}"
        models[name] = array_model(name, rows, columns, word)
    for name, text in models.items():
        source = tmp_path / f"{name}.v"
        source.write_text(text)
        lint = subprocess.run([verilator, "--lint-only", "-Wall", str(source)], capture_output=True, text=True,
                              cwd=tmp_path)
        assert lint.returncode == 0, f"{name}: {lint.stdout}{lint.stderr}"


# the access cycle

EDGES = {"tcycle": 10e-9, "tedge": 50e-12, "tlead": 1e-9, "twrite": 3e-9, "tread": 6.5e-9, "trecover": 0.5e-9,
         "trelease": 0.8e-9}
SCALE = {"": 1.0, "p": 1e-12, "n": 1e-9}
TIME = re.compile(r"([0-9]+(?:\.[0-9]+)?)([pn]?)\Z")
UNIT = 10e-12


def cycle():
    """The edges of benches/timing.inc in seconds, each given once by .param and once by .csparam."""
    times, copied = {}, []
    for line in TIMING.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == ".param":
            for field in fields[1:]:
                name, _, value = field.partition("=")
                match = TIME.match(value)
                assert match and name not in times, f"benches/timing.inc: {field}"
                times[name] = float(match.group(1)) * SCALE[match.group(2)]
        elif fields and fields[0] == ".csparam":
            name = fields[1].partition("=")[0]
            assert fields[1:] == [f"{name}={{{name}}}"], f"benches/timing.inc: {line}"
            copied.append(name)
    assert sorted(copied) == sorted(times) and len(set(copied)) == len(copied)
    return times


def cycle_defines():
    defines = []
    for name, value in cycle().items():
        units = round(value / UNIT)
        assert abs(value / UNIT - units) < 1e-6, f"{name} is no whole number of 10 ps"
        defines.append(f"{name.upper()}={units}")
    return defines


def test_cycle_keeps_the_edges_that_benches_read():
    times = cycle()
    for name, value in EDGES.items():
        assert times[name] == pytest.approx(value, rel=1e-9)


def broken_rules(times):
    """The rules of the cycle that a set of edges breaks, with the drivers at their limits."""
    half = times["tedge"] / 2
    returned = times["tlead"] + times["twrite"] + times["trecover"]
    rules = {
        # WA of a write settled from CS before the word line opens
        "setup": times["tsetup"] + half + times["tdrive"] <= times["tlead"],
        # ACC after WL has settled, and inside the shortest word line
        "boost": half + times["twl"] <= times["tboost"] < times["twrite"] - times["tedge"],
        # WA below 10 % 0.1 ns before WLIN_B rises, so WL still holds X at the bitline as WA falls
        "release": times["trelease"] >= half + times["tdrive"] + 0.1e-9,
        # DOUT is sampled as CS falls: WL at half within twl of WLIN_B, then the read_time row's
        # allowance to DOUT at half, and 0.3 ns for DOUT to reach its rail
        "sample": times["tread"] - times["trelease"] >= times["twl"] + limit("read_time", "max") * 1e-9 + 0.3e-9,
        # the clear 0.3 ns after WA and WAB are below 10 % and after ACC has fallen
        "clear": (times["trelease"] + times["trecover"] + times["tsettle"] >= half + times["tdrive"] + 0.3e-9
                  and times["tsettle"] >= times["tedge"] + 0.3e-9),
        "write cycle": returned + times["tsettle"] + times["tclear"] + times["trecover"] <= times["tcycle"],
        "read cycle": times["tlead"] + times["tread"] + times["trecover"] + times["tedge"] <= times["tcycle"],
    }
    return sorted(name for name, held in rules.items() if not held)


def test_cycle_orders_its_edges():
    assert broken_rules(cycle()) == []


@pytest.mark.parametrize("change, rule", [({"tboost": 0.1e-9}, "boost"), ({"tsetup": 0.5e-9}, "setup"),
                                          ({"tclear": 5e-9}, "write cycle"), ({"tdrive": 0.8e-9}, "release"),
                                          ({"trelease": 0.7e-9}, "release"), ({"tread": 6e-9}, "sample"),
                                          ({"trelease": 1e-9}, "sample"), ({"tsettle": 0.2e-9}, "clear")])
def test_edges_that_break_the_cycle_are_found(change, rule):
    assert rule in broken_rules(dict(cycle(), **change))


# the array with its drivers

ARRAY_LIMITS = [(1, 2, 1), (2, 2, 2), (16, 16, 4), (32, 16, 16), (32, 16, 1)]
PATTERNS = {16: {0: ["1010", "1001", "0110", "0101"], 7: ["1111", "0000", "1000", "0001"],
                 15: ["1100", "0111", "1110", "0011"]},
            2: {0: ["10"], 1: ["01"]}}


def complement(bits):
    return bits.translate(str.maketrans("01", "10"))


def array_expected(size, word):
    unknown, ones, zeros = "x" * word, "1" * word, "0" * word
    last_row, last_word, spare = size - 1, size // word - 1, 1 if size == 16 else 0
    stuck = zeros[:word - 2] + "x" + zeros[word - 1:]
    lines = ["idle " + "z" * word]
    for change in (lambda bits: bits, complement):
        lines += [f"read {row} {group} {change(bits)}"
                  for row, words in PATTERNS[size].items() for group, bits in enumerate(words)]

    # CSB high, PD low in a write, two rows, CS at x
    lines += [f"read 0 0 {stuck}", f"read {last_row} 0 {unknown}"]
    lines += [f"double 0 {last_word} {unknown}", f"read 0 {last_word} {unknown}",
              f"read {last_row} {last_word} {unknown}"]
    if size == 16:
        lines += [f"read 0 0 {stuck}", f"read {last_row} 1 1000"]
    lines += [f"select 0 {last_word} {unknown}", f"read 0 {last_word} {unknown}"]

    # shared DOUT lines, VDDB off in a read, VDD and VDDA off while idle
    if size == 16:
        lines += ["shared 7 1 0xx1", "read 7 1 0011", "read 7 2 0101"]
    lines += [f"read 0 {spare} {unknown}", f"read {last_row} {spare} {unknown}"]
    if size == 16:
        lines += ["read 7 1 xxxx", "read 7 2 0101"]
    lines += [f"vdd {unknown}", f"read 0 0 {unknown}", f"read 0 0 {ones}", f"read 0 0 {unknown}",
              "idle " + "z" * word]
    return lines


@pytest.mark.parametrize("size, word, defines", [(16, 4, ["ARRAY16"]), (2, 2, [])])
def test_array_reads_and_writes(tmp_path, size, word, defines):
    name = f"sram_{size}x{size}"
    printed = simulate(tmp_path, "verilog_array.v", {name: array_model(name, size, size, word)},
                       defines + cycle_defines())
    assert printed == array_expected(size, word)


@pytest.mark.parametrize("rows, columns, word", ARRAY_LIMITS)
def test_array_ports_are_flat_and_in_order(rows, columns, word):
    name = f"sram_{rows}x{columns}"
    expected = ([f"WLIN_B{row}" for row in range(rows)] + [f"CSB{column}" for column in range(columns)]
                + [f"CS{index}" for index in range(columns // word)] + ["WE", "PD"]
                + [f"DIN{bit}" for bit in range(word)] + [f"DOUT{bit}" for bit in range(word)]
                + ["VDDA", "VDD", "VDDB", "VSS"])
    text = array_model(name, rows, columns, word)
    assert header(text) == (name, expected)
    declared = directions(text)
    assert sorted(declared) == sorted(expected)
    assert [port for port in expected if declared[port] == "output"] == [f"DOUT{bit}" for bit in range(word)]
    assert [port for port in expected if declared[port] == "inout"] == ["VDDA", "VDD", "VDDB", "VSS"]


@pytest.mark.parametrize("rows, columns, word", [(16, 16, 3), (16, 16, 0), (16, 16, -4), (16, 16, 32),
                                                 (16, 1, 1), (16, 17, 1), (16, 0, 1), (0, 16, 4), (33, 16, 4),
                                                 (16, 16, True), (16, 16.0, 4), ("16", 16, 4), (16, 16, None)])
def test_array_out_of_range_fails(rows, columns, word):
    with pytest.raises(ValueError):
        array_model("sram_array", rows, columns, word)


@pytest.mark.parametrize("name", ["", "2sram", "sram 16x16", "sram-16x16", None])
def test_array_name_must_be_an_identifier(name):
    with pytest.raises(ValueError):
        array_model(name, 16, 16, 4)
