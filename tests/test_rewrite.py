import importlib.util
import re

import pytest

from orogate.kit import ROOT
from orogate.spice import SpiceError, fill, parse_figures, run_log

BENCHES = ROOT / "benches" / "rewrite"
STANDIN = (ROOT / "tests" / "cases" / "rewrite_standin.sp").read_text()
FIGURES = ("wrong", "t_write_ns", "qb_start_mv", "qb_low_mv")
VDD = 1.8


def generator():
    spec = importlib.util.spec_from_file_location("make_decks", BENCHES / "make_decks.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


DECKS = generator()


def timing(name):
    found = re.findall(rf"\b{name}=([0-9.]+)([np])\b", (ROOT / "benches" / "timing.inc").read_text())
    assert len(found) == 1, f"benches/timing.inc gives {name} {len(found)} times"
    value, unit = found[0]
    return float(value) * {"n": 1e-9, "p": 1e-12}[unit]


def edge_time(expression):
    """An edge of the generator, such as tlead+tread-trelease, in seconds."""
    names = re.findall(r"[a-z]+", expression)
    return eval(expression, {}, {name: timing(name) for name in names})


@pytest.mark.parametrize("name", ["column.sp", "pump.sp", "buffered.sp", "zeros.sp", "zeros_buffered.sp", "array.sp"])
def test_committed_decks_are_those_of_the_generator(name):
    assert (BENCHES / name).read_text() == DECKS.DECKS[name]()


# order of the edges around the word line

def broken_order(decks):
    """The rules of the generator's edges that it breaks: WA of a write settled before WL
    opens, with the column driver at its limit, WE of a write rising no earlier than WLIN_B
    falls, and PD of a read falling no earlier than CS rises, since CSB falls at the start of
    the cycle, and down before WLIN_B falls."""
    lead = edge_time("tlead")
    rules = {
        "write select": edge_time(decks.CS_RISE) + edge_time("tedge") / 2 + edge_time("tdrive") <= lead,
        "write enable": edge_time(decks.WE_RISE) >= lead,
        "read hold": edge_time(decks.PD_FALL) >= edge_time("tsetup"),
        "read release": edge_time(decks.PD_FALL) + edge_time("tedge") <= lead,
    }
    return sorted(name for name, held in rules.items() if not held)


def test_write_enable_and_discharge_keep_their_order_to_the_word_line():
    assert broken_order(DECKS) == []


@pytest.mark.parametrize("write, enable, fall, rule", [
    ("tsetup+tedge", "tlead", "tdischarge", "write select"),
    ("tsetup", "tlead-tedge", "tdischarge", "write enable"),
    ("tsetup", "tsetup", "tdischarge", "write enable"),
    ("tsetup", "tlead", "tsetup-tedge", "read hold"),
    ("tsetup", "tlead", "tlead-tedge+tedge/5", "read release")])
def test_edges_out_of_order_are_found(write, enable, fall, rule):
    planted = generator()
    planted.CS_RISE = write
    planted.WE_RISE = enable
    planted.PD_FALL = fall
    assert broken_order(planted) == [rule]


def test_edge_of_no_known_name_fails():
    planted = generator()
    planted.WE_RISE = "tenable"
    with pytest.raises(AssertionError, match="tenable"):
        broken_order(planted)


# the stand-in: one accessed cell with ideal waveforms and one other cell storing 1

class Wave:
    def __init__(self, level):
        self.points = [(0.0, level)]

    def to(self, time, level):
        assert time > self.points[-1][0]
        self.points.append((time, level))

    def hold(self, time):
        self.to(time, self.points[-1][1])

    def pwl(self):
        return " ".join(f"{time:.6g} {level:.6g}" for time, level in self.points)


def standin(writes=(1.0, 1.5, 1.0, 1.0), qb_starts=(-0.05, -0.05), wrong_read=False, upset=False, lost=False,
            laggard="q", held=False, qb_dips=(None, None), late_dip=None):
    """Waveforms of write 1, read, write 0, write 1, write 0 and read of one cell: writes gives
    the time of each write from the half-way point of WL to both nodes within 10 % in ns (None:
    never), qb_starts the QB of each write 0 as WL rises, qb_dips a level that QB falls to
    0.1 ns into each write 0 (None: none), late_dip one that it falls to 0.2 ns after WL
    closes on the first write 0, and laggard the node that gets there last. DOUT gives the
    stored value at each read, the opposite in the first with wrong_read, and upset flips the
    cell after the sample of the first read. With held, the cell stores 1
    from the start, so the first write 1 changes nothing."""
    cycle, edge, lead = timing("tcycle"), timing("tedge"), timing("tlead")
    opened = {"write": timing("twrite"), "read": timing("tread")}
    operations = DECKS.COLUMN_OPERATIONS
    wl, q, qb = (Wave(0.0), Wave(VDD), Wave(0.0)) if held else (Wave(0.0), Wave(0.0), Wave(VDD))
    dout, other = Wave(0.0), Wave(VDD)
    pending = iter(writes)
    starts = iter(qb_starts)
    dips = iter(qb_dips)
    reads = 0
    for index, (kind, bits, _) in enumerate(operations):
        start = index * cycle
        middle = start + lead + edge / 2
        wl.hold(start + lead)
        wl.to(start + lead + edge, VDD)
        wl.hold(start + lead + opened[kind])
        wl.to(start + lead + opened[kind] + edge, 0.0)
        if kind == "read":
            sample = start + edge_time(DECKS.CS_FALL["read"])
            stored = q.points[-1][1] > VDD / 2
            shown = stored != (wrong_read and reads == 0)
            dout.hold(sample - 0.5e-9)
            dout.to(sample - 0.45e-9, VDD if shown else 0.0)
            dout.hold(sample + 0.5e-9)
            dout.to(sample + 0.55e-9, 0.0)
            if upset and reads == 0:
                q.hold(sample + 0.5e-9)
                q.to(sample + 0.6e-9, VDD - q.points[-1][1])
                qb.hold(sample + 0.5e-9)
                qb.to(sample + 0.6e-9, VDD - qb.points[-1][1])
            reads += 1
            continue
        taken = next(pending)
        if held and index == 0:
            continue
        high = bits == "1"
        rising = q if high else qb
        if not high:
            qb.hold(start + lead - 0.2e-9)
            qb.to(start + lead - 0.1e-9, next(starts))
        for node in (q, qb):
            node.hold(middle)
        dip = None if high else next(dips)
        if dip is not None:
            qb.to(middle + 0.1e-9, dip)
        if taken is None:
            continue
        taken *= 1e-9
        slow, fast = (q, qb) if laggard == "q" else (qb, q)
        for node, span in ((slow, taken), (fast, taken / 2)):
            if node is rising:
                node.to(middle + span, 0.9 * VDD)
                node.to(middle + span * 1.2, VDD)
            else:
                node.to(middle + span, 0.1 * VDD)
                node.to(middle + span * 1.2, 0.0)
        if late_dip is not None and not high:
            closed = start + lead + opened[kind] + edge
            qb.hold(closed + 0.2e-9)
            qb.to(closed + 0.25e-9, late_dip)
            qb.to(closed + 0.3e-9, VDD)
            late_dip = None
    if lost:
        other.hold(4.5 * cycle)
        other.to(4.5 * cycle + 0.1e-9, 0.0)
    end = len(operations) * cycle
    for wave in (wl, q, qb, dout, other):
        wave.hold(end)
    return dict(WL=wl.pwl(), Q=q.pwl(), QB=qb.pwl(), DOUT=dout.pwl(), OTHER=other.pwl())


def measure(tmp_path, waves, standin_text=STANDIN, held=False, dropped=None):
    probe = lambda row, column, node: {"wl": "wl", "q": "q", "qb": "qb"}[node] if row == 31 else f"o{node}"
    state = {(31, 0): held, (1, 0): True}
    lines = DECKS.measures(DECKS.COLUMN_OPERATIONS, lambda row: [(row, 0, 0)], probe, lambda column: "vc",
                           lambda bit: "dout", state)
    lines = [line for line in lines if not (dropped and line.startswith(dropped))]
    deck = fill(standin_text, TIMING=ROOT / "benches" / "timing.inc", MEASURES="\n".join(lines), **waves)
    return parse_figures(run_log(deck, tmp_path), FIGURES)


def test_writes_on_time_count_no_error(tmp_path):
    figures = measure(tmp_path, standin(writes=(1.0, 1.5, 1.0, 1.0)))
    assert figures["wrong"] == 0
    assert figures["t_write_ns"] == pytest.approx(1.5, abs=0.01)
    assert figures["qb_start_mv"] == pytest.approx(-50, abs=0.5)
    assert figures["qb_low_mv"] == pytest.approx(-50, abs=0.5)


@pytest.mark.parametrize("taken", [2.95, 3.05])
def test_a_write_either_side_of_the_limit(tmp_path, taken):
    figures = measure(tmp_path, standin(writes=(1.0, 1.0, 1.0, taken)))
    assert figures["t_write_ns"] == pytest.approx(taken, abs=0.01)


@pytest.mark.parametrize("writes", [(1.0, 2.0, 1.2, 1.0), (1.0, 1.2, 1.0, 2.0), (2.0, 1.2, 1.0, 1.0)])
def test_the_slowest_write_is_reported(tmp_path, writes):
    assert measure(tmp_path, standin(writes=writes))["t_write_ns"] == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("laggard", ["q", "qb"])
def test_the_later_node_ends_a_write(tmp_path, laggard):
    figures = measure(tmp_path, standin(writes=(1.0, 2.4, 1.0, 1.0), laggard=laggard))
    assert figures["t_write_ns"] == pytest.approx(2.4, abs=0.01)


@pytest.mark.parametrize("starts", [(-0.12, -0.03), (-0.03, -0.12)])
def test_the_lowest_qb_before_a_write_0_is_reported(tmp_path, starts):
    assert measure(tmp_path, standin(qb_starts=starts))["qb_start_mv"] == pytest.approx(-120, abs=0.5)


@pytest.mark.parametrize("dips", [(-0.27, -0.1), (-0.1, -0.27)])
def test_the_lowest_qb_while_written_0_is_reported(tmp_path, dips):
    figures = measure(tmp_path, standin(qb_dips=dips))
    assert figures["qb_low_mv"] == pytest.approx(-270, abs=0.5)
    assert figures["qb_start_mv"] == pytest.approx(-50, abs=0.5)


def test_a_dip_after_the_word_line_closes_is_not_counted(tmp_path):
    figures = measure(tmp_path, standin(qb_dips=(-0.1, None), late_dip=-0.3))
    assert figures["qb_low_mv"] == pytest.approx(-100, abs=0.5)


def test_a_bit_that_already_holds_its_value_takes_no_time(tmp_path):
    figures = measure(tmp_path, standin(writes=(None, 1.2, 1.0, 1.0), held=True), held=True)
    assert figures["wrong"] == 0
    assert figures["t_write_ns"] == pytest.approx(1.2, abs=0.01)


def test_a_write_that_never_ends_is_printed_as_10_ns(tmp_path):
    figures = measure(tmp_path, standin(writes=(1.0, None, 1.0, 1.0)))
    assert figures["t_write_ns"] == pytest.approx(10)
    assert figures["wrong"] >= 1


def test_a_wrong_read_is_an_error(tmp_path):
    assert measure(tmp_path, standin(wrong_read=True))["wrong"] == 1


def test_a_cell_upset_by_a_read_is_an_error(tmp_path):
    # the write 0 that follows finds the 0 already there
    figures = measure(tmp_path, standin(upset=True))
    assert figures["wrong"] == 1


def test_a_node_named_vdd_does_not_stand_in_for_the_supply(tmp_path):
    # after tran a node vdd shadows a vector of that name, so the decks keep the supply as supply
    text = STANDIN.replace("vvc vc 0 {vdd}", "vvc vc 0 {vdd}\nvvdd vdd 0 {vdd}")
    figures = measure(tmp_path, standin(writes=(1.0, 1.5, 1.0, 2.5)), text)
    assert figures["t_write_ns"] == pytest.approx(2.5, abs=0.01)


def test_a_lost_cell_elsewhere_is_an_error(tmp_path):
    assert measure(tmp_path, standin(lost=True))["wrong"] == 1


def test_a_missing_probe_fails(tmp_path):
    text = STANDIN.replace("vvc vc 0 {vdd}", "vvc vcc 0 {vdd}")
    with pytest.raises(SpiceError):
        measure(tmp_path, standin(), text)


@pytest.mark.parametrize("figure", ["t_write_ns", "qb_low_mv"])
def test_a_run_that_prints_no_figure_fails(tmp_path, figure):
    with pytest.raises(SpiceError, match=figure):
        measure(tmp_path, standin(), dropped=f"echo {figure}")


def test_a_window_measure_that_fails_voids_the_figure(tmp_path):
    with pytest.raises(SpiceError):
        measure(tmp_path, standin(), dropped="let closed")
