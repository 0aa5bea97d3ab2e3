import io
import os
import shutil
import tomllib
from pathlib import Path

import pytest

from orogate import size
from orogate.cli import main
from orogate.kit import ROOT, KitError, parse_process_list
from orogate.netlist import array, parse_leaf, ports, read_leaf
from orogate.spice import SpiceError, parse_figures, run_log

CASES = Path(__file__).parent / "cases"
SIZING = ROOT / "design" / "sizing.toml"


def entry(name, i_act, i_idl, per_um):
    process, _, temp = name.split("_")
    return size.Measured(size.Point(process, 1.62, float(temp)), {"read": i_act, "write1": 0.0, "write0": 0.0},
                         i_idl, 1, per_um)


# worked example of the source design

def test_worked_example_term_by_term():
    rows, i_act, i_idl = 32, 31.5e-6, 245e-9
    idle_sum = (rows - 1) * i_idl
    assert rows - 1 == 31
    assert idle_sum == pytest.approx(7.595e-6, rel=1e-12)
    assert size.header_current(i_act, i_idl, rows) == pytest.approx(39.095e-6, rel=1e-12)
    print(f"I_D = {size.header_current(i_act, i_idl, rows) * 1e6:.3f} uA; the source states 39.5 uA")


# worst point and rounding

def test_worst_point_first_order():
    low = entry("ss_1v62_27", 50e-6, 1e-12, 14e-6)
    high = entry("ss_1v62_85", 60e-6, 1e-12, 14e-6)
    assert size.worst([low, high], 32)[0] is high


def test_worst_point_second_order():
    low = entry("ss_1v62_27", 50e-6, 1e-12, 14e-6)
    high = entry("ss_1v62_85", 60e-6, 1e-12, 14e-6)
    assert size.worst([high, low], 32)[0] is high


@pytest.mark.parametrize("order", [0, 1])
def test_worst_point_is_set_by_the_current_per_micrometre(order):
    strong = entry("ff_1v62_27", 60e-6, 1e-12, 20e-6)
    weak = entry("ss_1v62_85", 50e-6, 1e-12, 12e-6)
    points = [strong, weak] if order == 0 else [weak, strong]
    picked, width = size.worst(points, 32)
    assert picked is weak
    assert width == pytest.approx((50e-6 + 31e-12) / 12e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_point_counts_the_idle_cells(order):
    quiet = entry("tt_1v62_27", 50e-6, 1e-12, 14e-6)
    leaky = entry("tt_1v62_85", 49e-6, 100e-9, 14e-6)
    points = [quiet, leaky] if order == 0 else [leaky, quiet]
    assert size.worst(points, 32)[0] is leaky


def test_equal_points_pick_the_first():
    first = entry("ss_1v62_27", 50e-6, 1e-12, 14e-6)
    second = entry("ss_1v62_85", 50e-6, 1e-12, 14e-6)
    assert size.worst([first, second], 32)[0] is first


def droop(read, write1, write0):
    return size.Droop({"read": read, "write1": write1, "write0": write0}, [])


@pytest.mark.parametrize("order", [0, 1])
def test_worst_droop_in_both_orders(order):
    pairs = [("a", droop(10.0, 20.0, 30.0)), ("b", droop(40.0, 5.0, 5.0))]
    droops = dict(pairs if order == 0 else pairs[::-1])
    assert size.worst_droop(droops) == ("b", "read", 40.0)


def test_non_positive_current_per_micrometre_fails():
    with pytest.raises(SpiceError):
        size.required_width(50e-6, 0.0)


@pytest.mark.parametrize("width, fingers", [(4.0, 2), (4.001, 3), (4.0000000001, 2), (0.3, 1), (5.999, 3)])
def test_fingers_round_up(width, fingers):
    assert size.whole_fingers(width, 2.0) == fingers


# arguments

@pytest.mark.parametrize("rows", ["0", "33", "-1", "x"])
def test_rows_outside_the_range_fail(rows):
    with pytest.raises(size.SizeError):
        size.parse_rows(rows)


@pytest.mark.parametrize("rows", ["1", "32"])
def test_rows_at_the_ends_of_the_range(rows):
    assert size.parse_rows(rows) == int(rows)


def test_unknown_corner_fails():
    with pytest.raises(KitError, match="nokit"):
        parse_process_list("tt,nokit")


@pytest.mark.parametrize("text", ["", " , "])
def test_empty_lists_fail(text):
    with pytest.raises(size.SizeError):
        size.parse_supplies(text)
    with pytest.raises(size.SizeError):
        size.parse_temperatures(text)
    with pytest.raises(KitError):
        parse_process_list(text)


@pytest.mark.parametrize("text", ["1.8,abc", "2.01", "0.99", "nan"])
def test_bad_supplies_fail(text):
    with pytest.raises(size.SizeError):
        size.parse_supplies(text)


def test_supply_and_temperature_lists():
    assert size.parse_supplies("1.62, 1.8,1.98,1.8") == [1.62, 1.8, 1.98]
    assert size.parse_temperatures("-40,85") == [-40.0, 85.0]


def test_point_names():
    assert size.point_name("ss", 1.62, -40.0) == "ss_1v62_m40"
    assert size.point_name("tt", 1.8, 27.0) == "tt_1v80_27"
    assert size.point_name("ff", 1.98, 12.5) == "ff_1v98_12p5"


# command errors end with one line and status 2 and leave the sizing table alone

def run_size(capsys, tmp_path, *arguments):
    out = tmp_path / "sizing.toml"
    out.write_text("# left as it was\n")
    before = SIZING.read_bytes() if SIZING.exists() else None
    status = main(["size", *arguments, "--out", str(out), "--folder", str(tmp_path / "run")])
    error = capsys.readouterr().err
    lines = [line for line in error.replace("\r", "\n").splitlines()
             if line.strip() and not line.startswith(("measure [", "confirm ["))]
    assert out.read_text() == "# left as it was\n"
    assert (SIZING.read_bytes() if SIZING.exists() else None) == before
    return status, lines


COLUMN = ["--rows", "32", "--corners", "tt", "--vdd", "1.8", "--temp", "27", "--jobs", "1"]


@pytest.mark.parametrize("arguments, problem", [
    (["--rows", "0", "--corners", "tt", "--vdd", "1.8"], "rows"),
    (["--rows", "33", "--corners", "tt", "--vdd", "1.8"], "rows"),
    (["--rows", "32", "--corners", "tt,nokit", "--vdd", "1.8"], "nokit"),
    (["--rows", "32", "--corners", "", "--vdd", "1.8"], "empty"),
    (["--rows", "32", "--corners", "tt", "--vdd", ""], "empty"),
    (["--rows", "32", "--corners", "tt", "--vdd", "1.8", "--temp", ""], "empty"),
    (["--rows", "32", "--corners", "tt", "--vdd", "1.8", "--jobs", "0"], "jobs"),
])
def test_bad_arguments(capsys, tmp_path, arguments, problem):
    status, lines = run_size(capsys, tmp_path, *arguments)
    assert status == 2
    assert len(lines) == 1 and problem in lines[0]


def test_arguments_are_checked_before_the_kit(capsys, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    status, lines = run_size(capsys, tmp_path, "--rows", "0", "--corners", "tt", "--vdd", "1.8")
    assert status == 2 and len(lines) == 1 and "rows" in lines[0]


def test_missing_pdk_root(capsys, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    status, lines = run_size(capsys, tmp_path, *COLUMN)
    assert status == 2 and len(lines) == 1 and "PDK_ROOT" in lines[0]


def path_without(tmp_path, missing):
    folder = tmp_path / "bin"
    folder.mkdir()
    for name in ("ngspice", "magic", "signoff", "make"):
        if name != missing and shutil.which(name):
            (folder / name).symlink_to(shutil.which(name))
    return str(folder)


@pytest.mark.parametrize("missing", ["ngspice", "magic"])
def test_missing_tool(capsys, tmp_path, monkeypatch, missing):
    monkeypatch.setenv("PATH", path_without(tmp_path, missing))
    status, lines = run_size(capsys, tmp_path, *COLUMN)
    assert status == 2 and len(lines) == 1 and missing in lines[0]


FAKE = "#!/bin/sh\n# deliberate test double of ngspice: prints a fixed text and exits 0\ncat <<'END'\n{}\nEND\n"


@pytest.mark.parametrize("printed, problem", [
    ("", "no idle line"),
    ("idle 27 1e-12 1.8 0\nheader 27 1.4e-O5", "not a number"),
    ("idle 27 1e-12 1.8\nheader 27 1.4e-05", "garbled"),
])
def test_garbled_or_missing_ngspice_output(capsys, tmp_path, monkeypatch, printed, problem):
    fake = tmp_path / "fake"
    fake.mkdir()
    (fake / "ngspice").write_text(FAKE.format(printed))
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}{os.pathsep}{os.environ['PATH']}")
    status, lines = run_size(capsys, tmp_path, *COLUMN)
    assert status == 2
    assert len(lines) == 1 and problem in lines[0]


@pytest.mark.parametrize("worst_mv, status", [(100.0, 0), (100.1, 1)])
def test_droop_limit_sets_the_status(capsys, tmp_path, monkeypatch, worst_mv, status):
    # the simulation is replaced by fixed figures, so only the verdict and the output are tested
    point = entry("ss_1v62_85", 60e-6, 1e-12, 14e-6)
    droops = {"ss_1v62_85": droop(worst_mv, 50.0, 40.0)}
    choice = {"worst": (point, 4.29), "fingers": 3, "finger": 2.0, "length": 0.15,
              "droop": size.worst_droop(droops)}
    monkeypatch.setattr(size, "size", lambda *arguments: ([point], droops, choice, 1.971))
    monkeypatch.setattr(size, "require_tools", lambda *names: None)
    out = tmp_path / "sizing.toml"
    assert main(["size", "--rows", "32", "--corners", "ss", "--vdd", "1.62", "--temp", "85",
                 "--out", str(out)]) == status
    printed = capsys.readouterr()
    assert "ss_1v62_85" in printed.out
    assert (f"droop {worst_mv:.1f} mV at ss_1v62_85 is above 100 mV" in printed.err) == (status == 1)
    table = tomllib.loads(out.read_text())
    assert table["confirmation"]["passed"] == (status == 0)
    assert table["header"]["fingers"] == 3


# ngspice output

DC = "idle -40 1e-15 1.6 0.1\nheader -40 1.4e-05\nidle 85 2e-12 1.6 0.2\nheader 85 1.45e-05\n"


def test_dc_output_parses():
    results = size.parse_dc(DC, [-40.0, 85.0])
    assert results[85.0] == (2e-12, 1.6, 0.2, 1.45e-05)


@pytest.mark.parametrize("text", [
    DC.replace("idle 85 2e-12 1.6 0.2\n", ""),
    DC.replace("header 85", "header 27"),
    DC + "idle 85 3e-12 1.6 0.2\n",
    DC.replace("2e-12", "nan"),
])
def test_incomplete_dc_output_fails(text):
    with pytest.raises(SpiceError):
        size.parse_dc(text, [-40.0, 85.0])


def droop_output(rows):
    lines = ["droop 27 0.05"]
    for check in (0, 1):
        for row in range(rows):
            lines.append(f"cell 27 {check} {row} 1.8 0.0")
    return "\n".join(lines) + "\n"


def test_droop_output_parses():
    figures, states = size.parse_droop(droop_output(4), [27.0], 4)
    assert figures[27.0] == 0.05
    assert states[27.0][(1, "3")] == (1.8, 0.0)


def test_droop_output_without_a_row_fails():
    text = droop_output(4).replace("cell 27 1 2 1.8 0.0\n", "")
    with pytest.raises(SpiceError):
        size.parse_droop(text, [27.0], 4)


def states(far_before, far_after, idle_after, rows=4):
    result = {}
    for row in range(rows - 1):
        one = row % 2 == 0
        result[(0, str(row))] = (1.8, 0.0) if one else (0.0, 1.8)
        flipped = one != (row in idle_after)
        result[(1, str(row))] = (1.8, 0.0) if flipped else (0.0, 1.8)
    result[(0, str(rows - 1))] = far_before
    result[(1, str(rows - 1))] = far_after
    return result


def test_a_clean_write_has_no_note():
    assert size.state_notes("column", "write0", states((1.8, 0.0), (0.0, 1.8), []), 4, "3") == []


def test_an_incomplete_write_is_noted():
    notes = size.state_notes("column", "write0", states((1.8, 0.0), (1.2, 0.3), []), 4, "3")
    assert notes == ["column write0: far row was not written"]


def test_a_read_upset_is_noted():
    notes = size.state_notes("column", "read", states((0.0, 1.8), (1.7, 0.1), []), 4, "3")
    assert notes == ["column read: far row was upset"]


def test_a_flipped_idle_cell_is_noted():
    notes = size.state_notes("column", "read", states((0.0, 1.8), (0.0, 1.8), [1]), 4, "3")
    assert notes == ["column read: 1 idle cells flipped"]


@pytest.mark.parametrize("stored, q, qb, note", [
    (1, 1.8, 0.44, []),
    (1, 1.8, 0.46, ["idle 1 degraded at DC (QB at 0.46 V)"]),
    (1, 0.0, 1.8, ["idle 1 lost at DC"]),
    (0, 0.0, 1.8, []),
    (0, 1.8, 0.0, ["idle 0 lost at DC"]),
])
def test_idle_state_notes(stored, q, qb, note):
    assert size.idle_notes(stored, q, qb, 1.8) == note


# output

def test_atomic_write_replaces_and_leaves_no_temporary(tmp_path):
    out = tmp_path / "design" / "sizing.toml"
    size.write_atomically(out, "a = 1\n")
    size.write_atomically(out, "a = 2\n")
    assert out.read_text() == "a = 2\n"
    assert [path.name for path in out.parent.iterdir()] == ["sizing.toml"]


def test_progress_bar_reaches_the_end():
    stream = io.StringIO()
    bar = size.Progress("measure", 6, stream)
    bar.advance(3)
    bar.advance(3)
    bar.close()
    assert stream.getvalue().endswith("6/6 points\n")
    assert stream.getvalue().count("\n") == 1


def test_rail_resistance_per_row_by_hand():
    # VC of tests/cases/shapes_rail.tcl is met2, 0.30 um wide over a 4.73 um row:
    # 0.125 ohm per square times 4.73 / 0.30 squares is 1.971 ohm
    assert size.rail_per_row(CASES / "shapes_rail.tcl") == pytest.approx(1.971, abs=0.001)


def test_rail_without_a_vc_track_fails():
    with pytest.raises(KitError):
        size.rail_per_row(CASES / "shapes_two_pins.tcl")


# the committed sizing table

def committed():
    return tomllib.loads(SIZING.read_text())


def test_sizing_table_is_marked_generated():
    assert SIZING.read_text().splitlines()[0].startswith("# generated by orogate size --rows 32")


def test_sizing_table_is_not_stale():
    recorded = committed()["sources"]
    assert sorted(recorded) == sorted(size.SOURCES)
    changed = [path for path, digest in recorded.items() if size.digest(path) != digest]
    assert changed == [], f"run orogate size again; changed since: {', '.join(changed)}"


def test_sizing_table_is_consistent():
    table = committed()
    header = table["header"]
    points = {point["name"]: point for point in table["point"]}
    assert len(points) == 45
    worst = max(points.values(), key=lambda point: point["required_width_um"])
    assert header["worst_point"] == worst["name"]
    assert header["fingers"] == size.whole_fingers(worst["required_width_um"], header["finger_width_um"])
    assert header["width_um"] == pytest.approx(header["fingers"] * header["finger_width_um"])
    for point in points.values():
        assert point["i_d_ua"] == pytest.approx(point["i_act_ua"] + 31 * point["i_idl_pa"] * 1e-6, rel=2e-3)
        assert point["droop_mv"] == max(point[f"droop_{name}_mv"] for name in size.OPERATIONS)
    assert table["confirmation"]["worst_droop_mv"] == max(point["droop_mv"] for point in points.values())


def test_sizing_table_passes_the_droop_limit():
    confirmation = committed()["confirmation"]
    assert confirmation["passed"] and confirmation["worst_droop_mv"] <= confirmation["limit_mv"]


# one simulated point, tt_1v80_85 on 32 rows, with its second simulations and hand checks

@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    folder = tmp_path_factory.mktemp("size")
    out = folder / "sizing.toml"
    status = main(["size", "--rows", "32", "--corners", "tt", "--vdd", "1.8", "--temp", "85",
                   "--jobs", "2", "--out", str(out), "--folder", str(folder / "run")])
    assert status == 0
    table = tomllib.loads(out.read_text())
    assert [point["name"] for point in table["point"]] == ["tt_1v80_85"]
    return table["point"][0], table, folder


def case_deck(name, **tokens):
    return size.fill((CASES / name).read_text(), LIB=size.lib_line("tt"), VDD="1.8", TEMP="85", **tokens)


def test_header_current_per_micrometre_by_hand(sized):
    point, table, folder = sized
    finger, length = size.header_finger()
    log = run_log(case_deck("header_saturation.sp", FINGER_WIDTH=f"{finger:g}", LENGTH=f"{length:g}"),
                       folder / "hand_header", {})
    figures = parse_figures(log, ["saturated", "threshold"])

    # square law through the saturated current: I = 2 I_sat (Vov - Vsd / 2) Vsd / Vov^2
    overdrive = 1.8 - figures["threshold"]
    estimate = 2 * figures["saturated"] * (overdrive - 0.04) * 0.08 / overdrive ** 2
    ratio = point["header_ua_per_um"] * 1e-6 / estimate
    print(f"header {point['header_ua_per_um']:.2f} uA/um, hand {estimate * 1e6:.2f} uA/um")
    assert 0.7 < ratio < 1.4


def test_idle_current_against_a_32_cell_column(sized):
    point, table, folder = sized
    stored = point["i_idl_state"]
    sense = parse_leaf(".subckt header CSB VC VDDA\nvsense VDDA VC 0\n.ends\n", "header")
    column = array("sram_32x1", 32, 1, {
        "bitcell": read_leaf(size.EXTRACTED / "bitcell.spice", "bitcell"),
        "predischarge": read_leaf(size.EXTRACTED / "predischarge.spice", "predischarge"),
        "header": sense})
    nets = {"BLB0": "0", "CSB0": "csb", "PD": "pd", "VDDA": "vdda", "VSS": "0"}
    lines = [f"xcol {' '.join(nets.get(port, 'off') for port in ports(32, 1))} sram_32x1"]
    for row in range(32):
        lines.append(f".nodeset v(xcol.xr{row}c0.q)={{{stored}*vdd}} v(xcol.xr{row}c0.qb)={{{1 - stored}*vdd}} "
                     f"v(xcol.xr{row}c0.x)=0")
    log = run_log(case_deck("idle_column.sp"), folder / "idle_column",
                       {"column.spice": column, "column.inc": "\n".join(lines) + "\n"})
    per_cell = parse_figures(log, ["column"])["column"] / 32
    print(f"I_idl {point['i_idl_pa']:.3g} pA, column / 32 {per_cell * 1e12:.3g} pA")
    assert per_cell == pytest.approx(point["i_idl_pa"] * 1e-12, rel=0.1)


def test_access_current_against_a_lumped_bitline(sized, monkeypatch):
    point, table, folder = sized
    leaves = size.ensure_extracted()
    wiring = sum(float(fields[3]) for fields in (line.split() for line in leaves["bitcell"].splitlines())
                 if fields and fields[0].startswith("Cw") and "BLB" in fields[1:3])

    # the 31 other rows as the extracted BLB wiring of a cell times 31, without their devices
    def lumped(rows, operation):
        return (f"cload blb 0 {(rows - 1) * wiring:.4g}\n"
                + size.low_node("xacc", size.OPERATIONS[operation]["stored"] == 1) + "\n")

    monkeypatch.setattr(size, "load_include", lumped)
    for operation in size.OPERATIONS:
        currents, _ = size.access_run("tt", 1.8, [85.0], 32, operation, leaves, folder / f"lumped_{operation}")
        print(f"{operation}: {point[f'i_act_{operation}_ua']:.2f} uA, lumped {currents[85.0] * 1e6:.2f} uA")
        assert currents[85.0] * 1e6 == pytest.approx(point[f"i_act_{operation}_ua"], rel=0.15)


def test_droop_of_write_1_by_hand(sized):
    # the quasi-static drop of the write-1 peak across the header's linear resistance
    # and the whole rail; the rail capacitance and the droop itself keep the
    # simulated figure somewhat below it
    point, table, folder = sized
    resistance = size.HEADER_DROP / (point["header_ua_per_um"] * 1e-6 * table["header"]["width_um"])
    rail = 32 * table["rail_ohms_per_row"]
    estimate = point["i_act_write1_ua"] * 1e-6 * (resistance + rail) * 1e3
    print(f"write 1: droop {point['droop_write1_mv']:.1f} mV, hand {estimate:.1f} mV")
    assert 0.6 < point["droop_write1_mv"] / estimate < 1.05


def test_one_point_sizing(sized):
    point, table, folder = sized
    header = table["header"]
    assert header["worst_point"] == "tt_1v80_85"
    assert header["fingers"] == size.whole_fingers(point["required_width_um"], header["finger_width_um"])
    assert point["i_act_ua"] == max(point[f"i_act_{operation}_ua"] for operation in size.OPERATIONS)
    assert point["i_d_ua"] == pytest.approx(point["i_act_ua"] + 31 * point["i_idl_pa"] * 1e-6, rel=2e-3)
