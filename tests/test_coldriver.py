import bisect
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from orogate import column, sense, size
from orogate.cli import main
from orogate.kit import ROOT, KitError, cell_sizes, corner, lib_line
from orogate.layout.tiler import load_leaf
from orogate.netlist import NetlistError, coldriver_schematic, parse_leaf
from orogate.spice import SpiceError, fill, number, parse_figures, run_log

CASES = Path(__file__).parent / "cases"
BENCH = ROOT / "benches" / "coldriver" / "drive.sp"
GDS = ROOT / "build" / "gds" / "coldriver.gds"
PORTS = ("CS", "WE", "DIN", "SO", "DOUT", "WA", "WAB", "VDD", "VSS")
TYPICAL = "tt_1v80_27"
SLOWEST = "ss_1v62_m40"
PITCH = 2.315
CSB = (0.14, 0.28)

# CS, WE, DIN and SO of the bench's 10 ns states, read 0.5 ns before each ends
STATES = ((0, 0, 0, 0), (0, 0, 0, 1), (1, 0, 0, 1), (1, 0, 0, 0), (1, 0, 1, 0), (1, 0, 1, 1),
          (0, 0, 1, 1), (0, 0, 1, 0), (0, 1, 1, 0), (0, 1, 1, 1), (1, 1, 1, 1), (1, 1, 1, 0),
          (0, 1, 1, 0), (0, 1, 0, 0), (0, 1, 0, 1), (1, 1, 0, 1), (1, 1, 0, 0), (0, 1, 0, 0))
STATE_SECONDS = 10e-9
SAMPLE_BEFORE = 0.5e-9
SIGNALS = ("CS", "WE", "DIN", "SO", "WA", "WAB", "DOUT")

def timing_seconds(name):
    """One edge of benches/timing.inc, given there in ns."""
    found = re.findall(rf"\b{name}=([0-9.]+)n\b", (ROOT / "benches" / "timing.inc").read_text())
    assert len(found) == 1, f"benches/timing.inc gives {name} {len(found)} times"
    return float(found[0]) * 1e-9


# WA and WAB at their rails within the cycle's tdrive of the CS edge, 16 rows at the slowest corner
RAIL_SECONDS = timing_seconds("tdrive")
EDGES = ("wa_rise", "wa_fall", "wab_rise", "wab_fall")
TAILS = tuple(f"{edge}_tail" for edge in EDGES)
ROWS = 16
FIGURES = (*EDGES, *(f"{edge}_edge" for edge in EDGES), *TAILS, "wa_load", "wab_load",
           "nmos_resistance", "pmos_resistance", "overlap", "threshold", *(f"held{row}" for row in range(ROWS)))
# metal 2 of the bench's column from the driver to row 15
TRACK_OHMS = 29 + 15 * 4.3
# a measured tail within this ratio of the hand estimate; a factor of 2 either way falls outside
TAIL_RATIO = (0.75, 1.35)
# while CS rises with WE or DIN changing, the lower of WA and WAB stays this far below the
# threshold of MN4, the lower of the two switches
OVERLAP_MARGIN = 0.2


# the logic of the access table

def expected(cs, we, din, so):
    """WA, WAB and DOUT of one state, Z where nothing drives DOUT. The tri-state buffer is
    enabled by CS alone, so DOUT follows SO in a write as well as in a read."""
    if not cs:
        return ("0", "0", "Z")
    wab = "1" if we and not din else "0"
    return ("0" if wab == "1" else "1", wab, "1" if so else "0")


def level(value, vdd):
    """1 at or above 90 % of VDD, 0 at or below 10 %, Z within 5 % of VDD/2; anything else fails."""
    slack = 1e-9
    if value >= 0.9 * vdd - slack:
        return "1"
    if value <= 0.1 * vdd + slack:
        return "0"
    if abs(value - vdd / 2) <= 0.05 * vdd + slack:
        return "Z"
    raise SpiceError(f"{value:.3f} V is no level of a {vdd:g} V supply")


def read_levels(text, where="levels.txt"):
    """Time and the seven signals of every line that wrdata wrote against one scale."""
    rows = []
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * len(SIGNALS):
            raise SpiceError(f"{where} line has {len(fields)} fields, not {2 * len(SIGNALS)}: {line.strip()}")
        values = [number(field, line) for field in fields]
        scales = values[0::2]
        if any(scale != scales[0] for scale in scales):
            raise SpiceError(f"{where} line has more than one scale: {line.strip()}")
        if rows and scales[0] <= rows[-1][0]:
            raise SpiceError(f"{where} does not run forward at {scales[0]:g} s")
        rows.append((scales[0], *values[1::2]))
    if len(rows) < 2:
        raise SpiceError(f"{where} holds fewer than two points")
    return rows


def at(rows, seconds, tolerance=20e-12):
    """The row nearest to a time, which must lie within tolerance of it."""
    times = [row[0] for row in rows]
    index = bisect.bisect_left(times, seconds)
    near = [rows[place] for place in (index - 1, index) if 0 <= place < len(rows)]
    nearest = min(near, key=lambda row: abs(row[0] - seconds))
    if abs(nearest[0] - seconds) > tolerance:
        raise SpiceError(f"no point within {tolerance * 1e12:g} ps of {seconds * 1e9:g} ns")
    return nearest


def read_states(rows, vdd):
    """The inputs and the WA, WAB and DOUT levels at the end of every state. Inputs that
    are not those of the state table fail."""
    seen = []
    for index, state in enumerate(STATES):
        row = at(rows, (index + 1) * STATE_SECONDS - SAMPLE_BEFORE)
        levels = [level(value, vdd) for value in row[1:]]
        if levels[:4] != [str(bit) for bit in state]:
            raise SpiceError(f"state {index} has the inputs {' '.join(levels[:4])}, not those of the state table")
        seen.append((state, tuple(levels[4:])))
    return seen


def mismatches(seen):
    return [(state, found, expected(*state)) for state, found in seen if found != expected(*state)]


# the edges

def late_edges(times, limit=RAIL_SECONDS):
    """The edges that reach their rail later than the limit."""
    if not times:
        raise SpiceError("no edge time to judge")
    return {name: seconds for name, seconds in times.items() if seconds > limit}


def slowest(times):
    """The edge that reaches its rail last, as (name, seconds)."""
    if not times:
        raise SpiceError("no edge time to compare")
    return max(times.items(), key=lambda item: item[1])


def tail_estimate(finger_ohms, fingers, load, own, track=TRACK_OHMS):
    """ln 5 x R x C: the time a fully-on driver of parallel fingers takes its output from
    50 % to 90 % of the swing through the track."""
    if fingers < 1 or not finger_ohms > 0 or not load > 0 or own < 0 or track < 0:
        raise ValueError(f"no estimate from {finger_ohms} ohm, {fingers} fingers, {load} F and {own} F")
    return math.log(5) * (finger_ohms / fingers + track) * (load + own)


def within_ratio(measured, estimate, bounds=TAIL_RATIO):
    low, high = bounds
    return low <= measured / estimate <= high


def overlap_kept(overlap, threshold, margin=OVERLAP_MARGIN):
    if not threshold > margin:
        raise SpiceError(f"a threshold of {threshold:g} V leaves no margin of {margin:g} V")
    return overlap <= threshold - margin + 1e-9


def lost_rows(figures, vdd, rows=ROWS):
    """Rows whose stored value no longer leads its complement by half the supply; each held
    figure is Q - QB of a stored 1 and QB - Q of a stored 0."""
    return [row for row in range(rows) if figures[f"held{row}"] <= vdd / 2]


def wiring(text, net):
    """Sum of the capacitors with a terminal on net in the subcircuit coldriver."""
    _, lines = sense.subcircuit(text, "coldriver")
    found = column.elements("\n".join(lines), "the coldriver netlist")
    if not any(net in (a, b) for a, b, _ in found["C"]):
        raise KitError(f"the netlist has no capacitance on {net}; is it extracted?")
    return column.net_capacitance(found, net)


# the bench

def bench_deck(where, maxstep):
    sizes = cell_sizes("coldriver")
    bitcell = cell_sizes("bitcell")
    return fill(BENCH.read_text(), LIB=lib_line(where.process), TEMP=f"{where.temp:g}", VDD=f"{where.vdd:g}",
                HALF=f"{where.vdd / 2:g}", HIGH=f"{0.9 * where.vdd:g}", LOW=f"{0.1 * where.vdd:g}",
                STEP=f"{where.vdd / 200:g}", NMOS_WIDTH=f"{sizes['nmos_width']:g}",
                PMOS_WIDTH=f"{sizes['pmos_width']:g}", LENGTH=f"{sizes['length']:g}",
                MN4_WIDTH=f"{bitcell['wn4']:g}", MN4_LENGTH=f"{bitcell['ln4']:g}", MAXSTEP=maxstep)


def run_bench(where, folder, cell, bitcell, predischarge):
    """Figures and levels of one corner. The time step of ngspice can collapse on a
    breakpoint of the sources, so a collapsed run is repeated once with another step."""
    files = {"coldriver.spice": cell, "bitcell.spice": bitcell, "predischarge.spice": predischarge}
    for attempt, maxstep in enumerate(("25p", "17p")):
        path = Path(folder) / (where.name if attempt == 0 else f"{where.name}_retry")
        try:
            log = run_log(bench_deck(where, maxstep), path, files)
            break
        except SpiceError as error:
            if "timestep too small" not in str(error).lower() or attempt == 1:
                raise
    try:
        levels = (path / "levels.txt").read_text()
    except FileNotFoundError:
        raise SpiceError(f"the run in {path.name} wrote no levels.txt") from None
    return parse_figures(log, FIGURES), read_levels(levels)


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """The coldriver extracted from its drawn layout, and the extracted bitcell and
    pre-discharge cell."""
    leaves = size.ensure_extracted(("bitcell", "predischarge"))
    size.tool(["make", "-s", "build/gds/coldriver.gds"], ROOT, "make of coldriver")
    folder = tmp_path_factory.mktemp("extracted")
    size.tool(["signoff", "extract", str(CASES / "coldriver_extract.toml"), "coldriver", "--to", str(folder),
               "--out", str(folder / "logs")], ROOT, "signoff extract")
    return (folder / "coldriver.spice").read_text(), leaves["bitcell"], leaves["predischarge"]


@pytest.fixture(scope="module")
def runs(extracted, tmp_path_factory):
    cell, bitcell, predischarge = extracted
    folder = tmp_path_factory.mktemp("bench")
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(run_bench, corner(name), folder, cell, bitcell, predischarge)
                for name in (TYPICAL, SLOWEST)}
        return {name: job.result() for name, job in jobs.items()}


# schematic

def schematic(**changes):
    sizes = dict(cell_sizes("coldriver"))
    sizes.update(changes)
    return coldriver_schematic(sizes)


def test_schematic_says_it_is_generated_and_has_the_ports_in_order():
    lines = schematic().splitlines()
    assert lines[0].startswith("* ") and "generated by orogate netlist coldriver" in lines[0]
    assert lines[1].split() == [".subckt", "coldriver", *PORTS]
    assert lines[-1] == ".ends"


def test_schematic_repeats_every_driver_finger():
    fingers = cell_sizes("coldriver")["driver_fingers"]
    devices = [line.split() for line in schematic().splitlines() if line.startswith("XM")]
    assert len(devices) == 24 + 4 * fingers
    for output, gate in (("WA", "wa_n"), ("WAB", "wab_n")):
        assert sum(1 for words in devices if words[1] == output and words[2] == gate) == 2 * fingers
    assert not any(word.startswith("m=") for words in devices for word in words)
    assert len({words[0] for words in devices}) == len(devices)


def test_schematic_at_two_fingers():
    devices = [line for line in schematic(driver_fingers=2).splitlines() if line.startswith("XM")]
    assert len(devices) == 32


def test_committed_schematic_is_the_generated_one():
    assert (ROOT / "cells" / "coldriver.spice").read_text() == schematic()


@pytest.mark.parametrize("fingers", [0, -1, 1.5, True, "4", None])
def test_unusable_finger_count_fails(fingers):
    with pytest.raises(NetlistError, match="driver_fingers"):
        schematic(driver_fingers=fingers)


@pytest.mark.parametrize("name, value", [("nmos_width", 0), ("pmos_width", "0.65"), ("length", -0.15)])
def test_unusable_size_fails(name, value):
    with pytest.raises(KitError, match=name):
        schematic(**{name: value})


def test_netlist_command_prints_the_schematic(capsys):
    assert main(["netlist", "coldriver"]) == 0
    assert capsys.readouterr().out == schematic()


def test_missing_table_fails(capsys, tmp_path):
    cells = tmp_path / "cells.toml"
    cells.write_text("[sense]\nnmos_width = 1.0\n")
    assert main(["netlist", "coldriver", "--cells", str(cells)]) == 2
    assert "no [coldriver] table" in capsys.readouterr().err


# the access table and the level reader

def test_expected_outputs_of_the_access_table():
    assert expected(0, 1, 0, 1) == ("0", "0", "Z")
    assert expected(1, 0, 0, 1) == ("1", "0", "1")
    assert expected(1, 1, 1, 0) == ("1", "0", "0")
    assert expected(1, 1, 0, 1) == ("0", "1", "1")


def test_state_table_holds_every_input_combination_with_both_so_levels():
    assert len(set(STATES)) == 16
    for previous, state in zip(STATES, STATES[1:]):
        if previous[0] != state[0]:
            assert previous[1:] == state[1:], "CS must change alone"


@pytest.mark.parametrize("value, found", [(1.62, "1"), (1.8, "1"), (0.18, "0"), (0.0, "0"), (0.99, "Z"), (0.81, "Z")])
def test_levels_at_their_limits(value, found):
    assert level(value, 1.8) == found


@pytest.mark.parametrize("value", [1.619, 0.181, 0.991, 0.809, 1.2, 0.5])
def test_levels_just_past_their_limits_fail(value):
    with pytest.raises(SpiceError, match="no level"):
        level(value, 1.8)


def wrdata(rows):
    """What wrdata writes for the seven signals against one scale."""
    return "".join("".join(f" {row[0]:.8e} {value:.8e}" for value in row[1:]) + " \n" for row in rows)


def ideal_rows(vdd=1.8, wrong=None):
    """Levels of an ideal driver through the state table, with one output of one state
    set to another level."""
    rows = []
    for index, state in enumerate(STATES):
        outputs = [{"1": vdd, "0": 0.0, "Z": vdd / 2}[bit] for bit in expected(*state)]
        if wrong is not None and wrong[0] == index:
            outputs[wrong[1]] = wrong[2]
        values = [bit * vdd for bit in state] + outputs
        for offset in (1e-9, 9.5e-9):
            rows.append((index * STATE_SECONDS + offset, *values))
    return rows


def test_ideal_driver_reads_without_mismatch():
    seen = read_states(read_levels(wrdata(ideal_rows())), 1.8)
    assert len(seen) == len(STATES)
    assert mismatches(seen) == []


@pytest.mark.parametrize("wrong", [(2, 0, 0.0), (15, 1, 0.0), (3, 2, 1.8), (6, 2, 0.0), (10, 2, 0.9)])
def test_a_wrong_output_is_reported(wrong):
    seen = read_states(read_levels(wrdata(ideal_rows(wrong=wrong))), 1.8)
    (state, found, wanted), = mismatches(seen)
    assert state == STATES[wrong[0]] and found != wanted


def test_inputs_off_the_state_table_fail():
    rows = [(row[0], *row[1:4], 1.8 - row[4], *row[5:]) for row in ideal_rows()]
    with pytest.raises(SpiceError, match="not those of the state table"):
        read_states(rows, 1.8)


def test_a_state_without_a_point_fails():
    rows = [row for row in ideal_rows() if not 59e-9 < row[0] < 60e-9]
    with pytest.raises(SpiceError, match="no point within"):
        read_states(rows, 1.8)


@pytest.mark.parametrize("text", ["", "\n\n",
                                  " 0 0" * 7 + "\n",
                                  " 0 0" * 7 + "\n" + " 1e-9 0" * 6 + "\n",
                                  " 0 0" * 7 + "\n" + " 1e-9 0" * 6 + " 2e-9 0\n",
                                  " 0 0" * 7 + "\n" + " 1e-9 0" * 6 + " 1e-9 x\n",
                                  " 0 0" * 7 + "\n" + " 1e-9 0" * 6 + " 1e-9 nan\n",
                                  " 1e-9 0" * 7 + "\n" + " 0 0" * 7 + "\n"])
def test_garbled_levels_fail(text):
    with pytest.raises(SpiceError):
        read_levels(text)


# edges against their limit and the hand estimate

def test_edges_at_and_just_past_the_limit():
    assert late_edges({"wa_rise": RAIL_SECONDS, "wab_fall": 0.1e-9}) == {}
    assert late_edges({"wa_rise": RAIL_SECONDS * 1.001, "wab_fall": 0.1e-9}) == {"wa_rise": RAIL_SECONDS * 1.001}
    with pytest.raises(SpiceError):
        late_edges({})


@pytest.mark.parametrize("times", [{"wa_rise": 6e-10, "wab_fall": 4e-10}, {"wab_fall": 4e-10, "wa_rise": 6e-10}])
def test_slowest_edge_in_either_order(times):
    assert slowest(times) == ("wa_rise", 6e-10)


def test_no_edge_has_no_slowest():
    with pytest.raises(SpiceError):
        slowest({})


def test_tail_estimate_by_hand():
    # 4 fingers of 4 kohm and 100 ohm of track charge 40 + 2 fF: ln 5 x 1100 ohm x 42 fF = 74.4 ps
    assert tail_estimate(4000, 4, 40e-15, 2e-15, 100) == pytest.approx(74.36e-12, rel=1e-3)
    assert tail_estimate(4000, 1, 40e-15, 0, 0) == pytest.approx(4 * tail_estimate(4000, 4, 40e-15, 0, 0))


@pytest.mark.parametrize("arguments", [(0, 4, 40e-15, 0), (4000, 0, 40e-15, 0), (4000, 4, 0, 0),
                                       (4000, 4, 40e-15, -1e-15), (float("nan"), 4, 40e-15, 0)])
def test_tail_estimate_of_unusable_values_fails(arguments):
    with pytest.raises(ValueError):
        tail_estimate(*arguments)


@pytest.mark.parametrize("ratio, inside", [(0.75, True), (0.749, False), (1.35, True), (1.351, False),
                                           (0.5, False), (2.0, False)])
def test_tail_ratio_at_its_bounds(ratio, inside):
    assert within_ratio(ratio, 1.0) is inside


@pytest.mark.parametrize("overlap, kept", [(0.4, True), (0.401, False), (0.0, True)])
def test_overlap_at_its_limit(overlap, kept):
    assert overlap_kept(overlap, 0.6) is kept


@pytest.mark.parametrize("threshold", [0.2, 0.1, float("nan")])
def test_overlap_without_a_margin_fails(threshold):
    with pytest.raises(SpiceError):
        overlap_kept(0.0, threshold)


def test_lost_rows_at_half_the_supply():
    figures = {f"held{row}": 1.8 for row in range(ROWS)}
    assert lost_rows(figures, 1.8) == []
    figures["held3"], figures["held12"] = 0.9, 0.901
    assert lost_rows(figures, 1.8) == [3]
    with pytest.raises(KeyError):
        lost_rows({"held0": 1.8}, 1.8)


def test_wiring_on_a_net_is_summed_over_every_form():
    assert wiring((CASES / "coldriver_wired.spice").read_text(), "WA") == pytest.approx(2.1e-15)


@pytest.mark.parametrize("text, message", [
    (".subckt coldriver WA\nX0 WA a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n", "no capacitance"),
    (".subckt coldriver WA\nC0 WA VSS 1x5\n.ends\n", "not a value"),
    (".subckt coldriver WA\nC0 WA VSS\n.ends\n", "garbled"),
    (".subckt other WA\nC0 WA VSS 1f\n.ends\n", "no subcircuit"),
    (".subckt coldriver WA\nC0 WA VSS 1f\n", "no .ends")])
def test_unusable_netlist_fails(text, message):
    with pytest.raises(KitError, match=message):
        wiring(text, "WA")


# the drawn cell

@pytest.fixture(scope="module")
def drawn(extracted):
    layout = db.Layout()
    return load_leaf(layout, "coldriver", GDS), layout


def test_extracted_cell_has_the_ports_in_order(extracted):
    assert parse_leaf(extracted[0], "coldriver").ports == PORTS


def test_outline_is_one_pitch_and_the_rails_span_it(drawn):
    leaf, _ = drawn
    box = leaf.boundary
    assert (box.left, box.bottom) == (0, 0)
    assert box.width() == pytest.approx(PITCH)
    vdd, vss = leaf.pin("VDD").box, leaf.pin("VSS").box
    assert (vdd.left, vdd.right, vdd.bottom, vdd.top) == pytest.approx((0, PITCH, box.top - 0.48, box.top))
    assert (vss.left, vss.right, vss.bottom, vss.top) == pytest.approx((0, PITCH, 0, 0.48))


def test_tracks_meet_the_sense_cell_at_the_top_edge(drawn):
    leaf, _ = drawn
    top = leaf.boundary.top
    for name, x0, x1 in (("WAB", 1.33, 1.47), ("WA", 1.68, 1.82), ("SO", 2.00, 2.14)):
        box = leaf.pin(name).box
        assert leaf.pin(name).layer == "m2"
        assert (box.left, box.right, box.top) == pytest.approx((x0, x1, top))


def test_bottom_pins_reach_the_bottom_edge_apart_from_csb_and_each_other(drawn):
    leaf, _ = drawn
    boxes = sorted((leaf.pin(name).box for name in ("CS", "WE", "DIN", "DOUT")), key=lambda box: box.left)
    assert all(box.bottom == pytest.approx(0) for box in boxes)
    assert all(leaf.pin(name).layer == "m2" for name in ("CS", "WE", "DIN", "DOUT"))
    assert boxes[0].left >= CSB[1] + 0.14 - 1e-9
    for left, right in zip(boxes, boxes[1:]):
        assert right.left - left.right >= 0.14 - 1e-9


def test_no_metal2_near_either_csb_track(drawn):
    leaf, layout = drawn
    metal2 = db.Region(leaf.cell.begin_shapes_rec(layout.layer(69, 20)))
    top = leaf.boundary.top
    for x0, x1 in ((CSB[0] - 0.14, CSB[1] + 0.14), (PITCH + CSB[0] - 0.14, PITCH + CSB[1] + 0.14)):
        keep_out = db.Region(db.DBox(x0, 0, x1, top).to_itype(layout.dbu))
        assert (metal2 & keep_out).is_empty()


# the bench on the extracted cell

def test_logic_through_every_state_at_typical(runs):
    where = corner(TYPICAL)
    _, rows = runs[TYPICAL]
    seen = read_states(rows, where.vdd)
    for index, (state, found) in enumerate(seen):
        dout = at(rows, (index + 1) * STATE_SECONDS - SAMPLE_BEFORE)[-1]
        print(" ".join(map(str, state)), " ".join(found), f"DOUT {dout:.3f} V")
    assert mismatches(seen) == []


def test_edges_reach_their_rails_at_the_slowest_corner(runs):
    for name in (TYPICAL, SLOWEST):
        figures, _ = runs[name]
        print(name, " ".join(f"{edge} {figures[edge] * 1e12:.0f} ps, 10-90 {figures[edge + '_edge'] * 1e12:.0f} ps;"
                             for edge in EDGES),
              f"loads {figures['wa_load'] * 1e15:.2f} and {figures['wab_load'] * 1e15:.2f} fF, fingers "
              f"{figures['pmos_resistance']:.0f} and {figures['nmos_resistance']:.0f} ohm")
    figures, _ = runs[SLOWEST]
    times = {name: figures[name] for name in EDGES}
    name, seconds = slowest(times)
    print(f"slowest {name} {seconds * 1e12:.0f} ps")
    assert late_edges(times) == {}


@pytest.mark.parametrize("name", [TYPICAL, SLOWEST])
def test_tails_against_the_hand_estimate(runs, extracted, name):
    figures, _ = runs[name]
    fingers = cell_sizes("coldriver")["driver_fingers"]
    for line, output in (("wa", "WA"), ("wab", "WAB")):
        own = wiring(extracted[0], output)
        for edge, device in (("rise", "pmos_resistance"), ("fall", "nmos_resistance")):
            estimate = tail_estimate(figures[device], fingers, figures[f"{line}_load"], own)
            measured = figures[f"{line}_{edge}_tail"]
            print(f"{name} {line}_{edge}_tail {measured * 1e12:.1f} ps, estimate {estimate * 1e12:.1f} ps "
                  f"with {own * 1e15:.2f} fF of the cell's own wiring")
            assert within_ratio(measured, estimate)


@pytest.mark.parametrize("name", [TYPICAL, SLOWEST])
def test_wa_and_wab_stay_apart_while_cs_rises_with_new_data(runs, name):
    figures, _ = runs[name]
    print(f"{name}: lower of WA and WAB at most {figures['overlap']:.3f} V, MN4 threshold "
          f"{figures['threshold']:.3f} V")
    assert overlap_kept(figures["overlap"], figures["threshold"])


@pytest.mark.parametrize("name", [TYPICAL, SLOWEST])
def test_every_cell_keeps_its_value(runs, name):
    figures, _ = runs[name]
    print(f"{name}: least lead of a stored value {min(figures[f'held{row}'] for row in range(ROWS)):.3f} V")
    assert lost_rows(figures, corner(name).vdd) == []
