import pytest

from orogate.kit import KitError
from orogate.spice import SpiceError, fill, number, parse_figures, run_deck

GOOD = """
Circuit: bitcell hold
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
qb_hold = 1.25e-02
qb_hold = 2.50e-02
t_write = 1.2e-09
"""


def test_last_value_of_each_name():
    figures = parse_figures(GOOD, ["qb_hold", "t_write"])
    assert figures == {"qb_hold": 2.5e-02, "t_write": 1.2e-09}


def test_missing_figure_fails():
    with pytest.raises(SpiceError, match="no value for t_read"):
        parse_figures(GOOD, ["t_write", "t_read"])


def test_garbled_figure_fails():
    with pytest.raises(SpiceError, match="not a number"):
        parse_figures("t_write = failed\n", ["t_write"])
    with pytest.raises(SpiceError, match="not a number"):
        parse_figures("t_write = 1.2e-0x9\n", ["t_write"])
    with pytest.raises(SpiceError, match="not finite"):
        parse_figures("t_write = nan\n", ["t_write"])


def test_error_line_fails_even_with_figures():
    text = GOOD + "Error: measure  t_read  :  out of interval\n"
    with pytest.raises(SpiceError, match="ngspice reported"):
        parse_figures(text, ["t_write"])


def test_empty_output_fails():
    with pytest.raises(SpiceError):
        parse_figures("", ["t_write"])


def test_run_without_ngspice(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(KitError, match="ngspice is not on PATH"):
        run_deck("* title\n.end\n", tmp_path / "run", ["x"])


def test_run_of_a_tiny_deck(tmp_path):
    deck = "* divider\nv1 a 0 1.8\nr1 a b 1k\nr2 b 0 2k\n.control\nop\necho \"vb = $&v(b)\"\n.endc\n.end\n"
    figures = run_deck(deck, tmp_path / "run", ["vb"])
    assert figures["vb"] == pytest.approx(1.2, rel=1e-6)
    assert (tmp_path / "run" / ".spiceinit").read_text().startswith("set num_threads=1")


def test_run_of_a_broken_deck(tmp_path):
    deck = "* broken\nv1 a 0 1.8\nr1 a b 1k\n.control\nop\necho \"vb = $&v(nonexistent)\"\n.endc\n.end\n"
    with pytest.raises(SpiceError):
        run_deck(deck, tmp_path / "run", ["vb"])


def test_number_reads_a_field_of_a_line_or_of_its_fields():
    assert number("1.5e-12", "idle 27 1.5e-12") == 1.5e-12
    assert number("-3", ["access", "85", "-3"]) == -3.0


@pytest.mark.parametrize("text", ["1.5e-1O", "", "nan", "inf"])
def test_number_that_is_garbled_or_not_finite_fails(text):
    with pytest.raises(SpiceError):
        number(text, ["cell", "0", text])


def test_fill_replaces_every_token():
    assert fill("v1 a 0 @VDD@\n.temp @TEMP@\n", VDD="1.8", TEMP=27) == "v1 a 0 1.8\n.temp 27\n"


def test_fill_leaves_no_token_without_a_value():
    with pytest.raises(SpiceError, match="no value for @TEMP@"):
        fill("v1 a 0 @VDD@\n.temp @TEMP@\n", VDD="1.8")


def test_fill_refuses_a_value_the_deck_does_not_use():
    with pytest.raises(SpiceError, match="no token @CWIRE@"):
        fill("v1 a 0 @VDD@\n", VDD="1.8", CWIRE="1.1f")


def test_fill_leaves_device_parameters_alone():
    text = "let vth = @m.xmn6.msky130_fd_pr__nfet_01v8[vth]\n"
    assert fill(text) == text
