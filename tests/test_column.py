from pathlib import Path

import pytest

from orogate.cli import main
from orogate.column import elements, net_capacitance, rail_resistance, report
from orogate.kit import KitError

CASES = Path(__file__).parent / "cases"
LEAF = "* leaf\n.subckt {name} BLB\nCw0 BLB VSS {farads}\n.ends\n"


def column_text():
    return (CASES / "column_rc.spice").read_text()


def leaves(bitcell="1f"):
    return {"bitcell": LEAF.format(name="bitcell", farads=bitcell),
            "predischarge": LEAF.format(name="predischarge", farads="0.5f"),
            "sense": LEAF.format(name="sense", farads="0.25f")}


def test_rail_from_the_header_fingers_to_the_far_row():
    figures = report(column_text(), leaves(), 2)
    # the two header pieces are shorted, then 2.0 ohm to the track at row 0 and 1.5 ohm
    # more to the track at row 1, from which row 1's latch sources hang by 0.5 ohm
    assert figures["vc_row0_ohms"] == pytest.approx(2.0)
    assert figures["vc_ohms"] == pytest.approx(3.5)
    assert figures["vc_per_row_ohms"] == pytest.approx(1.5)
    assert figures["vc_cell_ohms"] == pytest.approx(0.5)


def test_bitline_capacitance_leaves_out_its_own_pieces():
    figures = report(column_text(), leaves(), 2)
    assert figures["blb_fF"] == pytest.approx(2.0)
    assert figures["blb_cells_fF"] == pytest.approx(2 * 1.0 + 0.5 + 0.25)


def test_parallel_paths_combine():
    found = elements("R1 N N__1 2\nR2 N N__1 2\nR3 N__1 N__2 1\n")
    assert rail_resistance(found, "N", {"N"}, {"N__2"}) == pytest.approx(2.0)


def test_open_rail_fails():
    found = elements("R1 N N__1 2\nR2 N__2 N__3 1\n")
    with pytest.raises(KitError, match="do not connect"):
        rail_resistance(found, "N", {"N"}, {"N__3"})


def test_column_without_resistors_fails():
    text = "\n".join(line for line in column_text().splitlines() if not line.startswith(("R", "+")))
    with pytest.raises(KitError, match="no resistors"):
        report(text, leaves(), 2)


@pytest.mark.parametrize("line", ["R9 VC0", "Cw9 BLB0 VSS lots"])
def test_garbled_element_fails(line):
    with pytest.raises(KitError, match="garbled|not a value"):
        report(column_text().replace(".ends", line + "\n.ends"), leaves(), 2)


def test_missing_far_row_fails():
    with pytest.raises(KitError, match="no end"):
        report(column_text(), leaves(), 5)


def test_capacitance_counts_each_side_once():
    found = elements("C1 A B 1f\nC2 B A 2f\nC3 A A__1 5f\n")
    assert net_capacitance(found, "A") == pytest.approx(3e-15)
    assert net_capacitance(found, "B") == pytest.approx(3e-15)


def test_command_needs_the_extracted_netlists(capsys, tmp_path):
    assert main(["column", "--rows", "2", "--netlist", str(tmp_path / "none.spice"),
                 "--leaves", str(tmp_path)]) == 2
    assert "no extracted netlist" in capsys.readouterr().err


def test_command_prints_the_figures(capsys, tmp_path):
    for name, text in leaves().items():
        (tmp_path / f"{name}.spice").write_text(text)
    assert main(["column", "--rows", "2", "--netlist", str(CASES / "column_rc.spice"),
                 "--leaves", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "VC from the header drains to the track at row 1: 3.50 ohm" in out
    assert "VC track per row: 1.500 ohm" in out
    assert "VC from the track to the latch sources of row 1: 0.50 ohm" in out
    assert "BLB wiring of the column: 2.00 fF" in out
