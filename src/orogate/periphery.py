import math
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from tqdm import tqdm

from orogate.kit import ROOT, KitError, lib_line, limit, locked_corners, pdk_root
from orogate.netlist import header_devices, header_fingers, header_sizes
from orogate.spice import SpiceError, fill, number, run_log

STUDY = ROOT / "benches" / "study"
ROWS = 32
LEAK_CORNER = "tt_1v80_85"
RAMP_FLOOR = 0.3
RAMP_END_V = 0.001


def stored(row):
    """Checkerboard of the study: even rows store 1."""
    return row % 2 == 0


def pattern_errors(cells, rows=ROWS, separation=0.0):
    """Count cells whose Q and QB disagree with the checkerboard by more than the
    separation; a tie is an error."""
    errors = 0
    for row in range(rows):
        q, qb = cells[row]
        holds_one = q - qb > separation
        holds_zero = qb - q > separation
        if not (holds_one if stored(row) else holds_zero):
            errors += 1
    return errors


def reduction(on, off, errors_on, errors_off):
    """Leakage reduction of the header pair. A broken pattern gives no figure, since the
    currents of a column that lost cells say nothing about the one that keeps them."""
    if errors_on or errors_off:
        raise SpiceError(f"the stored pattern is broken in {errors_on} cells with the header on "
                         f"and {errors_off} with it off, so there is no leakage reduction")
    if on <= 0 or off <= 0:
        raise SpiceError(f"a supply current is not positive ({on:g} A on, {off:g} A off)")
    return on / off


@dataclass(frozen=True)
class KeeperPoint:
    corner: str
    length: float
    idle_rail: float
    retention: float
    margin: float
    errors: int
    reduction: float


def keeper_deck(corner, lengths, fingers, keeper_width, rows=ROWS, max_step=5, keeper_device=None):
    finger_width, finger_length, drawn_device, _, _ = header_sizes()
    keeper_device = keeper_device or drawn_device
    pair = header_devices(fingers, finger_width, finger_length, keeper_device, keeper_width, "{lk}",
                          nets=("vc", "csb", "vdda", "0"))
    columns = {"off": [], "on": []}
    for name in columns:
        for row in range(rows):
            columns[name].append(f"x{name}{row} 0 0 0 0 vc_{name} vdda_{name} 0 bitcell")
    initial = []
    for row in range(rows):
        high, low = ("q", "qb") if stored(row) else ("qb", "q")
        for name in ("off", "on"):
            initial.append(f"v(x{name}{row}.{high})={{vdd}} v(x{name}{row}.{low})=0 "
                           f"v(x{name}{row}.x)=0")
    printed = []
    for name in ("off", "on"):
        for row in range(rows):
            printed.append(f"  let q = v(x{name}{row}.q)[last]")
            printed.append(f"  let qb = v(x{name}{row}.qb)[last]")
            printed.append(f"  echo cell {name} $length {row} $&q $&qb")
    return fill((STUDY / "keeper.sp").read_text(), LIB=lib_line(corner.process), TEMP=f"{corner.temp:g}",
                VDD=f"{corner.vdd:g}", PAIR="\n".join(pair), KEEPER_LENGTH=f"{lengths[0]:g}",
                OFF="\n".join(columns["off"]), ON="\n".join(columns["on"]), IC=" ".join(initial),
                FLOOR=f"{RAMP_FLOOR:g}", LENGTHS=" ".join(f"{length:g}" for length in lengths),
                MAX_STEP=f"{max_step:g}",
                ROWS="\n".join(printed))


def parse_keeper(text, lengths, rows=ROWS):
    """Read the rail and cell lines of benches/study/keeper.sp: for each keeper length
    the idle rail, the VDDA current with the header off and on, and Q and QB of each row."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("rail", "cell"):
            continue
        if fields[0] == "rail":
            if len(fields) != 6:
                raise SpiceError(f"garbled rail line: {line.strip()}")
            length = number(fields[1], line)
            entry = found.setdefault(length, {"cells": {}, "cells_on": {}})
            if "rail" in entry:
                raise SpiceError(f"a second rail line for the keeper of {length:g} um: {line.strip()}")
            entry["rail"], entry["off"], entry["on"], entry["rail_on"] = (
                number(field, line) for field in fields[2:])
        else:
            if len(fields) != 6 or fields[1] not in ("off", "on"):
                raise SpiceError(f"garbled cell line: {line.strip()}")
            length = number(fields[2], line)
            row = int(number(fields[3], line))
            entry = found.setdefault(length, {"cells": {}, "cells_on": {}})
            column = entry["cells"] if fields[1] == "off" else entry["cells_on"]
            if row in column:
                raise SpiceError(f"a second line for row {row} of the keeper of {length:g} um: {line.strip()}")
            column[row] = (number(fields[4], line), number(fields[5], line))
    for length in lengths:
        entry = found.get(length)
        if entry is None or "rail" not in entry:
            raise SpiceError(f"no rail line for the keeper of {length:g} um")
        for column in ("cells", "cells_on"):
            missing = [row for row in range(rows) if row not in entry[column]]
            if missing:
                raise SpiceError(f"the keeper of {length:g} um has no value for row "
                                 f"{missing[0]} of the {'idle' if column == 'cells' else 'header-on'} column")
    return found


def parse_ramp(text, floor=RAMP_FLOOR):
    """Retention from the ramp: the highest rail at which either cell has lost its state,
    that is, at which its high node no longer leads its low node by half the rail. A cell
    lost at the first point gives VDD, and one never lost gives the floor of the ramp.
    A ramp that stops short of its floor was cut off and gives no figure."""
    points = []
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 10:
            raise SpiceError(f"ramp line has {len(fields)} fields, not 10")
        values = [number(field, line) for field in fields]
        points.append((values[1], values[3], values[5], values[7], values[9]))
    if len(points) < 2:
        raise SpiceError("the retention ramp wrote fewer than two points")
    if points[-1][0] >= points[0][0]:
        raise SpiceError("the retention ramp does not run down")
    if abs(points[-1][0] - floor) > RAMP_END_V:
        raise SpiceError(f"the retention ramp stops at {points[-1][0]:.3f} V, short of its "
                         f"floor of {floor:g} V")
    for rail, q_one, qb_one, q_zero, qb_zero in points:
        if q_one - qb_one <= rail / 2 or qb_zero - q_zero <= rail / 2:
            return rail
    return points[-1][0]


def keeper_points(corner, found, retention, lengths, rows=ROWS):
    points = []
    for length in lengths:
        entry = found[length]
        errors = (pattern_errors(entry["cells"], rows, entry["rail"] / 2)
                  + pattern_errors(entry["cells_on"], rows, entry["rail_on"] / 2))
        # the reduction is a figure of the leakage corner only; elsewhere the currents
        # can be femtoamperes of either sign
        ratio = math.nan
        if corner == LEAK_CORNER:
            try:
                ratio = reduction(entry["on"], entry["off"], 0, errors)
            except SpiceError as error:
                raise SpiceError(f"keeper of {length:g} um at {corner}: {error}") from None
        points.append(KeeperPoint(corner, length, entry["rail"], retention,
                                  entry["rail"] - retention, errors, ratio))
    return points


def keeper_choice(points, corners):
    """Shortest keeper whose margin holds with the pattern intact at every corner and whose
    reduction holds at the leakage corner; None when there is none."""
    margin_limit = limit("hold_margin_corners", "min") / 1e3
    reduction_limit = limit("leak_reduction", "min")
    lengths = sorted({point.length for point in points})
    passing = []
    for length in lengths:
        chosen = [point for point in points if point.length == length]
        if {point.corner for point in chosen} != set(corners):
            raise SpiceError(f"keeper {length:g} um lacks a corner")
        margin_ok = all(point.margin >= margin_limit and not point.errors for point in chosen)
        leak = [point for point in chosen if point.corner == LEAK_CORNER]
        leak_ok = bool(leak) and leak[0].reduction >= reduction_limit
        if margin_ok and leak_ok:
            passing.append(length)
    return min(passing) if passing else None


def worst_margin(points):
    """The point of least margin; a point with broken cells comes first."""
    return min(points, key=lambda point: (not point.errors, point.margin))


def keeper_corner(job):
    """The keeper points of one corner. The job is the corner, the bitcell netlist, the run
    folder, the keeper lengths, the header fingers, the keeper width and the keeper device
    (None for that of design/cells.toml)."""
    corner, bitcell, folder, lengths, fingers, keeper_width, keeper_device = job
    folder = Path(folder) / corner.name
    (folder / "ramp.txt").unlink(missing_ok=True)
    try:
        log = run_log(keeper_deck(corner, lengths, fingers, keeper_width, keeper_device=keeper_device), folder,
                      {"bitcell.inc": bitcell})
    except SpiceError as error:
        # ngspice ties its least step to the maximum step, and the first nanoseconds of
        # a column released from its stored levels can need smaller steps than 5 s allows
        if "timestep too small" not in str(error).lower():
            raise
        log = run_log(keeper_deck(corner, lengths, fingers, keeper_width, max_step=1,
                                  keeper_device=keeper_device), folder, {"bitcell.inc": bitcell})
    found = parse_keeper(log, lengths)
    try:
        ramp = (folder / "ramp.txt").read_text()
    except FileNotFoundError:
        raise SpiceError(f"the keeper run at {corner.name} wrote no retention ramp") from None
    return keeper_points(corner.name, found, parse_ramp(ramp), lengths)


def run_keeper(bitcell, folder, jobs, fingers, keeper_width, lengths, keeper_device=None):
    pdk_root()
    try:
        cell = Path(bitcell).read_text()
    except FileNotFoundError:
        raise KitError(f"no bitcell netlist at {bitcell}") from None
    corners = locked_corners()
    work = [(corner, cell, folder, lengths, fingers, keeper_width, keeper_device) for corner in corners]
    points = []
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        for result in tqdm(pool.map(keeper_corner, work), total=len(work), desc="keeper", unit="corner"):
            points.extend(result)
    return points, [corner.name for corner in corners]


def format_keeper(points, choice):
    lines = ["corner       L (um)  idle VC (V)  retention (V)  margin (mV)  errors  reduction"]
    for point in points:
        lines.append(f"{point.corner:12} {point.length:6.2f}  {point.idle_rail:11.3f}  "
                     f"{point.retention:13.3f}  {point.margin * 1e3:11.0f}  "
                     f"{point.errors:6d}  {point.reduction:9.3f}")
    for length in sorted({point.length for point in points}):
        worst = worst_margin([point for point in points if point.length == length])
        lines.append(f"keeper {length:g} um: least margin {worst.margin * 1e3:.0f} mV "
                     f"at {worst.corner}")
    lines.append("chosen keeper: " + (f"{choice:g} um" if choice else
                                      "none meets the margin and the reduction"))
    return "\n".join(lines)


def length_list(text):
    """Keeper lengths in um, comma-separated, each positive and given once."""
    parts = [part.strip() for part in text.split(",")]
    if not all(parts):
        raise KitError(f"the keeper length list {text!r} has an empty entry")
    try:
        lengths = tuple(float(part) for part in parts)
    except ValueError:
        raise KitError(f"the keeper length list {text!r} holds something that is not a number") from None
    if not all(math.isfinite(length) and length > 0 for length in lengths):
        raise KitError(f"the keeper length list {text!r} holds a length that is not positive")
    if len(set(lengths)) != len(lengths):
        raise KitError(f"the keeper length list {text!r} gives a length twice")
    return lengths


def add_parser(commands):
    parser = commands.add_parser("keeper", help="idle rail, hold margin and leakage reduction against "
                                                "the keeper length",
                                 description="Runs the idle column with the header pair of "
                                             "design/cells.toml and design/sizing.toml at every locked "
                                             "corner for each keeper length, with the retention ramp of "
                                             "both stored values.")
    parser.add_argument("--bitcell", default="build/extracted/bitcell.spice",
                        help="bitcell netlist (default: build/extracted/bitcell.spice)")
    parser.add_argument("--folder", default="build/study/keeper", help="run folder (default: build/study/keeper)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once (default: 2)")
    parser.add_argument("--header-fingers", type=int,
                        help="header fingers (default: those of design/sizing.toml)")
    parser.add_argument("--keeper-width", type=float,
                        help="keeper width in um (default: that of design/cells.toml)")
    parser.add_argument("--keeper-device", choices=("pfet", "pfethvt", "nfet", "nfetlvt"),
                        help="keeper device (default: that of design/cells.toml)")
    parser.add_argument("--keeper-lengths",
                        help="keeper lengths in um, comma-separated (default: that of design/cells.toml)")
    parser.set_defaults(run=run)


def run(args):
    try:
        if args.jobs < 1:
            raise KitError("--jobs must be at least 1")
        fingers = args.header_fingers if args.header_fingers is not None else header_fingers()
        keeper_width = args.keeper_width if args.keeper_width is not None else header_sizes()[3]
        if not keeper_width > 0:
            raise KitError("--keeper-width must be positive")
        lengths = (header_sizes()[4],) if args.keeper_lengths is None else length_list(args.keeper_lengths)
        points, corners = run_keeper(args.bitcell, args.folder, args.jobs, fingers, keeper_width, lengths,
                                     args.keeper_device)
        choice = keeper_choice(points, corners)
    except (KitError, SpiceError) as error:
        print(f"orogate keeper: {error}", file=sys.stderr)
        return 2
    print(format_keeper(points, choice))
    return 0 if choice else 1
