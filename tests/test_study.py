import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from orogate import mismatch, study
from orogate.kit import CROSSINGS, KitError, corner, locked_corners
from orogate.mismatch import Count, Hold
from orogate.periphery import KeeperPoint
from orogate.spice import TOKEN, SpiceError, fill
from orogate.study import (Confirmed, Figure, Row, Size, best, bitline_load, by_size, charge_error, choose,
                           confirm_csv, csv_text, hold_conditions, long_difference, mc_cells, mc_figures,
                           nominal_rows, parse_mc, parse_points, read_case, read_difference, read_extremes,
                           read_upset, screened, seeds_of, size_vectors, waveforms, worst, write_difference,
                           write_ok, write_time_ns)

CASES = Path(__file__).parent / "cases"
SIZES = {"wp": 1.0, "lp1": 0.5, "lp2": 0.35, "wn3": 0.42, "ln3": 0.15, "wn4": 0.42, "ln4": 0.15,
         "wn5": 0.42, "ln5": 0.15, "wf": 0.42, "lf": 0.15}
FIELDS = " ".join(f"{name}={value:g}" for name, value in SIZES.items())
COMMAND = "orogate study --jobs 2 --cwire 1.1"


def size(**changes):
    return Size.of(SIZES | changes)


GROUP = size().key()


def read_line(boost=0, qend="1e-09", qpeak="0.005"):
    return f"read {FIELDS} boost={boost} qpeak={qpeak} qbmin=0.36 qend={qend} blb=0.91"


def read_point(boost=0, qpeak=0.03, qbmin=0.31, qend=6e-9, blb=0.93):
    return {"boost": boost, "qpeak": qpeak, "qbmin": qbmin, "qend": qend, "blb": blb}


def write_point(value=1, last=3.525e-9, qend=1.52, qbend=0.0, qstart=0.0, qbstart=1.51):
    return {"value": value, "rail": 1.52, "last": last, "qstart": qstart, "qbstart": qbstart,
            "qend": qend, "qbend": qbend}


def write_zero(last=1.525e-9):
    return write_point(value=0, qstart=1.51, qbstart=0.0, qend=0.0, qbend=1.52, last=last)


def keeper(name, margin=0.137, retention=0.78, errors=0, reduction=math.nan):
    return KeeperPoint(name, 1.0, retention + margin, retention, margin, errors, reduction)


def screen_count(flips=0, highest=0.5, where="ss_1v62_m40 VC=1.62 stored 1"):
    return Count(128, flips, highest, 1.6, where)


def cross(flips, highest=0.5, name="ss_1v98_m40"):
    return screen_count(flips, highest, name)


CLEAN = screen_count()


def row(upsets=0, t_write=2.0, retention=0.78, errors=0, screen=CLEAN, crossing=None, **changes):
    return Row(size(**changes), upsets, Figure(0.8, "r"), Figure(0.3, "r"), Figure(0.9, "r"),
               Figure(t_write, "fs_1v62_85 write 0"), Figure(137.0, "sf_1v62_m40"),
               Figure(retention, "sf_1v62_m40"), 4.2, errors, screen, crossing)


# the size and its outline

def test_size_is_read_from_a_table_and_named_by_its_values():
    drawn = Size.of(SIZES)
    assert drawn == Size(**SIZES)
    assert drawn.values() == SIZES
    assert drawn.key() == tuple(SIZES.values())
    assert drawn.label() == ("MP1 1/0.5 MP2 1/0.35 MN3 0.42/0.15 MN4 0.42/0.15 MN5 0.42/0.15 "
                             "MN6 0.42/0.15")
    assert study.label_of(drawn) == "1_0.5_0.35_0.42_0.15_0.42_0.15_0.42_0.15_0.42_0.15"
    assert study.first_size(drawn) == FIELDS


@pytest.mark.parametrize("values", [{name: value for name, value in SIZES.items() if name != "wn4"},
                                    SIZES | {"ln5": "0.15um"}])
def test_size_table_missing_or_garbled_fails(values):
    with pytest.raises((KeyError, ValueError)):
        Size.of(values)


@pytest.mark.parametrize("changes, width", [
    ({"lp1": 0.3, "lp2": 0.15}, 1.95),
    ({}, 1.21 + 0.5 + 0.35),
    ({"wn4": 1.0, "ln5": 0.2}, 1.275 + 0.2 + 1.0),
    ({"wn3": 1.0, "ln5": 0.2}, 1.275 + 0.2 + 1.0),
    ({"wf": 1.26}, 0.995 + 0.15 + 1.26)])
def test_width_follows_the_widest_row_of_the_outline(changes, width):
    assert size(**changes).width == pytest.approx(width)


def test_height_and_area_follow_the_outline():
    drawn = size()
    assert drawn.height == pytest.approx(4.23)
    assert drawn.area == pytest.approx(2.06 * 4.23)
    trial = size(wp=1.26, lp1=0.4, lp2=0.25, ln3=0.18, wn4=1.0, ln4=0.2, wn5=1.0, ln5=0.2)
    assert (trial.width, trial.height) == pytest.approx((2.475, 5.15))
    assert trial.area == pytest.approx(12.74625)


# reader of ngspice output

def test_points_are_read_with_their_fallbacks():
    points = parse_points((CASES / "study_read_sample.txt").read_text(), "read")
    assert len(points) == 4
    assert [point["fallback"] for point in points] == [0, 0, 1, 0]
    assert points[0]["qend"] == pytest.approx(5.88751e-9)
    assert (points[3]["wp"], points[3]["wn4"], points[3]["boost"]) == (1.26, 0.84, 1.0)


def test_other_benches_are_ignored():
    text = read_line() + "\nwrite " + FIELDS + " value=1\n"
    assert len(parse_points(text, "read")) == 1


@pytest.mark.parametrize("bad", ["qend=", "qend=0.1.2", "qend=nan", "qend=inf", "qend=-inf"])
def test_garbled_or_non_finite_value_fails(bad):
    with pytest.raises(SpiceError):
        parse_points(read_line().replace("qend=1e-09", bad), "read")


@pytest.mark.parametrize("text", ["", "Circuit: read\nNote: nothing\n",
                                  read_line().replace(" blb=0.91", ""),
                                  read_line().replace(" wn4=0.42", ""),
                                  read_line() + " blb=0.91",
                                  read_line() + " extra=1",
                                  read_line().replace("qend=", "qend")])
def test_missing_garbled_or_empty_output_fails(text):
    with pytest.raises(SpiceError):
        parse_points(text, "read")


def test_fallback_after_the_last_point_fails():
    with pytest.raises(SpiceError, match="fallback"):
        parse_points(read_line() + "\nNote: Transient op started\n", "read")


def test_sizes_and_variants_are_checked():
    sizes = [size()]
    both = parse_points(read_line(0) + "\n" + read_line(1), "read")
    assert len(by_size(both, "read", sizes)[GROUP]) == 2
    with pytest.raises(SpiceError):
        by_size(both[:1], "read", sizes)
    with pytest.raises(SpiceError):
        by_size([both[0], both[0]], "read", sizes)
    with pytest.raises(SpiceError):
        by_size(both, "read", [size(ln4=0.2)])


# criteria

def test_read_upset_just_past_half_supply():
    assert not read_upset(0.81, 1.62)
    assert read_upset(0.8101, 1.62)


def test_write_at_the_limit_passes_and_just_above_fails():
    assert study.WRITE_LIMIT_NS == 3.0
    assert write_time_ns(write_point(last=3.525e-9)) == pytest.approx(3.0)
    assert write_ok(3.0)
    assert not write_ok(3.001)
    assert not write_ok(write_time_ns(write_point(last=3.526e-9)))


def test_write_that_never_settles_reads_ten_ns():
    assert write_time_ns(write_point(qend=1.3)) == 10.0
    assert write_time_ns(write_point(qbend=0.16)) == 10.0


def test_write_from_the_wrong_start_reads_ten_ns():
    assert write_time_ns(write_point(qstart=1.51, qbstart=0.0)) == 10.0


def test_write_zero_uses_its_own_rails():
    assert write_time_ns(write_zero()) == pytest.approx(1.0)
    assert write_time_ns(dict(write_zero(), qend=0.16)) == 10.0
    assert write_time_ns(write_point(value=1, qstart=0.0, qbstart=1.51, qend=0.0, qbend=1.52)) == 10.0


@pytest.mark.parametrize("retention, errors, ok", [(0.797, 0, True), (0.7971, 0, False), (0.5, 1, False)])
def test_retention_at_and_just_past_its_target(retention, errors, ok):
    assert study.RETENTION_TARGET_V == 0.797
    checked = row(retention=retention, errors=errors)
    assert checked.retention_ok is ok
    assert checked.passed is ok
    assert ("retention" in checked.failures()) is not ok


def test_failures_name_every_failed_criterion():
    assert row().failures() == []
    assert row(upsets=1, t_write=3.001).failures() == ["read", "write"]
    assert row(screen=None).failures() == ["hold"]
    assert row(upsets=1, retention=0.8, screen=screen_count(1)).failures() == ["read", "retention", "hold"]


def test_passing_needs_a_screen_without_flips():
    assert row().passed
    assert not row(screen=None).passed
    assert not row(screen=screen_count(1)).passed
    assert row(crossing=cross(5)).passed
    assert row(screen=None).nominal_ok


# nominal rows

def nominal_results():
    return {("read", "sf_1v62_m40"): {GROUP: [read_point(0, qpeak=0.03, qbmin=0.31, qend=0.81),
                                              read_point(1, qpeak=0.05, qbmin=0.30, blb=0.97)]},
            ("read", "tt_1v80_27"): {GROUP: [read_point(0, qpeak=0.15, qbmin=0.35, qend=0.91, blb=0.92),
                                             read_point(1, qpeak=0.1, qbmin=0.34, blb=0.99)]},
            ("write", "fs_1v62_85"): {GROUP: [write_point(last=2.525e-9), write_zero(last=1.525e-9)]},
            ("write", "ss_1v62_m40"): {GROUP: [write_point(last=1.525e-9), write_zero(last=2.725e-9)]}}


@pytest.mark.parametrize("cold, hot, where", [(0.137, 0.2, "sf_1v62_m40"), (0.2, 0.137, "tt_1v80_85")])
def test_nominal_row_takes_the_worst_figure_of_each_criterion(cold, hot, where):
    keepers = {GROUP: {"sf_1v62_m40": keeper("sf_1v62_m40", cold, retention=0.78, errors=1),
                       "tt_1v80_85": keeper("tt_1v80_85", hot, retention=0.5, reduction=4.2),
                       "ff_1v98_m40": keeper("ff_1v98_m40", 0.01, retention=0.9, errors=3)}}
    (found,) = nominal_rows([size()], nominal_results(), keepers)
    assert found.read_upsets == 1
    assert (found.read_margin.value, found.read_margin.where) == (pytest.approx(0.75), "tt_1v80_27 WL=VDD")
    assert (found.read_qbmin.value, found.read_qbmin.where) == (0.30, "sf_1v62_m40 WL+0.19")
    assert (found.read_blb.value, found.read_blb.where) == (0.92, "tt_1v80_27 WL=VDD")
    assert (found.write_time.value, found.write_time.where) == (pytest.approx(2.2), "ss_1v62_m40 write 0")
    assert (found.hold_margin.value, found.hold_margin.where) == (pytest.approx(137.0), where)
    assert (found.retention.value, found.retention.where) == (0.78, "sf_1v62_m40")
    assert (found.reduction, found.errors) == (4.2, 1)
    assert found.failures() == ["read", "retention", "hold"]


@pytest.mark.parametrize("name", study.KEEPER_SCREEN)
def test_nominal_row_without_a_keeper_corner_fails(name):
    points = {entry: keeper(entry, reduction=4.2) for entry in study.KEEPER_SCREEN if entry != name}
    with pytest.raises(SpiceError, match=f"no keeper run of .* at {name}"):
        nominal_rows([size()], nominal_results(), {GROUP: points})


def test_nominal_row_without_a_read_fails():
    results = {key: value for key, value in nominal_results().items() if key[0] == "write"}
    keepers = {GROUP: {name: keeper(name, reduction=4.2) for name in study.KEEPER_SCREEN}}
    with pytest.raises(SpiceError):
        nominal_rows([size()], results, keepers)


# the hold screen

def screen_counts():
    return {"ss_1v62_85": screen_count(0, 0.40), "ss_1v62_m40": screen_count(0, 0.55),
            "sf_1v62_m40": screen_count(0, 0.45), "fs_1v98_85": screen_count(0, 0.30),
            "ff_1v98_m40": screen_count(0, 0.50), "ss_1v98_m40": cross(3, 0.70),
            "fs_1v98_m40": cross(1, 0.90, "fs_1v98_m40")}


@pytest.mark.parametrize("order", [1, -1])
def test_screen_keeps_the_locked_corners_and_the_crossings_apart(order):
    counts = screen_counts()
    assert set(counts) == set(study.SCREEN_HOLDS)
    assert {"ss_1v98_m40", "fs_1v98_m40"} == {entry.name for entry in CROSSINGS}
    found = screened(row(screen=None), dict(list(counts.items())[::order]))
    assert found.screen is counts["ss_1v62_m40"]
    assert found.crossing is counts["ss_1v98_m40"]
    assert found.passed


@pytest.mark.parametrize("order", [1, -1])
def test_screen_puts_a_flip_before_a_higher_qb(order):
    counts = {"ss_1v62_85": screen_count(1, 0.20), "ss_1v62_m40": screen_count(0, 0.60)}
    found = screened(row(screen=None), dict(list(counts.items())[::order]))
    assert found.screen is counts["ss_1v62_85"]
    assert found.crossing is None
    assert not found.passed


def test_screen_runs_only_rows_that_meet_the_nominal_criteria(monkeypatch):
    asked = []

    def hold_count(hold, cell, seeds, folder, jobs):
        asked.append(hold.corner.name)
        flips = 2 if hold.corner.name == "fs_1v98_m40" else 0
        return screen_count(flips, 0.5, hold.label)

    monkeypatch.setattr(mismatch, "hold_count", hold_count)
    rows = study.screen_holds([row(screen=None), row(screen=None, upsets=1, wp=1.26)], "screen", 2)
    assert sorted(asked) == sorted(study.SCREEN_HOLDS)
    assert rows[0].screen.flips == 0 and rows[0].crossing.flips == 2 and rows[0].passed
    assert rows[1].screen is None and rows[1].crossing is None


# picks

@pytest.mark.parametrize("larger_is_worse, expected", [(True, 3.0), (False, 1.0)])
def test_worst_in_both_orders(larger_is_worse, expected):
    low, high = Figure(1.0, "a"), Figure(3.0, "b")
    assert worst([low, high], larger_is_worse).value == expected
    assert worst([high, low], larger_is_worse).value == expected


def test_worst_of_a_tie_is_the_first_and_of_nothing_fails():
    assert worst([Figure(1.0, "a"), Figure(1.0, "b")], True).where == "a"
    with pytest.raises(SpiceError):
        worst([], True)


def test_smaller_area_is_chosen_first_in_both_orders():
    small, large = row(), row(wp=1.26)
    assert small.size.area < large.size.area
    assert choose([small, large]) == [small, large]
    assert choose([large, small]) == [small, large]


def equal_pair(lower_screen, lower_crossing, upper_screen, upper_crossing):
    """Two passing rows of equal area; the size itself would order the first before the second."""
    lower = row(wn3=0.42, wn4=0.84, screen=lower_screen, crossing=lower_crossing)
    upper = row(wn3=0.84, wn4=0.42, screen=upper_screen, crossing=upper_crossing)
    assert lower.size.area == upper.size.area and lower.size < upper.size
    return lower, upper


@pytest.mark.parametrize("lower_screen, lower_crossing, upper_screen, upper_crossing", [
    (screen_count(0, 0.3), cross(2, 0.3), screen_count(0, 0.6), cross(1, 0.6)),
    (screen_count(0, 0.3), None, screen_count(0, 0.6), cross(4, 0.6)),
    (screen_count(0, 0.6), cross(1, 0.3), screen_count(0, 0.55), cross(1, 0.9, "fs_1v98_m40"))])
def test_equal_area_goes_to_fewer_crossing_flips_then_the_lower_qb(lower_screen, lower_crossing, upper_screen,
                                                                  upper_crossing):
    lower, upper = equal_pair(lower_screen, lower_crossing, upper_screen, upper_crossing)
    assert choose([lower, upper]) == [upper, lower]
    assert choose([upper, lower]) == [upper, lower]


def test_at_most_two_rows_are_chosen():
    rows = [row(wp=1.26), row(), row(wp=1.1)]
    assert choose(rows) == [rows[1], rows[2]]


@pytest.mark.parametrize("failing", [{"screen": screen_count(1)}, {"screen": None}, {"upsets": 1},
                                     {"t_write": 3.001}, {"retention": 0.7971}, {"errors": 1}])
def test_failing_rows_are_never_chosen(failing):
    small_failing, large = row(**failing), row(wp=1.26)
    assert choose([small_failing, large]) == [large]
    assert choose([large, small_failing]) == [large]
    assert choose([small_failing]) == []


def test_best_takes_the_fewest_flips_before_the_area_in_both_orders():
    small = row(screen=screen_count(3, 0.3))
    large = row(wp=1.26, screen=screen_count(1, 0.6))
    larger = row(wp=1.5, screen=screen_count(1, 0.4))
    assert best([small, large, larger]) == [larger, large]
    assert best([larger, large, small]) == [larger, large]


def test_best_takes_fewer_crossing_flips_then_the_smaller_area():
    large = row(wp=1.26, screen=screen_count(1), crossing=cross(0))
    small = row(screen=screen_count(1), crossing=cross(2))
    assert best([small, large])[0] is large
    alike = row(screen=screen_count(1), crossing=cross(0))
    assert best([large, alike])[0] is alike


def test_best_leaves_out_rows_that_fail_nominally_or_were_not_screened():
    assert best([row(upsets=1, screen=screen_count(1)), row(screen=None)]) == []
    kept = row(wp=1.26, screen=screen_count(2))
    assert best([row(t_write=3.2, screen=screen_count(0)), kept]) == [kept]


# decks

def test_one_size_is_repeated_for_ngspice():
    text = size_vectors([size()])
    assert "compose wps values 1 1" in text
    assert "compose ln5s values 0.15 0.15" in text
    assert text.endswith("let count = 1")
    assert len(text.splitlines()) == len(study.SIZE_KEYS) + 1
    with pytest.raises(KitError):
        size_vectors([])


@pytest.fixture
def kit_line(monkeypatch):
    monkeypatch.setattr(study, "lib_line", lambda section: f'.lib "kit.lib.spice" {section}')


def echoed(text, values):
    """The lines that ngspice prints for the echo lines of a deck, every $&name replaced by its value."""
    lines = [line.strip().removeprefix("echo ").strip('"') for line in text.splitlines()
             if line.strip().startswith("echo ")]
    return "\n".join(re.sub(r"\$&(\w+)", lambda match: values[match.group(1)], line) for line in lines) + "\n"


@pytest.mark.parametrize("bench", ["read", "write"])
def test_sweep_decks_render_and_their_echo_lines_parse(kit_line, bench):
    sizes = [size(), size(wp=1.26, wn4=0.84, ln4=0.2)]
    text = study.deck(bench, corner("tt_1v80_27"), sizes)
    assert not TOKEN.search(text)
    assert '.lib "kit.lib.spice" tt' in text
    assert f".param {FIELDS}" in text
    assert "compose wps values 1 1.26 1.26" in text and "let count = 2" in text
    assert "  alterparam wn4 = $&wn4v" in text
    values = {f"{name}v": f"{getattr(sizes[1], name):g}" for name in study.SIZE_KEYS}
    values |= {name: "1" for name in re.findall(r"\$&(\w+)", text) if name not in values}
    by_size(parse_points(echoed(text, values), bench), bench, sizes[1:])


def test_check_decks_take_the_tokens_of_their_runs(kit_line):
    where = corner("sf_1v62_m40")
    values = study.corner_values(where) | {"FIRST": study.first_size(size()), "CWIRE": "1.1f"}
    for name in ("read_timestep", "read_charge", "write_timestep"):
        text = fill((study.STUDY / f"{name}.sp").read_text(), **values)
        assert ".temp -40" in text and f".param {FIELDS}" in text


@pytest.mark.parametrize("bench", ["read_mc", "write_mc"])
def test_monte_carlo_decks_render(kit_line, bench):
    cells, printed = mc_cells(bench, 2)
    text = fill((study.STUDY / f"{bench}.sp").read_text(), **study.corner_values(corner("fs_1v62_85"), True),
                SEED=3, CWIRE="1.1f", FIRST=study.first_size(size()), CELLS=cells, PRINT=printed)
    assert '.lib "kit.lib.spice" fs_mm' in text and ".option seed=3" in text
    assert sum(line.endswith(" bitcell_study") for line in text.splitlines()) == 4


def test_bitline_holds_the_idle_drains_of_the_other_rows():
    lines = bitline_load(32).splitlines()
    idle = [line for line in lines if line.startswith("xidle")]
    assert len(idle) == 31
    assert all("{wn5}" in line and "{ln5}" in line for line in idle)
    assert "cwire BLB VSS {32*cwire}" in lines


# Monte Carlo reads and writes

MC_VALUES = {"read_mc": {"qpeak": "0.0155", "qbmin": "0.645", "qend": "1.2E-08", "blb": "0.797"},
             "write_mc": {"rail1": "1.52", "rail0": "1.62", "last": "1.2E-09", "qstart": "0.001",
                          "qbstart": "1.5", "qend": "1.52", "qbend": "0.0"}}
KEYWORDS = {"read_mc": "mcread", "write_mc": "mcwrite"}


def mc_output(bench, count=2):
    _, printed = mc_cells(bench, count)
    return echoed(printed, MC_VALUES[bench])


@pytest.mark.parametrize("bench, variant", [("read_mc", "boost"), ("write_mc", "value")])
def test_monte_carlo_lines_are_read_in_cell_order(bench, variant):
    text = mc_output(bench, 3)
    assert text.splitlines()[0].startswith(f"{KEYWORDS[bench]} 0 ")
    points = parse_mc("Circuit: mc\n" + "\n".join(reversed(text.splitlines())), bench, 3)
    assert [point[variant] for point in points] == [0, 1] * 3
    assert len(points[0]) == len(study.MC_FIELDS[bench][1])


def test_monte_carlo_cells_each_sit_on_their_own_bitline():
    cells, _ = mc_cells("read_mc", 2)
    assert sorted(re.findall(r"^xl(\w+) bl\1 pd vdd 0 bitline$", cells, re.M)) == ["b0", "b1", "n0", "n1"]
    cells, _ = mc_cells("write_mc", 1)
    assert ".ic v(xcone0.q)=0 v(xcone0.qb)={vdd-droop}" in cells
    assert ".ic v(xczero0.q)={vdd} v(xczero0.qb)=0" in cells


def drop_last(text):
    return "\n".join(text.splitlines()[:-1])


def repeat_first(text):
    return text + text.splitlines()[0]


def garble(text):
    return text.replace(" 1.52 ", " 1.5x2 ", 1).replace(" 0.645 ", " 0.64x5 ", 1)


def last_cell_out_of_range(text):
    return re.sub(r"^(mc\w+) 1 ", r"\1 2 ", text, flags=re.M)


def short_line(text):
    return re.sub(r" \S+$", "", text, count=1, flags=re.M)


def third_variant(text):
    return re.sub(r"^(mc\w+ 1) 1 ", r"\1 2 ", text, flags=re.M)


@pytest.mark.parametrize("bench", ["read_mc", "write_mc"])
@pytest.mark.parametrize("edit, problem", [(drop_last, "printed 3 of 4"), (repeat_first, "repeated"),
                                           (garble, "not a number"), (last_cell_out_of_range, "unexpected"),
                                           (short_line, "garbled"), (third_variant, "unexpected"),
                                           (lambda text: "", "printed 0 of 4")])
def test_missing_repeated_or_garbled_monte_carlo_lines_fail(bench, edit, problem):
    assert len(parse_mc(mc_output(bench), bench, 2)) == 4
    with pytest.raises(SpiceError, match=problem):
        parse_mc(edit(mc_output(bench)), bench, 2)


@pytest.mark.parametrize("order", [1, -1])
def test_monte_carlo_reads_count_upsets_and_the_lowest_qb(order):
    points = [read_point(0, qbmin=0.6, qend=0.81), read_point(1, qbmin=0.5, qend=0.8101),
              read_point(0, qbmin=0.55), read_point(1, qbmin=0.62)][::order]
    figures = mc_figures("read_mc", points, corner("ss_1v62_85"))
    assert figures == {"samples": 2, "upsets": 1, "qbmin": 0.5}


@pytest.mark.parametrize("order", [1, -1])
def test_monte_carlo_writes_count_the_slowest_and_the_late(order):
    points = [write_point(last=3.524e-9), write_zero(last=3.526e-9), write_point(last=1.525e-9),
              write_zero(last=2.525e-9)][::order]
    figures = mc_figures("write_mc", points, corner("fs_1v62_85"))
    assert figures["slowest_ns"] == pytest.approx(3.001)
    assert (figures["samples"], figures["late"]) == (2, 1)
    inside = mc_figures("write_mc", [write_point(last=3.524e-9), write_zero()], corner("fs_1v62_85"))
    assert inside["late"] == 0


# the longer hold

def test_longer_hold_keeps_the_same_cells_and_moves_qb_a_little():
    short = [(1.62, 0.30), (1.62, 0.40), (0.0, 1.62)]
    longer = [(1.62, 0.31), (1.61, 0.43), (0.0, 1.62)]
    change, same = long_difference(short, longer, 1.62)
    assert same and change == pytest.approx(0.03)
    assert long_difference(longer, short, 1.62) == (pytest.approx(0.03), True)


@pytest.mark.parametrize("flipped", [0, 1])
def test_a_cell_that_flips_in_one_hold_only_is_not_the_same(flipped):
    kept = [(1.62, 0.30), (1.62, 0.40)]
    lost = list(kept)
    lost[flipped] = (0.0, 1.62)
    assert not long_difference(kept, lost, 1.62)[1]
    assert not long_difference(lost, kept, 1.62)[1]


# the confirmation

def idle_rails():
    return {entry.name: round(entry.vdd - 0.7, 3) for entry in (*locked_corners(), *CROSSINGS)}


def test_hold_conditions_take_both_rails_and_both_values_at_every_corner():
    rails = idle_rails()
    conditions = hold_conditions(rails)
    assert len(conditions) == len(set(conditions)) == 4 * len(rails)
    for entry in (*locked_corners(), *CROSSINGS):
        found = {(hold.rail, hold.stored) for hold in conditions if hold.corner == entry}
        assert found == {(entry.vdd, 1), (entry.vdd, 0), (rails[entry.name], 1), (rails[entry.name], 0)}
    assert {"ss_1v98_m40", "fs_1v98_m40"} <= {hold.corner.name for hold in conditions}


def test_hold_conditions_without_an_idle_rail_fail():
    rails = idle_rails()
    del rails["fs_1v98_m40"]
    with pytest.raises(KeyError):
        hold_conditions(rails)


@pytest.mark.parametrize("name", study.CONFIRM_HOLDS)
def test_twenty_seeds_only_for_a_stored_one_of_the_confirmed_holds(name):
    where = corner(name)
    assert seeds_of(Hold(where, where.vdd, 1)) == tuple(range(1, 21))
    assert seeds_of(Hold(where, where.vdd - 0.7, 1)) == tuple(range(1, 21))
    assert seeds_of(Hold(where, where.vdd, 0)) == (1,)


@pytest.mark.parametrize("name", ["sf_1v62_85", "ss_1v98_m40", "fs_1v98_m40", "tt_1v80_85"])
def test_one_seed_elsewhere(name):
    where = corner(name)
    assert seeds_of(Hold(where, where.vdd, 1)) == (1,)


def confirmed(factor=2.4):
    where = corner("ss_1v62_m40")
    holds = {Hold(where, 1.62, 1): Count(2560, 0, 0.612, 1.6, "x", 2.56e-9),
             Hold(where, 0.917, 0): Count(128, 3, None, None, "x")}
    return Confirmed(size(), holds, idle_rails(), factor, "ss_1v62_m40 VC=1.62 stored 1",
                     {"ss_1v62_85": {"samples": 256, "upsets": 0, "qbmin": 0.61}},
                     {"fs_1v62_m40": {"samples": 256, "slowest_ns": 1.3, "late": 0}},
                     {"ss_1v62_m40": {"least_mv": None, "cells": 128, "lost": 128}})


def test_confirm_table_has_a_generated_first_line_and_full_rows():
    lines = confirm_csv([confirmed(), confirmed()], COMMAND).splitlines()
    assert lines[0] == f"# generated by {COMMAND}; do not edit"
    assert lines[1] == study.CONFIRM_HEADER
    assert len(lines) == 2 + 4
    fields = [line.split(",") for line in lines[2:]]
    assert all(len(entry) == len(lines[1].split(",")) for entry in fields)
    assert fields[0][1:] == ["ss_1v62_m40 VC=0.917 stored 0", "128", "3", "", "", ""]
    assert fields[1][1:] == ["ss_1v62_m40 VC=1.620 stored 1", "2560", "0", "0.6120", "1.6000", "1e-12"]


@pytest.mark.parametrize("factor, text", [(None, "below the kit's own mismatch"),
                                          (2.4, "2.4 times the kit's mismatch, to 0.1"),
                                          (math.inf, "none up to 6 times the kit's mismatch")])
def test_confirmed_lines_state_the_factor(factor, text):
    lines = study.confirmed_lines(confirmed(factor))
    assert lines[0].startswith("confirmed MP1 1/0.5")
    assert any(line.endswith(f"ss_1v62_m40 VC=1.62 stored 1: {text}") for line in lines)
    assert any("least margin - over 128 cells, 128 lost" in line for line in lines)


def test_sweep_table_has_a_generated_first_line_and_full_rows():
    rows = [row(crossing=cross(1, name="fs_1v98_m40")), row(screen=None, upsets=1, wp=1.26)]
    lines = csv_text(rows, COMMAND).splitlines()
    assert lines[0] == f"# generated by {COMMAND}; do not edit"
    assert lines[1] == study.CSV_HEADER
    fields = [line.split(",") for line in lines[2:]]
    assert [len(entry) for entry in fields] == [len(lines[1].split(","))] * 2
    assert fields[0][-1] == "yes" and fields[1][-1] == "no"
    assert fields[1][-9:-1] == [""] * 8
    assert study.format_row(rows[0]).endswith("pass")
    assert study.format_row(rows[1]).endswith("fail read,hold")


# second simulations

def test_charge_estimate_within_and_past_its_tolerance():
    assert charge_error({"blb_v": 0.9, "estimate_v": 0.9}) == 0.0
    assert charge_error({"blb_v": 0.9, "estimate_v": 0.945}) == pytest.approx(0.05)
    assert charge_error({"blb_v": 0.9, "estimate_v": 1.8}) > study.CHARGE_TOLERANCE


def test_write_check_compares_the_write_of_the_worst_case():
    figures = {"write1_ns": 0.68, "write0_ns": 2.887}
    assert write_difference(row(t_write=2.883), figures) == pytest.approx(0.004)
    one = replace(row(), write_time=Figure(2.883, "fs_1v62_85 write 1"))
    assert write_difference(one, figures) > study.WRITE_TOLERANCE_NS


def wrdata(rows):
    names = " ".join(study.READ_COLUMNS)
    return "\n".join([f" {names}"] + [" ".join(f"{value:.7e}" for value in values)
                                       for values in rows]) + "\n"


def read_waves(boosted_fall=5):
    """Both reads on a 1 ns grid, WL high from 1 to 3 ns and the boosted WL from 1 ns until the
    step before boosted_fall, with extremes of Q and QB outside those windows."""
    rows = []
    for step in range(8):
        time = step * 1e-9
        wl = 1.62 if 1 <= step <= 3 else 0.0
        wlb = 1.81 if 1 <= step < boosted_fall else 0.0
        q = {0: 0.5, 2: 0.04, 5: 0.06}.get(step, 0.01)
        qb = {0: 0.1, 2: 0.31, 4: 0.2}.get(step, 1.62)
        rows.append((time, 1.62, wl, q, qb, 0.1 * step, wlb, q / 2, qb + 0.01, 0.2 * step))
    return wrdata(rows)


def test_read_check_takes_its_extremes_inside_the_wl_windows():
    extremes = read_extremes(waveforms(read_waves(), study.READ_COLUMNS))
    plain, boosted = extremes[0], extremes[1]
    assert plain["qpeak"] == pytest.approx(0.06)
    assert plain["margin"] == pytest.approx(0.81 - 0.06)
    assert plain["qbmin"] == pytest.approx(0.31)
    assert plain["blb"] == pytest.approx(0.1 * 3.5)
    assert boosted["qpeak"] == pytest.approx(0.03)
    assert boosted["qbmin"] == pytest.approx(0.21)
    assert boosted["blb"] == pytest.approx(0.2 * (4 + 1.0 / 1.81))


@pytest.mark.parametrize("edit", [lambda text: text.replace("v(blbb)", "v(blb2)"),
                                  lambda text: text.replace("1.6200000e+00", "1.62e+0x", 1),
                                  lambda text: text + "1.0e-9 1.62\n",
                                  lambda text: text.splitlines()[0]])
def test_garbled_or_short_waveform_file_fails(edit):
    with pytest.raises(SpiceError):
        waveforms(edit(read_waves()), study.READ_COLUMNS)


def test_read_check_without_a_wl_fall_fails():
    with pytest.raises(SpiceError, match="crossing"):
        read_extremes(waveforms(read_waves(boosted_fall=9), study.READ_COLUMNS))


def test_read_figure_is_compared_at_its_corner_and_wl_level():
    checks = {"sf_1v62_m40": {0: {"margin": 0.78}, 1: {"margin": 0.775}},
              "tt_1v80_27": {0: {"margin": 0.88}, 1: {"margin": 0.87}}}
    check, difference = read_difference(Figure(0.7715, "sf_1v62_m40 WL+0.19"), "margin", checks)
    assert (check, difference) == (0.775, pytest.approx(0.0035))
    check, _ = read_difference(Figure(0.7715, "tt_1v80_27 WL=VDD"), "margin", checks)
    assert check == 0.88
    assert read_case("tt_1v80_27 WL+0.19") == ("tt_1v80_27", 1)
    with pytest.raises(SpiceError):
        read_case("tt_1v80_27 write 1")
    with pytest.raises(SpiceError):
        read_difference(Figure(0.7715, "ff_1v98_m40 WL=VDD"), "margin", checks)


def checked_row():
    return Row(size(), 0, Figure(0.7616, "tt_1v80_27 WL+0.19"), Figure(0.3033, "sf_1v62_m40 WL+0.19"),
               Figure(0.9368, "sf_1v62_m40 WL=VDD"), Figure(0.787, "ss_1v62_m40 write 1"),
               Figure(137.0, "sf_1v62_m40"), Figure(0.78, "sf_1v62_m40"), 4.2, 0)


def canned_checks(monkeypatch, margin=0.764, estimate=0.937, write1=0.793, longer_qb=0.555, longer_q=1.62):
    """run_checks with every simulation replaced by figures of the drawn cell."""
    figures = {"read_charge": {"blb_v": 0.937, "cell_charge_fc": 44.67, "bitline_ff": 47.69,
                               "estimate_v": estimate},
               "write_timestep": {"wl_half_ns": 0.525e-9, "write1_ns": write1, "write0_ns": 0.481}}
    reads = {"tt_1v80_27": {0: {"margin": 0.77}, 1: {"margin": margin}},
             "sf_1v62_m40": {0: {"qbmin": 0.3117, "blb": 0.9371}, 1: {"qbmin": 0.3048, "blb": 0.9728}}}
    asked = []

    def run_check(name, values, folder, wanted):
        asked.append(name)
        assert set(wanted) <= set(figures[name])
        return figures[name]

    def read_check(where, size, folder, cwire_ff):
        asked.append(f"read_timestep {where.name}")
        return reads[where.name]

    def long_check(size, folder):
        asked.append("long hold")
        return [(1.62, 0.60), (1.62, 0.55)], [(1.62, 0.60), (longer_q, longer_qb)]

    monkeypatch.setattr(study, "lib_line", lambda section: f'.lib "kit.lib.spice" {section}')
    monkeypatch.setattr(study, "run_check", run_check)
    monkeypatch.setattr(study, "read_check", read_check)
    monkeypatch.setattr(study, "long_check", long_check)
    ok, lines = study.run_checks(checked_row(), "checks")
    return ok, lines, asked


def test_checks_compare_every_figure_kind(monkeypatch):
    ok, lines, asked = canned_checks(monkeypatch)
    assert ok
    assert asked == ["read_charge", "read_timestep tt_1v80_27", "read_timestep sf_1v62_m40",
                     "write_timestep", "long hold"]
    assert any(line.startswith("read margin at tt_1v80_27 WL+0.19: sweep 0.7616 V") and
               "2.4 mV apart" in line for line in lines)
    assert "kept after 1000 s and 10000 s yes" in lines[-1] and lines[-1].endswith("at most 5.0 mV")


@pytest.mark.parametrize("changes", [{"margin": 0.7717}, {"margin": 0.7515}, {"estimate": 0.985},
                                     {"write1": 0.81}, {"longer_qb": 0.5601}, {"longer_q": 0.0, "longer_qb": 1.62}])
def test_checks_fail_on_a_figure_off_by_more_than_its_tolerance(monkeypatch, changes):
    ok, _, _ = canned_checks(monkeypatch, **changes)
    assert not ok


# second simulations against the sweep decks, one point each; these run ngspice

def test_read_deck_and_its_check_agree(tmp_path):
    where = corner("sf_1v62_m40")
    drawn = study.drawn()
    found = study.run_job("read", where.name, 0, [drawn], tmp_path, study.CWIRE_FF)
    points = by_size(found, "read", [drawn])[drawn.key()]
    checks = study.read_check(where, drawn, tmp_path / "check")
    for point in points:
        check = checks[int(point["boost"])]
        print(f"\n{study.read_label(where, point)}: peak Q {point['qpeak']:.4f} V in the sweep, "
              f"{check['qpeak']:.4f} V in the check; lowest QB {point['qbmin']:.4f} V and "
              f"{check['qbmin']:.4f} V; BLB at WL fall {point['blb']:.4f} V and {check['blb']:.4f} V")
        assert check["qpeak"] == pytest.approx(point["qpeak"], abs=study.READ_TOLERANCE_V)
        assert check["qbmin"] == pytest.approx(point["qbmin"], abs=study.READ_TOLERANCE_V)
        assert check["blb"] == pytest.approx(point["blb"], abs=study.READ_TOLERANCE_V)
        assert check["margin"] == pytest.approx(study.read_margin(point["qpeak"], where.vdd),
                                                abs=study.READ_TOLERANCE_V)


def test_write_deck_and_its_check_agree(tmp_path):
    where = corner("ss_1v62_m40")
    drawn = study.drawn()
    found = study.run_job("write", where.name, 0, [drawn], tmp_path, study.CWIRE_FF)
    points = by_size(found, "write", [drawn])[drawn.key()]
    values = study.corner_values(where) | {"FIRST": study.first_size(drawn), "CWIRE": f"{study.CWIRE_FF:g}f"}
    figures = study.run_check("write_timestep", values, tmp_path, ("wl_half_ns", "write1_ns", "write0_ns"))
    for point in points:
        sweep = write_time_ns(point)
        check = figures[f"write{int(point['value'])}_ns"]
        print(f"\n{study.write_label(where, point)}: {sweep:.4f} ns in the sweep, {check:.4f} ns "
              f"in the check")
        assert sweep < study.WINDOW_NS
        assert check == pytest.approx(sweep, abs=study.WRITE_TOLERANCE_NS)


def test_monte_carlo_read_prints_every_cell_and_mismatches_them(tmp_path):
    where = corner("ss_1v62_85")
    points = study.mc_run("read_mc", study.drawn(), where, 1, 2, tmp_path)
    assert [point["boost"] for point in points] == [0, 1, 0, 1]
    assert len({point["qbmin"] for point in points}) == 4
    figures = mc_figures("read_mc", points, where)
    assert figures["samples"] == 2 and figures["upsets"] == 0


def test_long_check_without_a_kept_cell_fails():
    lost = [(0.0, 1.62), (0.1, 1.60)]
    with pytest.raises(SpiceError, match="no cell kept"):
        long_difference(lost, lost, 1.62)


def test_broken_keeper_pattern_fails_the_size_not_the_study(monkeypatch, tmp_path):
    def broken(job):
        raise SpiceError("the stored pattern is broken at ss_1v62_m40")
    monkeypatch.setattr(study, "keeper_corner", broken)
    point = study.keeper_point(size(), "ss_1v62_m40", tmp_path)
    assert point.errors == 1 and math.isnan(point.idle_rail) and math.isnan(point.margin)


def test_other_keeper_errors_still_stop_the_study(monkeypatch, tmp_path):
    def crashed(job):
        raise SpiceError("ngspice stopped: timestep too small")
    monkeypatch.setattr(study, "keeper_corner", crashed)
    with pytest.raises(SpiceError, match="timestep too small"):
        study.keeper_point(size(), "ss_1v62_m40", tmp_path)
