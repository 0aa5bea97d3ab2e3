import pytest

from orogate.periphery import (KeeperPoint, keeper_choice, keeper_points, parse_keeper,
                               parse_ramp, worst_margin)
from orogate.spice import SpiceError

ROWS = 2


def keeper_log(lengths=(1.0,), rail=0.9, off=2e-10, on=3e-10, cells=None, cells_on=None):
    cells = cells or [(rail, 0.0), (0.0, rail)]
    cells_on = cells_on or [(1.8, 0.0), (0.0, 1.8)]
    lines = []
    for length in lengths:
        lines.append(f"rail {length:g} {rail:g} {off:g} {on:g} 1.8")
        for name, column in (("off", cells), ("on", cells_on)):
            for row, (q, qb) in enumerate(column):
                lines.append(f"cell {name} {length:g} {row} {q:g} {qb:g}")
    return "\n".join(lines) + "\n"


def ramp_text(lost_at=None, start=1.62, floor=0.3, steps=14):
    lines = []
    for step in range(steps):
        rail = start - (start - floor) * step / (steps - 1)
        gone = lost_at is not None and rail <= lost_at + 1e-9
        one = (0.0, rail) if gone else (rail, 0.0)
        zero = (0.0, rail)
        values = [rail, *one, *zero]
        lines.append(" ".join(f"{step:g} {value:g}" for value in values))
    return "\n".join(lines) + "\n"


def test_log_parses():
    found = parse_keeper(keeper_log(lengths=(1.0, 2.0)), (1.0, 2.0), ROWS)
    assert found[2.0]["rail"] == pytest.approx(0.9)
    assert found[1.0]["cells"][1] == (0.0, 0.9)


def test_margin_and_reduction():
    found = parse_keeper(keeper_log(), (1.0,), ROWS)
    point = keeper_points("tt_1v80_85", found, 0.7, (1.0,), ROWS)[0]
    assert point.margin == pytest.approx(0.2)
    assert point.errors == 0
    assert point.reduction == pytest.approx(1.5)


def test_cell_without_full_separation_is_an_error():
    found = parse_keeper(keeper_log(cells=[(0.8, 0.4), (0.0, 0.9)]), (1.0,), ROWS)
    point = keeper_points("sf_1v62_m40", found, 0.7, (1.0,), ROWS)[0]
    assert point.errors == 1


def test_broken_pattern_at_the_leakage_corner_gives_no_reduction():
    found = parse_keeper(keeper_log(cells=[(0.8, 0.4), (0.0, 0.9)]), (1.0,), ROWS)
    with pytest.raises(SpiceError, match="keeper of 1 um at tt_1v80_85: the stored pattern is broken"):
        keeper_points("tt_1v80_85", found, 0.7, (1.0,), ROWS)


@pytest.mark.parametrize("line", ["rail 1 0.8 2e-10 3e-10 1.8", "cell off 1 0 0.9 0", "cell on 1 1 0 1.8"])
def test_repeated_line_fails(line):
    with pytest.raises(SpiceError, match="second"):
        parse_keeper(keeper_log() + line + "\n", (1.0,), ROWS)


def test_garbled_value_fails():
    text = keeper_log().replace("0.9 2e-10", "0.9 2e-1O")
    with pytest.raises(SpiceError):
        parse_keeper(text, (1.0,), ROWS)
    text = keeper_log().replace("cell on", "cell up")
    with pytest.raises(SpiceError):
        parse_keeper(text, (1.0,), ROWS)


def test_short_line_fails():
    with pytest.raises(SpiceError):
        parse_keeper(keeper_log() + "cell off 1 0 0.9\n", (1.0,), ROWS)


def test_missing_length_fails():
    with pytest.raises(SpiceError):
        parse_keeper(keeper_log(lengths=(1.0,)), (1.0, 2.0), ROWS)


def test_missing_row_fails():
    text = "\n".join(line for line in keeper_log().splitlines()
                     if not line.startswith("cell on 1 1"))
    with pytest.raises(SpiceError):
        parse_keeper(text, (1.0,), ROWS)


def test_non_finite_value_fails():
    with pytest.raises(SpiceError):
        parse_keeper(keeper_log().replace("3e-10", "nan"), (1.0,), ROWS)


def test_retention_is_the_first_lost_rail():
    assert parse_ramp(ramp_text(lost_at=0.7)) == pytest.approx(0.7, abs=0.11)
    assert parse_ramp(ramp_text(lost_at=0.7)) <= 0.7 + 1e-9


def test_lost_at_the_start_gives_vdd():
    assert parse_ramp(ramp_text(lost_at=2.0)) == pytest.approx(1.62)


def test_never_lost_gives_the_floor():
    assert parse_ramp(ramp_text()) == pytest.approx(0.3)


def test_separation_at_half_the_rail_is_lost():
    held = "1 0.9 0 0.9 0 0 0 0 0 0.9\n"
    assert parse_ramp("0 1.0 0 0.75 0 0.25 0 0 0 1.0\n" + held, floor=0.9) == pytest.approx(1.0)
    assert parse_ramp("0 1.0 0 0.751 0 0.25 0 0 0 1.0\n" + held, floor=0.9) == pytest.approx(0.9)


def test_garbled_ramp_fails():
    with pytest.raises(SpiceError):
        parse_ramp(ramp_text().replace("1.62", "1.6Z", 1))


def test_empty_ramp_fails():
    with pytest.raises(SpiceError):
        parse_ramp("")


@pytest.mark.parametrize("lines", [3, 13])
def test_ramp_cut_short_of_its_floor_fails(lines):
    # a cell lost early must not hide that the run ended before the ramp did
    text = "\n".join(ramp_text(lost_at=1.5).splitlines()[:lines]) + "\n"
    with pytest.raises(SpiceError, match="short of its floor"):
        parse_ramp(text)


def test_ramp_within_a_millivolt_of_its_floor_is_complete():
    assert parse_ramp(ramp_text(floor=0.3009), floor=0.3) == pytest.approx(0.3009)
    with pytest.raises(SpiceError, match="short of its floor"):
        parse_ramp(ramp_text(floor=0.3011), floor=0.3)


def test_rising_ramp_fails():
    lines = ramp_text().splitlines()
    with pytest.raises(SpiceError):
        parse_ramp("\n".join(reversed(lines)))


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


def test_flip_in_the_header_on_column_is_an_error():
    found = parse_keeper(keeper_log(cells_on=[(0.0, 1.8), (0.0, 1.8)]), (1.0,), ROWS)
    point = keeper_points("sf_1v62_m40", found, 0.7, (1.0,), ROWS)[0]
    assert point.errors == 1


@pytest.mark.parametrize("text,lengths", [("1", (1.0,)), ("8, 16", (8.0, 16.0))])
def test_keeper_lengths_parse(text, lengths):
    from orogate.periphery import length_list
    assert length_list(text) == lengths


@pytest.mark.parametrize("text,message", [("1,", "empty entry"), ("1,long", "not a number"), ("0", "not positive"),
                                          ("inf", "not positive"), ("1,1", "twice")])
def test_bad_keeper_lengths_fail(text, message):
    from orogate.kit import KitError
    from orogate.periphery import length_list
    with pytest.raises(KitError, match=message):
        length_list(text)


def test_keeper_deck_takes_the_device_given():
    from orogate.kit import corner
    from orogate.periphery import keeper_deck
    deck = keeper_deck(corner("tt_1v80_85"), (8.0,), 6, 0.42, keeper_device="pfet")
    assert "XMK vc vc vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l={lk}" in deck
    hvt = keeper_deck(corner("tt_1v80_85"), (1.0,), 6, 0.42, keeper_device="pfethvt")
    assert "XMK vc vc vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l={lk}" in hvt
    drawn = keeper_deck(corner("tt_1v80_85"), (16.0,), 6, 0.42)
    assert "XMK vdda vdda vc 0 sky130_fd_pr__nfet_01v8 w=0.42 l={lk}" in drawn
