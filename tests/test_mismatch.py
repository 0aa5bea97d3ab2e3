import math

import pytest

from orogate import mismatch, spice
from orogate.kit import corner
from orogate.mismatch import Count, Hold, count, factor_margin, flip_levels, merge, parse_cells, worse
from orogate.spice import TOKEN, SpiceError

SIZES = {"wp": 1.0, "lp1": 0.5, "lp2": 0.35, "wn3": 0.42, "ln3": 0.15, "wn4": 0.84, "ln4": 0.2,
         "wn5": 0.84, "ln5": 0.2, "wf": 0.42, "lf": 0.15}


def printed(states):
    return "".join(f"cell {index} {q:g} {qb:g}\n" for index, (q, qb) in enumerate(states))


# the flip criterion

@pytest.mark.parametrize("high, low, flips", [(1.62, 0.8099, 0), (1.62, 0.8101, 1), (0.8101, 0.0, 0),
                                              (0.8099, 0.0, 1)])
def test_half_the_rail_decides_a_flip(high, low, flips):
    assert count([(high, low)], 1, 1.62).flips == flips
    assert count([(low, high)], 0, 1.62).flips == flips


def test_extremes_come_from_the_cells_that_kept_their_state():
    result = count([(1.62, 0.20), (1.55, 0.45), (0.0, 1.62), (1.60, 0.30)], 1, 1.62)
    assert (result.cells, result.flips) == (4, 1)
    assert result.highest_low == 0.45 and result.lowest_high == 1.55


def test_stored_zero_reads_its_low_node_on_q():
    result = count([(0.10, 1.62), (0.30, 1.50)], 0, 1.62)
    assert (result.flips, result.highest_low, result.lowest_high) == (0, 0.30, 1.50)


def test_every_cell_lost_has_no_extremes():
    result = count([(0.0, 1.62), (0.0, 1.62)], 1, 1.62)
    assert (result.flips, result.highest_low, result.lowest_high) == (2, None, None)
    with pytest.raises(SpiceError):
        count([], 1, 1.62)


@pytest.mark.parametrize("order", [1, -1])
def test_worse_of_two_counts_in_both_orders(order):
    clean = Count(128, 0, 0.45, 1.6, "a")
    higher = Count(128, 0, 0.55, 1.6, "b")
    flipped = Count(128, 1, 0.20, 1.6, "c")
    pair = [clean, higher][::order]
    assert worse(*pair) is higher
    pair = [higher, flipped][::order]
    assert worse(*pair) is flipped


def test_worse_of_equals_is_the_first():
    first, second = Count(128, 0, 0.45, 1.6, "a"), Count(128, 0, 0.45, 1.6, "b")
    assert worse(first, second) is first


def test_merge_adds_cells_and_keeps_the_extremes():
    merged = merge([Count(128, 1, 0.45, 1.50, "x"), Count(128, 0, 0.55, 1.58, "x"), Count(128, 2, None, None, "x")])
    assert (merged.cells, merged.flips, merged.highest_low, merged.lowest_high) == (384, 3, 0.55, 1.50)


# reading the runs

def test_run_output_is_read_in_cell_order():
    text = "Circuit: hold\ncurrent 2.5e-12\ncell 1 1.6 0.2\ncell 0 1.62 0.1\n"
    assert parse_cells(text, 2) == ([(1.62, 0.1), (1.6, 0.2)], 2.5e-12)


@pytest.mark.parametrize("text", ["cell 0 1.62 0.1\n", "current 1e-12\ncurrent 1e-12\ncell 0 1.62 0.1\n",
                                  "current\ncell 0 1.62 0.1\n"])
def test_missing_or_repeated_current_fails(text):
    with pytest.raises(SpiceError):
        parse_cells(text, 1)


def test_current_per_cell_over_merged_runs():
    merged = merge([Count(128, 0, 0.4, 1.6, "x", 256e-12), Count(128, 0, 0.5, 1.6, "x", 0.0)])
    assert merged.per_cell == pytest.approx(1e-12)
    assert merge([Count(128, 0, 0.4, 1.6, "x", 1e-12), Count(128, 0, 0.5, 1.6, "x")]).per_cell is None


@pytest.mark.parametrize("text, problem", [
    ("current 0\ncell 0 1.62 0.1\n", "1 of 2 cells"),
    ("cell 0 1.62 0.1\ncell 0 1.62 0.1\ncell 1 1.6 0.2\n", "second line"),
    ("cell 0 1.62 0.1\ncell 1 1.6\n", "garbled"),
    ("cell 0 1.62 0.1\ncell 1 1.6 0.2x\n", "not a number"),
    ("cell 0 1.62 0.1\ncell 2 1.6 0.2\n", "does not hold"),
    ("", "0 of 2 cells")])
def test_short_repeated_or_garbled_output_fails(text, problem):
    with pytest.raises(SpiceError, match=problem):
        parse_cells(text, 2)


def test_hold_deck_is_filled_and_starts_every_cell(monkeypatch):
    monkeypatch.setattr(mismatch, "lib_line", lambda section: f'.lib "kit.lib.spice" {section}')
    hold = Hold(corner("ss_1v62_m40"), 1.0, 1)
    text = mismatch.hold_deck(hold, 7, 3, factor=2.5, starts=[0.0, 0.1, 0.2])
    assert not TOKEN.search(text)
    assert '.lib "kit.lib.spice" ss_mm' in text
    assert "seed=7" in text and ".param mismatch_factor=2.5" in text
    assert ".ic v(xc2.q)=1 v(xc2.qb)=0.2 v(xc2.x)=0" in text
    assert "vvdda vdda 0 1.62" in text and "vvc vc 0 1" in text
    with pytest.raises(SpiceError):
        mismatch.hold_deck(hold, 7, 3, starts=[0.0])


def test_extracted_cell_is_renamed():
    text = mismatch.cell_text(extracted=".subckt bitcell BLB WL WA WAB VC VDDA VSS\nX0 a b c d m\n.ends\n")
    assert text.splitlines()[0] == ".subckt cell BLB WL WA WAB VC VDDA VSS" and text.splitlines()[-1] == ".ends cell"
    assert "xmn4 " in mismatch.cell_text(SIZES).lower()
    with pytest.raises(SpiceError):
        mismatch.cell_text()
    with pytest.raises(SpiceError):
        mismatch.cell_text(extracted="* nothing\n")


# the searches

@pytest.mark.parametrize("threshold, expected", [(2.34, 2.4), (1.05, 1.1), (5.96, 6.0)])
def test_factor_margin_is_the_first_flipping_factor(threshold, expected):
    asked = []

    def flipped(factor):
        asked.append(factor)
        return factor >= threshold

    assert factor_margin(flipped) == pytest.approx(expected, abs=0.1)
    assert factor_margin(flipped) >= threshold
    assert len(asked) <= 2 * 8


def test_factor_margin_at_the_ends():
    assert factor_margin(lambda factor: True) is None
    assert factor_margin(lambda factor: False) == math.inf


def test_flip_levels_find_each_cell_on_its_own():
    points = [0.31, 0.62, 0.05]

    def recovers(starts):
        return [start < point for start, point in zip(starts, points)]

    levels = flip_levels(recovers, 3, 1.62, steps=10)
    for level, point in zip(levels, points):
        assert level <= point < level + 0.81 / 2 ** 10 + 1e-12


def test_cell_lost_from_the_stored_levels_has_no_flip_level():
    assert flip_levels(lambda starts: [False, True], 2, 1.62, steps=3)[0] is None


def test_search_with_a_short_result_fails():
    with pytest.raises(SpiceError):
        flip_levels(lambda starts: [True], 2, 1.62)


def test_collapsed_time_step_is_run_again_with_a_shorter_maximum_step(monkeypatch, tmp_path):
    decks = []

    def run_log(deck, folder, files, reuse):
        decks.append(deck)
        if len(decks) == 1:
            raise SpiceError("ngspice in seed1 reported: doAnalyses: TRAN:  Timestep too small; time = 10.0475")
        return "current 1e-15\ncell 0 0.0 1.62\n"

    monkeypatch.setattr(spice, "run_log", run_log)
    monkeypatch.setattr(mismatch, "lib_line", lambda section: f'.lib "kit.lib.spice" {section}')
    states, current = mismatch.hold_run(Hold(corner("fs_1v62_m40"), 1.62, 0), "* cell\n", 1, 1, tmp_path)
    assert states == [(0.0, 1.62)] and current == 1e-15
    assert "tran 1m 1000 0 50" in decks[0] and "tran 1m 1000 0 1\n" in decks[1] and len(decks) == 2


def test_a_second_collapse_adds_newton_iterations_and_a_third_fails(monkeypatch, tmp_path):
    decks = []

    def run_log(deck, folder, files, reuse):
        decks.append(deck)
        raise SpiceError("ngspice in retry reported: doAnalyses: TRAN:  Timestep too small; time = 8.1")

    monkeypatch.setattr(spice, "run_log", run_log)
    monkeypatch.setattr(mismatch, "lib_line", lambda section: f'.lib "kit.lib.spice" {section}')
    with pytest.raises(SpiceError, match="too small"):
        mismatch.hold_run(Hold(corner("fs_1v62_m40"), 1.62, 0), "* cell\n", 1, 1, tmp_path)
    assert len(decks) == 3
    assert ".option itl4" not in decks[1] and ".option itl4=200" in decks[2] and "tran 1m 1000 0 1\n" in decks[2]


def test_other_errors_are_not_run_again(monkeypatch, tmp_path):
    def run_log(deck, folder, files, reuse):
        raise SpiceError("ngspice exited with status 1 in seed1")

    monkeypatch.setattr(spice, "run_log", run_log)
    monkeypatch.setattr(mismatch, "lib_line", lambda section: f'.lib "kit.lib.spice" {section}')
    with pytest.raises(SpiceError, match="status 1"):
        mismatch.hold_run(Hold(corner("fs_1v62_m40"), 1.62, 0), "* cell\n", 1, 1, tmp_path)


def test_settled_states_against_a_hold_ten_times_longer(tmp_path):
    # the cells of one seed are the same in both runs, so each settled QB is compared with its own
    from orogate.netlist import bitcell_sizes
    cell = mismatch.cell_text(bitcell_sizes())
    hold = Hold(corner("ss_1v62_m40"), 1.62, 1)
    short, _ = mismatch.hold_run(hold, cell, 3, 4, tmp_path / "short")
    longer, _ = mismatch.hold_run(hold, cell, 3, 4, tmp_path / "longer", seconds=10 * mismatch.HOLD_SECONDS)
    print("QB after 1000 s", [round(qb, 4) for _, qb in short], "and 10000 s", [round(qb, 4) for _, qb in longer])
    assert [mismatch.kept(q, qb, 1.62) for q, qb in short] == [mismatch.kept(q, qb, 1.62) for q, qb in longer]
    for (_, first), (_, second) in zip(short, longer):
        assert abs(first - second) <= 0.010
