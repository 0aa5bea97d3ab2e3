import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from orogate.kit import ROOT, KitError, pdk_root
from orogate.spice import SpiceError, run_deck, run_log

STUDY = ROOT / "benches" / "study"
ROWS = 32
KEEPERS = ("hvt", "std")
STATES = ("on", "off")
CURRENTS = tuple(f"{kind}_ua_per_um_{corner}"
                 for kind in ("header", "predischarge_linear", "predischarge_saturated")
                 for corner in ("m40", "85"))


@dataclass
class Column:
    rail: float
    current: float
    cells: dict


@dataclass(frozen=True)
class Point:
    keeper: str
    length: float
    idle_rail: float
    current_on: float
    current_off: float
    errors_on: int
    errors_off: int
    reduction: float


def stored(row):
    """Checkerboard of the study: even rows store 1."""
    return row % 2 == 0


def pattern_errors(cells, rows=ROWS):
    """Count cells whose Q and QB disagree with the checkerboard; a tie is an error."""
    errors = 0
    for row in range(rows):
        q, qb = cells[row]
        holds_one = q > qb
        holds_zero = qb > q
        if not (holds_one if stored(row) else holds_zero):
            errors += 1
    return errors


def reduction(on, off, errors_on, errors_off):
    """Leakage reduction of the header pair, 0 when either pattern is broken."""
    if errors_on or errors_off:
        return 0.0
    if on <= 0 or off <= 0:
        raise SpiceError(f"a supply current is not positive ({on:g} A on, {off:g} A off)")
    return on / off


def _number(text, line):
    try:
        return float(text)
    except ValueError:
        raise SpiceError(f"not a number in: {line.strip()}") from None


def parse_idle(text, rows=ROWS):
    """Read the rail and cell lines of benches/study/idle_rail.sp into columns."""
    columns = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("rail", "cell"):
            continue
        if fields[0] == "rail":
            if len(fields) != 5:
                raise SpiceError(f"garbled rail line: {line.strip()}")
            name, length = fields[1], _number(fields[2], line)
            column = columns.setdefault((name, length), Column(None, None, {}))
            column.rail = _number(fields[3], line)
            column.current = _number(fields[4], line)
        else:
            if len(fields) != 6:
                raise SpiceError(f"garbled cell line: {line.strip()}")
            name, length = fields[1], _number(fields[2], line)
            row = int(_number(fields[3], line))
            column = columns.setdefault((name, length), Column(None, None, {}))
            column.cells[row] = (_number(fields[4], line), _number(fields[5], line))
    if not columns:
        raise SpiceError("the idle-rail run printed no column")
    for (name, length), column in columns.items():
        if column.rail is None:
            raise SpiceError(f"no rail line for {name} at {length:g} um")
        missing = [row for row in range(rows) if row not in column.cells]
        if missing:
            raise SpiceError(f"{name} at {length:g} um has no value for row {missing[0]}")
    return columns


def idle_points(columns, rows=ROWS):
    """Pair the header-on and header-off columns of each keeper and length."""
    lengths = sorted({length for _, length in columns})
    points = []
    for keeper in KEEPERS:
        for length in lengths:
            try:
                on = columns[(f"{keeper}_on", length)]
                off = columns[(f"{keeper}_off", length)]
            except KeyError as missing:
                raise SpiceError(f"no column {missing.args[0][0]} at {length:g} um") from None
            errors_on = pattern_errors(on.cells, rows)
            errors_off = pattern_errors(off.cells, rows)
            points.append(Point(keeper, length, off.rail, on.current, off.current,
                                errors_on, errors_off,
                                reduction(on.current, off.current, errors_on, errors_off)))
    return points


def format_table(points):
    lines = ["keeper  L (um)  idle VC (V)  I on (pA)  I off (pA)  errors  reduction"]
    for point in points:
        lines.append(f"{point.keeper:6}  {point.length:6.2f}  {point.idle_rail:11.3f}  "
                     f"{point.current_on * 1e12:9.1f}  {point.current_off * 1e12:10.1f}  "
                     f"{point.errors_on + point.errors_off:6d}  {point.reduction:9.3f}")
    return "\n".join(lines)


def run_idle(bitcell, folder):
    pdk_root()
    deck = (STUDY / "idle_rail.sp").read_text()
    try:
        cell = Path(bitcell).read_text()
    except FileNotFoundError:
        raise KitError(f"no bitcell netlist at {bitcell}") from None
    return idle_points(parse_idle(run_log(deck, folder, {"bitcell.inc": cell})))


def run_currents(folder):
    pdk_root()
    return run_deck((STUDY / "periphery_dc.sp").read_text(), folder, CURRENTS)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m orogate.periphery")
    commands = parser.add_subparsers(dest="command", required=True)
    idle = commands.add_parser("idle", help="idle rail and leakage reduction at tt_1v80_85")
    idle.add_argument("--bitcell", default=str(STUDY / "bitcell_provisional.spice"))
    idle.add_argument("--folder", default="build/study/idle_rail")
    currents = commands.add_parser("currents", help="header and pre-discharge currents at ss")
    currents.add_argument("--folder", default="build/study/periphery_dc")
    args = parser.parse_args(argv)
    try:
        if args.command == "idle":
            print(format_table(run_idle(args.bitcell, args.folder)))
        else:
            for name, value in run_currents(args.folder).items():
                print(f"{name} = {value:.2f}")
    except (KitError, SpiceError) as error:
        print(f"orogate: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
