import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from orogate import column
from orogate.column import spice_value
from orogate.kit import ROOT, KitError, lib_line, locked_corners, require_tools
from orogate.spice import SpiceError, fill, number, parse_figures, run_log

BENCH = ROOT / "benches" / "sense"
EXTRACTED = ROOT / "build" / "extracted" / "sense.spice"
FOLDER = ROOT / "build" / "sense" / "runs"
PORTS = ("BLB", "SO", "VDD", "VSS")
NETS = {"BLB": "blb", "SO": "so", "VDD": "vdd", "VSS": "0"}
TYPICAL = "tt_1v80_27"
STEP = 0.001
READ_LEVEL = 0.8
RAMP_SECONDS = 10e-6
RAMP_POINTS = 2000
# the charge at 8 ns and at 12 ns must agree this closely, or the step has not settled
SETTLED = 0.01

SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s*(.*)$", re.I)
ENDS = re.compile(r"^\.ends\b", re.I)
@dataclass(frozen=True)
class Cell:
    """The sense subcircuit of a netlist: its text, the instance line of the benches and
    the sum of the capacitors on BLB."""
    text: str
    instance: str
    blb_wiring: float


# the netlist

def subcircuit(text, name="sense"):
    """Ports and element lines of one subcircuit, continuation lines joined and comments left out."""
    ports, lines, inside = None, [], False
    for raw in text.splitlines():
        line = raw.strip()
        if not inside:
            match = SUBCKT.match(line)
            if match and match.group(1).lower() == name:
                ports, inside = match.group(2).split(), True
            continue
        if line.startswith("+"):
            if lines:
                lines[-1] += " " + line[1:].strip()
            else:
                ports += line[1:].split()
            continue
        if ENDS.match(line):
            return [port for port in ports if "=" not in port], lines
        if line and not line.startswith("*"):
            lines.append(line)
    if ports is None:
        raise KitError(f"the netlist holds no subcircuit {name}")
    raise KitError(f"subcircuit {name} has no .ends")


def blb_capacitance(lines):
    """Sum of the capacitors with a terminal on BLB; a netlist without one fails."""
    found = column.elements("\n".join(lines), "the sense netlist")
    if not any(column.is_piece(a, "BLB") or column.is_piece(b, "BLB") for a, b, _ in found["C"]):
        raise KitError("the netlist has no capacitance on BLB; is it extracted?")
    return column.net_capacitance(found, "BLB")


def read_cell(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise KitError(f"no extracted netlist at {path}; run signoff extract with the sense cell") from None
    ports, lines = subcircuit(text)
    if sorted(port.upper() for port in ports) != sorted(PORTS) or len(ports) != len(PORTS):
        raise KitError(f"subcircuit sense has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    instance = "xsense " + " ".join(NETS[port.upper()] for port in ports) + " sense"
    return Cell(text, instance, blb_capacitance(lines))


# reading the runs

def pairs(text, where):
    """BLB and SO of each line that wrdata wrote for v(blb) and v(so) against one scale."""
    points = []
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 4:
            raise SpiceError(f"{where} line has {len(fields)} fields, not 4: {line.strip()}")
        scale, blb, again, so = (number(field, line) for field in fields)
        if scale != again:
            raise SpiceError(f"{where} line has two scales: {line.strip()}")
        points.append((blb, so))
    if len(points) < 2:
        raise SpiceError(f"{where} holds fewer than two points")
    return points


def crossing(points, top, tolerance):
    """BLB where SO crosses it, by linear interpolation. BLB must rise from 0 to top within
    tolerance, and SO must start above BLB, end below it and cross it once."""
    blb = [point[0] for point in points]
    if any(high <= low for low, high in zip(blb, blb[1:])):
        raise SpiceError("BLB does not rise through the sweep")
    if abs(blb[0]) > tolerance or abs(blb[-1] - top) > tolerance:
        raise SpiceError(f"the sweep runs from {blb[0]:.4f} to {blb[-1]:.4f} V, not from 0 to {top:g} V")
    gaps = [so - level for level, so in points]
    if gaps[0] <= 0 or gaps[-1] >= 0:
        raise SpiceError(f"SO does not cross BLB: {gaps[0]:+.3f} V from it at the start, "
                         f"{gaps[-1]:+.3f} V at the end")
    found = []
    for index in range(1, len(points)):
        if gaps[index - 1] > 0 >= gaps[index]:
            low, high = blb[index - 1], blb[index]
            found.append(low + gaps[index - 1] * (high - low) / (gaps[index - 1] - gaps[index]))
        elif gaps[index - 1] <= 0 < gaps[index]:
            raise SpiceError(f"SO rises back above BLB at {blb[index]:.4f} V")
    if len(found) != 1:
        raise SpiceError(f"SO crosses BLB {len(found)} times")
    return found[0]


def extremes(values):
    """The least and the greatest of a dictionary of values, each as (key, value)."""
    if not values:
        raise SpiceError("no switching voltage to compare")
    ordered = sorted(values.items(), key=lambda item: item[1])
    return ordered[0], ordered[-1]


# runs

def tokens(where):
    return {"LIB": lib_line(where.process), "TEMP": f"{where.temp:g}", "VDD": f"{where.vdd:g}"}


def read_output(folder, name):
    try:
        return (folder / name).read_text()
    except FileNotFoundError:
        raise SpiceError(f"the run in {folder.name} wrote no {name}") from None


def sweep_run(cell, where, folder, step=STEP):
    """Switching voltage of one corner from the DC sweep."""
    folder = Path(folder) / f"sweep_{where.name}"
    (folder / "sweep.txt").unlink(missing_ok=True)
    deck = fill((BENCH / "sweep.sp").read_text(), **tokens(where), CELL=cell.instance, STEP=f"{step:g}")
    run_log(deck, folder, {"sense.spice": cell.text})
    return crossing(pairs(read_output(folder, "sweep.txt"), "sweep.txt"), where.vdd, step * 1.01)


def ramp_run(cell, where, folder, seconds=RAMP_SECONDS):
    """Switching voltage of one corner from a slow transient ramp of BLB."""
    folder = Path(folder) / f"ramp_{where.name}"
    (folder / "ramp.txt").unlink(missing_ok=True)
    step = seconds / RAMP_POINTS
    deck = fill((BENCH / "ramp.sp").read_text(), **tokens(where), CELL=cell.instance,
                SECONDS=f"{seconds:g}", STEP=f"{step:g}")
    run_log(deck, folder, {"sense.spice": cell.text})
    return crossing(pairs(read_output(folder, "ramp.txt"), "ramp.txt"), where.vdd, where.vdd / RAMP_POINTS * 1.01)


def charge_run(cell, where, folder, level=READ_LEVEL):
    """BLB load from the charge that a step of BLB from 0 to level draws, in farads."""
    folder = Path(folder) / f"charge_{where.name}"
    deck = fill((BENCH / "charge.sp").read_text(), **tokens(where), CELL=cell.instance, LEVEL=f"{level:g}")
    found = parse_figures(run_log(deck, folder, {"sense.spice": cell.text}), ("charge_8ns", "charge_12ns"))
    charge = found["charge_12ns"]
    if not charge > 0:
        raise SpiceError(f"the step drew {charge:g} C, not a positive charge")
    if abs(found["charge_8ns"] - charge) > SETTLED * charge:
        raise SpiceError(f"the charge has not settled: {found['charge_8ns']:g} C at 8 ns, {charge:g} C at 12 ns")
    return charge / level


@dataclass(frozen=True)
class Result:
    switching: dict
    ramp: float
    charge_capacitance: float
    blb_wiring: float
    level: float


def measure(cell, corners, folder, jobs=2, step=STEP, level=READ_LEVEL):
    typical = next(where for where in corners if where.name == TYPICAL)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        sweeps = {where.name: pool.submit(sweep_run, cell, where, folder, step) for where in corners}
        ramp = pool.submit(ramp_run, cell, typical, folder)
        charge = pool.submit(charge_run, cell, typical, folder, level)
        switching = {name: job.result() for name, job in sweeps.items()}
        return Result(switching, ramp.result(), charge.result(), cell.blb_wiring, level)


def report(result):
    lines = ["corner        VSW (V)"]
    lines += [f"{name:12}  {value:7.3f}" for name, value in result.switching.items()]
    (low_corner, low), (high_corner, high) = extremes(result.switching)
    typical = result.switching[TYPICAL]
    lines += ["",
              f"VSW at {TYPICAL}: {typical:.3f} V",
              f"least {low:.3f} V at {low_corner}, greatest {high:.3f} V at {high_corner}, "
              f"spread {(high - low) * 1e3:.0f} mV",
              f"slow ramp at {TYPICAL} ({RAMP_SECONDS * 1e6:g} us from 0 to VDD): {result.ramp:.3f} V, "
              f"{(result.ramp - typical) * 1e3:+.1f} mV from the sweep",
              f"BLB capacitance of the extracted wiring: {result.blb_wiring * 1e15:.2f} fF",
              f"BLB capacitance at {TYPICAL} from the charge of a 0 to {result.level:g} V step: "
              f"{result.charge_capacitance * 1e15:.2f} fF"]
    return "\n".join(lines)


def chosen_corners(text):
    corners = locked_corners()
    if text is None:
        return corners
    names = [part.strip() for part in text.split(",")]
    if not all(names):
        raise KitError(f"the corner list {text!r} has an empty entry")
    known = {where.name: where for where in corners}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise KitError(f"{unknown[0]} is not a locked corner")
    if TYPICAL not in names:
        raise KitError(f"the corner list must hold {TYPICAL}, where the ramp and the charge run")
    if len(set(names)) != len(names):
        raise KitError(f"the corner list {text!r} names a corner twice")
    return [known[name] for name in names]


def add_parser(commands):
    parser = commands.add_parser("sense", help="switching voltage and BLB load of the sense inverter",
                                 description="Sweeps BLB of the extracted sense inverter from 0 to VDD at "
                                             "every locked corner for its switching voltage, checks it "
                                             f"with a slow ramp at {TYPICAL} and gives the BLB capacitance "
                                             "that the inverter adds.")
    parser.add_argument("--extracted", default=str(EXTRACTED),
                        help="netlist with subcircuit sense (default: build/extracted/sense.spice)")
    parser.add_argument("--corners", help=f"locked corners, comma-separated, with {TYPICAL} among them "
                                          "(default: every locked corner)")
    parser.add_argument("--folder", default=str(FOLDER), help="run folder (default: build/sense/runs)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once (default: 2)")
    parser.add_argument("--step", type=float, default=STEP, help=f"sweep step in V (default: {STEP:g})")
    parser.add_argument("--level", type=float, default=READ_LEVEL,
                        help=f"BLB level of the charge step in V (default: {READ_LEVEL:g})")
    parser.set_defaults(run=run)


def run(args):
    try:
        if args.jobs < 1:
            raise KitError("--jobs must be at least 1")
        if not 0 < args.step <= 0.05:
            raise KitError(f"--step must lie above 0 and at most 0.05 V, not {args.step:g}")
        corners = chosen_corners(args.corners)
        if not 0 < args.level < min(where.vdd for where in corners):
            raise KitError(f"--level must lie between 0 and the lowest VDD, not {args.level:g}")
        lib_line("tt")
        require_tools("ngspice", "stdbuf")
        cell = read_cell(args.extracted)
    except KitError as error:
        print(f"orogate sense: {error}", file=sys.stderr)
        return 2
    try:
        result = measure(cell, corners, args.folder, args.jobs, args.step, args.level)
    except SpiceError as error:
        print(f"orogate sense: {error}", file=sys.stderr)
        return 1
    print(report(result))
    return 0
