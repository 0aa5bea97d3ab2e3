import pytest

from orogate.review import kept, split_runs
from orogate.spice import SpiceError

RUN = """qb_start = {qb0}
qb_pair1 = 0.27
qb_pair5 = 0.52
qb_pair10 = {qb10}
q_pair10 = {q10}
clear_v = {clear}
"""


def log(first, second):
    return RUN.format(clear=0, **first) + RUN.format(clear=1.8, **second)


def test_both_runs_are_read_in_order():
    plain, cleared = split_runs(log(dict(qb0=0.2, qb10=1.8, q10=0.0),
                                    dict(qb0=0.21, qb10=0.13, q10=1.8)))
    assert plain["qb_pair10"] == 1.8 and cleared["qb_pair10"] == 0.13
    assert not kept(plain) and kept(cleared)


def test_half_supply_is_the_limit():
    assert kept({"q_pair10": 1.8, "qb_pair10": 0.899})
    assert not kept({"q_pair10": 1.8, "qb_pair10": 0.901})
    assert not kept({"q_pair10": 0.899, "qb_pair10": 0.1})


def test_missing_run_fails():
    with pytest.raises(SpiceError, match="with and without"):
        split_runs(RUN.format(clear=0, qb0=0.2, qb10=1.8, q10=0.0))


def test_garbled_figure_fails():
    text = log(dict(qb0=0.2, qb10="nan(x)", q10=0.0), dict(qb0=0.2, qb10=0.1, q10=1.8))
    with pytest.raises(SpiceError):
        split_runs(text)


def test_missing_figure_fails():
    text = log(dict(qb0=0.2, qb10=1.8, q10=0.0), dict(qb0=0.2, qb10=0.1, q10=1.8))
    text = text.replace("q_pair10 = 1.8\n", "")
    with pytest.raises(SpiceError, match="no value for q_pair10"):
        split_runs(text)
