import tomllib
from pathlib import Path

import pytest

from orogate import periphery, size
from orogate.kit import ROOT, cell_sizes, corner, lib_line
from orogate.spice import fill, parse_figures, run_log

CASES = Path(__file__).parent / "cases"
LENGTH = 1.0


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
        job = (corner(name), bitcell, folder, (LENGTH,), fingers, periphery.header_sizes()[3])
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
                                    nets=("vc", "csb", "vdda"))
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
                PREDISCHARGE_WIDTH=f"{predischarge['width']:g}", PREDISCHARGE_LENGTH=f"{predischarge['length']:g}")
    names = [f"{kind}_ua_per_um_{temp}" for kind in ("header", "predischarge_linear", "predischarge_saturated")
             for temp in ("m40", "85")]
    figures = parse_figures(run_log(deck, tmp_path / "periphery_dc"), names)
    points = {point["name"]: point for point in tomllib.loads((ROOT / "design" / "sizing.toml").read_text())["point"]}
    for name in names:
        print(f"{name} = {figures[name]:.2f}")
    assert figures["header_ua_per_um_m40"] == pytest.approx(points["ss_1v62_m40"]["header_ua_per_um"], rel=0.005)
    assert figures["header_ua_per_um_85"] == pytest.approx(points["ss_1v62_85"]["header_ua_per_um"], rel=0.005)
