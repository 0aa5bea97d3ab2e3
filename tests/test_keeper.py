import pytest

from orogate.periphery import (KeeperPoint, idle_rail, keeper_choice, keeper_points,
                               parse_sweep, retention, worst_margin)
from orogate.spice import SpiceError

ROWS = 2


def sweep_text(steps, pairs=1, rows=ROWS):
    """One wrdata line per step: rail, column current, column VDDA current, pair
    currents, then Q and QB of each row, each value after its x column."""
    lines = []
    for rail, column, body, pair_currents, cells in steps:
        values = [column, -body] + [-current for current in pair_currents]
        for q, qb in cells:
            values += [q, qb]
        assert len(values) == 2 + pairs + 2 * rows
        lines.append(" ".join(f"{rail:g} {value:g}" for value in values))
    return "\n".join(lines) + "\n"


def held(rail, lost=False):
    one = (0.0, rail) if lost else (rail, 0.0)
    return [one, (0.0, rail)]


def plain_sweep(lost_below=0.85):
    steps = []
    for rail in (1.2, 1.1, 1.0, 0.9, 0.8, 0.7):
        column = 100e-12 * rail
        pair = 200e-12 * (1.2 - rail)
        steps.append((rail, column, 10e-12, [pair], held(rail, rail < lost_below)))
    return steps


def test_idle_rail_where_pair_meets_column():
    sweep = parse_sweep(sweep_text(plain_sweep()), 1, ROWS)
    rail, index = idle_rail(sweep, 0)
    assert rail == pytest.approx(0.8)
    assert index == 3


def test_retention_is_first_lost_step():
    sweep = parse_sweep(sweep_text(plain_sweep(lost_below=0.95)), 1, ROWS)
    assert retention(sweep) == pytest.approx(0.9)


def test_lost_at_the_start_gives_vdd():
    sweep = parse_sweep(sweep_text(plain_sweep(lost_below=2.0)), 1, ROWS)
    assert retention(sweep) == pytest.approx(1.2)


def test_nothing_lost_fails():
    sweep = parse_sweep(sweep_text(plain_sweep(lost_below=0.0)), 1, ROWS)
    with pytest.raises(SpiceError):
        retention(sweep)


def test_reduction_and_margin():
    points = keeper_points("tt_1v80_85", parse_sweep(sweep_text(plain_sweep(0.75)), 1, ROWS),
                           [1.0])
    point = points[0]
    assert point.idle_rail == pytest.approx(0.8)
    assert point.retention == pytest.approx(0.7)
    assert point.margin == pytest.approx(0.1)
    assert point.errors == 0
    on = 100e-12 * 1.2 + 10e-12
    off = 200e-12 * 0.4 + 10e-12
    assert point.reduction == pytest.approx(on / off)


def test_no_crossing_fails():
    steps = [(rail, 100e-12, 0.0, [1e-12], held(rail)) for rail in (1.2, 1.1, 1.0)]
    with pytest.raises(SpiceError):
        idle_rail(parse_sweep(sweep_text(steps), 1, ROWS), 0)


def test_cell_without_full_separation_is_lost():
    steps = plain_sweep(lost_below=0.0)
    rail, column, body, pairs, cells = steps[1]
    steps[1] = (rail, column, body, pairs, [(0.8, 0.3), cells[1]])
    sweep = parse_sweep(sweep_text(steps), 1, ROWS)
    assert sweep.errors[1] == 1
    assert retention(sweep) == pytest.approx(1.1)


def test_garbled_value_fails():
    text = sweep_text(plain_sweep()).replace("1.2 0", "1.2 O", 1)
    with pytest.raises(SpiceError):
        parse_sweep(text, 1, ROWS)


def test_short_line_fails():
    text = sweep_text(plain_sweep()) + "0.7 1e-12\n"
    with pytest.raises(SpiceError):
        parse_sweep(text, 1, ROWS)


def test_empty_sweep_fails():
    with pytest.raises(SpiceError):
        parse_sweep("", 1, ROWS)


def test_sweep_running_up_fails():
    text = sweep_text(list(reversed(plain_sweep())))
    with pytest.raises(SpiceError):
        parse_sweep(text, 1, ROWS)


def point(corner, length, margin, reduction=2.0, errors=0):
    return KeeperPoint(corner, length, 1.0, 1.0 - margin, margin, errors, reduction)


CORNERS = ["tt_1v80_85", "sf_1v62_m40"]


def test_margin_just_past_the_limit():
    points = [point("tt_1v80_85", 1.0, 0.5), point("sf_1v62_m40", 1.0, 0.120)]
    assert keeper_choice(points, CORNERS) == 1.0
    points[1] = point("sf_1v62_m40", 1.0, 0.1199)
    assert keeper_choice(points, CORNERS) is None


def test_reduction_just_past_the_limit():
    points = [point("tt_1v80_85", 1.0, 0.5, reduction=1.5), point("sf_1v62_m40", 1.0, 0.2)]
    assert keeper_choice(points, CORNERS) == 1.0
    points[0] = point("tt_1v80_85", 1.0, 0.5, reduction=1.4999)
    assert keeper_choice(points, CORNERS) is None


def test_broken_pattern_fails_the_keeper():
    points = [point("tt_1v80_85", 1.0, 0.5), point("sf_1v62_m40", 1.0, 0.3, errors=1)]
    assert keeper_choice(points, CORNERS) is None


@pytest.mark.parametrize("order", [1, -1])
def test_shortest_passing_keeper_in_either_order(order):
    points = [point(corner, length, 0.2) for length in (2.0, 1.0) for corner in CORNERS]
    assert keeper_choice(points[::order], CORNERS) == 1.0


def test_missing_corner_fails():
    with pytest.raises(SpiceError):
        keeper_choice([point("tt_1v80_85", 1.0, 0.5)], CORNERS)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_margin_in_either_order(order):
    points = [point("tt_1v80_85", 1.0, 0.30), point("sf_1v62_m40", 1.0, 0.13)]
    assert worst_margin(points[::order]).corner == "sf_1v62_m40"


def test_broken_point_is_worst():
    points = [point("tt_1v80_85", 1.0, 0.30, errors=1), point("sf_1v62_m40", 1.0, 0.13)]
    assert worst_margin(points).corner == "tt_1v80_85"


def test_broken_pattern_at_the_rail_gives_zero_reduction():
    points = keeper_points("tt_1v80_85", parse_sweep(sweep_text(plain_sweep(0.85)), 1, ROWS),
                           [1.0])
    assert points[0].errors == 1
    assert points[0].reduction == 0.0
