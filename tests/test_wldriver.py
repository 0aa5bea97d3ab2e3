import math
import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from orogate import size
from orogate.cli import main
from orogate.kit import LIMITS, ROOT, KitError, cell_sizes, corner, lib_line, magicrc
from orogate.layout import tiler
from orogate.netlist import parse_leaf, read_leaf, wldriver_schematic
from orogate.spice import SpiceError, fill, parse_figures, run_log

CASES = Path(__file__).parent / "cases"
BENCH = ROOT / "benches" / "wldriver" / "drive.sp"
TIMING = ROOT / "benches" / "timing.inc"
SCRIPT = ROOT / "cells" / "wldriver.tcl"
GDS = ROOT / "build" / "gds" / "wldriver.gds"
FIGURES = ("t_rise", "t_fall", "r_pmos", "r_nmos", "c_load", "wl_high", "wl_low")
DRIVER_PORTS = ("WLIN_B", "WL", "VDDB", "VSS")
HOLD = {"BLB": "0", "WL": "wl", "WA": "0", "WAB": "0", "VC": "vdda", "VDDA": "vdda", "VSS": "0"}

# WL of the row to 90 % of VDDB and back to 10 %, in seconds from the input's
# half-way point, at every corner run
def timing_seconds(name):
    """One edge of benches/timing.inc, given there in ns."""
    found = re.findall(rf"\b{name}=([0-9.]+)n\b", (ROOT / "benches" / "timing.inc").read_text())
    assert len(found) == 1, f"benches/timing.inc gives {name} {len(found)} times"
    return float(found[0]) * 1e-9


# a row of 16 cells is held to the cycle's twl; 32 cells are no signed-off row
RISE_LIMIT = {16: timing_seconds("twl"), 32: 0.55e-9}
FALL_LIMIT = {16: 0.20e-9, 32: 0.30e-9}
# largest part by which a time may differ from ln 10 x R x C
ESTIMATE_TOLERANCE = 0.25


def instance(leaf, name, nets):
    """An instance line of a leaf, wired by its port names."""
    names = [port.upper() for port in leaf.ports]
    if sorted(names) != sorted(nets):
        raise KitError(f"subcircuit {leaf.name} has ports {' '.join(leaf.ports)}, not {' '.join(nets)}")
    return f"{name} {' '.join(nets[port] for port in names)} {leaf.name}"


def drive(driver, bitcell, where, cells, folder):
    """Figures of benches/wldriver/drive.sp with the driver and a row of cells."""
    vdd = where.vdd
    load = [instance(bitcell, f"xcell{index}", HOLD) for index in range(cells)]
    deck = fill(BENCH.read_text(), LIB=lib_line(where.process), TEMP=f"{where.temp:g}", VDD=f"{vdd:g}",
                HALF=f"{vdd / 2:g}", RISE_LEVEL=f"{0.9 * vdd:g}", FALL_LEVEL=f"{0.1 * vdd:g}",
                DRIVER=instance(driver, "xdriver", dict(zip(DRIVER_PORTS, ("wlin_b", "wl", "vddb", "0")))),
                PULL=instance(driver, "xpull", dict(zip(DRIVER_PORTS, ("0", "wlp", "vddp", "0")))),
                PUSH=instance(driver, "xpush", dict(zip(DRIVER_PORTS, ("vddq", "wln", "vddq", "0")))),
                LOAD="\n".join(load))
    files = {"timing.inc": TIMING.read_text(), "wldriver.spice": driver.text, "bitcell.spice": bitcell.text}
    return parse_figures(run_log(deck, folder, files), FIGURES)


def estimate(resistance, capacitance):
    """Time for an RC node to cover 90 % of a step."""
    return math.log(10) * resistance * capacitance


# the schematic

def test_schematic_follows_the_table():
    text = wldriver_schematic(cell_sizes("wldriver", CASES / "wldriver_cells.toml"))
    lines = text.splitlines()
    assert "generated" in lines[0]
    assert lines[1:] == [".subckt wldriver WLIN_B WL VDDB VSS",
                         "XMP1 WL WLIN_B VDDB VDDB sky130_fd_pr__pfet_01v8 w=2.5 l=0.18",
                         "XMN1 WL WLIN_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15",
                         ".ends"]


def test_committed_schematic_is_that_of_the_generator(capsys):
    assert main(["netlist", "wldriver"]) == 0
    assert (ROOT / "cells" / "wldriver.spice").read_text() == capsys.readouterr().out


@pytest.mark.parametrize("case, problem", [("wldriver_no_length.toml", "nmos_length"),
                                           ("wldriver_text_width.toml", "pmos_width"),
                                           ("bitcell_only.toml", "no [wldriver] table"),
                                           ("missing.toml", "there is no")])
def test_unusable_sizes_fail(capsys, tmp_path, case, problem):
    cells = CASES / case
    if case == "bitcell_only.toml":
        cells = tmp_path / case
        cells.write_text("[bitcell]\nwp = 1.0\n")
    elif case == "missing.toml":
        cells = tmp_path / case
    assert main(["netlist", "wldriver", "--cells", str(cells)]) == 2
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and problem in error[0]


# the drawing

def draw(tmp_path, cells):
    """Draw the cell at the sizes of a case file in a folder of its own; the GDS or None, and the log."""
    folder = tmp_path / "magic" / "wldriver"
    folder.mkdir(parents=True)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(SCRIPT)],
                            cwd=folder, env=dict(os.environ, OROGATE_CELLS=str(cells)),
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    gds = tmp_path / "gds" / "wldriver.gds"
    return (gds if gds.is_file() else None), result.stdout + result.stderr


@pytest.mark.parametrize("case, problem", [("wldriver_tall_pmos.toml", "does not fit under the N+ tap"),
                                           ("wldriver_tall_nmos.toml", "n-well space of the bitcell")])
def test_devices_just_past_the_row_are_refused(tmp_path, case, problem):
    size.tool(["make", "-s", "build/gds/bitcell.gds"], ROOT, "make of the bitcell")
    gds, log = draw(tmp_path, CASES / case)
    assert gds is None
    assert problem in log


@pytest.fixture(scope="module")
def drawn():
    size.tool(["make", "-s", "build/gds/bitcell.gds", "build/gds/wldriver.gds"], ROOT, "make of the driver")
    layout = db.Layout()
    layout.dbu = 0.001
    bitcell = tiler.load_leaf(layout, "bitcell", ROOT / "build" / "gds" / "bitcell.gds")
    return layout, tiler.load_leaf(layout, "wldriver", GDS), bitcell


def merged(layout, cell, number):
    index = layout.find_layer(number, 20)
    region = db.Region(cell.begin_shapes_rec(index))
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.merged().each()]


def test_pins_on_the_floor_plan_of_the_row(drawn):
    layout, driver, bitcell = drawn
    width, height = driver.boundary.width(), driver.boundary.height()
    assert driver.boundary.left == 0 and driver.boundary.bottom == 0
    assert height == pytest.approx(bitcell.boundary.height())
    wl, cell_wl = driver.pin("WL"), bitcell.pin("WL")
    assert wl.layer == "m3" and wl.box.right == pytest.approx(width)
    assert (wl.box.bottom, wl.box.top) == pytest.approx((cell_wl.box.bottom, cell_wl.box.top))
    vss = driver.pin("VSS")
    assert vss.layer == "m1"
    assert (vss.box.left, vss.box.bottom, vss.box.right, vss.box.top) == pytest.approx((0, -0.16, width, 0.16))
    vddb = driver.pin("VDDB")
    assert vddb.layer == "m2" and (vddb.box.bottom, vddb.box.top) == pytest.approx((0, height))
    wlin = driver.pin("WLIN_B")
    assert wlin.layer == "m3" and wlin.box.left == 0
    assert wlin.box.bottom >= wl.box.top + 0.3 - 1e-9


def test_vddb_keeps_clear_of_the_bitcell_vdda(drawn):
    layout, driver, bitcell = drawn
    width = driver.boundary.width()
    wells = merged(layout, driver.cell, 64)
    assert wells and max(box.right for box in wells) <= width - 1.27 + 1e-9
    rail = [box for box in merged(layout, driver.cell, 68) if box.top > driver.boundary.height()]
    assert len(rail) == 1 and rail[0].right <= width - 0.14 + 1e-9


# the bench

def test_bench_on_an_ideal_driver(tmp_path):
    driver = read_leaf(CASES / "wldriver_ideal.spice", "wldriver")
    bitcell = read_leaf(CASES / "wldriver_bitcell_ideal.spice", "bitcell")
    found = drive(driver, bitcell, corner("tt_1v80_27"), 16, tmp_path)
    load = 16 * 2e-15 + 4e-15
    assert found["r_pmos"] == pytest.approx(2000, rel=1e-3)
    assert found["r_nmos"] == pytest.approx(1000, rel=1e-3)
    assert found["c_load"] == pytest.approx(load, rel=0.01)
    assert found["t_rise"] == pytest.approx(estimate(2000, load), rel=0.03)
    assert found["t_fall"] == pytest.approx(estimate(1000, load), rel=0.03)


def test_driver_with_its_ports_renamed_fails(tmp_path):
    driver = read_leaf(CASES / "wldriver_no_wl.spice", "wldriver")
    bitcell = read_leaf(CASES / "wldriver_bitcell_ideal.spice", "bitcell")
    with pytest.raises(KitError, match="not WLIN_B WL VDDB VSS"):
        drive(driver, bitcell, corner("tt_1v80_27"), 1, tmp_path)


def test_a_run_without_a_figure_fails(monkeypatch, tmp_path):
    driver = read_leaf(CASES / "wldriver_ideal.spice", "wldriver")
    bitcell = read_leaf(CASES / "wldriver_bitcell_ideal.spice", "bitcell")
    printed = "".join(f"{name} = 1e-10\n" for name in FIGURES if name != "t_fall")
    monkeypatch.setitem(globals(), "run_log", lambda deck, folder, files: printed)
    monkeypatch.setitem(globals(), "lib_line", lambda section: "* no models")
    with pytest.raises(SpiceError, match="t_fall"):
        drive(driver, bitcell, corner("tt_1v80_27"), 1, tmp_path)


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """The extracted bitcell and the driver extracted from build/gds/wldriver.gds."""
    bitcell = parse_leaf(size.ensure_extracted(("bitcell",))["bitcell"], "bitcell")
    size.tool(["make", "-s", "build/gds/wldriver.gds"], ROOT, "make of the driver")
    folder = tmp_path_factory.mktemp("wldriver_extract")
    (folder / "extract.toml").write_text(
        f'include = "{LIMITS}"\nname = "wldriver_test"\n\n[library]\ncells = ["wldriver"]\n'
        f'layout = "{GDS}"\nschematic = "{ROOT / "cells" / "wldriver.spice"}"\n')
    size.tool(["signoff", "extract", "extract.toml", "wldriver"], folder, "signoff extract of the driver")
    return read_leaf(folder / "build" / "extracted" / "wldriver.spice", "wldriver"), bitcell


@pytest.mark.parametrize("name", ["ss_1v62_m40", "sf_1v62_m40", "ss_1v62_85"])
@pytest.mark.parametrize("cells", [16, 32])
def test_row_of_extracted_cells(extracted, tmp_path, name, cells):
    driver, bitcell = extracted
    where = corner(name)
    found = drive(driver, bitcell, where, cells, tmp_path)
    rise = estimate(found["r_pmos"], found["c_load"])
    fall = estimate(found["r_nmos"], found["c_load"])
    print(f"\n{name}, {cells} cells: rise {found['t_rise'] * 1e12:.0f} ps (RC {rise * 1e12:.0f} ps), "
          f"fall {found['t_fall'] * 1e12:.0f} ps (RC {fall * 1e12:.0f} ps), "
          f"PMOS {found['r_pmos']:.0f} ohm, NMOS {found['r_nmos']:.0f} ohm, load {found['c_load'] * 1e15:.1f} fF")
    assert found["wl_high"] > 0.99 * where.vdd and found["wl_low"] < 0.01 * where.vdd
    assert found["t_rise"] < RISE_LIMIT[cells]
    assert found["t_fall"] < FALL_LIMIT[cells]
    assert found["t_rise"] == pytest.approx(rise, rel=ESTIMATE_TOLERANCE)
    assert found["t_fall"] == pytest.approx(fall, rel=ESTIMATE_TOLERANCE)
