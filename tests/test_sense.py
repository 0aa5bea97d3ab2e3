from pathlib import Path

import pytest

from orogate import sense, size
from orogate.cli import main
from orogate.kit import KitError, corner
from orogate.spice import SpiceError

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def wrdata(points):
    """What wrdata writes for v(blb) and v(so) of a sweep."""
    return "".join(f" {blb:.6e}\t{blb:.6e}\t {blb:.6e}\t{so:.6e}\t\n" for blb, so in points)


def line(gain=2.0, step=0.01, top=VDD):
    count = round(top / step)
    return [(index * step, VDD - gain * index * step) for index in range(count + 1)]


def switching(points, top=VDD, step=0.01):
    return sense.crossing(sense.pairs(wrdata(points), "sweep.txt"), top, step * 1.01)


# the crossing of SO and BLB

def test_crossing_of_a_straight_line():
    assert switching(line(2.0)) == pytest.approx(0.6, abs=1e-9)
    assert switching(line(3.0)) == pytest.approx(0.45, abs=1e-9)


def test_crossing_between_points_is_interpolated():
    points = [(0.0, 1.8), (0.5, 0.6), (1.0, 0.4), (1.5, 0.0), (1.8, 0.0)]
    assert switching(points, step=0.5) == pytest.approx(0.5 + 0.1 * 0.5 / 0.7)


def test_crossing_on_a_point():
    points = [(0.0, 1.8), (0.3, 0.9), (0.6, 0.6), (0.9, 0.0), (1.2, 0.0), (1.5, 0.0), (1.8, 0.0)]
    assert switching(points, step=0.3) == pytest.approx(0.6)


@pytest.mark.parametrize("points", [[(x, VDD) for x, _ in line()], [(x, 0.0) for x, _ in line()],
                                    [(x, x) for x, _ in line()]])
def test_no_crossing_fails(points):
    with pytest.raises(SpiceError, match="does not cross"):
        switching(points)


def test_so_rising_back_fails():
    points = [(x, VDD - 2 * x if x < 1.0 else 1.5) for x, _ in line()]
    with pytest.raises(SpiceError, match="rises back"):
        switching(points)


def test_sweep_cut_short_or_not_rising_fails():
    with pytest.raises(SpiceError, match="not from 0"):
        switching(line(top=1.5))
    with pytest.raises(SpiceError, match="not from 0"):
        switching(line()[5:])
    with pytest.raises(SpiceError, match="does not rise"):
        switching(list(reversed(line())))


@pytest.mark.parametrize("text", ["", "\n\n", " 0.0 0.0 0.0 1.8\n",
                                  " 0.0 0.0 0.0 1.8\n 0.01 0.01 0.01\n",
                                  " 0.0 0.0 0.0 1.8\n 0.01 0.01 0.01 1.78 0.0\n",
                                  " 0.0 0.0 0.0 1.8\n 0.01 0.01 0.01 x\n",
                                  " 0.0 0.0 0.0 1.8\n 0.01 0.01 0.01 nan\n",
                                  " 0.0 0.0 0.0 1.8\n 0.01 0.01 0.02 1.78\n"])
def test_garbled_sweep_output_fails(text):
    with pytest.raises(SpiceError):
        sense.pairs(text, "sweep.txt")


def test_a_run_that_wrote_no_sweep_fails(monkeypatch, tmp_path):
    cell = sense.read_cell(CASES / "sense_ideal.spice")
    stale = tmp_path / "sweep_tt_1v80_27"
    stale.mkdir()
    (stale / "sweep.txt").write_text(wrdata(line()))
    monkeypatch.setattr(sense, "run_log", lambda deck, folder, files: "")
    monkeypatch.setattr(sense, "lib_line", lambda section: "* no models")
    with pytest.raises(SpiceError, match="wrote no sweep.txt"):
        sense.sweep_run(cell, corner("tt_1v80_27"), tmp_path)


# least and greatest

@pytest.mark.parametrize("values", [{"a": 0.45, "b": 0.64}, {"b": 0.64, "a": 0.45},
                                    {"c": 0.5, "a": 0.45, "b": 0.64}, {"b": 0.64, "c": 0.5, "a": 0.45}])
def test_least_and_greatest_in_either_order(values):
    assert sense.extremes(values) == (("a", 0.45), ("b", 0.64))


def test_no_values_fail():
    with pytest.raises(SpiceError):
        sense.extremes({})


# the netlist

def test_capacitance_on_blb_is_summed_over_every_form():
    cell = sense.read_cell(CASES / "sense_wired.spice")
    assert cell.blb_wiring == pytest.approx(2.2e-15)
    assert cell.instance == "xsense blb so vdd 0 sense"


def test_ports_in_another_order_are_wired_by_name(tmp_path):
    path = tmp_path / "sense.spice"
    path.write_text(".subckt sense VSS VDD SO BLB\nC1 BLB VSS 1f\n.ends\n")
    assert sense.read_cell(path).instance == "xsense 0 vdd so blb sense"


@pytest.mark.parametrize("text, message", [
    (".subckt sense BLB SO VDD VSS\nXMN1 SO BLB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n",
     "no capacitance"),
    (".subckt sense BLB SO VDD VSS\nC1 BLB VSS 1x5\n.ends\n", "not a value"),
    (".subckt sense BLB SO VDD VSS\nC1 BLB VSS\n.ends\n", "garbled"),
    (".subckt sense BLB SO VDD\nC1 BLB VSS 1f\n.ends\n", "ports"),
    (".subckt sense BLB SO VDD VSS VSS\nC1 BLB VSS 1f\n.ends\n", "ports"),
    (".subckt other BLB SO VDD VSS\nC1 BLB VSS 1f\n.ends\n", "no subcircuit"),
    (".subckt sense BLB SO VDD VSS\nC1 BLB VSS 1f\n", "no .ends")])
def test_unusable_netlist_fails(tmp_path, text, message):
    path = tmp_path / "sense.spice"
    path.write_text(text)
    with pytest.raises(KitError, match=message):
        sense.read_cell(path)


# arguments, checked before any run

@pytest.fixture
def no_runs(monkeypatch):
    def refused(*args, **kwargs):
        raise AssertionError("a simulation ran")
    monkeypatch.setattr(sense, "run_log", refused)


def failed_before_running(capsys, arguments, message):
    assert main(["sense", *arguments]) == 2
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1
    assert message in lines[0]


@pytest.mark.parametrize("corners, message", [("nokit", "nokit is not a locked corner"),
                                              ("tt_1v80_27,nokit", "nokit is not a locked corner"),
                                              ("ss_1v62_m40", "must hold tt_1v80_27"),
                                              ("tt_1v80_27,", "empty entry"),
                                              ("tt_1v80_27,tt_1v80_27", "twice")])
def test_bad_corner_list_fails(capsys, no_runs, corners, message):
    failed_before_running(capsys, ["--corners", corners, "--extracted", str(CASES / "sense_ideal.spice")], message)


def test_missing_pdk_root_fails(capsys, monkeypatch, no_runs):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    failed_before_running(capsys, ["--extracted", str(CASES / "sense_ideal.spice")], "PDK_ROOT is not set")


def test_missing_ngspice_fails(capsys, monkeypatch, no_runs, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    failed_before_running(capsys, ["--extracted", str(CASES / "sense_ideal.spice")], "ngspice is not on PATH")


def test_missing_extracted_netlist_fails(capsys, no_runs, tmp_path):
    failed_before_running(capsys, ["--extracted", str(tmp_path / "sense.spice")], "no extracted netlist")


@pytest.mark.parametrize("arguments, message", [(["--jobs", "0"], "--jobs"), (["--step", "0"], "--step"),
                                                (["--level", "1.7"], "--level"), (["--level", "-0.1"], "--level")])
def test_bad_numbers_fail(capsys, no_runs, arguments, message):
    failed_before_running(capsys, [*arguments, "--extracted", str(CASES / "sense_ideal.spice")], message)


# the benches against hand values and against each other

def test_benches_on_an_ideal_inverter(tmp_path):
    cell = sense.read_cell(CASES / "sense_ideal.spice")
    where = corner("tt_1v80_27")
    assert cell.blb_wiring == pytest.approx(10e-15)
    assert sense.sweep_run(cell, where, tmp_path) == pytest.approx(VDD / 3, abs=1e-4)
    assert sense.ramp_run(cell, where, tmp_path) == pytest.approx(VDD / 3, abs=2e-3)
    assert sense.charge_run(cell, where, tmp_path) == pytest.approx(10e-15, rel=0.01)


def test_sweep_against_a_slow_ramp_on_the_drawn_cell(tmp_path):
    size.ensure_extracted(("sense",))
    cell = sense.read_cell(sense.EXTRACTED)
    where = corner("tt_1v80_27")
    swept = sense.sweep_run(cell, where, tmp_path)
    assert 0.3 < swept < 0.7
    assert sense.ramp_run(cell, where, tmp_path) == pytest.approx(swept, abs=0.005)
