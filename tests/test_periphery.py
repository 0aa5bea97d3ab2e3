import pytest

from orogate.periphery import pattern_errors, reduction
from orogate.spice import SpiceError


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
