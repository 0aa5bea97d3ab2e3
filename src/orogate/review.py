from orogate.kit import ROOT, lib_line
from orogate.spice import SpiceError, fill, number, run_log

DECK = ROOT / "benches" / "review" / "x_pumping.sp"
FIGURES = ("qb_start", "qb_pair1", "qb_pair5", "qb_pair10", "q_pair10")
VDD = 1.8


def split_runs(text):
    """The figures of the run without and with the clear pulse, each from the one line
    that names its run."""
    runs = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "pumping":
            continue
        if len(fields) != 2 + len(FIGURES):
            raise SpiceError(f"garbled line: {line.strip()}")
        clear = number(fields[1], line)
        if clear in runs:
            raise SpiceError(f"a second run with the clear at {clear:g} V: {line.strip()}")
        runs[clear] = dict(zip(FIGURES, (number(field, line) for field in fields[2:])))
    for clear in (0.0, VDD):
        if clear not in runs:
            raise SpiceError(f"the x pumping run printed no result with the clear at {clear:g} V")
    if len(runs) != 2:
        raise SpiceError("the x pumping run printed a run that was not asked for")
    return runs[0.0], runs[VDD]


def kept(figures, vdd=VDD):
    """The idle stored 1 survives when Q stays above and QB below half the supply after ten pairs."""
    return figures["q_pair10"] > vdd / 2 and figures["qb_pair10"] < vdd / 2


def run_x_pumping(bitcell, folder):
    """Both runs of benches/review/x_pumping.sp on the given bitcell netlist text."""
    deck = fill(DECK.read_text(), LIB=lib_line("tt"))
    return split_runs(run_log(deck, folder, {"bitcell.inc": bitcell}))
