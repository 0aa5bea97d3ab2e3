from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from orogate.coldhold import (PARTS, bench_cell, cell_devices, cell_keys, crossings, currents_deck,
                              flip_deck, flip_point, hold_currents, levels, parse_currents, parse_levels,
                              schematic, settled_and_flip)
from orogate.kit import corner
from orogate.netlist import bitcell_sizes
from orogate.spice import SpiceError

CASES = Path(__file__).parent / "cases"
RAIL = 1.62
DRAWN = {"wp": 1.0, "lp1": 0.5, "lp2": 0.35, "wn3": 0.42, "ln3": 0.15, "wn4": 0.42, "ln4": 0.15,
         "wn5": 0.42, "ln5": 0.15, "wf": 0.42, "lf": 0.15}


def extracted():
    return (CASES / "coldhold_extracted.spice").read_text()


def printed(values):
    return "".join(f"{' '.join(key)} {value}\n" for key, value in values.items())


def hold_output(devices):
    """What qb_currents.sp prints for a stored 1 at QB 0.6 V, with every current 0."""
    values = {key: 0.0 for key in [("supply",)] + cell_keys("xc", devices, True)}
    values.update({("supply",): 1e-9, ("node", "xc", "q"): 1.6, ("node", "xc", "qb"): 0.6,
                   ("node", "xc", "x"): 0.05})
    return values


# crossings of the net current into QB

GRID = (0.5, 0.51, 0.52, 0.53, 0.54)


def test_stable_then_unstable_crossing():
    settled, flip = settled_and_flip(GRID, (4e-18, 2e-18, -2e-18, -1e-18, 3e-18))
    assert settled == pytest.approx(0.515)
    assert flip == pytest.approx(0.5325)


def test_crossings_carry_their_direction_in_both_orders():
    assert [falling for _, falling in crossings(GRID, (1, -1, 1, -1, 1))] == [True, False, True, False]
    assert [falling for _, falling in crossings(GRID, (-1, 1, -1, 1, -1))] == [False, True, False, True]


def test_settled_is_the_lowest_stable_crossing_and_flip_the_next():
    settled, flip = settled_and_flip(GRID, (1e-18, -1e-18, 1e-18, -1e-18, 1e-18))
    assert (settled, flip) == (pytest.approx(0.505), pytest.approx(0.515))


def test_a_zero_level_is_passed_over():
    settled, flip = settled_and_flip(GRID, (2e-18, 0.0, -2e-18, 0.0, 2e-18))
    assert (settled, flip) == (pytest.approx(0.51), pytest.approx(0.53))


@pytest.mark.parametrize("currents", [(-1e-18, 1e-18, -1e-18, 1e-18, -1e-18), (-1e-18, -1e-18, 1e-18, 1e-18, 1e-18)])
def test_pulling_down_at_the_lower_edge_fails(currents):
    with pytest.raises(SpiceError, match="lower edge"):
        settled_and_flip(GRID, currents)


@pytest.mark.parametrize("currents", [(3e-18, 2e-18, 1e-18, -1e-18, -2e-18), (3e-18, 2e-18, 1e-18, 1e-18, 2e-18)])
def test_fewer_than_two_crossings_fail(currents):
    with pytest.raises(SpiceError, match="zero crossing"):
        settled_and_flip(GRID, currents)


@pytest.mark.parametrize("currents", [(0.0, -1e-18, 1e-18, 1e-18, 1e-18), (1e-18, -1e-18, -1e-18, -1e-18, 0.0)])
def test_a_crossing_on_the_window_edge_fails(currents):
    with pytest.raises(SpiceError, match="edge"):
        settled_and_flip(GRID, currents)


def test_levels_and_currents_must_pair_and_rise():
    with pytest.raises(SpiceError):
        crossings(GRID, (1, -1, 1))
    with pytest.raises(SpiceError):
        crossings((0.5, 0.5, 0.6), (1, -1, 1))


def test_levels_in_whole_steps():
    assert levels(0.3, 0.9) == tuple(round(0.3 + 0.01 * index, 9) for index in range(61))
    with pytest.raises(SpiceError):
        levels(0.3, 0.305)


# reading a flip-point run

def sweep_output(devices, currents, **changes):
    """What flip_point.sp prints with the junction of MN4 alone leaking into each cell's QB."""
    values = {}
    for index, current in enumerate(currents):
        instance = f"xc{index}"
        for key in cell_keys(instance, devices, False):
            values[key] = 0.0
        values[("node", instance, "q")] = 1.6
        values[("node", instance, "qb")] = 0.5 + 0.01 * index
        values[("part", instance, "mn4", "ibs")] = current
    text = printed(values)
    for old, new in changes.items():
        text = text.replace(old, new)
    return text


def test_sweep_output_gives_the_net_current_of_each_cell():
    devices, _ = cell_devices(schematic(DRAWN))
    text = sweep_output(devices, (4e-18, 2e-18, -2e-18))
    assert parse_levels(text, devices, 3, RAIL, RAIL) == pytest.approx([4e-18, 2e-18, -2e-18], abs=1e-30)


@pytest.mark.parametrize("old, new", [("part xc1 mn4 ibs", "part xc1 mn4 ibs 2"),
                                      ("part xc1 mn4 id 0.0", "part xc1 mn4 id 0.0x"),
                                      ("part xc1 mn4 id 0.0", "part xc1 mn4 id nan"),
                                      ("node xc2 q 1.6\n", ""),
                                      ("probe xc2 forced 0.0\n", ""),
                                      ("node xc0 x 0.0\n", "node xc0 x 0.0\nnode xc0 x 0.0\n"),
                                      ("node xc0 x 0.0\n", "node xc0 x 0.0\nnode xc3 x 0.0\n")])
def test_garbled_missing_repeated_or_foreign_sweep_line_fails(old, new):
    devices, _ = cell_devices(schematic(DRAWN))
    text = sweep_output(devices, (4e-18, 2e-18, -2e-18))
    assert old in text
    with pytest.raises(SpiceError):
        parse_levels(text.replace(old, new, 1), devices, 3, RAIL, RAIL)


def test_sweep_output_with_an_error_line_fails():
    devices, _ = cell_devices(schematic(DRAWN))
    with pytest.raises(SpiceError):
        parse_levels("Error: no such vector\n" + sweep_output(devices, (1e-18,)), devices, 1, RAIL, RAIL)


# reading a hold run

def test_hold_output_is_split_into_parts_with_the_signs_into_qb():
    devices, _ = cell_devices(schematic(DRAWN))
    values = hold_output(devices)
    values.update({("probe", "xc", "mp2.d"): -1.2e-17, ("part", "xc", "mp2", "id"): 2e-23, ("part", "xc", "mp2", "igidl"): 1.04e-17,
                   ("part", "xc", "mp2", "ibd"): -1.036e-18, ("part", "xc", "mn4", "id"): 3.5e-18,
                   ("part", "xc", "mn4", "ibs"): -6.2e-19, ("part", "xc", "mn6", "id"): 1e-9,
                   ("probe", "xc", "mn4.s"): 3.6e-18})
    held = parse_currents(printed(values), devices, RAIL, RAIL)
    mp2, mn4 = held.branch("MP2"), held.branch("MN4")
    assert (held.qb, held.supply, held.footer) == (0.6, 1e-9, 1e-9)
    assert mp2.total == pytest.approx(1.2e-17)
    assert mp2.channel == pytest.approx(2e-23)
    assert mp2.gidl == pytest.approx(1.04e-17)
    assert mp2.gmin == pytest.approx(1.02e-18)
    assert mp2.junction == pytest.approx(1.6e-20)
    assert mn4.channel == pytest.approx(-3.5e-18)
    assert mn4.gmin == pytest.approx(-6e-19)
    assert mn4.junction == pytest.approx(-2e-20)
    assert held.branch("MP1").terminal == "g" and held.branch("MN6").terminal == "g"
    assert mn4.total == pytest.approx(-3.6e-18)
    assert held.net == pytest.approx(mp2.parts + mn4.parts)
    assert mp2.rest == pytest.approx(1.2e-17 - mp2.parts)


def test_extracted_mp2_reads_its_gidl_at_the_source():
    devices, _ = cell_devices(extracted())
    assert (devices["MP2"].name, devices["MP2"].on("QB")) == ("X5", ["s"])
    values = hold_output(devices)
    values.update({("part", "xc", "mp2", "igisl"): 1.04e-17, ("part", "xc", "mp2", "igidl"): 5.0,
                   ("part", "xc", "mp2", "id"): 2e-23})
    held = parse_currents(printed(values), devices, RAIL, RAIL)
    assert held.branch("MP2").gidl == pytest.approx(1.04e-17)
    assert held.branch("MP2").channel == pytest.approx(2e-23)


@pytest.mark.parametrize("key", [("part", "xc", "mp2", "igidl"), ("part", "xc", "mn4", "ibs"),
                                 ("probe", "xc", "mn6.g"), ("node", "xc", "qb"), ("supply",)])
def test_hold_output_missing_a_device_line_fails(key):
    devices, _ = cell_devices(schematic(DRAWN))
    values = hold_output(devices)
    del values[key]
    with pytest.raises(SpiceError, match="no line"):
        parse_currents(printed(values), devices, RAIL, RAIL)


@pytest.mark.parametrize("value", ["1.2e-1x", "--", "inf", "1e-18 2e-18"])
def test_hold_output_with_a_garbled_number_fails(value):
    devices, _ = cell_devices(schematic(DRAWN))
    values = hold_output(devices)
    values[("part", "xc", "mp2", "igidl")] = value
    with pytest.raises(SpiceError):
        parse_currents(printed(values), devices, RAIL, RAIL)


# the cell

@pytest.mark.parametrize("text", [schematic(DRAWN), extracted()])
def test_every_role_is_found_in_schematic_and_extracted_cells(text):
    devices, others = cell_devices(text)
    assert sorted(devices) == ["MN3", "MN4", "MN5", "MN6", "MP1", "MP2"]
    assert sorted(terminal for device in devices.values() for terminal in device.on("QB")) == ["d", "g", "g", "s"]
    probed, _ = bench_cell(text, probed=True)
    assert probed.count("vprobe_") == 4
    forced, _ = bench_cell(text, forced=True)
    assert ".subckt cell BLB WL WA WAB VC VDDA VSS QB" in forced


@pytest.mark.parametrize("old, new", [("X2 q qb VSS VSS sky130_fd_pr__nfet_01v8 ", "X2 q q VSS VSS sky130_fd_pr__nfet_01v8 "),
                                      ("Cw5 BLB qb", "Rw5 BLB qb"),
                                      (".subckt bitcell BLB WL", ".subckt bitcell WL BLB"),
                                      (".ends bitcell", ""),
                                      ("X0 q qb VC", "X6 x WL BLB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1\nX0 q qb VC")])
def test_a_cell_that_is_not_the_bitcell_fails(old, new):
    assert old in extracted()
    with pytest.raises(SpiceError):
        cell_devices(extracted().replace(old, new))


def test_decks_are_filled_without_a_token_left():
    devices, _ = cell_devices(extracted())
    where = corner("ss_1v62_m40")
    assert "@" not in currents_deck(where, RAIL, devices).replace("@m.", "")
    assert "@" not in flip_deck(where, RAIL, (0.3, 0.31), devices).replace("@m.", "")
    assert all(f"[{part}]" in currents_deck(where, RAIL, devices) for part in PARTS)


# simulation

def test_sweep_and_hold_transient_agree_on_the_settled_level(tmp_path):
    cell = schematic(bitcell_sizes())
    where = corner("ss_1v62_m40")
    with ThreadPoolExecutor(max_workers=2) as pool:
        held = pool.submit(hold_currents, cell, where, where.vdd, tmp_path / "hold")
        swept = flip_point(cell, where, where.vdd, tmp_path / "sweep", 0.3, 0.9)
        held = held.result()
    assert abs(held.qb - swept.settled) < 0.010
    assert swept.flip > swept.settled
    assert held.branch("MP2").gidl > 0 > held.branch("MN4").channel
