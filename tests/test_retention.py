import pytest

from orogate import periphery, retention
from orogate.kit import corner
from orogate.retention import Keeper, Retention, least_margin, meets, parse_keepers, parse_retention
from orogate.kit import KitError
from orogate.spice import SpiceError

ROWS = 2
CELLS = 2
K1 = Keeper("pfethvt", 0.42, 1.0)
K2 = Keeper("pfet", 0.42, 8.0)


def run_text(ones=(0.0, 0.0), zeros=(0.0, 0.0), rails=(0.95,), columns=None, end=(1000.0, 0.3)):
    """A retention log in the order that benches/study/retention_mc.sp prints it."""
    lines = [f"end {end[0]:g} {end[1]:g}"]
    for index, rail in enumerate(rails):
        column = (columns or {}).get(index, [(rail, 0.0), (0.0, rail)])
        for row, (q, qb) in enumerate(column):
            lines.append(f"cell {index} {row} {q:g} {qb:g}")
        lines.append(f"rail {index} {rail:g}")
    for value, levels in ((1, ones), (0, zeros)):
        for index, level in enumerate(levels):
            lines.append(f"lost {value} {index} {level:g}")
    return "\n".join(lines) + "\n"


def parse(text, keepers=(K1,), cells=CELLS):
    return parse_retention(text, "sf_1v62_m40", 1.62, cells, keepers, rows=ROWS)


def test_run_parses():
    result = parse(run_text(ones=(0.81, 0.0), zeros=(0.0, 0.7)))
    assert result.worst_one == pytest.approx(0.81)
    assert result.worst_zero == pytest.approx(0.7)
    assert result.retention == pytest.approx(0.81)
    assert result.margin(K1.label) == pytest.approx(0.14)
    assert result.errors == {K1.label: 0}


def test_cell_never_lost_retains_to_the_floor():
    result = parse(run_text())
    assert result.retention == pytest.approx(0.3)


@pytest.mark.parametrize("levels,worst", [((0.81, 0.86), 1), ((0.86, 0.81), 0)])
def test_worst_cell_in_either_order(levels, worst):
    result = parse(run_text(ones=levels))
    assert result.worst_one == pytest.approx(0.86)
    assert result.worst_one_cell == worst


@pytest.mark.parametrize("ones,zeros,cell", [((0.8, 0.0), (0.0, 0.85), "stored 0 cell 1"),
                                             ((0.0, 0.85), (0.8, 0.0), "stored 1 cell 1")])
def test_worse_stored_value_in_either_order(ones, zeros, cell):
    result = parse(run_text(ones=ones, zeros=zeros))
    assert result.retention == pytest.approx(0.85)
    assert result.worst_cell == cell


def test_equal_cells_give_the_first():
    result = parse(run_text(ones=(0.8, 0.8)))
    assert result.worst_one_cell == 0


def test_cell_lost_at_the_start_gives_vdd():
    result = parse(run_text(ones=(1.62, 0.0)))
    assert result.retention == pytest.approx(1.62)
    assert result.margin(K1.label) < 0


def point(name, margin, errors=0, keeper=K1.label):
    return Retention(name, CELLS, 0.8, 0, 0.3, 0, {keeper: 0.8 + margin}, {keeper: errors})


@pytest.mark.parametrize("margin,met", [(0.1199, False), (0.1201, True)])
def test_margin_just_past_the_limit(margin, met):
    assert meets(point("a", margin), K1.label, 120.0) is met


def test_broken_column_misses_whatever_its_margin():
    assert not meets(point("a", 0.3, errors=1), K1.label, 120.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_margin_in_either_order(order):
    points = [point("a", 0.15), point("b", 0.13)]
    assert least_margin([points[i] for i in order], K1.label).corner == "b"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_broken_column_is_the_least_in_either_order(order):
    points = [point("a", 0.10), point("b", 0.30, errors=2)]
    assert least_margin([points[i] for i in order], K1.label).corner == "b"


def test_column_that_lost_a_cell_is_counted():
    result = parse(run_text(columns={0: [(0.2, 0.7), (0.0, 0.95)]}))
    assert result.errors[K1.label] == 1


@pytest.mark.parametrize("end", [(1000.0, 0.5), (600.0, 0.3), (1000.0, 0.302)])
def test_ramp_short_of_its_end_fails(end):
    with pytest.raises(SpiceError, match="short of"):
        parse(run_text(end=end))


def test_ramp_within_a_millivolt_of_its_floor_is_complete():
    assert parse(run_text(end=(1000.0, 0.3009))).cells == CELLS


@pytest.mark.parametrize("cut", ["end", "rail", "cell 0 1", "lost 0 1", "lost 1 0"])
def test_missing_line_fails(cut):
    text = "\n".join(line for line in run_text().splitlines() if not line.startswith(cut)) + "\n"
    with pytest.raises(SpiceError):
        parse(text)


@pytest.mark.parametrize("line", ["end 1000 0.3", "rail 0 0.95", "cell 0 0 0.95 0", "lost 1 0 0"])
def test_repeated_line_fails(line):
    with pytest.raises(SpiceError, match="second"):
        parse(run_text() + line + "\n")


@pytest.mark.parametrize("good,bad,message", [
    ("lost 1 0 0", "lost 1 0", "garbled lost"),
    ("lost 1 0 0", "lost 2 0 0.8", "garbled lost"),
    ("lost 1 0 0", "lost 1 0 abc", "not a number"),
    ("rail 0 0.95", "rail 0 nan", "not finite"),
    ("cell 0 0 0.95 0", "cell 0 0 0.95", "garbled cell"),
    ("end 1000 0.3", "end 1000", "garbled end")])
def test_garbled_line_fails(good, bad, message):
    text = run_text()
    assert good + "\n" in text
    with pytest.raises(SpiceError, match=message):
        parse(text.replace(good + "\n", bad + "\n"))


@pytest.mark.parametrize("level", [0.1, 1.7])
def test_lost_level_off_the_ramp_fails(level):
    with pytest.raises(SpiceError, match="off the ramp"):
        parse(run_text(ones=(level, 0.0)))


def test_cell_the_run_does_not_hold_fails():
    with pytest.raises(SpiceError, match="does not hold"):
        parse(run_text(ones=(0.0, 0.0, 0.0)))


def test_empty_log_fails():
    with pytest.raises(SpiceError, match="no end line"):
        parse("")


def test_missing_keeper_fails():
    with pytest.raises(SpiceError, match="no rail"):
        parse(run_text(), keepers=(K1, K2))


def test_column_the_run_does_not_hold_fails():
    with pytest.raises(SpiceError, match="column it does not hold"):
        parse(run_text(rails=(0.95, 0.9)))


def test_two_keepers_are_read_by_their_labels():
    result = parse(run_text(rails=(0.95, 1.0), ones=(0.8, 0.0)), keepers=(K1, K2))
    assert result.rails == {K1.label: pytest.approx(0.95), K2.label: pytest.approx(1.0)}
    assert result.margin(K2.label) == pytest.approx(0.2)


@pytest.mark.parametrize("text,keepers", [("pfethvt:0.42:1", [K1]), ("pfethvt:0.42:1, pfet:0.42:8", [K1, K2]),
                                          ("nfet:0.42:16", [retention.Keeper("nfet", 0.42, 16.0)])])
def test_keepers_parse(text, keepers):
    assert parse_keepers(text) == keepers


@pytest.mark.parametrize("text,message", [("pfethvt:0.42", "DEVICE:WIDTH:LENGTH"), ("nfet:0.42", "DEVICE:WIDTH:LENGTH"),
                                          ("nokit:0.42:1", "not a MOS device"), ("pfet_01v8:0.42:1", "not a MOS device"), ("pfet:0.42:long", "not a number"),
                                          ("pfet:0:1", "not positive"), ("pfet:0.42:1,pfet:0.42:1", "twice"),
                                          ("pfet:0.42:1,", "DEVICE:WIDTH:LENGTH")])
def test_bad_keepers_fail(text, message):
    with pytest.raises(KitError, match=message):
        parse_keepers(text)


def test_deck_fills_every_token():
    deck = retention.retention_deck(corner("ss_1v62_m40"), 2, (K1, K2), 6)
    assert "@" not in deck
    assert "ss_mm" in deck
    assert deck.count(" cell\n") == 2 * 32 + 2 * 2
    assert "sky130_fd_pr__pfet_01v8 w=0.42 l=8" in deck and "sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1\n" in deck
    assert "lost 1 1" in deck and "lost 0 1" in deck


def test_nmos_keeper_is_drawn_from_vdda_with_its_body_on_ground():
    deck = retention.retention_deck(corner("tt_1v80_85"), 1, (Keeper("nfet", 0.42, 16.0),), 6)
    assert "XMK vdda vdda vc 0 sky130_fd_pr__nfet_01v8 w=0.42 l=16" in deck


def test_nominal_deck_takes_the_section_without_mismatch():
    deck = retention.retention_deck(corner("ss_1v62_m40"), 1, (K1,), 6, nominal=True)
    assert "ss_mm" not in deck and '" ss\n' in deck


@pytest.mark.parametrize("cells,keepers", [(0, (K1,)), (1, ())])
def test_deck_without_cells_or_keepers_fails(cells, keepers):
    with pytest.raises(SpiceError):
        retention.retention_deck(corner("ss_1v62_m40"), cells, keepers, 6)


def test_slow_corners_take_256_cells():
    assert retention.cells_at("ss_1v62_m40") >= 256
    assert retention.cells_at("ss_1v62_85") >= 256
    assert retention.cells_at("tt_1v80_27") == retention.OTHER_CELLS


@pytest.mark.parametrize("arguments,message", [
    (["--cells", "0"], "--cells"),
    (["--jobs", "0"], "--jobs"),
    (["--seconds", "0"], "--seconds"),
    (["--hold-seeds", "-1"], "--hold-seeds"),
    (["--keepers", "pfet:0.42:1,"], "DEVICE:WIDTH:LENGTH"),
    (["--keepers", "pfet:0.42:long"], "not a number"),
    (["--corners", "tt_1v80_27,"], "empty entry"),
    (["--corners", "xx_1v80_27", "--bitcell", "tests/cases/leaf_bitcell.spice"], "unknown corner"),
    (["--bitcell", "tests/cases/no_such_cell.spice"], "no bitcell netlist")])
def test_bad_arguments_fail_with_one_line(capsys, arguments, message):
    from orogate.cli import main
    assert main(["retention", *arguments]) == 2
    error = capsys.readouterr().err.strip()
    assert message in error and "\n" not in error


def test_hold_lines_name_the_rail_and_the_count():
    from orogate.mismatch import Count
    counts = [Count(2560, 0, 0.412, 1.3, "ff_1v98_m40 VC=1.374 stored 1"),
              Count(2560, 3, None, None, "sf_1v62_m40 VC=1.151 stored 1")]
    lines = retention.format_holds(counts).splitlines()
    assert lines == ["hold at ff_1v98_m40 VC=1.374 stored 1: 0 of 2560 lost, highest QB of a kept 1 0.412 V",
                     "hold at sf_1v62_m40 VC=1.151 stored 1: 3 of 2560 lost, highest QB of a kept 1 -"]


def test_drawn_candidate_is_the_schematic_of_the_cell():
    """benches/study/candidates/bitcell_drawn.spice is the estimated-junction schematic at the
    sizes of design/cells.toml, and the other candidates differ from it in one device each."""
    from pathlib import Path
    from orogate.netlist import bitcell_schematic, bitcell_sizes
    folder = Path(__file__).parents[1] / "benches" / "study" / "candidates"
    written = bitcell_schematic(bitcell_sizes(), "bitcell", estimated=True, title="*").splitlines()[1:]
    drawn = [line for line in (folder / "bitcell_drawn.spice").read_text().splitlines() if not line.startswith("*")]
    assert drawn == written
    for name, device in (("bitcell_mn3_svt.spice", "XMN3"), ("bitcell_mn5_svt.spice", "XMN5"),
                         ("bitcell_mn6_l025.spice", "XMN6"), ("bitcell_mn6_l035.spice", "XMN6"),
                         ("bitcell_mn6_l05.spice", "XMN6"), ("bitcell_mp1_short.spice", "XMP1")):
        lines = [line for line in (folder / name).read_text().splitlines() if not line.startswith("*")]
        changed = [line.split()[0] for line, other in zip(lines, drawn) if line != other]
        assert changed == [device]


def test_collapsed_ramp_is_run_again_with_smaller_steps_then_more_iterations(monkeypatch, tmp_path):
    from orogate import spice
    decks, folders = [], []
    checkerboard = [(0.95, 0.0) if periphery.stored(row) else (0.0, 0.95) for row in range(periphery.ROWS)]

    def run_log(deck, folder, files, reuse):
        decks.append(deck)
        folders.append(folder.name)
        if len(decks) < 3:
            raise SpiceError("ngspice reported: doAnalyses: TRAN:  Timestep too small; time = 3.1")
        return run_text(ones=(0.8, 0.0), zeros=(0.0, 0.7), columns={0: checkerboard})

    monkeypatch.setattr(spice, "run_log", run_log)
    monkeypatch.setattr(retention, "lib_line", lambda section: f'.lib "kit.lib.spice" {section}')
    result = retention.retention_run(corner("sf_1v62_m40"), "* cell\n", 2, (K1,), 6, tmp_path / "sf")
    assert result.worst_one == pytest.approx(0.8)
    assert folders == ["sf", "retry", "retry2"]
    assert "tran 10m 1000 0 5\n" in decks[0] and "tran 10m 1000 0 1\n" in decks[1]
    assert ".option itl4" not in decks[1] and ".option itl4=200" in decks[2]


def test_other_errors_of_a_ramp_are_not_run_again(monkeypatch, tmp_path):
    from orogate import spice
    calls = []

    def run_log(deck, folder, files, reuse):
        calls.append(folder)
        raise SpiceError("ngspice exited with status 1 in sf")

    monkeypatch.setattr(spice, "run_log", run_log)
    monkeypatch.setattr(retention, "lib_line", lambda section: f'.lib "kit.lib.spice" {section}')
    with pytest.raises(SpiceError, match="sf_1v62_m40: ngspice exited with status 1"):
        retention.retention_run(corner("sf_1v62_m40"), "* cell\n", 2, (K1,), 6, tmp_path / "sf")
    assert len(calls) == 1
