import os
import shutil
import tomllib
from pathlib import Path

import pytest

from orogate import size
from orogate.cli import main
from orogate.kit import ROOT, KitError, lib_line, limit, parse_process_list
from orogate.netlist import array, parse_leaf, ports, read_leaf
from orogate.spice import SpiceError, fill, parse_figures, run_log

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


def test_points_that_lose_a_state_are_left_out():
    held = entry("ss_1v62_27", 50e-6, 1e-12, 14e-6)
    lost = size.Measured(size.Point("ss", 1.62, -40.0), {"read": 90e-6}, None, None, 14e-6, [], (1,))
    assert size.worst([lost, held], 32)[0] is held
    assert size.worst([held, lost], 32)[0] is held
    with pytest.raises(size.SizeError, match="no point keeps both stored states"):
        size.worst([lost], 32)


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


def test_tied_droops_pick_the_first():
    droops = {"a": droop(10.0, 40.0, 30.0), "b": droop(40.0, 40.0, 5.0)}
    assert size.worst_droop(droops) == ("a", "write1", 40.0)
    assert size.worst_droop(dict(reversed(droops.items()))) == ("b", "read", 40.0)


@pytest.mark.parametrize("values, expected", [((10.0, 30.0, 20.0), 30.0), ((30.0, 10.0, 20.0), 30.0),
                                              ((10.0, 20.0, 30.0), 30.0)])
def test_droop_of_a_point_is_its_largest(values, expected):
    assert droop(*values).worst == expected


# gathering the runs of one process and supply

def access_runs(temps, q_end=(0.0, 1.8)):
    states = {temp: {(0, "acc"): (0.0, 1.8), (1, "acc"): (0.0, 1.8)} for temp in temps}
    runs = {}
    for operation, spec in size.OPERATIONS.items():
        before = (1.8, 0.0) if spec["stored"] else (0.0, 1.8)
        after = (1.8, 0.0) if spec["written"] else (0.0, 1.8)
        per_temp = {temp: {(0, "acc"): before, (1, "acc"): after} for temp in temps}
        runs[operation] = ({temp: 50e-6 for temp in temps}, per_temp)
    return runs


def idle_runs(one, zero, per_um=(16e-6, 16e-6), temp=27.0):
    """Idle results of a stored 1 and a stored 0 as (current, Q, QB) each."""
    return {1: {temp: (*one, per_um[0])}, 0: {temp: (*zero, per_um[1])}}


@pytest.mark.parametrize("current_one, current_zero, state, current", [
    (5e-12, 2e-12, 1, 5e-12), (2e-12, 5e-12, 0, 5e-12)])
def test_idle_current_is_that_of_the_leakier_state(current_one, current_zero, state, current):
    runs = idle_runs((current_one, 1.8, 0.1), (current_zero, 0.0, 1.8))
    (point,) = size.measured_points("tt", 1.8, [27.0], runs, access_runs([27.0]))
    assert point.holds
    assert point.idle == current
    assert point.idle_state == state


@pytest.mark.parametrize("one, zero, lost", [
    ((1e-9, 0.0, 1.8), (2e-12, 0.0, 1.8), (1,)),
    ((5e-12, 1.8, 0.1), (3e-6, 1.8, 0.0), (0,)),
    ((1e-9, 0.0, 1.8), (3e-6, 1.8, 0.0), (1, 0))])
def test_a_state_lost_in_hold_gives_no_idle_current(one, zero, lost):
    runs = idle_runs(one, zero)
    (point,) = size.measured_points("tt", 1.8, [27.0], runs, access_runs([27.0]))
    assert not point.holds
    assert point.lost == lost
    assert point.idle is None and point.idle_state is None
    assert [f"idle {stored} lost in hold" for stored in lost] == [note for note in point.notes if "lost" in note]


def test_header_runs_that_disagree_fail():
    runs = idle_runs((5e-12, 1.8, 0.1), (2e-12, 0.0, 1.8), per_um=(16e-6, 16.1e-6))
    with pytest.raises(SpiceError, match="header runs of tt_1v80_27 disagree"):
        size.measured_points("tt", 1.8, [27.0], runs, access_runs([27.0]))


def test_lost_point_in_the_table_and_the_sizing_file():
    held = entry("ss_1v62_27", 50e-6, 2e-12, 14e-6)
    lost = size.Measured(size.Point("ss", 1.62, -40.0), {"read": 40e-6, "write1": 0.0, "write0": 0.0},
                         None, None, 13e-6, ["idle 1 lost in hold"], (1,))
    droops = {"ss_1v62_27": droop(10.0, 20.0, 15.0), "ss_1v62_m40": droop(12.0, 22.0, 16.0)}
    printed = size.table([held, lost], droops, 32)
    assert "lost 1" in printed.splitlines()[-1]
    choice = {"worst": (held, 3.6), "fingers": 2, "finger": 2.0, "length": 0.15,
              "droop": size.worst_droop(droops)}
    table = tomllib.loads(size.sizing_text("orogate size", 32, [-40.0, 27.0], [held, lost], droops, choice, 1.8))
    assert table["header"]["points"] == 1 and table["header"]["left_out"] == ["ss_1v62_m40"]
    point = {item["name"]: item for item in table["point"]}["ss_1v62_m40"]
    assert point["lost_states"] == [1] and "i_idl_pa" not in point and "required_width_um" not in point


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
             if line.strip() and not line.startswith(("measure:", "confirm:"))]
    assert out.read_text() == "# left as it was\n"
    assert (SIZING.read_bytes() if SIZING.exists() else None) == before
    return status, lines


COLUMN = ["--rows", "32", "--corners", "tt", "--vdd", "1.8", "--temp", "27", "--jobs", "1"]


@pytest.mark.parametrize("arguments, problem", [
    (["--rows", "32", "--corners", "tt,", "--vdd", "1.8"], "empty entry"),
    (["--rows", "32", "--corners", "tt", "--vdd", "1.8,"], "empty entry"),
    (["--rows", "32", "--corners", "tt", "--vdd", "1.8", "--temp", "27,,85"], "empty entry"),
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


@pytest.mark.parametrize("target", ["folder", "under_a_file"])
def test_output_that_cannot_be_written_fails_before_any_run(capsys, tmp_path, monkeypatch, target):
    monkeypatch.setattr(size, "size", lambda *arguments: pytest.fail("the runs started"))
    blocker = tmp_path / "plain_file"
    blocker.write_text("")
    out = tmp_path if target == "folder" else blocker / "sizing.toml"
    status = main(["size", *COLUMN, "--out", str(out), "--folder", str(tmp_path / "run")])
    lines = capsys.readouterr().err.strip().splitlines()
    assert status == 2
    assert len(lines) == 1 and "--out" in lines[0]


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
    (1, 1.8, 0.46, ["idle 1 degraded in hold (QB at 0.46 V)"]),
    (1, 0.0, 1.8, ["idle 1 lost in hold"]),
    (0, 0.0, 1.8, []),
    (0, 1.8, 0.0, ["idle 0 lost in hold"]),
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
    held = {name: point for name, point in points.items() if not point["lost_states"]}
    assert header["points"] == len(held)
    assert header["left_out"] == [name for name in points if name not in held]
    worst = max(held.values(), key=lambda point: point["required_width_um"])
    assert header["worst_point"] == worst["name"]
    assert header["fingers"] == size.whole_fingers(worst["required_width_um"], header["finger_width_um"])
    assert header["width_um"] == pytest.approx(header["fingers"] * header["finger_width_um"])
    for point in held.values():
        assert point["i_d_ua"] == pytest.approx(point["i_act_ua"] + 31 * point["i_idl_pa"] * 1e-6, rel=2e-3)
    for name in header["left_out"]:
        assert "i_idl_pa" not in points[name] and "required_width_um" not in points[name]
    for point in points.values():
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
    return fill((CASES / name).read_text(), LIB=lib_line("tt"), VDD="1.8", TEMP="85", **tokens)


def test_header_current_per_micrometre_by_hand(sized):
    point, table, folder = sized
    finger, length = size.header_sizes()[:2]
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
    sense = parse_leaf(".subckt header CSB VC VDDA VSS\nvsense VDDA VC 0\n.ends\n", "header")
    column = array("sram_32x1", 32, 1, {
        "bitcell": read_leaf(size.EXTRACTED / "bitcell.spice", "bitcell"),
        "predischarge": read_leaf(size.EXTRACTED / "predischarge.spice", "predischarge"),
        "sense": read_leaf(size.SENSE, "sense"),
        "header": sense})
    nets = {"CSB0": "csb", "SO0": "so", "PD": "pd", "VDDA": "vdda", "VDD": "vdda", "VSS": "0"}
    lines = [f"xcol {' '.join(nets.get(port, 'off') for port in ports(32, 1))} sram_32x1"]
    for row in range(32):
        lines.append(f".nodeset v(xcol.xr{row}c0.q)={{{stored}*vdd}} v(xcol.xr{row}c0.qb)={{{1 - stored}*vdd}} "
                     f"v(xcol.xr{row}c0.x)=0")
    log = run_log(case_deck("idle_column.sp"), folder / "idle_column",
                       {"column.spice": column, "column.inc": "\n".join(lines) + "\n"})
    per_cell = parse_figures(log, ["column"])["column"] / 32
    print(f"I_idl {point['i_idl_pa']:.3g} pA, column / 32 {per_cell * 1e12:.3g} pA")
    assert per_cell == pytest.approx(point["i_idl_pa"] * 1e-12, rel=0.1)


@pytest.mark.parametrize("operation", list(size.OPERATIONS))
def test_access_current_against_a_probe_on_a_charged_store(sized, operation):
    # the rail is fed from a capacitor through a resistor, so the peak is read as a
    # voltage and the charge twice over, by the probe and by the store's own drop
    point, table, folder = sized
    leaves = size.ensure_extracted()
    spec = size.OPERATIONS[operation]
    deck = case_deck("access_probe.sp", WA_ON=spec["wa_on"], PD_LOW=spec["pd_low"],
                     TWL=f"{{{spec['twl']}}}")
    files = {"timing.inc": size.TIMING.read_text(), "bitcell.spice": leaves["bitcell"],
             "predischarge.spice": leaves["predischarge"], "coldriver.spice": leaves["coldriver"],
             "load.inc": size.load_include(32, operation)}
    figures = parse_figures(run_log(deck, folder / f"probe_{operation}", files),
                            ["peak", "probe_charge", "store_charge"])
    print(f"{operation}: I_act {point[f'i_act_{operation}_ua']:.2f} uA, probe {figures['peak'] * 1e6:.2f} uA; "
          f"charge {figures['probe_charge'] * 1e15:.1f} fC by the probe, {figures['store_charge'] * 1e15:.1f} fC "
          f"by the store")
    assert figures["probe_charge"] == pytest.approx(figures["store_charge"], rel=0.02)
    assert figures["peak"] * 1e6 == pytest.approx(point[f"i_act_{operation}_ua"], rel=0.02)


def header_ohms(point, table):
    """The header's resistance at the 80 mV of its sizing."""
    return size.HEADER_DROP / (point["header_ua_per_um"] * 1e-6 * table["header"]["width_um"])


def test_droop_of_write_1_by_hand(sized):
    # the quasi-static drop of the write-1 peak across the header's linear resistance
    # and the whole rail; the rail capacitance and the droop itself keep the
    # simulated figure somewhat below it
    point, table, folder = sized
    rail = 32 * table["rail_ohms_per_row"]
    estimate = point["i_act_write1_ua"] * 1e-6 * (header_ohms(point, table) + rail) * 1e3
    print(f"write 1: droop {point['droop_write1_mv']:.1f} mV, hand {estimate:.1f} mV")
    assert 0.6 < point["droop_write1_mv"] / estimate < 1.05


@pytest.mark.parametrize("operation", list(size.OPERATIONS))
def test_droop_against_a_resistor_header(sized, operation):
    # The read and write 0 peaks are too brief for a quasi-static estimate, so each droop
    # is run again with the header replaced by its resistance at 80 mV. The two agree
    # only to about 30 %, since the MOS header is not linear, but a factor of 2 falls outside.
    point, table, folder = sized
    leaves = size.ensure_extracted()
    resistor = parse_leaf(f".subckt header CSB VC VDDA VSS\nrheader VDDA VC {header_ohms(point, table):.6g}\n.ends\n",
                          "header")
    column = array("sram_32x1", 32, 1, {"bitcell": parse_leaf(leaves["bitcell"], "bitcell"),
                                        "predischarge": parse_leaf(leaves["predischarge"], "predischarge"),
                                        "sense": read_leaf(size.SENSE, "sense"),
                                        "header": resistor}, rail_ohms=table["rail_ohms_per_row"])
    spec = size.OPERATIONS[operation]
    deck = case_deck("droop_resistor.sp", WA_ON=spec["wa_on"], PD_LOW=spec["pd_low"],
                     TWL=f"{{{spec['twl']}}}", FAR="xcol.vc0_31")
    files = {"timing.inc": size.TIMING.read_text(), "column.spice": column, "coldriver.spice": leaves["coldriver"],
             "column.inc": size.column_include(32, "sram_32x1", operation)}
    second = parse_figures(run_log(deck, folder / f"resistor_{operation}", files), ["droop"])["droop"] * 1e3
    print(f"{operation}: droop {point[f'droop_{operation}_mv']:.1f} mV, resistor header {second:.1f} mV")
    assert 0.67 < point[f"droop_{operation}_mv"] / second < 1.5


def test_one_point_sizing(sized):
    point, table, folder = sized
    header = table["header"]
    assert header["worst_point"] == "tt_1v80_85"
    assert header["fingers"] == size.whole_fingers(point["required_width_um"], header["finger_width_um"])
    assert point["i_act_ua"] == max(point[f"i_act_{operation}_ua"] for operation in size.OPERATIONS)
    assert point["i_d_ua"] == pytest.approx(point["i_act_ua"] + 31 * point["i_idl_pa"] * 1e-6, rel=2e-3)


# an extracted netlist that is up to date but unusable is extracted once more

GOOD_LEAF = ".subckt bitcell BLB WL\nX0 BLB WL 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n"


@pytest.mark.parametrize("first, again, extracts, problem", [
    ("", GOOD_LEAF, 1, None),
    (GOOD_LEAF.replace(".ends\n", ""), GOOD_LEAF, 1, None),
    ("", "", 1, "holds no subcircuit bitcell"),
    (GOOD_LEAF.replace(".ends\n", ""), GOOD_LEAF.replace(".ends\n", ""), 1, "has no .ends"),
    (".subckt bitcell BLB WL\n.ends\n", ".subckt bitcell BLB WL\n.ends\n", 1, "holds no device"),
    (GOOD_LEAF, None, 0, None),
])
def test_unusable_extracted_netlist(tmp_path, monkeypatch, first, again, extracts, problem):
    (tmp_path / "bitcell.spice").write_text(first)
    calls = []

    def tool(command, cwd, what, env=None):
        calls.append(command)
        if command[:2] == ["signoff", "extract"]:
            (tmp_path / "bitcell.spice").write_text(again)
        return ""

    monkeypatch.setattr(size, "tool", tool)
    monkeypatch.setattr(size, "stale", lambda cell, folder: False)
    if problem is None:
        leaves = size.ensure_extracted(("bitcell",), tmp_path)
        assert leaves["bitcell"] == GOOD_LEAF
    else:
        with pytest.raises(KitError, match=problem) as error:
            size.ensure_extracted(("bitcell",), tmp_path)
        assert "run again" in str(error.value)
        assert str(tmp_path) not in str(error.value)
    assert sum(command[:2] == ["signoff", "extract"] for command in calls) == extracts


def test_netlist_that_extraction_just_wrote_badly_is_not_extracted_again(tmp_path, monkeypatch):
    calls = []

    def tool(command, cwd, what, env=None):
        calls.append(command)
        if command[:2] == ["signoff", "extract"]:
            (tmp_path / "bitcell.spice").write_text("")
        return ""

    monkeypatch.setattr(size, "tool", tool)
    monkeypatch.setattr(size, "stale", lambda cell, folder: True)
    with pytest.raises(KitError, match="signoff extract wrote an unusable netlist"):
        size.ensure_extracted(("bitcell",), tmp_path)
    assert sum(command[:2] == ["signoff", "extract"] for command in calls) == 1


def test_unusable_netlist_ends_orogate_size_with_one_line(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(size, "ensure_extracted", lambda: (_ for _ in ()).throw(
        KitError("build/extracted/bitcell.spice holds no device, and signoff extract run again left "
                 "it unusable: build/extracted/bitcell.spice holds no device")))
    monkeypatch.setattr(size, "require_tools", lambda *names: None)
    status, lines = run_size(capsys, tmp_path, *COLUMN)
    assert status == 2 and len(lines) == 1 and "holds no device" in lines[0]


def test_idle_current_against_a_hold_ten_times_longer(tmp_path):
    # a stored 1 at -40 C and 1.98 V settles slowest, with the footer conducting
    leaves = size.ensure_extracted()
    runs = [size.idle_run("tt", 1.98, [-40.0], 1, leaves, tmp_path / f"hold_{seconds:g}", seconds)[-40.0]
            for seconds in (size.HOLD_SECONDS, 10 * size.HOLD_SECONDS)]
    (current, q, qb, _), (longer, q_longer, qb_longer, _) = runs
    print(f"I_idl {current * 1e9:.1f} nA after {size.HOLD_SECONDS:g} s, {longer * 1e9:.1f} nA after ten times "
          f"as long; QB {qb:.3f} V and {qb_longer:.3f} V")
    assert size.holds((q, qb), True) and size.holds((q_longer, qb_longer), True)
    assert current == pytest.approx(longer, rel=0.05)
    assert qb == pytest.approx(qb_longer, abs=0.005)


# a run over fewer points than the committed table does not replace it

def sizing_with(tmp_path, names):
    committed = tmp_path / "sizing.toml"
    committed.write_text("".join(f'[[point]]\nname = "{name}"\n' for name in names))
    return committed


def test_partial_run_writes_beside_its_runs(tmp_path):
    committed = sizing_with(tmp_path, ["tt_1v80_27", "tt_1v80_85"])
    out, reason = size.output(None, ["tt_1v80_85"], committed, tmp_path / "partial.toml")
    assert out == tmp_path / "partial.toml"
    assert "covers 1 of the 2 points" in reason and "build/size/sizing.toml" in reason


@pytest.mark.parametrize("names", [["tt_1v80_27", "tt_1v80_85"], ["tt_1v80_27", "tt_1v80_85", "ss_1v62_85"]])
def test_run_that_covers_the_table_replaces_it(tmp_path, names):
    committed = sizing_with(tmp_path, ["tt_1v80_27", "tt_1v80_85"])
    assert size.output(None, names, committed, tmp_path / "partial.toml") == (committed, None)


def test_out_names_the_file_of_a_partial_run(tmp_path):
    committed = sizing_with(tmp_path, ["tt_1v80_27", "tt_1v80_85"])
    chosen = tmp_path / "chosen.toml"
    assert size.output(str(chosen), ["tt_1v80_85"], committed, tmp_path / "partial.toml") == (chosen, None)


def test_droop_limit_is_that_of_the_specification():
    point = entry("ss_1v62_85", 60e-6, 1e-12, 14e-6)
    droops = {"ss_1v62_85": droop(10.0, 20.0, 30.0)}
    choice = {"worst": (point, 4.29), "fingers": 3, "finger": 2.0, "length": 0.15, "droop": size.worst_droop(droops)}
    table = tomllib.loads(size.sizing_text("orogate size", 32, [85.0], [point], droops, choice, 1.8))
    assert table["confirmation"]["limit_mv"] == limit("droop", "max")
