"""Retention voltage of mismatched cells by a quasi-static ramp of VC, the idle rail of
mismatched columns from the same run, and the hold margin of each corner."""
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from tqdm import tqdm

from orogate.kit import KitError, corner as find_corner, lib_line, limit, locked_corners, pdk_root
from orogate.mismatch import CELLS_PER_RUN, RETRY_ITERATIONS, Hold, cell_text, hold_count
from orogate.netlist import MODELS, header_devices, header_fingers, header_sizes
from orogate.periphery import ROWS, STUDY, pattern_errors, stored
from orogate.spice import SpiceError, fill, number, run_retried

SECONDS = 1000.0
FLOOR = 0.3
END_V = 0.001
END_S = 1e-6
SEED = 1
# cells of each stored value: at least 256 at the slow corners, 128 elsewhere
SLOW_CELLS = 256
OTHER_CELLS = 128
SLOW = ("ss_1v62_m40", "ss_1v62_85", "sf_1v62_m40", "sf_1v62_85")
STEPS = (200, 1000)


@dataclass(frozen=True)
class Keeper:
    """A diode-connected keeper: the device name of design/cells.toml (a PMOS from VDDA with
    gate and drain on VC, or an NMOS from VDDA with gate and drain on VDDA), width and length in um."""
    device: str
    width: float
    length: float

    @property
    def label(self):
        return f"{self.device} {self.width:g}/{self.length:g}"


@dataclass(frozen=True)
class Retention:
    """One corner: the retention of the worst ramped cell of each stored value, the idle rail
    and the broken cells of the column of each keeper, by its label."""
    corner: str
    cells: int
    worst_one: float
    worst_one_cell: int
    worst_zero: float
    worst_zero_cell: int
    rails: dict
    errors: dict

    @property
    def retention(self):
        return max(self.worst_one, self.worst_zero)

    @property
    def worst_cell(self):
        """The stored value and index of the cell that sets the retention; the stored 1 of equals."""
        if self.worst_one >= self.worst_zero:
            return f"stored 1 cell {self.worst_one_cell}"
        return f"stored 0 cell {self.worst_zero_cell}"

    def margin(self, keeper):
        return self.rails[keeper] - self.retention


def cells_at(corner):
    return SLOW_CELLS if corner in SLOW else OTHER_CELLS


def retention_deck(corner, cells, keepers, fingers, seed=SEED, seconds=SECONDS, steps=STEPS[0],
                   iterations=None, nominal=False):
    """The deck of one corner. nominal takes the kit's section without mismatch, for the
    comparison with the keeper run."""
    if cells < 1:
        raise SpiceError(f"a retention run needs at least one cell of each value, not {cells}")
    if not keepers:
        raise SpiceError("a retention run needs at least one keeper")
    finger_width, finger_length, _, _, _ = header_sizes()
    pairs, columns, ramped, initial, printed = [], [], [], [], []
    for index, keeper in enumerate(keepers):
        pairs.append(f".subckt pair{index} vc csb vdda")
        pairs += header_devices(fingers, finger_width, finger_length, keeper.device, keeper.width,
                                keeper.length, nets=("vc", "csb", "vdda", "0"))
        pairs.append(".ends")
        columns.append(f"xk{index} vc{index} vdda vdda pair{index}")
        for row in range(ROWS):
            name = f"xc{index}r{row}"
            columns.append(f"{name} 0 0 0 0 vc{index} vdda 0 cell")
            high, low = ("q", "qb") if stored(row) else ("qb", "q")
            initial.append(f".ic v({name}.{high})={corner.vdd:g} v({name}.{low})=0 v({name}.x)=0")
            printed.append(f"let q = v({name}.q)[last]")
            printed.append(f"let qb = v({name}.qb)[last]")
            printed.append(f"echo cell {index} {row} $&q $&qb")
        initial.append(f".ic v(vc{index})={corner.vdd:g}")
        printed.append(f"let rail = v(vc{index})[last]")
        printed.append(f"echo rail {index} $&rail")
    for value, prefix in ((1, "xo"), (0, "xz")):
        high, low = ("q", "qb") if value else ("qb", "q")
        for index in range(cells):
            name = f"{prefix}{index}"
            ramped.append(f"{name} 0 0 0 0 vramp vdda 0 cell")
            initial.append(f".ic v({name}.{high})={corner.vdd:g} v({name}.{low})=0 v({name}.x)=0")
            # the highest rail at which the cell no longer holds half the rail; 0 if never
            printed.append(f"let lost = vecmax(((v({name}.{high}) - v({name}.{low})) le (v(vramp) / 2)) "
                           f"* v(vramp))")
            printed.append(f"echo lost {value} {index} $&lost")
    options = f".option itl4={iterations}" if iterations else ""
    return fill((STUDY / "retention_mc.sp").read_text(), LIB=lib_line(corner.lib_section(mismatch=not nominal)),
                TEMP=f"{corner.temp:g}", SEED=seed, OPTIONS=options, PAIRS="\n".join(pairs),
                VDD=f"{corner.vdd:g}", SECONDS=f"{seconds:g}", FLOOR=f"{FLOOR:g}",
                COLUMNS="\n".join(columns), RAMPED="\n".join(ramped), IC="\n".join(initial),
                MAX_STEP=f"{seconds / steps:g}", PRINT="\n".join(printed))


def parse_retention(text, corner, vdd, cells, keepers, seconds=SECONDS, floor=FLOOR, rows=ROWS):
    """Read one retention run, whose columns are numbered in the order of keepers. The ramp
    must have run its full time down to its floor, every ramped cell and every row of every
    column must be printed exactly once, and a lost level must lie on the ramp. A cell never
    lost retains down to the floor."""
    end = None
    rails, columns, lost = {}, {}, {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("end", "rail", "cell", "lost"):
            continue
        kind = fields[0]
        width = {"end": 3, "rail": 3, "cell": 5, "lost": 4}[kind]
        if len(fields) != width:
            raise SpiceError(f"garbled {kind} line: {line.strip()}")
        if kind == "end":
            if end is not None:
                raise SpiceError(f"a second end line: {line.strip()}")
            end = (number(fields[1], line), number(fields[2], line))
        elif kind == "rail":
            index = int(number(fields[1], line))
            if index in rails:
                raise SpiceError(f"a second rail line for column {index}")
            rails[index] = number(fields[2], line)
        elif kind == "cell":
            index = int(number(fields[1], line))
            row = int(number(fields[2], line))
            column = columns.setdefault(index, {})
            if row in column:
                raise SpiceError(f"a second line for row {row} of column {index}")
            column[row] = (number(fields[3], line), number(fields[4], line))
        else:
            if fields[1] not in ("0", "1"):
                raise SpiceError(f"garbled lost line: {line.strip()}")
            key = (int(fields[1]), int(number(fields[2], line)))
            if key in lost:
                raise SpiceError(f"a second line for stored {key[0]} cell {key[1]}")
            level = number(fields[3], line)
            if level != 0 and not floor - END_V <= level <= vdd + END_V:
                raise SpiceError(f"stored {key[0]} cell {key[1]} was lost at {level:g} V, off the ramp")
            lost[key] = level
    if end is None:
        raise SpiceError(f"the retention run at {corner} printed no end line")
    if abs(end[0] - seconds) > END_S * seconds or abs(end[1] - floor) > END_V:
        raise SpiceError(f"the retention ramp at {corner} stops at {end[0]:g} s and {end[1]:.3f} V, "
                         f"short of {seconds:g} s and {floor:g} V")
    for value in (1, 0):
        missing = [index for index in range(cells) if (value, index) not in lost]
        if missing:
            raise SpiceError(f"the retention run at {corner} printed no line for stored {value} "
                             f"cell {missing[0]}")
    if len(lost) != 2 * cells:
        raise SpiceError(f"the retention run at {corner} printed cells it does not hold")
    if set(rails) - set(range(len(keepers))) or set(columns) - set(range(len(keepers))):
        raise SpiceError(f"the retention run at {corner} printed a column it does not hold")
    errors, labelled = {}, {}
    for index, keeper in enumerate(keepers):
        if index not in rails:
            raise SpiceError(f"the retention run at {corner} printed no rail for the keeper {keeper.label}")
        column = columns.get(index, {})
        missing = [row for row in range(rows) if row not in column]
        if missing:
            raise SpiceError(f"the retention run at {corner} has no value for row {missing[0]} of "
                             f"the column of the keeper {keeper.label}")
        if len(column) != rows:
            raise SpiceError(f"the retention run at {corner} has rows it does not hold in the column "
                             f"of the keeper {keeper.label}")
        labelled[keeper.label] = rails[index]
        errors[keeper.label] = pattern_errors(column, rows, rails[index] / 2)
    worst = {}
    for value in (1, 0):
        levels = [(lost[(value, index)] or floor, index) for index in range(cells)]
        # the highest retention; the lowest index of equals
        worst[value] = max(levels, key=lambda item: (item[0], -item[1]))
    return Retention(corner, cells, worst[1][0], worst[1][1], worst[0][0], worst[0][1], labelled, errors)


def least_margin(results, keeper):
    """The corner of least margin for one keeper label; a corner whose column lost cells
    comes first, then the lower margin, then the earlier corner."""
    if not results:
        raise SpiceError("no corner to judge")
    return min(results, key=lambda result: (not result.errors[keeper], result.margin(keeper)))


def meets(result, keeper, margin_limit_mv):
    """The margin holds at this corner: no cell of the column lost and the margin at least the limit."""
    return not result.errors[keeper] and result.margin(keeper) * 1e3 >= margin_limit_mv


def retention_run(corner, cell, cells, keepers, fingers, folder, seed=SEED, seconds=SECONDS, nominal=False):
    """One corner's retention run, repeated with smaller steps and then with more Newton
    iterations a time point if its time step collapses; no tolerance changes."""
    attempts = ({}, {"steps": STEPS[1]}, {"steps": STEPS[1], "iterations": RETRY_ITERATIONS})
    decks = [retention_deck(corner, cells, keepers, fingers, seed, seconds, nominal=nominal, **settings)
             for settings in attempts]
    try:
        log = run_retried(decks, folder, {"cell.inc": cell})
    except SpiceError as error:
        raise SpiceError(f"{corner.name}: {error}") from None
    return parse_retention(log, corner.name, corner.vdd, cells, keepers, seconds)


def run_retention(bitcell, folder, jobs, keepers, fingers, corners=None, cells=None, seconds=SECONDS):
    pdk_root()
    try:
        cell = cell_text(extracted=Path(bitcell).read_text())
    except FileNotFoundError:
        raise KitError(f"no bitcell netlist at {bitcell}") from None
    chosen = locked_corners() if corners is None else [find_corner(name) for name in corners]

    def one(corner):
        count = cells if cells is not None else cells_at(corner.name)
        return retention_run(corner, cell, count, keepers, fingers, Path(folder) / corner.name, seconds=seconds)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(tqdm(pool.map(one, chosen), total=len(chosen), desc="retention", unit="corner"))


def hold_at_rails(bitcell, folder, jobs, results, keeper, seeds):
    """The stored 1 of 128 mismatched cells a seed held for 1000 s at the rail that the
    keeper's mismatched column reached in each retention run, as the hold runs of orogate study."""
    cell = cell_text(extracted=Path(bitcell).read_text())
    counts = []
    for result in results:
        where = find_corner(result.corner)
        hold = Hold(where, round(result.rails[keeper.label], 3), 1)
        counts.append(hold_count(hold, cell, seeds, Path(folder) / "hold" / where.name, jobs))
    return counts


def format_holds(counts):
    lines = []
    for found in counts:
        highest = "-" if found.highest_low is None else f"{found.highest_low:.3f} V"
        lines.append(f"hold at {found.where}: {found.flips} of {found.cells} lost, highest QB of a kept 1 {highest}")
    return "\n".join(lines)


def format_retention(results, keepers):
    margin_limit = limit("hold_margin_corners", "min")
    lines = [f"{'corner':12} {'cells':>6}  {'retention 1':>11}  {'retention 0':>11}  {'worst cell':18}"
             + "".join(f"  {keeper.label + ' rail':>18}  {'margin':>6}" for keeper in keepers)]
    for result in results:
        line = (f"{result.corner:12} {result.cells:6d}  {result.worst_one:9.3f} V  {result.worst_zero:9.3f} V  "
                f"{result.worst_cell:18}")
        for keeper in keepers:
            broken = f" ({result.errors[keeper.label]} lost)" if result.errors[keeper.label] else ""
            line += (f"  {result.rails[keeper.label]:16.3f} V  {result.margin(keeper.label) * 1e3:3.0f} mV"
                     f"{broken}")
        lines.append(line)
    for keeper in keepers:
        worst = least_margin(results, keeper.label)
        verdict = "meets" if meets(worst, keeper.label, margin_limit) else "misses"
        lines.append(f"keeper {keeper.label}: least margin {worst.margin(keeper.label) * 1e3:.0f} mV at "
                     f"{worst.corner} ({worst.worst_cell}), {verdict} {margin_limit:g} mV")
    return "\n".join(lines)


def parse_keepers(text):
    """Keepers given as DEVICE:WIDTH:LENGTH, comma-separated."""
    keepers = []
    for part in text.split(","):
        fields = part.strip().split(":")
        if len(fields) != 3 or not all(fields):
            raise KitError(f"the keeper {part.strip()!r} is not DEVICE:WIDTH:LENGTH")
        if fields[0] not in MODELS:
            raise KitError(f"the keeper device {fields[0]!r} is not a MOS device of the kit")
        try:
            width, length = float(fields[1]), float(fields[2])
        except ValueError:
            raise KitError(f"the keeper {part.strip()!r} has a size that is not a number") from None
        if not (math.isfinite(width) and math.isfinite(length) and width > 0 and length > 0):
            raise KitError(f"the keeper {part.strip()!r} has a size that is not positive")
        keepers.append(Keeper(fields[0], width, length))
    if len({keeper.label for keeper in keepers}) != len(keepers):
        raise KitError("a keeper is given twice")
    return keepers


def add_parser(commands):
    parser = commands.add_parser("retention", help="retention voltage and hold margin under mismatch",
                                 description="Ramps VC down over mismatched cells of both stored values "
                                             "at every locked corner, with the idle rail of a mismatched "
                                             "column for each keeper in the same run, and prints the hold "
                                             "margin of each corner with its worst cell.")
    parser.add_argument("--bitcell", default="build/extracted/bitcell.spice",
                        help="bitcell netlist (default: build/extracted/bitcell.spice)")
    parser.add_argument("--folder", default="build/study/retention",
                        help="run folder (default: build/study/retention)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once (default: 2)")
    parser.add_argument("--keepers", default=None,
                        help="keepers as DEVICE:WIDTH:LENGTH in um, comma-separated, for example "
                             "pfethvt:0.42:1,nfet:0.42:16 (default: that of design/cells.toml)")
    parser.add_argument("--corners", default=None, help="corners, comma-separated (default: every locked corner)")
    parser.add_argument("--cells", type=int, default=None,
                        help=f"cells of each stored value (default: {SLOW_CELLS} at {', '.join(SLOW)}, "
                             f"{OTHER_CELLS} elsewhere)")
    parser.add_argument("--hold-seeds", type=int, default=0,
                        help=f"also hold {CELLS_PER_RUN} mismatched stored 1s a seed, seeds 1 to N, for 1000 s "
                             "at the idle rail of the first keeper's column of each corner (default: 0)")
    parser.add_argument("--seconds", type=float, default=SECONDS,
                        help=f"ramp time from VDD to {FLOOR:g} V in s (default: {SECONDS:g})")
    parser.set_defaults(run=run)


def run(args):
    try:
        if args.jobs < 1:
            raise KitError("--jobs must be at least 1")
        if args.cells is not None and args.cells < 1:
            raise KitError("--cells must be at least 1")
        if not args.seconds > 0:
            raise KitError("--seconds must be positive")
        if args.hold_seeds < 0:
            raise KitError("--hold-seeds must not be negative")
        if args.keepers is not None:
            keepers = parse_keepers(args.keepers)
        else:
            _, _, device, width, length = header_sizes()
            keepers = [Keeper(device, width, length)]
        corners = None
        if args.corners is not None:
            corners = [part.strip() for part in args.corners.split(",")]
            if not all(corners):
                raise KitError(f"the corner list {args.corners!r} has an empty entry")
        results = run_retention(args.bitcell, args.folder, args.jobs, keepers, header_fingers(), corners,
                                args.cells, args.seconds)
        counts = []
        if args.hold_seeds:
            counts = hold_at_rails(args.bitcell, args.folder, args.jobs, results, keepers[0],
                                   range(1, args.hold_seeds + 1))
    except (KitError, SpiceError) as error:
        print(f"orogate retention: {error}", file=sys.stderr)
        return 2
    print(format_retention(results, keepers))
    if counts:
        print(format_holds(counts))
    return 0
