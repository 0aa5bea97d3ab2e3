from pathlib import Path

import pytest

from orogate.kit import ROOT
from orogate.review import kept, run_x_pumping, split_runs
from orogate.spice import SpiceError

LOG = (Path(__file__).parent / "cases" / "x_pumping_log.txt").read_text()


def without(text, prefix):
    return "\n".join(line for line in text.splitlines() if not line.startswith(prefix))


def test_both_runs_are_read_from_the_printed_log():
    plain, cleared = split_runs(LOG)
    assert plain["qb_pair1"] == pytest.approx(0.268199)
    assert plain["qb_pair10"] == pytest.approx(1.8)
    assert cleared["qb_pair10"] == pytest.approx(0.122931)
    assert not kept(plain) and kept(cleared)


@pytest.mark.parametrize("run", ["pumping 0 ", "pumping 1.8 "])
def test_a_run_without_its_line_fails(run):
    # the measure lines of the other run stay in the log and must not stand in for it
    with pytest.raises(SpiceError, match="no result with the clear"):
        split_runs(without(LOG, run))


def test_a_repeated_run_fails():
    with pytest.raises(SpiceError, match="second run"):
        split_runs(LOG + "\npumping 0 0.2 0.2 0.2 0.2 1.8\n")


def test_a_run_not_asked_for_fails():
    with pytest.raises(SpiceError):
        split_runs(LOG + "\npumping 0.9 0.2 0.2 0.2 0.2 1.8\n")


@pytest.mark.parametrize("line", ["pumping 0 0.187161 0.268199 0.532632 1.8",
                                  "pumping 0 0.187161 0.268199 0.532632 1.8 nan",
                                  "pumping 0 0.187161 0.268199 0.53263x 1.8 0.0"])
def test_garbled_line_fails(line):
    text = LOG.replace("pumping 0 0.187161 0.268199 0.532632 1.8 1.30738E-09", line)
    with pytest.raises(SpiceError):
        split_runs(text)


def test_empty_log_fails():
    with pytest.raises(SpiceError):
        split_runs("")


def test_half_supply_is_the_limit():
    assert kept({"q_pair10": 1.8, "qb_pair10": 0.899})
    assert not kept({"q_pair10": 1.8, "qb_pair10": 0.901})
    assert kept({"q_pair10": 0.901, "qb_pair10": 0.1})
    assert not kept({"q_pair10": 0.899, "qb_pair10": 0.1})


def test_idle_stored_1_is_kept_only_with_the_clear(tmp_path):
    plain, cleared = run_x_pumping((ROOT / "cells" / "bitcell.spice").read_text(), tmp_path)
    print(f"QB after ten pairs {plain['qb_pair10']:.3f} V without the clear, {cleared['qb_pair10']:.3f} V with it")
    assert not kept(plain)
    assert kept(cleared)
