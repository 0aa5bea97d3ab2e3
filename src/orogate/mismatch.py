import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from orogate.kit import ROOT, lib_line
from orogate.netlist import bitcell_schematic
from orogate.spice import SpiceError, fill, number, run_retried

STUDY = ROOT / "benches" / "study"
HOLD_SECONDS = 1000.0
CELLS_PER_RUN = 128
FACTOR_LIMIT = 6.0
FACTOR_STEP = 0.1
FLIP_STEPS = 8
RETRY_STEPS = 1000
RETRY_ITERATIONS = 200


@dataclass(frozen=True)
class Hold:
    """One hold condition: the corner, the rail VC and the stored value of every cell."""
    corner: object
    rail: float
    stored: int

    @property
    def label(self):
        return f"{self.corner.name} VC={self.rail:.3f} stored {self.stored}"


@dataclass(frozen=True)
class Count:
    """Cells of one or more hold runs, the flipped ones, the highest low node and the lowest
    high node of the cells that kept their state, and the condition where each was seen."""
    cells: int
    flips: int
    highest_low: float | None
    lowest_high: float | None
    where: str = ""
    current: float | None = None

    @property
    def per_cell(self):
        """Mean current that a cell draws from VC at the end of the hold."""
        return None if self.current is None else self.current / self.cells


def kept(high, low, rail):
    """A cell keeps its state while its high node leads its low node by more than half the rail."""
    return high - low > rail / 2


def count(states, stored, rail, where="", current=None):
    """Flips and extremes of the states (Q, QB) of cells that all stored the same value."""
    if not states:
        raise SpiceError("no cell to count")
    flips = 0
    lows, highs = [], []
    for q, qb in states:
        high, low = (q, qb) if stored else (qb, q)
        if kept(high, low, rail):
            lows.append(low)
            highs.append(high)
        else:
            flips += 1
    return Count(len(states), flips, max(lows) if lows else None, min(highs) if highs else None, where,
                 current)


def worse(first, second):
    """The worse of two counts: more flips, then the higher low node; the first of equals."""
    def key(item):
        return (item.flips, -1.0 if item.highest_low is None else item.highest_low)
    return second if key(second) > key(first) else first


def merge(counts):
    """Counts of several runs of one condition added up, extremes over all of them."""
    counts = list(counts)
    if not counts:
        raise SpiceError("no run to merge")
    lows = [item.highest_low for item in counts if item.highest_low is not None]
    highs = [item.lowest_high for item in counts if item.lowest_high is not None]
    currents = [item.current for item in counts]
    current = None if None in currents else sum(currents)
    return Count(sum(item.cells for item in counts), sum(item.flips for item in counts),
                 max(lows) if lows else None, min(highs) if highs else None, counts[0].where, current)


def cell_text(sizes=None, extracted=None):
    """The cell of the hold runs: the schematic at the given sizes with estimated junctions,
    or an extracted netlist whose subcircuit is renamed."""
    if (sizes is None) == (extracted is None):
        raise SpiceError("a hold run needs either sizes or an extracted cell")
    if sizes is not None:
        return bitcell_schematic(sizes, "cell", estimated=True, title="* bitcell of a hold run")
    lines = extracted.splitlines()
    renamed = [line.replace(".subckt bitcell ", ".subckt cell ", 1) if line.lower().startswith(".subckt bitcell ")
               else (".ends cell" if line.lower().startswith(".ends") else line) for line in lines]
    if renamed == lines:
        raise SpiceError("the extracted netlist holds no subcircuit bitcell")
    return "\n".join(renamed) + "\n"


def hold_deck(hold, seed, cells, factor=1.0, starts=None, seconds=HOLD_SECONDS, steps=20, iterations=None):
    """The deck of one hold run. starts gives the initial low node of each cell, 0 by default."""
    if cells < 1:
        raise SpiceError(f"a hold run needs at least one cell, not {cells}")
    starts = [0.0] * cells if starts is None else list(starts)
    if len(starts) != cells:
        raise SpiceError(f"{len(starts)} starting levels for {cells} cells")
    high, low = ("q", "qb") if hold.stored else ("qb", "q")
    lines = [f".option itl4={iterations}"] if iterations else []
    printed = []
    for index in range(cells):
        lines.append(f"xc{index} z z z z vc vdda 0 cell")
        lines.append(f".ic v(xc{index}.{high})={hold.rail:g} v(xc{index}.{low})={starts[index]:.6g} "
                     f"v(xc{index}.x)=0")
        printed.append(f"let q = v(xc{index}.q)[last]")
        printed.append(f"let qb = v(xc{index}.qb)[last]")
        printed.append(f"echo cell {index} $&q $&qb")
    return fill((STUDY / "hold_mc.sp").read_text(), LIB=lib_line(hold.corner.lib_section(mismatch=True)),
                TEMP=f"{hold.corner.temp:g}", SEED=seed, FACTOR=f"{factor:g}",
                VDD=f"{hold.corner.vdd:g}", RAIL=f"{hold.rail:g}", CELLS="\n".join(lines),
                SECONDS=f"{seconds:g}", MAX_STEP=f"{seconds / steps:g}", PRINT="\n".join(printed))


def parse_cells(text, cells):
    """Q and QB of every cell of a hold run, each printed exactly once, and the current
    that all of them draw from VC."""
    found = {}
    current = None
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["current"]:
            if len(fields) != 2 or current is not None:
                raise SpiceError(f"garbled or second current line: {line.strip()}")
            current = number(fields[1], line)
            continue
        if not fields or fields[0] != "cell":
            continue
        if len(fields) != 4:
            raise SpiceError(f"garbled cell line: {line.strip()}")
        index = int(number(fields[1], line))
        if index in found:
            raise SpiceError(f"a second line for cell {index}: {line.strip()}")
        if not 0 <= index < cells:
            raise SpiceError(f"a line for cell {index}, which the run does not hold")
        found[index] = (number(fields[2], line), number(fields[3], line))
    if len(found) != cells:
        missing = min(set(range(cells)) - set(found))
        raise SpiceError(f"the hold run printed {len(found)} of {cells} cells, none for cell {missing}")
    if current is None:
        raise SpiceError("the hold run printed no supply current")
    return [found[index] for index in range(cells)], current


def hold_run(hold, cell, seed, cells, folder, factor=1.0, starts=None, seconds=HOLD_SECONDS):
    """States (Q, QB) of the cells of one hold run and the current they draw from VC.

    A run whose time step collapses is run again with a maximum step of a thousandth of
    the hold, and then also with more Newton iterations a time point. ngspice ties its
    least step to the maximum step, and a cell started near its flip point, or a stored 0
    at fs -40 C on the fA current of VC, needs steps of nanoseconds in a run of 1000 s.
    Neither repeat changes a tolerance."""
    attempts = ({}, {"steps": RETRY_STEPS}, {"steps": RETRY_STEPS, "iterations": RETRY_ITERATIONS})
    decks = [hold_deck(hold, seed, cells, factor, starts, seconds, **settings) for settings in attempts]
    return parse_cells(run_retried(decks, folder, {"cell.inc": cell}), cells)


def hold_count(hold, cell, seeds, folder, jobs, cells=CELLS_PER_RUN, factor=1.0):
    """Flips and extremes of the stored value over one run of cells for each seed."""
    def one(seed):
        states, current = hold_run(hold, cell, seed, cells, Path(folder) / f"seed{seed}_x{factor:g}", factor)
        return count(states, hold.stored, hold.rail, hold.label, current)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return merge(pool.map(one, seeds))


def factor_margin(flipped, high=FACTOR_LIMIT, step=FACTOR_STEP):
    """The least mismatch factor at which flipped(factor) is true, by bisection between 1 and high
    to the given step. None when it flips at the kit's own mismatch, and infinity when it
    does not flip at high either."""
    if flipped(1.0):
        return None
    if not flipped(high):
        return math.inf
    low = 1.0
    while high - low > step + 1e-9:
        middle = round((low + high) / 2, 6)
        if flipped(middle):
            high = middle
        else:
            low = middle
    return high


def flip_levels(recovers, cells, rail, steps=FLIP_STEPS):
    """For each cell, the highest starting level of its low node from which it still recovers,
    by bisection between 0 and half the rail. recovers(starts) gives one flag per cell."""
    low = [0.0] * cells
    high = [rail / 2] * cells
    start_ok = recovers(low)
    if len(start_ok) != cells:
        raise SpiceError(f"{len(start_ok)} results for {cells} cells")
    for _ in range(steps):
        middle = [(a + b) / 2 for a, b in zip(low, high)]
        result = recovers(middle)
        if len(result) != cells:
            raise SpiceError(f"{len(result)} results for {cells} cells")
        for index, ok in enumerate(result):
            if ok:
                low[index] = middle[index]
            else:
                high[index] = middle[index]
    return [level if ok else None for level, ok in zip(low, start_ok)]
