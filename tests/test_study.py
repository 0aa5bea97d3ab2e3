from pathlib import Path

import pytest

from orogate import study
from orogate.kit import KitError
from orogate.spice import SpiceError
from orogate.study import (Figure, Row, Size, best, bitline_load, by_size, charge_error, choose,
                           csv_text, hold_agrees, hold_kept, hold_margin_mv, hold_margin_ok,
                           parse_points, read_upset, render, size_vectors, summarize, worst,
                           write_difference, write_ok, write_time_ns)

CASES = Path(__file__).parent / "cases"
SIZE = "wp=1 lp1=0.35 lp2=0.35 lsw=0.25 wf=0.84 lf=0.15"
KEY = (1.0, 0.35, 0.25, 0.84, 0.15)
GROUP = Size(*KEY).key()


def read_line(boost=0, qend="1e-09", qpeak="0.005"):
    return f"read {SIZE} boost={boost} qpeak={qpeak} qbmin=0.36 qend={qend} blb=0.91"


def write_point(value=1, last=3.525e-9, qend=1.52, qbend=0.0, qstart=0.0, qbstart=1.51):
    return {"value": value, "rail": 1.52, "last": last, "qstart": qstart, "qbstart": qbstart,
            "qend": qend, "qbend": qbend}


def hold_point(state=1, held=1, q=1.98, qb=0.589, vth=0.789, rail=1.98):
    return {"rail": rail, "state": state, "held": held, "q": q, "qb": qb, "vth": vth}


def row(wp=1.0, lp=0.35, area_lp=None, upsets=0, t_write=2.0, flips=0, margin=250.0, undecided=0):
    size = Size(wp, area_lp if area_lp is not None else lp, 0.25)
    return Row(size, upsets, Figure(0.8, "r"), Figure(0.3, "r"), Figure(0.9, "r"),
               Figure(t_write, "fs_1v62_85 write 0"), flips, Figure(margin, "h"), undecided)


# reader of ngspice output

def test_points_are_read_with_their_fallbacks():
    points = parse_points((CASES / "study_hold_sample.txt").read_text(), "hold")
    assert len(points) == 4
    assert [point["fallback"] for point in points] == [0, 0, 1, 0]
    assert points[0]["qb"] == pytest.approx(0.634)
    assert points[3]["rail"] == pytest.approx(1.25)


def test_other_benches_are_ignored():
    text = read_line() + "\nwrite " + SIZE + " value=1\n"
    assert len(parse_points(text, "read")) == 1


@pytest.mark.parametrize("bad", ["qend=", "qend=0.1.2", "qend=nan", "qend=inf", "qend=-inf"])
def test_garbled_or_non_finite_value_fails(bad):
    with pytest.raises(SpiceError):
        parse_points(read_line().replace("qend=1e-09", bad), "read")


@pytest.mark.parametrize("text", ["", "Circuit: read\nNote: nothing\n",
                                  read_line().replace(" blb=0.91", ""),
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
    sizes = [Size(*KEY)]
    both = parse_points(read_line(0) + "\n" + read_line(1), "read")
    assert len(by_size(both, "read", sizes)[GROUP]) == 2
    with pytest.raises(SpiceError):
        by_size(both[:1], "read", sizes)
    with pytest.raises(SpiceError):
        by_size([both[0], both[0]], "read", sizes)
    with pytest.raises(SpiceError):
        by_size(both, "read", [Size(1.0, 0.35, 0.2)])


# criteria

def test_read_upset_just_past_half_supply():
    assert not read_upset(0.81, 1.62)
    assert read_upset(0.8101, 1.62)


def test_write_at_the_limit_passes_and_just_above_fails():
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
    done = write_point(value=0, qstart=1.51, qbstart=0.0, qend=0.0, qbend=1.52, last=1.525e-9)
    assert write_time_ns(done) == pytest.approx(1.0)
    assert write_time_ns(dict(done, qend=0.16)) == 10.0
    assert write_time_ns(write_point(value=1, qstart=0.0, qbstart=1.51, qend=0.0, qbend=1.52)) == 10.0


def test_hold_margin_at_and_just_under_the_limit():
    assert hold_margin_mv(hold_point(qb=0.589, vth=0.789)) == pytest.approx(200.0)
    assert hold_margin_ok(200.0)
    assert not hold_margin_ok(199.9)
    assert not hold_margin_ok(hold_margin_mv(hold_point(qb=0.5891, vth=0.789)))


def test_hold_needs_the_high_node_near_its_rail():
    assert hold_kept(hold_point(q=1.782))
    assert not hold_kept(hold_point(q=1.781))
    assert not hold_kept(hold_point(held=0))
    assert hold_kept(hold_point(state=0, q=0.002, qb=1.98))
    assert not hold_kept(hold_point(state=0, q=0.002, qb=1.7))


def test_lost_state_counts_with_qb_at_the_rail():
    assert hold_margin_mv(hold_point(held=0, qb=0.75)) == pytest.approx((0.789 - 1.98) * 1e3)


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


def test_smaller_area_is_chosen_in_both_orders():
    small, large = row(lp=0.35), row(lp=0.5)
    assert small.size.area < large.size.area
    assert choose([small, large]) is small
    assert choose([large, small]) is small


def test_failing_rows_are_not_chosen():
    small_failing, large = row(lp=0.35, margin=150.0), row(lp=0.5)
    assert choose([small_failing, large]) is large
    assert choose([small_failing, row(lp=0.5, undecided=1)]) is None


def test_best_takes_the_larger_slack_in_both_orders():
    short_hold = row(lp=0.5, margin=170.0, t_write=1.5)
    short_write = row(lp=0.35, margin=260.0, t_write=2.9)
    assert study.slack(short_hold) == pytest.approx(-0.15)
    assert study.slack(short_write) == pytest.approx(0.1 / 3)
    assert best([short_hold, short_write]) is short_write
    assert best([short_write, short_hold]) is short_write
    assert best([row(upsets=1), row(flips=1), row(t_write=3.1), row(undecided=2)]) is None


# decks and views

def test_cell_size_follows_the_drawing_formulas():
    assert (Size(1.5, 0.35, 0.15).width, Size(1.5, 0.35, 0.15).height) == pytest.approx((1.95, 4.73))
    trial = Size(3.0, 0.5, 0.25, 0.84, 0.15)
    assert (trial.width, trial.height) == pytest.approx((2.21, 6.43))
    assert Size(1.0, 0.35, 0.15, 0.42, 0.25).height == pytest.approx(4.33)


def test_one_size_is_repeated_for_ngspice():
    text = size_vectors([Size(1.0, 0.35, 0.25)])
    assert "compose wps values 1 1" in text
    assert text.endswith("let count = 1")
    with pytest.raises(KitError):
        size_vectors([])


def test_render_needs_every_token_and_nothing_else():
    assert render("a @X@ b", {"X": 1}) == "a 1 b"
    with pytest.raises(KitError):
        render("a @X@ @Y@", {"X": 1})
    with pytest.raises(KitError):
        render("a @X@", {"X": 1, "Y": 2})


@pytest.mark.parametrize("bench", ["read", "write", "hold"])
def test_study_decks_render(monkeypatch, bench):
    monkeypatch.setattr(study, "model_lib", lambda: Path("kit.lib.spice"))
    text = study.deck(bench, study.corner("tt_1v80_27"), [Size(1.0, 0.35, 0.25)])
    assert '.lib "kit.lib.spice" tt' in text
    assert not study.TOKEN.search(text)


def test_bitline_holds_the_idle_drains_of_the_other_rows():
    lines = bitline_load(32).splitlines()
    assert sum(line.startswith("xidle") for line in lines) == 31
    assert "cwire BLB VSS {32*cwire}" in lines


def test_summary_and_table():
    size = Size(*KEY)
    reads = parse_points(read_line(0) + "\n" + read_line(1, qend="1.62", qpeak="1.62"), "read")
    writes = [dict(write_point(value=1), **dict(zip(study.SIZE_KEYS, GROUP)), fallback=0),
              dict(write_point(value=0, qstart=1.51, qbstart=0.0, qend=0.0, qbend=1.52,
                               last=1.525e-9), **dict(zip(study.SIZE_KEYS, GROUP)), fallback=0)]
    holds = parse_points((CASES / "study_hold_sample.txt").read_text(), "hold")
    results = {("read", "sf_1v62_m40"): {GROUP: reads}, ("write", "fs_1v62_85"): {GROUP: writes},
               ("hold", "ff_1v98_m40"): {GROUP: holds}}
    (summary,) = summarize([size], results)
    assert summary.read_upsets == 1
    assert summary.read_margin.where == "sf_1v62_m40 WL+0.19"
    assert summary.write_time.value == pytest.approx(3.0)
    assert summary.write_time.where == "fs_1v62_85 write 1"
    assert summary.hold_margin.value == pytest.approx(155.21)
    assert summary.hold_margin.where == "ff_1v98_m40 VC=1.98"
    assert summary.undecided == 1
    assert summary.failures() == ["read", "hold", "undecided"]
    text = csv_text([summary], "make study")
    lines = text.splitlines()
    assert lines[0].startswith("# generated by make study")
    assert len(lines[2].split(",")) == len(lines[1].split(","))


# second simulations

def test_charge_estimate_within_and_past_its_tolerance():
    assert charge_error({"blb_v": 0.9, "estimate_v": 0.9}) == 0.0
    assert charge_error({"blb_v": 0.9, "estimate_v": 0.945}) == pytest.approx(0.05)
    assert charge_error({"blb_v": 0.9, "estimate_v": 1.8}) > study.CHARGE_TOLERANCE


def test_write_check_compares_the_write_of_the_worst_case():
    figures = {"write1_ns": 0.68, "write0_ns": 2.887}
    assert write_difference(row(t_write=2.883), figures) == pytest.approx(0.004)
    one = Row(Size(1.0, 0.35, 0.25), 0, Figure(0.8, "r"), Figure(0.3, "r"), Figure(0.9, "r"),
              Figure(2.883, "fs_1v62_85 write 1"), 0, Figure(250.0, "h"))
    assert write_difference(one, figures) > study.WRITE_TOLERANCE_NS


def test_hold_transient_agreement():
    kept = {"qb_10s": 0.6335, "qb_100s": 0.6335, "q_100s": 1.963}
    assert hold_agrees(0.634, True, kept, 1.98)
    assert not hold_agrees(0.650, True, kept, 1.98)
    assert not hold_agrees(0.634, False, kept, 1.98)
    assert not hold_agrees(0.634, True, dict(kept, qb_10s=0.62), 1.98)
    lost = {"qb_10s": 1.62, "qb_100s": 1.62, "q_100s": 0.0}
    assert hold_agrees(0.75, False, lost, 1.62)
    assert not hold_agrees(0.75, True, lost, 1.62)


def test_fallback_marks_hold_undecided_but_not_a_write():
    size = Size(*KEY)
    reads = parse_points(read_line(0) + "\n" + read_line(1), "read")
    writes = [dict(write_point(value=1), **dict(zip(study.SIZE_KEYS, GROUP)), fallback=2),
              dict(write_point(value=0, qstart=1.51, qbstart=0.0, qend=0.0, qbend=1.52,
                               last=1.525e-9), **dict(zip(study.SIZE_KEYS, GROUP)), fallback=0)]
    holds = [dict(point, fallback=0) for point in
             parse_points((CASES / "study_hold_sample.txt").read_text(), "hold")]
    results = {("read", "sf_1v62_m40"): {GROUP: reads}, ("write", "fs_1v62_85"): {GROUP: writes},
               ("hold", "ff_1v98_m40"): {GROUP: holds}}
    (summary,) = summarize([size], results)
    assert summary.undecided == 0
    holds[0] = dict(holds[0], fallback=1)
    (summary,) = summarize([size], results)
    assert summary.undecided == 1


def test_longer_mp1_widens_the_cell():
    symmetric = Size(1.0, 0.3, 0.15)
    longer = Size(1.0, 0.3, 0.15, lp1=0.5)
    assert symmetric.lp1 == 0.3
    assert symmetric.width == pytest.approx(1.95)
    assert longer.width == pytest.approx(2.01)
    assert longer.key() != symmetric.key()
    assert "lp1 0.5 lp2 0.3" in longer.label()


def test_point_names_its_size_with_both_pmos_lengths():
    point = {"wp": 1.0, "lp1": 0.5, "lp2": 0.35, "lsw": 0.15, "wf": 0.42, "lf": 0.15}
    size = study.point_size(point)
    assert (size.lp1, size.lp2, size.wf, size.lf) == (0.5, 0.35, 0.42, 0.15)
    assert size.key() == (1.0, 0.5, 0.35, 0.15, 0.42, 0.15)
