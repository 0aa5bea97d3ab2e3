import tomllib
from pathlib import Path

import pytest

from orogate import periphery, size
from orogate.kit import ROOT, cell_sizes, corner, lib_line
from orogate.spice import fill, parse_figures, run_log

CASES = Path(__file__).parent / "cases"
LENGTH = periphery.header_sizes()[4]


@pytest.fixture(scope="module")
def bitcell():
    return size.ensure_extracted()["bitcell"]


@pytest.fixture(scope="module")
def keeper_runs(bitcell, tmp_path_factory):
    """The keeper run of periphery.py at the leakage corner and at sf_1v62_m40, one length."""
    folder = tmp_path_factory.mktemp("keeper")
    fingers = periphery.header_fingers()
    points = {}
    for name in ("tt_1v80_85", "sf_1v62_m40"):
        job = (corner(name), bitcell, folder, (LENGTH,), fingers, periphery.header_sizes()[3], None)
        (points[name],) = periphery.keeper_corner(job)
    return points, folder


def case_deck(name, where, **tokens):
    return fill((CASES / name).read_text(), LIB=lib_line(where.process), VDD=f"{where.vdd:g}",
                TEMP=f"{where.temp:g}", **tokens)


@pytest.fixture(scope="module")
def mirrored(bitcell, keeper_runs):
    points, folder = keeper_runs
    where = corner("tt_1v80_85")
    fingers = periphery.header_fingers()
    finger_width, finger_length, device, keeper_width, _ = periphery.header_sizes()
    pair = periphery.header_devices(fingers, finger_width, finger_length, device, keeper_width, LENGTH,
                                    nets=("vc", "csb", "vdda", "0"))
    log = run_log(case_deck("idle_mirror.sp", where, PAIR="\n".join(pair)), folder / "mirror",
                  {"bitcell.inc": bitcell})
    return points["tt_1v80_85"], parse_figures(log, ["rail", "off", "on", "one_q", "one_qb", "zero_q", "zero_qb"])


def test_mirrored_column_keeps_its_pattern(mirrored):
    _, figures = mirrored
    assert figures["one_q"] - figures["one_qb"] > figures["rail"] / 2
    assert figures["zero_qb"] - figures["zero_q"] > figures["rail"] / 2


def test_idle_rail_against_a_mirrored_column(mirrored):
    point, figures = mirrored
    print(f"idle rail {point.idle_rail:.4f} V, mirrored column {figures['rail']:.4f} V")
    assert abs(point.idle_rail - figures["rail"]) <= 0.010


def test_header_currents_and_reduction_against_a_mirrored_column(mirrored, keeper_runs):
    point, figures = mirrored
    _, folder = keeper_runs
    found = periphery.parse_keeper((folder / "tt_1v80_85" / "ngspice.out").read_text(), (LENGTH,))
    on, off = found[LENGTH]["on"], found[LENGTH]["off"]
    print(f"on {on * 1e12:.1f} pA against {figures['on'] * 1e12:.1f} pA, off {off * 1e12:.1f} pA against "
          f"{figures['off'] * 1e12:.1f} pA, reduction {point.reduction:.3f} against "
          f"{figures['on'] / figures['off']:.3f}")
    assert on == pytest.approx(figures["on"], rel=0.05)
    assert off == pytest.approx(figures["off"], rel=0.05)
    assert point.reduction == pytest.approx(figures["on"] / figures["off"], rel=0.05)


def test_retention_against_a_ramp_ten_times_slower(bitcell, keeper_runs):
    points, folder = keeper_runs
    where = corner("sf_1v62_m40")
    run_log(case_deck("retention_slow.sp", where, FLOOR=f"{periphery.RAMP_FLOOR:g}"), folder / "slow",
            {"bitcell.inc": bitcell})
    slow = periphery.parse_ramp((folder / "slow" / "ramp.txt").read_text())
    print(f"retention at sf_1v62_m40 {points['sf_1v62_m40'].retention:.4f} V, ten times slower {slow:.4f} V")
    assert abs(points["sf_1v62_m40"].retention - slow) <= 0.010


def test_header_current_per_micrometre_against_orogate_size(tmp_path):
    # benches/study/periphery_dc.sp gives the current densities of the periphery page; its
    # header figure is the one that orogate size finds at ss_1v62_m40 by another deck
    width, length = periphery.header_sizes()[:2]
    predischarge = cell_sizes("predischarge")
    deck = fill((ROOT / "benches" / "study" / "periphery_dc.sp").read_text(), LIB=lib_line("ss"),
                HEADER_WIDTH=f"{width:g}", HEADER_LENGTH=f"{length:g}", HEADER_DROP=f"{size.HEADER_DROP:g}",
                PREDISCHARGE_WIDTH=f"{predischarge['width'] / predischarge.get('fingers', 1):g}",
                PREDISCHARGE_LENGTH=f"{predischarge['length']:g}")
    names = [f"{kind}_ua_per_um_{temp}" for kind in ("header", "predischarge_linear", "predischarge_saturated")
             for temp in ("m40", "85")]
    figures = parse_figures(run_log(deck, tmp_path / "periphery_dc"), names)
    points = {point["name"]: point for point in tomllib.loads((ROOT / "design" / "sizing.toml").read_text())["point"]}
    for name in names:
        print(f"{name} = {figures[name]:.2f}")
    assert figures["header_ua_per_um_m40"] == pytest.approx(points["ss_1v62_m40"]["header_ua_per_um"], rel=0.005)
    assert figures["header_ua_per_um_85"] == pytest.approx(points["ss_1v62_85"]["header_ua_per_um"], rel=0.005)


def test_retention_margin_against_the_keeper_run(bitcell, keeper_runs, tmp_path):
    """The margin of the retention run, without mismatch, against the idle rail less the
    retention voltage of the keeper run at sf_1v62_m40, a separate deck with its own ramp reader."""
    from orogate import retention
    from orogate.mismatch import cell_text
    points, _ = keeper_runs
    keeper = points["sf_1v62_m40"]
    _, _, device, width, _ = periphery.header_sizes()
    chosen = retention.Keeper(device, width, LENGTH)
    result = retention.retention_run(corner("sf_1v62_m40"), cell_text(extracted=bitcell), 1, (chosen,),
                                     periphery.header_fingers(), tmp_path, nominal=True)
    hand = keeper.idle_rail - keeper.retention
    print(f"keeper run: rail {keeper.idle_rail:.4f} V, retention {keeper.retention:.4f} V, "
          f"margin {hand * 1e3:.1f} mV; retention run: rail {result.rails[chosen.label]:.4f} V, "
          f"retention {result.retention:.4f} V, margin {result.margin(chosen.label) * 1e3:.1f} mV")
    assert abs(result.rails[chosen.label] - keeper.idle_rail) <= 0.002
    assert abs(result.retention - keeper.retention) <= 0.005
    assert abs(result.margin(chosen.label) - hand) <= 0.005


def test_mismatched_retention_against_a_ramp_ten_times_slower(bitcell, tmp_path):
    """The same 8 mismatched cells of each stored value, ramped over 1000 s and 10000 s."""
    from orogate import retention
    from orogate.mismatch import cell_text
    cell = cell_text(extracted=bitcell)
    where = corner("sf_1v62_m40")
    _, _, device, width, _ = periphery.header_sizes()
    args = (where, cell, 8, (retention.Keeper(device, width, LENGTH),), periphery.header_fingers())
    quick = retention.retention_run(*args, tmp_path / "quick")
    slow = retention.retention_run(*args, tmp_path / "slow", seconds=10 * retention.SECONDS)
    print(f"worst retention {quick.retention:.4f} V over 1000 s, {slow.retention:.4f} V over 10000 s")
    assert abs(quick.retention - slow.retention) <= 0.010


def test_where_the_hold_leakage_goes(bitcell, tmp_path):
    """benches/study/leak_parts.sp at tt_1v80_85: what enters through VC and the well leaves
    through BLB and VSS, and the table printed here is the one of the column periphery page."""
    where = corner("tt_1v80_85")
    levels = (1.8, 1.24, 1.0, 0.8)
    deck = fill((ROOT / "benches" / "study" / "leak_parts.sp").read_text(), LIB=lib_line(where.process),
                TEMP=f"{where.temp:g}", VDD=f"{where.vdd:g}", LEVELS=" ".join(f"{level:g}" for level in levels))
    log = run_log(deck, tmp_path, {"bitcell.inc": bitcell})
    rows = {}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] == ["parts"]:
            rows[float(fields[1])] = [float(field) for field in fields[2:]]
    assert sorted(rows) == sorted(levels)
    print("VC (V)  from VC (pA)  from well (pA)  into BLB (pA)  into VSS (pA)  total (pA)  ratio")
    total_on = rows[1.8][0] + rows[1.8][1]
    for level in levels:
        rail, well, blb, vss, one, zero = rows[level]
        total = rail + well
        print(f"{level:6.2f}  {rail * 1e12:12.2f}  {well * 1e12:14.2f}  {blb * 1e12:13.2f}  {vss * 1e12:13.2f}  "
              f"{total * 1e12:10.2f}  {total_on / total:5.3f}")
        assert one > level / 2 and zero > level / 2
        assert abs(total - (blb + vss)) <= 0.02 * total
