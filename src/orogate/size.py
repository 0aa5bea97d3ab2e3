import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from functools import partial
from pathlib import Path

from tqdm import tqdm

from orogate.kit import (ROOT, KitError, lib_line, limit, magicrc, model_lib, parse_process_list, pdk_root,
                         read_toml, require_tools)
from orogate.netlist import NetlistError, array, header_schematic, header_sizes, parse_leaf, ports, read_leaf
from orogate.spice import SpiceError, fill, number, run_log

BENCHES = ROOT / "benches" / "size"
TIMING = ROOT / "benches" / "timing.inc"
SIZING = ROOT / "design" / "sizing.toml"
HEADER_SCRIPT = ROOT / "cells" / "header.tcl"
# the sense inverter loads only BLB and VDD, so its schematic serves the droop bench
SENSE = ROOT / "cells" / "sense.spice"
LIMITS = ROOT / "signoff" / "sram.limits.toml"
EXTRACTED = ROOT / "build" / "extracted"
MAX_ROWS = 32
HOLD_SECONDS = 1000.0
TEMPERATURES = (-40.0, 27.0, 85.0)
HEADER_DROP = 0.08
PARTIAL = ROOT / "build" / "size" / "sizing.toml"
SOURCES = ("design/cells.toml", "cells/bitcell.tcl", "cells/bitcell.spice", "cells/predischarge.tcl",
           "cells/predischarge.spice", "cells/header.tcl", "cells/draw.tcl", "cells/sense.spice",
           "cells/coldriver.tcl", "benches/timing.inc", "benches/size/access.inc")

# stored is the far row's state before the access, written its state after it
OPERATIONS = {
    "read": {"stored": 0, "wa_on": 1, "pd_low": 1, "twl": "tread", "written": 0},
    "write1": {"stored": 0, "wa_on": 1, "pd_low": 0, "twl": "twrite", "written": 1},
    "write0": {"stored": 1, "wa_on": 0, "pd_low": 0, "twl": "twrite", "written": 0},
}
IDLE_STATES = (1, 0)


class SizeError(Exception):
    """An argument of orogate size that can't be used, stated in one line."""


@dataclass(frozen=True)
class Point:
    process: str
    vdd: float
    temp: float

    @property
    def name(self):
        return point_name(self.process, self.vdd, self.temp)


@dataclass
class Measured:
    point: Point
    access: dict
    idle: float | None
    idle_state: int | None
    per_um: float
    notes: list = field(default_factory=list)
    lost: tuple = ()

    @property
    def i_act(self):
        return max(self.access.values())

    @property
    def holds(self):
        return not self.lost


@dataclass
class Droop:
    droop: dict
    notes: list = field(default_factory=list)

    @property
    def worst(self):
        return max(self.droop.values())


def pair_name(process, vdd):
    return f"{process}_{vdd:.2f}".replace(".", "v")


def point_name(process, vdd, temp):
    celsius = f"{temp:g}".replace("-", "m").replace(".", "p")
    return f"{pair_name(process, vdd)}_{celsius}"


# arguments

def parse_rows(value):
    try:
        rows = int(value)
    except (TypeError, ValueError):
        raise SizeError(f"--rows needs a whole number, not {value}") from None
    if rows < 1 or rows > MAX_ROWS:
        raise SizeError(f"--rows {rows} is outside the supported 1 to {MAX_ROWS}")
    return rows


def parse_numbers(text, option, low, high, unit):
    parts = [part.strip() for part in str(text).split(",")]
    if not any(parts):
        raise SizeError(f"the {option} list is empty")
    if not all(parts):
        raise SizeError(f"the {option} list {text!r} has an empty entry")
    values = []
    for part in parts:
        try:
            value = float(part)
        except ValueError:
            raise SizeError(f"{option} holds {part!r}, which is not a number") from None
        if not math.isfinite(value) or value < low or value > high:
            raise SizeError(f"{option} {part} is outside {low:g} to {high:g} {unit}")
        if value not in values:
            values.append(value)
    return values


def parse_supplies(text):
    return parse_numbers(text, "--vdd", 1.0, 2.0, "V")


def parse_temperatures(text):
    return parse_numbers(text, "--temp", -55.0, 150.0, "C")


def parse_jobs(value):
    try:
        jobs = int(value)
    except (TypeError, ValueError):
        raise SizeError(f"--jobs needs a whole number, not {value}") from None
    if jobs < 1:
        raise SizeError(f"--jobs {jobs} is less than 1")
    return jobs


# sizing arithmetic

def header_current(i_act, i_idl, rows):
    """I_D = I_act + (n - 1) I_idl."""
    return i_act + (rows - 1) * i_idl


def required_width(i_d, per_um):
    if not per_um > 0:
        raise SpiceError(f"the header current per micrometre is not positive ({per_um:g} A/um)")
    return i_d / per_um


def whole_fingers(width, finger_width):
    """Fingers that give at least width; a width within 1 pm of a boundary is on it."""
    return max(1, math.ceil(width / finger_width - 1e-6 / finger_width))


def worst(measured, rows):
    """The point that needs the widest header, over the points that keep both stored
    states; the first of equals."""
    best = None
    for entry in measured:
        if not entry.holds:
            continue
        width = required_width(header_current(entry.i_act, entry.idle, rows), entry.per_um)
        if best is None or width > best[1]:
            best = (entry, width)
    if best is None:
        raise SizeError("no point keeps both stored states in hold, so no header width can be set")
    return best


def worst_droop(droops):
    """The point and operation of the largest droop; the first of equals."""
    best = None
    for name, droop in droops.items():
        for operation, value in droop.droop.items():
            if best is None or value > best[2]:
                best = (name, operation, value)
    return best


# decks

def bench(name):
    try:
        return (BENCHES / name).read_text()
    except FileNotFoundError:
        raise KitError(f"no bench benches/size/{name}") from None


def temperature_list(temps):
    return " ".join(f"{temp:g}" for temp in temps)


def operation_include(operation):
    spec = OPERATIONS[operation]
    return (f".param stored={spec['stored']} wa_on={spec['wa_on']} "
            f"pd_low={spec['pd_low']} twl={{{spec['twl']}}}\n")


def holds_one(row, rows, operation):
    """Stored state before the access: a checkerboard with even rows at 1, the far row as the operation needs."""
    if row == rows - 1:
        return OPERATIONS[operation]["stored"] == 1
    return row % 2 == 0


def low_node(cell, one):
    # the low node is held at 0 V while the starting point is solved, so the
    # pattern exists at every corner whether or not the cell holds it at DC
    return f".ic v({cell}.qb)=0" if one else f".ic v({cell}.q)=0"


def load_include(rows, operation):
    lines = []
    for row in range(rows - 1):
        lines.append(f"xr{row} blb 0 wa wab vload vdda 0 bitcell")
        lines.append(low_node(f"xr{row}", row % 2 == 0))
    lines.append(low_node("xacc", OPERATIONS[operation]["stored"] == 1))
    return "\n".join(lines) + "\n"


def column_include(rows, name, operation):
    wiring = {f"WL{rows - 1}": "wl", "WA0": "wa", "WAB0": "wab", "CSB0": "csb", "SO0": "so",
              "PD": "pd", "VDDA": "vdda", "VDD": "vdda", "VSS": "0"}
    nets = [wiring.get(port, "wloff") for port in ports(rows, 1)]
    lines = [f"xcol {' '.join(nets)} {name}"]
    for row in range(rows):
        lines.append(low_node(f"xcol.xr{row}c0", holds_one(row, rows, operation)))
    return "\n".join(lines) + "\n"


# ngspice output

def _fields(text, keyword, count):
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != keyword:
            continue
        if len(fields) != count:
            raise SpiceError(f"garbled {keyword} line: {line.strip()}")
        rows.append(fields)
    return rows


def _by_temperature(rows, temps, keyword):
    found = {}
    for fields in rows:
        celsius = number(fields[1], fields)
        match = [temp for temp in temps if abs(temp - celsius) < 1e-9]
        if not match:
            raise SpiceError(f"{keyword} line for {celsius:g} C, which was not asked for")
        found.setdefault(match[0], []).append(fields)
    for temp in temps:
        if temp not in found:
            raise SpiceError(f"ngspice printed no {keyword} line for {temp:g} C")
    return found


def parse_dc(text, temps):
    """Idle current, Q, QB and header current per micrometre at each temperature."""
    idle = _by_temperature(_fields(text, "idle", 5), temps, "idle")
    header = _by_temperature(_fields(text, "header", 3), temps, "header")
    result = {}
    for temp in temps:
        if len(idle[temp]) != 1 or len(header[temp]) != 1:
            raise SpiceError(f"more than one result for {temp:g} C")
        line = idle[temp][0]
        current, q, qb = (number(value, line) for value in line[2:5])
        per_um = number(header[temp][0][2], header[temp][0])
        result[temp] = (current, q, qb, per_um)
    return result


def parse_states(text, temps, cells):
    """Q and QB of each named cell at checks 0 (before WL rises) and 1 (end of cycle)."""
    lines = _by_temperature(_fields(text, "cell", 6), temps, "cell")
    result = {}
    for temp in temps:
        states = {}
        for line in lines[temp]:
            check = line[2]
            if check not in ("0", "1"):
                raise SpiceError(f"garbled cell line: {' '.join(line)}")
            states[(int(check), line[3])] = (number(line[4], line), number(line[5], line))
        missing = [(check, cell) for check in (0, 1) for cell in cells if (check, cell) not in states]
        if missing:
            check, cell = missing[0]
            raise SpiceError(f"ngspice printed no state of cell {cell} at check {check}, {temp:g} C")
        result[temp] = states
    return result


def _one_value(text, temps, keyword):
    lines = _by_temperature(_fields(text, keyword, 3), temps, keyword)
    values = {}
    for temp in temps:
        if len(lines[temp]) != 1:
            raise SpiceError(f"more than one {keyword} line for {temp:g} C")
        values[temp] = number(lines[temp][0][2], lines[temp][0])
    return values


def parse_access(text, temps):
    return _one_value(text, temps, "access"), parse_states(text, temps, ["acc"])


def parse_droop(text, temps, rows):
    return (_one_value(text, temps, "droop"),
            parse_states(text, temps, [str(row) for row in range(rows)]))


def holds(state, one):
    q, qb = state
    return q > qb if one else qb > q


def state_notes(bench_name, operation, states, rows, far):
    """What differs from the expected states before and after the access."""
    spec = OPERATIONS[operation]
    notes = []
    if not holds(states[(0, far)], spec["stored"] == 1):
        notes.append(f"{bench_name} {operation}: far row did not start at {spec['stored']}")
    elif not holds(states[(1, far)], spec["written"] == 1):
        verb = "was upset" if operation == "read" else "was not written"
        notes.append(f"{bench_name} {operation}: far row {verb}")
    if far != "acc":
        flipped = [row for row in range(rows - 1)
                   if not holds(states[(1, str(row))], row % 2 == 0)]
        if flipped:
            notes.append(f"{bench_name} {operation}: {len(flipped)} idle cells flipped")
    return notes


def idle_notes(stored, q, qb, vdd):
    """A stored state lost at the end of the hold transient, or whose low node sits above VDD / 4."""
    if not holds((q, qb), stored == 1):
        return [f"idle {stored} lost in hold"]
    low = qb if stored == 1 else q
    if low > vdd / 4:
        return [f"idle {stored} degraded in hold ({'QB' if stored == 1 else 'Q'} at {low:.2f} V)"]
    return []


def idle_run(process, vdd, temps, stored, leaves, folder, seconds=HOLD_SECONDS):
    """I_idl of one stored state at the end of its hold transient, and the header current
    per micrometre."""
    finger, length = header_sizes()[:2]
    deck = fill(bench("dc.sp"), LIB=lib_line(process), VDD=f"{vdd:g}", TEMPS=temperature_list(temps),
                STORED=stored, FINGER_WIDTH=f"{finger:g}", LENGTH=f"{length:g}", HEADER_DROP=f"{HEADER_DROP:g}",
                HOLD_SECONDS=f"{seconds:g}", MAX_STEP=f"{seconds / 200:g}")
    return parse_dc(run_log(deck, folder, {"bitcell.spice": leaves["bitcell"]}), temps)


def access_run(process, vdd, temps, rows, operation, leaves, folder):
    """I_act of one operation of a cell on the bitline of a column of the given rows."""
    deck = fill(bench("access.sp"), LIB=lib_line(process), VDD=f"{vdd:g}", TEMPS=temperature_list(temps))
    files = {"timing.inc": TIMING.read_text(), "access.inc": bench("access.inc"),
             "operation.inc": operation_include(operation),
             "bitcell.spice": leaves["bitcell"], "predischarge.spice": leaves["predischarge"],
             "coldriver.spice": leaves["coldriver"],
             "load.inc": load_include(rows, operation)}
    return parse_access(run_log(deck, folder, files), temps)


def droop_run(process, vdd, temps, rows, operation, column, driver, folder):
    """Droop at the far end of the rail for one operation of the far row."""
    deck = fill(bench("column.sp"), LIB=lib_line(process), VDD=f"{vdd:g}", TEMPS=temperature_list(temps),
                FAR=f"xcol.vc0_{rows - 1}", ROWS=" ".join(str(row) for row in range(rows)))
    files = {"timing.inc": TIMING.read_text(), "access.inc": bench("access.inc"),
             "operation.inc": operation_include(operation), "column.spice": column, "coldriver.spice": driver,
             "column.inc": column_include(rows, f"sram_{rows}x1", operation)}
    return parse_droop(run_log(deck, folder, files), temps, rows)


def measured_points(process, vdd, temps, idle_runs, access_runs):
    """Gather the runs of one process and supply into one entry per temperature."""
    measured = []
    for temp in temps:
        notes = []
        access = {}
        for operation in OPERATIONS:
            currents, states = access_runs[operation]
            access[operation] = currents[temp]
            notes += state_notes("cell", operation, states[temp], 1, "acc")
        idle = {stored: idle_runs[stored][temp] for stored in IDLE_STATES}
        for stored, (_, q, qb, _) in idle.items():
            notes += idle_notes(stored, q, qb, vdd)
        per_um = [result[3] for result in idle.values()]
        if max(per_um) - min(per_um) > 1e-6 * abs(max(per_um)):
            raise SpiceError(f"the header runs of {point_name(process, vdd, temp)} disagree")

        # a state lost in hold is a hold failure of the point, never an idle current
        lost = tuple(stored for stored, (_, q, qb, _) in idle.items() if not holds((q, qb), stored == 1))
        if lost:
            measured.append(Measured(Point(process, vdd, temp), access, None, None, per_um[0], notes, lost))
            continue
        worse = max(idle, key=lambda stored: idle[stored][0])
        measured.append(Measured(Point(process, vdd, temp), access, idle[worse][0], worse, per_um[0], notes))
    return measured


def confirmed_points(temps, droop_runs, rows):
    results = {}
    for temp in temps:
        droop = Droop({}, [])
        for operation in OPERATIONS:
            figures, states = droop_runs[operation]
            droop.droop[operation] = figures[temp] * 1e3
            droop.notes += state_notes("column", operation, states[temp], rows, str(rows - 1))
        results[temp] = droop
    return results


def run_all(label, jobs, runs, points_per_group):
    """Run every ngspice run of runs ({(group, name): function}) on a pool of threads,
    each driving one ngspice process, and advance the bar when a group is complete."""
    groups = {}
    for group, _ in runs:
        groups[group] = groups.get(group, 0) + 1
    progress = tqdm(total=len(groups) * points_per_group, desc=label, unit="point")
    results = {}
    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        futures = {pool.submit(function): key for key, function in runs.items()}
        pending = set(futures)
        while pending:
            done, pending = wait(pending, return_when=FIRST_EXCEPTION)
            for future in done:
                group, name = futures[future]
                results.setdefault(group, {})[name] = future.result()
                if len(results[group]) == groups[group]:
                    progress.update(points_per_group)
    finally:
        progress.close()
        pool.shutdown(wait=True, cancel_futures=True)
    return results


# cells and their extraction

def tool(command, cwd, what, env=None):
    result = subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True)
    if result.returncode != 0:
        lines = (result.stdout + result.stderr).strip().splitlines()
        raise KitError(f"{what} failed: {lines[-1] if lines else 'no output'}")
    return result.stdout


def stale(cell, folder=EXTRACTED):
    extracted = Path(folder) / f"{cell}.spice"
    if not extracted.is_file():
        return True
    sources = [ROOT / "cells" / f"{cell}.tcl", ROOT / "cells" / "draw.tcl",
               ROOT / "cells" / f"{cell}.spice", ROOT / "build" / "gds" / f"{cell}.gds"]
    made = extracted.stat().st_mtime
    return any(source.is_file() and source.stat().st_mtime > made for source in sources)


def extracted_leaf(cell, folder=EXTRACTED):
    """The extracted leaf netlist, or None and what is wrong with it."""
    where = f"build/extracted/{cell}.spice"
    try:
        text = (Path(folder) / f"{cell}.spice").read_text()
    except FileNotFoundError:
        return None, f"there is no {where}"
    try:
        leaf = parse_leaf(text, cell, where)
    except NetlistError as error:
        return None, str(error)
    if not any(line[:1] in "XxMm" for line in text.splitlines()):
        return None, f"{where} holds no device"
    return leaf, None


def ensure_extracted(cells=("bitcell", "predischarge", "coldriver"), folder=EXTRACTED):
    """Draw the cells where their GDS is out of date and extract where the netlist is.
    A netlist that is up to date but unusable is extracted once more."""
    tool(["make", "-s"] + [f"build/gds/{cell}.gds" for cell in cells], ROOT, "make of " + ", ".join(cells))
    old = [cell for cell in cells if stale(cell, folder)]
    if old:
        tool(["signoff", "extract", "signoff/sram.toml"] + old, ROOT, "signoff extract")
    leaves = {}
    for cell in cells:
        leaf, problem = extracted_leaf(cell, folder)
        if leaf is None and cell in old:
            raise KitError(f"signoff extract wrote an unusable netlist: {problem}")
        if leaf is None:
            tool(["signoff", "extract", "signoff/sram.toml", cell], ROOT, "signoff extract")
            leaf, again = extracted_leaf(cell, folder)
            if leaf is None:
                raise KitError(f"{problem}, and signoff extract run again left it unusable: {again}")
        leaves[cell] = leaf.text
    return leaves


def draw_header(fingers, folder):
    """Draw and extract the header at the given fingers in a folder of its own."""
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "magic" / "header").mkdir(parents=True)
    finger, length, device, width, length_keeper = header_sizes()
    (folder / "sizing.toml").write_text(
        f"[header]\nfingers = {fingers}\nfinger_width_um = {toml_float(finger, 6)}\n"
        f"length_um = {toml_float(length, 6)}\n")
    env = dict(os.environ, OROGATE_SIZING=str(folder / "sizing.toml"))
    tool(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(HEADER_SCRIPT)],
         folder / "magic" / "header", "Magic drawing the header", env)
    if not (folder / "gds" / "header.gds").is_file():
        raise KitError("Magic wrote no header GDS")
    (folder / "header.spice").write_text(
        header_schematic(fingers, finger, length, device, width, length_keeper))
    (folder / "extract.toml").write_text(
        f'include = "{LIMITS}"\nname = "size_header"\n\n[library]\ncells = ["header"]\n'
        f'layout = "{folder}/gds/{{cell}}.gds"\nschematic = "{folder}/header.spice"\n')
    tool(["signoff", "extract", "extract.toml", "header"], folder, "signoff extract of the header")
    extracted = folder / "build" / "extracted" / "header.spice"
    if not extracted.is_file():
        raise KitError("signoff extract wrote no header netlist")
    return extracted


def magic_resistance(layer):
    """Sheet resistance in ohms of a metal layer, from the kit's Magic technology file."""
    number = re.fullmatch(r"m(\d)", layer)
    if not number:
        raise KitError(f"the rail is on {layer}, which is not a metal layer")
    tech = pdk_root() / "libs.tech" / "magic" / "sky130A.tech"
    try:
        text = tech.read_text()
    except FileNotFoundError:
        raise KitError("the kit has no Magic technology file") from None
    match = re.search(rf"^\s*resist\s+\(allm{number.group(1)}\)/metal{number.group(1)}\s+(\d+)",
                      text, re.M)
    if not match:
        raise KitError(f"the Magic technology file gives no resistance for metal {number.group(1)}")
    return float(match.group(1)) / 1000


def rail_per_row(shapes=ROOT / "build" / "magic" / "bitcell" / "shapes.tcl"):
    """Resistance of the VC track over one row pitch of the drawn bitcell."""
    try:
        text = Path(shapes).read_text()
    except FileNotFoundError:
        raise KitError("no build/magic/bitcell/shapes.tcl; the bitcell is not drawn") from None
    boundary = re.search(r"^set boundary \{([\d.\s-]+)\}", text, re.M)
    track = re.search(r"^lappend pins \{VC (\w+) ([\d.\s-]+)\}", text, re.M)
    if not boundary or not track:
        raise KitError("build/magic/bitcell/shapes.tcl has no boundary or no VC pin")
    _, bottom, _, top = (float(value) for value in boundary.group(1).split())
    x0, _, x1, _ = (float(value) for value in track.group(2).split())
    return magic_resistance(track.group(1)) * (top - bottom) / (x1 - x0)


# output

def digest(path):
    return hashlib.sha256((ROOT / path).read_bytes()).hexdigest()


def toml_float(value, digits=4):
    """A TOML float of a few significant digits, always with a point or an exponent."""
    text = f"{value:.{digits}g}"
    return text if any(mark in text for mark in ".en") else text + ".0"


def toml_strings(values):
    return "[" + ", ".join('"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
                           for value in values) + "]"


def sizing_text(command, rows, temps, measured, droops, choice, rail):
    droop_limit = limit("droop", "max")
    entry, width_needed = choice["worst"]
    name, operation, droop = choice["droop"]
    finger = choice["finger"]
    lines = [f"# generated by {command}; do not edit",
             f"rows = {rows}",
             f"temperatures = [{', '.join(toml_float(temp) for temp in temps)}]",
             f"rail_ohms_per_row = {toml_float(rail)}",
             "",
             "[header]",
             f"finger_width_um = {toml_float(finger)}",
             f"length_um = {toml_float(choice['length'])}",
             f"fingers = {choice['fingers']}",
             f"width_um = {toml_float(choice['fingers'] * finger, 6)}",
             f"required_width_um = {toml_float(width_needed)}",
             f'worst_point = "{entry.point.name}"',
             f"points = {sum(item.holds for item in measured)}",
             f"left_out = {toml_strings([item.point.name for item in measured if not item.holds])}",
             "",
             "[confirmation]",
             f"limit_mv = {toml_float(droop_limit)}",
             f"worst_droop_mv = {toml_float(droop)}",
             f'worst_point = "{name}"',
             f'worst_operation = "{operation}"',
             f"passed = {'true' if droop <= droop_limit else 'false'}",
             "",
             "[sources]"]
    lines += [f'"{path}" = "{digest(path)}"' for path in SOURCES]
    for item in measured:
        point = item.point
        droop_at = droops[point.name]
        lines += ["", "[[point]]",
                  f'name = "{point.name}"',
                  f'process = "{point.process}"',
                  f"vdd = {toml_float(point.vdd)}",
                  f"temp = {toml_float(point.temp)}"]
        lines += [f"i_act_{operation}_ua = {toml_float(item.access[operation] * 1e6)}"
                  for operation in OPERATIONS]
        lines += [f"i_act_ua = {toml_float(item.i_act * 1e6)}",
                  f"lost_states = [{', '.join(str(stored) for stored in item.lost)}]"]
        if item.holds:
            i_d = header_current(item.i_act, item.idle, rows)
            lines += [f"i_idl_pa = {toml_float(item.idle * 1e12)}",
                      f"i_idl_state = {item.idle_state}",
                      f"i_d_ua = {toml_float(i_d * 1e6)}"]
        lines += [f"header_ua_per_um = {toml_float(item.per_um * 1e6)}"]
        if item.holds:
            lines += [f"required_width_um = {toml_float(required_width(i_d, item.per_um))}"]
        lines += [f"droop_{operation}_mv = {toml_float(droop_at.droop[operation])}" for operation in OPERATIONS]
        lines += [f"droop_mv = {toml_float(droop_at.worst)}",
                  f"notes = {toml_strings(item.notes + droop_at.notes)}"]
    return "\n".join(lines) + "\n"


def write_atomically(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    temporary.write_text(text)
    os.replace(temporary, path)


def table(measured, droops, rows):
    lines = ["point          I_act (uA)               I_idl   I_D     J        W_req  droop (mV)",
             "               read   write1 write0     (pA)    (uA)    (uA/um)  (um)   read  write1 write0  notes"]
    for item in measured:
        droop = droops.get(item.point.name)
        figures = (f"{droop.droop['read']:5.1f} {droop.droop['write1']:6.1f} {droop.droop['write0']:6.1f}"
                   if droop else "    -      -      -")
        notes = item.notes + (droop.notes if droop else [])
        if item.holds:
            i_d = header_current(item.i_act, item.idle, rows)
            sizing = (f"{item.idle * 1e12:9.3g}  {i_d * 1e6:6.1f}  {item.per_um * 1e6:7.2f}  "
                      f"{required_width(i_d, item.per_um):5.2f}")
        else:
            lost = "lost " + ",".join(str(stored) for stored in item.lost)
            sizing = f"{lost:>9}  {'-':>6}  {item.per_um * 1e6:7.2f}  {'-':>5}"
        lines.append(f"{item.point.name:13}  {item.access['read'] * 1e6:5.1f}  {item.access['write1'] * 1e6:5.1f}  "
                     f"{item.access['write0'] * 1e6:5.1f}  {sizing}  {figures}  {'; '.join(notes)}")
    return "\n".join(lines)


# command

def add_parser(commands):
    parser = commands.add_parser(
        "size", help="size the column header from the extracted bitcell",
        description="Measures I_act and I_idl on the extracted bitcell and the header current per "
                    "micrometre at every process, supply and temperature, sizes the header for 80 mV "
                    "at the worst point, and confirms the droop on the netlisted column.")
    parser.add_argument("--rows", required=True, help="rows of the column, 1 to 32")
    parser.add_argument("--corners", required=True, help="process sections, for example tt,ss,ff,sf,fs")
    parser.add_argument("--vdd", required=True, help="supplies in volts, for example 1.62,1.8,1.98")
    parser.add_argument("--temp", default=",".join(f"{temp:g}" for temp in TEMPERATURES),
                        help="temperatures in C at which every process and supply pair runs "
                             "(default: -40, 27 and 85)")
    parser.add_argument("--jobs", default="2", help="ngspice processes at once (default: 2)")
    parser.add_argument("--out", help="sizing table (default: design/sizing.toml, or build/size/sizing.toml "
                                      "for a run that covers fewer points than the committed table)")
    parser.add_argument("--folder", default=str(ROOT / "build" / "size"), help="run folder (default: build/size)")
    parser.set_defaults(run=run)
    return parser


def command_line(args):
    text = f"orogate size --rows {args.rows} --corners {args.corners} --vdd {args.vdd}"
    if parse_temperatures(args.temp) != list(TEMPERATURES):
        text += f" --temp={args.temp}"
    return text


def writable(path):
    """Fail before any simulation when the sizing table can't be written where asked."""
    path = Path(path)
    if path.is_dir():
        raise SizeError(f"--out {path} is a folder")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        probe = path.with_name(f".{path.name}.{os.getpid()}.probe")
        probe.write_text("")
        probe.unlink()
    except OSError as error:
        raise SizeError(f"--out {path} can't be written: {error.strerror}") from None


def output(out, names, committed=SIZING, partial=PARTIAL):
    """Where the table goes. A run over fewer points than the committed table writes beside
    its runs unless --out names a file, so a quick run never replaces the full table."""
    if out is not None:
        return Path(out), None
    if Path(committed).is_file():
        covered = {point.get("name") for point in read_toml(committed).get("point", [])}
        if not covered <= set(names):
            return Path(partial), (f"the run covers {len(set(names) & covered)} of the {len(covered)} points "
                                   f"of design/sizing.toml, so it writes build/size/sizing.toml")
    return Path(committed), None


def run(args):
    start = time.monotonic()
    try:
        rows = parse_rows(args.rows)
        processes = parse_process_list(args.corners)
        supplies = parse_supplies(args.vdd)
        temps = parse_temperatures(args.temp)
        jobs = parse_jobs(args.jobs)
        names = [point_name(process, vdd, temp) for process in processes for vdd in supplies for temp in temps]
        out, reason = output(args.out, names)
        writable(out)
        if reason:
            print(reason)
        pdk_root()
        model_lib()
        magicrc()
        require_tools("ngspice", "magic", "signoff", "make")
        result = size(rows, processes, supplies, temps, jobs, Path(args.folder))
    except (KitError, SizeError, SpiceError, NetlistError) as error:
        print(f"orogate size: {error}", file=sys.stderr)
        return 2
    measured, droops, choice, rail = result
    print(table(measured, droops, rows))
    entry, width_needed = choice["worst"]
    name, operation, droop = choice["droop"]
    lost = [item.point.name for item in measured if not item.holds]
    print(f"header width over {len(measured) - len(lost)} of {len(measured)} points"
          + (f", leaving out {', '.join(lost)}, where a stored state is lost in hold" if lost else ""))
    print(f"worst point {entry.point.name}: I_D {header_current(entry.i_act, entry.idle, rows) * 1e6:.1f} uA "
          f"at {entry.per_um * 1e6:.2f} uA/um needs {width_needed:.2f} um; header {choice['fingers']} fingers "
          f"of {choice['finger']:g} um ({choice['fingers'] * choice['finger']:g} um)")
    droop_limit = limit("droop", "max")
    print(f"worst droop {droop:.1f} mV at {name} ({operation}), limit {droop_limit:g} mV")
    try:
        write_atomically(out, sizing_text(command_line(args), rows, temps, measured, droops, choice, rail))
    except OSError as error:
        print(f"orogate size: cannot write {out}: {error.strerror}", file=sys.stderr)
        return 2
    print(f"wrote {out.relative_to(ROOT) if out.is_relative_to(ROOT) else out} in "
          f"{time.monotonic() - start:.0f} s")
    status = 0
    if lost:
        print(f"orogate size: hold failure at {', '.join(lost)}", file=sys.stderr)
        status = 1
    if droop > droop_limit:
        print(f"orogate size: droop {droop:.1f} mV at {name} is above {droop_limit:g} mV", file=sys.stderr)
        status = 1
    return status


def size(rows, processes, supplies, temps, jobs, folder):
    leaves = ensure_extracted()
    rail = rail_per_row()
    pairs = [(process, vdd) for process in processes for vdd in supplies]

    runs = {}
    for process, vdd in pairs:
        base = folder / "measure" / pair_name(process, vdd)
        for stored in IDLE_STATES:
            runs[((process, vdd), f"idle {stored}")] = partial(
                idle_run, process, vdd, temps, stored, leaves, base / f"idle_{stored}")
        for operation in OPERATIONS:
            runs[((process, vdd), operation)] = partial(
                access_run, process, vdd, temps, rows, operation, leaves, base / operation)
    found = run_all("measure", jobs, runs, len(temps))
    measured = []
    for pair in pairs:
        idle_runs = {int(name.split()[1]): result for name, result in found[pair].items()
                     if name.startswith("idle")}
        access_runs = {name: result for name, result in found[pair].items() if name in OPERATIONS}
        measured += measured_points(*pair, temps, idle_runs, access_runs)

    finger, length = header_sizes()[:2]
    entry, width_needed = worst(measured, rows)
    fingers = whole_fingers(width_needed, finger)
    header = draw_header(fingers, folder / "header")
    column = array(f"sram_{rows}x1", rows, 1, {
        "bitcell": parse_leaf(leaves["bitcell"], "bitcell"),
        "predischarge": parse_leaf(leaves["predischarge"], "predischarge"),
        "header": read_leaf(header, "header"),
        "sense": read_leaf(SENSE, "sense"),
    }, rail_ohms=rail)

    runs = {((process, vdd), operation): partial(
                droop_run, process, vdd, temps, rows, operation, column, leaves["coldriver"],
                folder / "confirm" / pair_name(process, vdd) / operation)
            for process, vdd in pairs for operation in OPERATIONS}
    confirmed = run_all("confirm", jobs, runs, len(temps))
    droops = {}
    for process, vdd in pairs:
        for temp, droop in confirmed_points(temps, confirmed[(process, vdd)], rows).items():
            droops[point_name(process, vdd, temp)] = droop
    choice = {"worst": (entry, width_needed), "fingers": fingers, "finger": finger, "length": length,
              "droop": worst_droop(droops)}
    return measured, droops, choice, rail
