from pathlib import Path

import pytest

from orogate import study
from orogate.kit import KitError
from orogate.spice import TOKEN, SpiceError
from orogate.study import (Figure, Row, Size, best, bitline_load, by_size, charge_error, choose,
                           csv_text, hold_agrees, hold_cases, hold_kept, hold_margin_mv,
                           hold_margin_ok, parse_points, read_case, read_difference,
                           read_extremes, read_upset, size_vectors, summarize,
                           threshold_agrees, waveforms, worst, write_difference, write_ok,
                           write_time_ns)

CASES = Path(__file__).parent / "cases"
SIZE = "wp=1 lp1=0.35 lp2=0.35 lsw=0.25 wf=0.84 lf=0.15"
KEY = (1.0, 0.35, 0.25, 0.84, 0.15)
GROUP = Size(*KEY).key()
OTHER = Size(0.84, 0.15, 0.15).key()
DRAWN = Size(1.0, 0.35, 0.15, 0.42, 0.15, lp1=0.5)


def read_line(boost=0, qend="1e-09", qpeak="0.005"):
    return f"read {SIZE} boost={boost} qpeak={qpeak} qbmin=0.36 qend={qend} blb=0.91"


def write_point(value=1, last=3.525e-9, qend=1.52, qbend=0.0, qstart=0.0, qbstart=1.51):
    return {"value": value, "rail": 1.52, "last": last, "qstart": qstart, "qbstart": qbstart,
            "qend": qend, "qbend": qbend}


def hold_point(state=1, held=1, q=1.98, qb=0.589, vth=0.789, rail=1.98):
    return {"rail": rail, "state": state, "held": held, "q": q, "qb": qb, "vth": vth}


def row(wp=1.0, lp=0.35, area_lp=None, upsets=0, t_write=2.0, flips=0, margin=250.0, undecided=0,
        qbmin=0.3):
    size = Size(wp, area_lp if area_lp is not None else lp, 0.25)
    return Row(size, upsets, Figure(0.8, "r"), Figure(qbmin, "r"), Figure(0.9, "r"),
               Figure(t_write, "fs_1v62_85 write 0"), flips, Figure(margin, "h"), undecided)


def stored_one(qb, held=1, rail=1.98, state=1, fallback=0, key=GROUP):
    point = hold_point(state=state, held=held, q=rail if held else 0.0, qb=qb, rail=rail)
    return dict(point, **dict(zip(study.SIZE_KEYS, key)), fallback=fallback)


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


def test_equal_area_goes_to_the_larger_hold_margin_in_both_orders():
    # the larger margin sits on the size that the last key, the size itself, would not pick
    narrow, wide = row(lp=0.25, margin=210.0), row(lp=0.35, margin=260.0)
    assert narrow.size.area == wide.size.area and narrow.size < wide.size
    assert choose([narrow, wide]) is wide
    assert choose([wide, narrow]) is wide


def test_equal_area_and_margin_go_to_the_higher_read_qb_in_both_orders():
    low, high = row(lp=0.25, qbmin=0.28), row(lp=0.35, qbmin=0.33)
    assert low.size.area == high.size.area
    assert choose([low, high]) is high
    assert choose([high, low]) is high
    lower_qb_larger_margin = row(lp=0.25, qbmin=0.28, margin=300.0)
    assert choose([high, lower_qb_larger_margin]) is lower_qb_larger_margin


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


@pytest.mark.parametrize("bench", ["read", "write", "hold"])
def test_study_decks_render(monkeypatch, bench):
    monkeypatch.setattr(study, "lib_line", lambda section: f'.lib "kit.lib.spice" {section}')
    text = study.deck(bench, study.corner("tt_1v80_27"), [Size(1.0, 0.35, 0.25)])
    assert '.lib "kit.lib.spice" tt' in text
    assert not TOKEN.search(text)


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


@pytest.mark.parametrize("cold_qb, hot_qb", [(0.60, 0.55), (0.55, 0.60)])
def test_hold_check_takes_the_kept_stored_one_of_least_margin(cold_qb, hot_qb):
    results = {
        ("read", "sf_1v62_m40"): {GROUP: parse_points(read_line(0) + "\n" + read_line(1), "read")},
        ("hold", "ff_1v98_m40"): {GROUP: [stored_one(cold_qb), stored_one(1.98, state=0)],
                                  OTHER: [stored_one(0.70, key=OTHER)]},
        ("hold", "fs_1v98_85"): {GROUP: [stored_one(hot_qb), stored_one(0.75, held=0)]}}
    (where, point), _ = hold_cases(Size(*KEY), results)
    assert point["qb"] == 0.60
    assert where.name == ("ff_1v98_m40" if cold_qb == 0.60 else "fs_1v98_85")
    assert hold_margin_mv(point) == pytest.approx(189.0)


def test_hold_check_takes_the_first_lost_stored_one_at_85_c_without_fallback():
    results = {
        ("hold", "ff_1v98_m40"): {GROUP: [stored_one(0.58)],
                                  OTHER: [stored_one(0.75, held=0, key=OTHER)]},
        ("hold", "fs_1v98_85"): {GROUP: [stored_one(0.55)],
                                 OTHER: [stored_one(0.75, held=0, fallback=1, key=OTHER),
                                         stored_one(0.05, held=0, state=0, key=OTHER),
                                         stored_one(0.75, held=0, rail=1.25, key=OTHER),
                                         stored_one(0.75, held=0, key=OTHER)]},
        ("hold", "ff_1v98_85"): {OTHER: [stored_one(0.80, held=0, key=OTHER)]}}
    kept, (where, point) = hold_cases(Size(*KEY), results)
    assert kept[1]["qb"] == 0.58
    assert where.name == "fs_1v98_85"
    assert (point["state"], point["rail"], point["fallback"]) == (1, 1.25, 0)
    assert study.point_size(point).key() == OTHER


def test_hold_check_without_a_kept_or_lost_point():
    results = {("hold", "fs_1v98_85"): {GROUP: [stored_one(0.75, held=0, fallback=1)]}}
    assert hold_cases(Size(*KEY), results) == (None, None)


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


def test_footer_threshold_agreement():
    figures = {"vth_v": 0.7892, "extrapolated_v": 0.7573}
    assert threshold_agrees(0.78921, figures)
    assert not threshold_agrees(0.7922, figures)
    assert not threshold_agrees(0.78921, dict(figures, extrapolated_v=0.7392))
    assert not threshold_agrees(0.78921 / 2, figures)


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


def checked_row():
    return Row(Size(*KEY), 0, Figure(0.7616, "tt_1v80_27 WL+0.19"), Figure(0.3033, "sf_1v62_m40 WL+0.19"),
               Figure(0.9368, "sf_1v62_m40 WL=VDD"), Figure(0.787, "ss_1v62_m40 write 1"), 0,
               Figure(189.0, "ff_1v98_m40 VC=1.98"))


def canned_checks(monkeypatch, margin=0.764, extrapolated=0.757):
    """run_checks with every simulation replaced by the figures that the drawn cell gives."""
    figures = {"read_charge": {"blb_v": 0.937, "cell_charge_fc": 44.67, "bitline_ff": 47.69,
                               "estimate_v": 0.937},
               "write_timestep": {"wl_half_ns": 0.525e-9, "write1_ns": 0.793, "write0_ns": 0.481},
               "footer_threshold": {"vth_v": 0.7892, "extrapolated_v": extrapolated}}
    transients = {"kept": {"qb_10s": 0.6, "qb_100s": 0.6, "q_100s": 1.977},
                  "lost": {"qb_10s": 1.98, "qb_100s": 1.98, "q_100s": 0.0}}
    reads = {"tt_1v80_27": {0: {"margin": 0.77}, 1: {"margin": margin}},
             "sf_1v62_m40": {0: {"qbmin": 0.3117, "blb": 0.9371}, 1: {"qbmin": 0.3048, "blb": 0.9728}}}
    asked = []

    def run_check(name, values, folder, wanted):
        asked.append(name)
        if name == "hold_transient":
            return transients[Path(folder).name]
        return figures[name]

    def read_check(where, size, folder, cwire_ff):
        asked.append(f"read_timestep {where.name}")
        return reads[where.name]

    monkeypatch.setattr(study, "lib_line", lambda section: f'.lib "kit.lib.spice" {section}')
    monkeypatch.setattr(study, "run_check", run_check)
    monkeypatch.setattr(study, "read_check", read_check)
    results = {("hold", "ff_1v98_m40"): {GROUP: [stored_one(0.60)]},
               ("hold", "fs_1v98_85"): {OTHER: [stored_one(0.75, held=0, key=OTHER)]}}
    ok, lines = study.run_checks(checked_row(), results, "checks")
    return ok, lines, asked


def test_checks_compare_every_figure_kind(monkeypatch):
    ok, lines, asked = canned_checks(monkeypatch)
    assert ok
    assert asked == ["read_charge", "read_timestep tt_1v80_27", "read_timestep sf_1v62_m40",
                     "write_timestep", "hold_transient", "footer_threshold", "hold_transient"]
    assert any(line.startswith("read margin at tt_1v80_27 WL+0.19: sweep 0.7616 V") and
               "2.4 mV apart" in line for line in lines)


@pytest.mark.parametrize("margin, extrapolated", [(0.7717, 0.757), (0.7515, 0.757), (0.764, 0.738)])
def test_checks_fail_on_a_read_margin_or_footer_threshold_off_by_more_than_the_tolerance(
        monkeypatch, margin, extrapolated):
    ok, lines, _ = canned_checks(monkeypatch, margin, extrapolated)
    assert not ok
    assert any("DISAGREES" in line or "10.1 mV apart" in line for line in lines)


# second simulations against the sweep decks, one point each; these run ngspice

def test_read_deck_and_its_check_agree(tmp_path):
    where = study.corner("sf_1v62_m40")
    found = study.run_job("read", where.name, 0, [DRAWN], tmp_path, study.CWIRE_FF)
    points = by_size(found, "read", [DRAWN])[DRAWN.key()]
    checks = study.read_check(where, DRAWN, tmp_path / "check")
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


def test_hold_point_agrees_with_a_long_transient_and_with_mn6_alone(tmp_path):
    where = study.corner("ff_1v98_m40")
    found = study.run_job("hold", where.name, 0, [DRAWN], tmp_path, study.CWIRE_FF)
    points = by_size(found, "hold", [DRAWN])[DRAWN.key()]
    (point,) = [point for point in points if point["state"] == 1 and point["rail"] == where.vdd]
    assert hold_kept(point) and not point["fallback"]
    values = study.corner_values(where) | study.size_values(DRAWN) | {"RAIL": f"{point['rail']:g}"}
    transient = study.run_check("hold_transient", values, tmp_path, ("qb_10s", "qb_100s", "q_100s"))
    threshold = study.footer_check(where, DRAWN, point["rail"], tmp_path)
    print(f"\n{study.hold_label(where, point)}: QB {point['qb']:.4f} V in the sweep, "
          f"{transient['qb_100s']:.4f} V after 100 s; footer threshold {point['vth']:.4f} V in the "
          f"sweep, {threshold['vth_v']:.4f} V printed and {threshold['extrapolated_v']:.4f} V "
          f"extrapolated for MN6 alone")
    assert hold_agrees(point["qb"], True, transient, point["rail"])
    assert threshold_agrees(point["vth"], threshold)


def test_write_deck_and_its_check_agree(tmp_path):
    where = study.corner("ss_1v62_m40")
    found = study.run_job("write", where.name, 0, [DRAWN], tmp_path, study.CWIRE_FF)
    points = by_size(found, "write", [DRAWN])[DRAWN.key()]
    values = study.corner_values(where) | study.size_values(DRAWN) | {"CWIRE": f"{study.CWIRE_FF:g}f"}
    figures = study.run_check("write_timestep", values, tmp_path, ("wl_half_ns", "write1_ns", "write0_ns"))
    for point in points:
        sweep = write_time_ns(point)
        check = figures[f"write{int(point['value'])}_ns"]
        print(f"\n{study.write_label(where, point)}: {sweep:.4f} ns in the sweep, {check:.4f} ns "
              f"in the check")
        assert sweep < study.WINDOW_NS
        assert check == pytest.approx(sweep, abs=study.WRITE_TOLERANCE_NS)
