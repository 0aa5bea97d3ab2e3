from pathlib import Path

import pytest

from orogate.periphery import format_table, idle_points, parse_idle, pattern_errors, reduction
from orogate.spice import SpiceError

CASES = Path(__file__).parent / "cases"


def checkerboard(rows=4, high=1.2):
    return {row: ((high, 0.0) if row % 2 == 0 else (0.0, high)) for row in range(rows)}


def test_checkerboard_intact():
    assert pattern_errors(checkerboard(), rows=4) == 0


def test_one_flipped_cell_counts():
    cells = checkerboard()
    cells[1] = (1.2, 0.0)
    assert pattern_errors(cells, rows=4) == 1


def test_cell_just_past_the_tie_counts_as_held():
    cells = checkerboard()
    cells[0] = (0.6000001, 0.6)
    cells[1] = (0.6, 0.6000001)
    assert pattern_errors(cells, rows=4) == 0


def test_tied_cell_is_an_error():
    cells = checkerboard()
    cells[2] = (0.6, 0.6)
    assert pattern_errors(cells, rows=4) == 1


def test_reduction_of_intact_pattern():
    assert reduction(3e-10, 2e-10, 0, 0) == pytest.approx(1.5)


@pytest.mark.parametrize("errors_on, errors_off", [(1, 0), (0, 1)])
def test_broken_pattern_gives_no_figure(errors_on, errors_off):
    with pytest.raises(SpiceError, match="broken"):
        reduction(3e-10, 2e-10, errors_on, errors_off)


def test_non_positive_current_fails():
    with pytest.raises(SpiceError):
        reduction(3e-10, 0.0, 0, 0)


def intact_sample():
    """The sample run with the flipped cell of the std keeper at 2 um set back."""
    text = (CASES / "idle_rail_sample.txt").read_text()
    assert "cell std_off 2.0 2 0 1.29" in text
    return text.replace("cell std_off 2.0 2 0 1.29", "cell std_off 2.0 2 1.29 0")


def test_sample_run_parses():
    points = idle_points(parse_idle(intact_sample(), rows=4), rows=4)
    assert [(p.keeper, p.length) for p in points] == [("hvt", 1.0), ("hvt", 2.0),
                                                      ("std", 1.0), ("std", 2.0)]
    hvt = points[1]
    assert hvt.idle_rail == pytest.approx(1.19)
    assert hvt.reduction == pytest.approx(2.7e-10 / 1.8e-10)
    assert "reduction" in format_table(points)


def test_sample_run_with_a_flipped_cell_fails():
    with pytest.raises(SpiceError, match="std keeper of 2 um: the stored pattern is broken in 0 cells "
                                         "with the header on and 1 with it off"):
        idle_points(parse_idle((CASES / "idle_rail_sample.txt").read_text(), rows=4), rows=4)


@pytest.mark.parametrize("line", ["rail hvt_on 1.0 1.8 2.6e-10", "cell hvt_off 1.0 2 1.22 0"])
def test_repeated_line_fails(line):
    with pytest.raises(SpiceError, match="second"):
        parse_idle(intact_sample() + line + "\n", rows=4)


def test_garbled_value_fails():
    text = (CASES / "idle_rail_sample.txt").read_text().replace("1.19 1.8e-10", "1.19 1.8e-1O")
    with pytest.raises(SpiceError):
        parse_idle(text, rows=4)


def test_short_line_fails():
    text = (CASES / "idle_rail_sample.txt").read_text() + "cell hvt_on 1.0 3 1.2\n"
    with pytest.raises(SpiceError):
        parse_idle(text, rows=4)


def test_missing_row_fails():
    lines = (CASES / "idle_rail_sample.txt").read_text().splitlines()
    kept = [line for line in lines if line != "cell std_off 2.0 3 0 1.29"]
    assert len(kept) == len(lines) - 1
    with pytest.raises(SpiceError):
        parse_idle("\n".join(kept), rows=4)


def test_missing_column_fails():
    lines = (CASES / "idle_rail_sample.txt").read_text().splitlines()
    kept = [line for line in lines if " std_on 1.0 " not in line]
    with pytest.raises(SpiceError):
        idle_points(parse_idle("\n".join(kept), rows=4), rows=4)


def test_empty_run_fails():
    with pytest.raises(SpiceError):
        parse_idle("Circuit: idle rail\n")
