import tomllib

import pytest

from orogate import kit
from orogate.kit import KitError


def test_locked_corners_cover_the_specification():
    names = [c.name for c in kit.locked_corners()]
    assert len(names) == 12
    assert "sf_1v62_m40" in names and "fs_1v98_85" in names
    ss = kit.corner("ss_1v62_m40")
    assert (ss.process, ss.vdd, ss.temp) == ("ss", 1.62, -40.0)
    assert ss.lib_section() == "ss" and ss.lib_section(mismatch=True) == "ss_mm"


def test_unknown_corner_is_refused():
    with pytest.raises(KitError, match="unknown corner nokit"):
        kit.corner("nokit")


def test_process_list():
    assert kit.parse_process_list("tt, ss,ff") == ["tt", "ss", "ff"]
    with pytest.raises(KitError, match="unknown corner nokit"):
        kit.parse_process_list("tt,nokit")
    with pytest.raises(KitError, match="empty"):
        kit.parse_process_list(" , ")


def test_missing_or_garbled_limits(tmp_path):
    with pytest.raises(KitError, match="there is no absent.toml"):
        kit.locked_corners(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = ")
    with pytest.raises(KitError, match="does not parse"):
        kit.locked_corners(garbled)
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "analog"\n')
    with pytest.raises(KitError, match="lists no corner"):
        kit.locked_corners(empty)


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.model_lib()


def test_pdk_root_without_the_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="no sky130A kit"):
        kit.model_lib()


def test_missing_tool(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(KitError, match="ngspice is not on PATH"):
        kit.require_tools("ngspice")


def test_limits_of_the_specification():
    assert kit.limit("droop", "max") == 100.0
    assert kit.limit("hold_margin_corners", "min") == 120.0
    assert kit.limit("leak_reduction", "min") == 1.5
    assert kit.limit("write_time_corners", "max") == 3.0


@pytest.mark.parametrize("row, bound, problem", [("nokit_row", "max", "0 rows"), ("droop", "min", "no numeric min")])
def test_missing_limit_fails(row, bound, problem):
    with pytest.raises(KitError, match=problem):
        kit.limit(row, bound)


def test_garbled_limit_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "droop"\nmax = "100"\n')
    with pytest.raises(KitError, match="no numeric max"):
        kit.limit("droop", "max", limits)


def test_cell_sizes_of_the_one_file():
    assert kit.cell_sizes("predischarge") == tomllib.loads(kit.CELLS.read_text())["predischarge"]
    with pytest.raises(KitError, match="no \\[nokit\\] table"):
        kit.cell_sizes("nokit")


@pytest.mark.parametrize("value", [None, "wide", 0.0, -0.42, True])
def test_size_that_is_missing_or_not_positive_fails(value):
    sizes = {} if value is None else {"wn": value}
    with pytest.raises(KitError, match="wn"):
        kit.size_value(sizes, "wn")
