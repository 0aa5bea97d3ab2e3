import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from orogate.kit import ROOT, KitError, corner, lib_line
from orogate.netlist import BITCELL, BITCELL_PORTS, MODELS, NetlistError, bitcell_schematic, bitcell_sizes
from orogate.spice import SpiceError, check_log, fill, number, run_log

STUDY = ROOT / "benches" / "study"
HOLD_SECONDS = 1000.0
GMIN = 1e-18
STEP = 0.01
FINE_STEP = 0.001
FINE_WINDOW = 0.05
# The sweeps stop short of VC: with QB forced at VC, MP2 sits at zero drain-source voltage
# and ngspice runs out of timestep in some cells.
SHORT_OF_RAIL = 0.2
CELLS_PER_RUN = 100
MAX_JOBS = 2

# +1 for an NMOS, -1 for a PMOS
POLARITY = {MODELS["nfet"]: 1, MODELS["nfetlvt"]: 1, MODELS["pfet"]: -1, MODELS["pfethvt"]: -1}
PARTS = ("id", "igidl", "igisl", "ibd", "ibs")

# leading words of an echoed line, before its one number
LINES = {"supply": 1, "node": 3, "probe": 3, "part": 4}

SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s*(.*)$", re.I)
ENDS = re.compile(r"^\.ends\b", re.I)


@dataclass(frozen=True)
class Device:
    """One MOSFET of the cell, named by its role in netlist.BITCELL (MP1 to MN6)."""
    name: str
    role: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    rest: str

    @property
    def nets(self):
        return {"d": self.drain, "g": self.gate, "s": self.source}

    def on(self, net):
        """Terminals of the device on a net, in the order drain, gate, source."""
        return [terminal for terminal, name in self.nets.items() if name.upper() == net]

    @property
    def polarity(self):
        return POLARITY[self.model.lower()]

    def path(self, instance):
        """Name of the kit's BSIM4 device inside its wrapper in a cell instance, for @-parameters."""
        return f"m.{instance}.{self.name.lower()}.m{self.model.lower()}"


@dataclass(frozen=True)
class Branch:
    """Current into QB through one device terminal, positive when it pulls QB up. The probe in
    series with the terminal gives the total; the parts come from the device's parameters,
    the junction part less what gmin adds across it."""
    role: str
    terminal: str
    total: float | None
    channel: float
    gidl: float
    junction: float
    gmin: float

    @property
    def parts(self):
        return self.channel + self.gidl + self.junction + self.gmin

    @property
    def rest(self):
        return None if self.total is None else self.total - self.parts


@dataclass(frozen=True)
class Settled:
    """A stored 1 at the end of a hold transient."""
    q: float
    qb: float
    x: float
    supply: float
    footer: float
    branches: tuple

    @property
    def net(self):
        return sum(branch.parts for branch in self.branches)

    def branch(self, role):
        found = [branch for branch in self.branches if branch.role == role]
        if len(found) != 1:
            raise SpiceError(f"{len(found)} terminals of {role} on QB, not one")
        return found[0]


@dataclass(frozen=True)
class Flip:
    levels: tuple
    currents: tuple
    settled: float
    flip: float

    @property
    def margin(self):
        return self.flip - self.settled


# the cell

def subcircuit(text, name="bitcell"):
    """Ports and element lines of one subcircuit, continuation lines joined and comments left out."""
    ports, lines, inside = None, [], False
    for raw in text.splitlines():
        line = raw.strip()
        if not inside:
            match = SUBCKT.match(line)
            if match and match.group(1).lower() == name.lower():
                ports, inside = match.group(2).split(), True
            continue
        if ENDS.match(line):
            return ports, lines
        if line.startswith("+"):
            if not lines:
                raise SpiceError(f"subcircuit {name} starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    if ports is None:
        raise SpiceError(f"the cell holds no subcircuit {name}")
    raise SpiceError(f"subcircuit {name} has no .ends")


def role_of(name, drain, gate, source, body, model):
    roles = [entry[0][1:] for entry in BITCELL
             if MODELS[entry[5]] == model.lower() and entry[2] == gate.upper() and entry[4] == body.upper()
             and {entry[1], entry[3]} == {drain.upper(), source.upper()}]
    if len(roles) != 1:
        raise SpiceError(f"device {name} ({drain} {gate} {source} {body} {model}) is no device of the bitcell")
    return roles[0]


def cell_devices(text, name="bitcell"):
    """The MOSFETs of the cell by role, and its other element lines, which must keep off QB
    unless they are capacitors."""
    ports, lines = subcircuit(text, name)
    if [port.upper() for port in ports] != BITCELL_PORTS.split():
        raise SpiceError(f"subcircuit {name} has ports {' '.join(ports)}, not {BITCELL_PORTS}")
    devices, others = {}, []
    for line in lines:
        fields = line.split()
        if line[0] in "XxMm" and len(fields) >= 6 and fields[5].lower() in POLARITY:
            role = role_of(*fields[:6])
            if role in devices:
                raise SpiceError(f"two devices of the cell have the role {role}")
            devices[role] = Device(fields[0], role, *fields[1:6], " ".join(fields[6:]))
        else:
            if line[0] not in "Cc" and "QB" in (field.upper() for field in fields[1:]):
                raise SpiceError(f"{fields[0]} touches QB and is not a MOSFET or a capacitor")
            others.append(line)
    missing = [entry[0][1:] for entry in BITCELL if entry[0][1:] not in devices]
    if missing:
        raise SpiceError(f"the cell has no device {missing[0]}")
    return devices, others


def probe_node(device, terminal):
    return f"qb_{device.role.lower()}_{terminal}"


def probe_source(device, terminal):
    return f"vprobe_{device.role.lower()}_{terminal}"


def bench_cell(text, probed=False, forced=False):
    """The cell renamed to cell for the benches. Probed gives every device terminal on QB
    a 0 V source of its own; forced makes QB the last port."""
    devices, others = cell_devices(text)
    ports = BITCELL_PORTS + (" QB" if forced else "")
    lines = ["* bitcell of a cold hold bench", f".subckt cell {ports}"]
    for device in devices.values():
        nets = dict(device.nets)
        for terminal in device.on("QB") if probed else []:
            nets[terminal] = probe_node(device, terminal)
            lines.append(f"{probe_source(device, terminal)} QB {nets[terminal]} 0")
        lines.append(" ".join([device.name, nets["d"], nets["g"], nets["s"], device.body, device.model,
                               device.rest]).rstrip())
    lines += others
    lines.append(".ends cell")
    return "\n".join(lines) + "\n", devices


def schematic(sizes):
    return bitcell_schematic(sizes, estimated=True)


# reading the runs

def echoed(text, expected):
    """Numbers of the lines that a deck echoes, by the words that lead them. Every expected
    key must be printed once, with a number; another key of a known kind is an error."""
    check_log(text)
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in LINES:
            continue
        words = LINES[fields[0]]
        key = tuple(fields[:words])
        if len(fields) != words + 1:
            raise SpiceError(f"garbled line: {line.strip()}")
        if key not in expected:
            raise SpiceError(f"a line that the run does not hold: {line.strip()}")
        if key in found:
            raise SpiceError(f"a second line for {' '.join(key)}: {line.strip()}")
        found[key] = number(fields[words], line)
    missing = [key for key in expected if key not in found]
    if missing:
        raise SpiceError(f"the run printed no line for {' '.join(missing[0])}")
    return found


def quoted(devices):
    """Devices whose parameters a run prints: those with a terminal on QB, and the footer."""
    return [device for device in devices.values() if device.on("QB") or device.role == "MN6"]


def cell_keys(instance, devices, probed):
    """Keys of what a run prints for one cell instance: Q, QB and X, the probe of every
    terminal on QB (probed) or of the source that forces QB, and the device parameters."""
    keys = [("node", instance, node) for node in ("q", "qb", "x")]
    if probed:
        keys += [("probe", instance, f"{device.role.lower()}.{terminal}")
                 for device in devices.values() for terminal in device.on("QB")]
    else:
        keys.append(("probe", instance, "forced"))
    keys += [("part", instance, device.role.lower(), part) for device in quoted(devices) for part in PARTS]
    return keys


def cell_print(instance, devices, probed, forced=None):
    """Control lines that print the keys of cell_keys at the last time point. forced names the
    source that holds QB of the instance, which is then a node outside it."""
    lines = []
    for node in ("q", "qb", "x"):
        vector = f"v({instance}.{node})" if forced is None or node != "qb" else f"v({instance}_qb)"
        lines += [f"let node_{node} = {vector}[last]", f"echo node {instance} {node} $&node_{node}"]
    if probed:
        for device in devices.values():
            for terminal in device.on("QB"):
                name = f"{device.role.lower()}.{terminal}"
                lines += [f"let probe = i(v.{instance}.{probe_source(device, terminal)})[last]",
                          f"echo probe {instance} {name} $&probe"]
    else:
        lines += [f"let probe = i({forced})[last]", f"echo probe {instance} forced $&probe"]
    for device in quoted(devices):
        for part in PARTS:
            lines += [f"let part = @{device.path(instance)}[{part}]",
                      f"echo part {instance} {device.role.lower()} {part} $&part"]
    return lines


def volts_of(found, instance, rail, vdd):
    volts = {net: 0.0 for net in ("VSS", "BLB", "WL", "WA", "WAB")}
    volts.update({"VC": rail, "VDDA": vdd})
    volts.update({node.upper(): found[("node", instance, node)] for node in ("q", "qb", "x")})
    return volts


def split(device, terminal, total, parts, volts):
    """The branch of one device terminal on QB, its parts turned into currents into QB.

    ngspice gives id as the channel current from the higher to the lower of drain and source,
    and igidl, igisl, ibd and ibs at the drain and source as drawn, in the sense of an NMOS:
    GIDL into the terminal, junction current out of it. The gate terminals carry no current
    at DC (the kit's models leave gate tunnelling off)."""
    if terminal == "g":
        return Branch(device.role, terminal, total, 0.0, 0.0, 0.0, 0.0)
    qb = volts["QB"]
    other = volts[(device.source if terminal == "d" else device.drain).upper()]
    channel = parts["id"] if qb < other else -parts["id"]
    gidl = -device.polarity * parts["igidl" if terminal == "d" else "igisl"]
    shunt = GMIN * (volts[device.body.upper()] - qb)
    junction = device.polarity * parts["ibd" if terminal == "d" else "ibs"] - shunt
    return Branch(device.role, terminal, total, channel, gidl, junction, shunt)


def branches(found, instance, devices, volts, probed):
    result = []
    for device in devices.values():
        parts = {part: found.get(("part", instance, device.role.lower(), part)) for part in PARTS}
        for terminal in device.on("QB"):
            # a probe reads the current from QB into the terminal
            total = -found[("probe", instance, f"{device.role.lower()}.{terminal}")] if probed else None
            result.append(split(device, terminal, total, parts, volts))
    return tuple(result)


# currents into QB

def tokens(where, rail, seconds):
    """Tokens that both benches share."""
    return {"LIB": lib_line(where.lib_section()), "TEMP": f"{where.temp:g}", "GMIN": f"{GMIN:g}",
            "VDD": f"{where.vdd:g}", "RAIL": f"{rail:g}", "SECONDS": f"{seconds:g}",
            "MAX_STEP": f"{seconds / 20:g}"}


def currents_deck(where, rail, devices, seconds=HOLD_SECONDS):
    return fill((STUDY / "qb_currents.sp").read_text(), **tokens(where, rail, seconds),
                PRINT="\n".join(cell_print("xc", devices, True)))


def parse_currents(text, devices, rail, vdd):
    """The settled stored 1 of one run of qb_currents.sp, every branch into QB split into parts."""
    found = echoed(text, [("supply",)] + cell_keys("xc", devices, True))
    volts = volts_of(found, "xc", rail, vdd)
    footer = found[("part", "xc", "mn6", "id")]
    return Settled(volts["Q"], volts["QB"], volts["X"], found[("supply",)], footer,
                   branches(found, "xc", devices, volts, True))


def hold_currents(cell, where, rail, folder, seconds=HOLD_SECONDS):
    """A stored 1 of the cell (subcircuit text named bitcell) settled by a hold transient at
    the corner with VC at rail, and the current of every device terminal into QB."""
    text, devices = bench_cell(cell, probed=True)
    deck = currents_deck(where, rail, devices, seconds)
    settled = parse_currents(run_log(deck, folder, {"cell.inc": text}), devices, rail, where.vdd)
    if not settled.q - settled.qb > rail / 2:
        raise SpiceError(f"the stored 1 flipped at {where.name} VC={rail:g}: Q {settled.q:.3f} V, "
                         f"QB {settled.qb:.3f} V")
    return settled


# the flip point

def levels(bottom, top, step=STEP):
    count = round((top - bottom) / step)
    if count < 1 or abs(bottom + count * step - top) > 1e-9:
        raise SpiceError(f"{bottom:g} to {top:g} V is not a whole number of {step:g} V steps")
    return tuple(round(bottom + index * step, 9) for index in range(count + 1))


def crossings(grid, currents):
    """Zero crossings of the net current into QB over the levels, by linear interpolation,
    each with its direction: falling (pushing up below, pulling down above) is stable."""
    if len(grid) != len(currents) or len(grid) < 2:
        raise SpiceError(f"{len(currents)} currents for {len(grid)} levels")
    if any(high <= low for low, high in zip(grid, grid[1:])):
        raise SpiceError("the levels do not rise")
    found, last = [], None
    for index, current in enumerate(currents):
        if current == 0:
            continue
        if last is not None and (current > 0) != (currents[last] > 0):
            low, high = grid[last], grid[index]
            level = low + currents[last] * (high - low) / (currents[last] - current)
            found.append((level, current < 0))
        last = index
    return found


def settled_and_flip(grid, currents):
    """The settled QB of a stored 1 (the lowest stable crossing) and its flip point (the
    unstable crossing next above it), in volts."""
    if len(currents) < 2 or currents[0] == 0 or currents[-1] == 0:
        raise SpiceError("the net current is zero on an edge of the window")
    if currents[0] < 0:
        raise SpiceError(f"the cell pulls QB down at {grid[0]:g} V, the lower edge of the window, "
                         f"so its settled level lies below it")
    found = crossings(grid, currents)
    if len(found) < 2:
        seen = "".join(f", {'stable' if falling else 'unstable'} at {level:.3f} V" for level, falling in found)
        raise SpiceError(f"{len(found)} zero crossing{'' if len(found) == 1 else 's'} from {grid[0]:g} "
                         f"to {grid[-1]:g} V{seen}, not a settled level and a flip point")
    (settled, falling), (flip, _) = found[:2]
    if not falling:
        raise SpiceError("the first crossing is not stable")
    return settled, flip


def flip_deck(where, rail, grid, devices, seconds=HOLD_SECONDS):
    cells, printed = [], []
    for index, level in enumerate(grid):
        cells += [f"vqb{index} xc{index}_qb 0 {level:.6g}",
                  f"xc{index} z z z z vc vdda 0 xc{index}_qb cell",
                  f".ic v(xc{index}.q)={rail:g} v(xc{index}.x)=0"]
        printed += cell_print(f"xc{index}", devices, False, f"vqb{index}")
    return fill((STUDY / "flip_point.sp").read_text(), **tokens(where, rail, seconds), CELLS="\n".join(cells),
                PRINT="\n".join(printed))


def parse_sweep(text, devices, count, rail, vdd):
    """The branches into QB of every cell of a flip_point.sp run, in cell order, from the device
    parameters. The forcing source reads their sum too, but only in steps of a few 1e-19 A,
    the resolution of the matrix solution, which is the size of the whole current at -40 C."""
    instances = [f"xc{index}" for index in range(count)]
    found = echoed(text, [key for instance in instances for key in cell_keys(instance, devices, False)])
    return [branches(found, instance, devices, volts_of(found, instance, rail, vdd), False)
            for instance in instances]


def parse_levels(text, devices, count, rail, vdd):
    """Net current into QB of every cell of a flip_point.sp run, in cell order."""
    return [sum(branch.parts for branch in cell) for cell in parse_sweep(text, devices, count, rail, vdd)]


@dataclass(frozen=True)
class Sweep:
    levels: tuple
    branches: tuple

    @property
    def currents(self):
        return tuple(sum(branch.parts for branch in cell) for cell in self.branches)

    def least_push(self):
        """Index of the level where the net current pushes QB up the least (or pulls it down the most)."""
        return min(range(len(self.levels)), key=lambda index: self.currents[index])


def sweep(cell, where, rail, folder, bottom=0.0, top=None, step=STEP, jobs=1, seconds=HOLD_SECONDS):
    """Branches into QB of a stored 1 with QB forced from bottom to top (by default the last step
    SHORT_OF_RAIL below VC), one cell per level, after a hold transient lets Q and X settle."""
    text, devices = bench_cell(cell, forced=True)
    if top is None:
        top = round(math.floor((rail - SHORT_OF_RAIL) / step + 1e-9) * step, 9)
    grid = levels(bottom, top, step)
    chunks = [grid[start:start + CELLS_PER_RUN] for start in range(0, len(grid), CELLS_PER_RUN)]

    def one(index):
        deck = flip_deck(where, rail, chunks[index], devices, seconds)
        log = run_log(deck, Path(folder) / f"levels{index}", {"cell.inc": text})
        return parse_sweep(log, devices, len(chunks[index]), rail, where.vdd)

    if not 1 <= jobs <= MAX_JOBS:
        raise SpiceError(f"{jobs} ngspice runs at once; the bench allows 1 to {MAX_JOBS}")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return Sweep(grid, tuple(level for chunk in pool.map(one, range(len(chunks))) for level in chunk))


def flip_point(cell, where, rail, folder, bottom=0.0, top=None, step=STEP, jobs=1, seconds=HOLD_SECONDS):
    """Settled level and flip point of a stored 1 from the net current of the cell into QB
    forced from bottom to top in steps."""
    swept = sweep(cell, where, rail, folder, bottom, top, step, jobs, seconds)
    settled, flip = settled_and_flip(swept.levels, swept.currents)
    return Flip(swept.levels, swept.currents, settled, flip)


# tables

@dataclass(frozen=True)
class Condition:
    corner: str
    rail: float | None = None

    @classmethod
    def parse(cls, text):
        name, _, rail = text.partition(":")
        try:
            return cls(name, float(rail) if rail else None)
        except ValueError:
            raise KitError(f"not a rail in volts: {text}") from None

    @property
    def label(self):
        return self.corner + ("" if self.rail is None else f" VC={self.rail:g}")


@dataclass(frozen=True)
class Row:
    """One condition: the hold transient, the sweep in steps of STEP with its crossings and,
    where the two crossings lie within FINE_WINDOW, a sweep in steps of FINE_STEP between them.
    A hold run that flipped or a sweep without two crossings is kept as its error."""
    label: str
    held: Settled | SpiceError
    swept: Sweep
    crossings: tuple | SpiceError
    fine: Flip | None


def measure(cell, condition, folder):
    """The hold transient and the flip-point sweeps of one condition, at most two runs at once."""
    where = corner(condition.corner)
    rail = where.vdd if condition.rail is None else condition.rail
    folder = Path(folder) / f"{where.name}_vc{rail:g}"
    with ThreadPoolExecutor(max_workers=1) as pool:
        running = pool.submit(hold_currents, cell, where, rail, folder / "hold")
        swept = sweep(cell, where, rail, folder / "sweep")
        fine = None
        try:
            found = settled_and_flip(swept.levels, swept.currents)
            bottom = round(math.floor(found[0] / STEP) * STEP, 9)
            top = round(math.ceil(found[1] / STEP) * STEP, 9)
            if top - bottom <= FINE_WINDOW + 1e-9:
                fine = flip_point(cell, where, rail, folder / "fine", bottom, top, FINE_STEP)
        except SpiceError as error:
            found = error
        try:
            held = running.result()
        except SpiceError as error:
            held = error
    return Row(condition.label, held, swept, found, fine)


def amps(value):
    return f"{value:.2e}"


def table(head, lines):
    return ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)] + ["| " + " | ".join(line) + " |"
                                                                           for line in lines]


def level_table(rows):
    head = ["condition", "Q", "X", "QB hold", "QB sweep", "flip", "margin", "QB fine", "flip fine",
            "margin fine", "idle from VC", "footer MN6"]
    lines = []
    for row in rows:
        held, fine = row.held, row.fine
        if isinstance(held, SpiceError):
            hold = ["", "", str(held)]
        else:
            hold = [f"{held.q:.4f}", f"{held.x:.4f}", f"{held.qb:.4f}"]
        if isinstance(row.crossings, SpiceError):
            least = row.swept.least_push()
            swept = [f"{row.crossings}; least push up {amps(row.swept.currents[least])} A "
                     f"at {row.swept.levels[least]:.2f} V", "", ""]
        else:
            settled, flip = row.crossings
            swept = [f"{settled:.4f}", f"{flip:.4f}", f"{(flip - settled) * 1e3:.1f} mV"]
        finer = ["", "", ""]
        if fine:
            finer = [f"{fine.settled:.4f}", f"{fine.flip:.4f}", f"{fine.margin * 1e3:.1f} mV"]
        idle = ["", ""] if isinstance(held, SpiceError) else [amps(held.supply), amps(held.footer)]
        lines.append([row.label, *hold, *swept, *finer, *idle])
    return table(head, lines)


def current_table(rows):
    """Branches into QB at the end of the hold transient; for a cell that flipped, at the forced
    level of the sweep where the net current pushes QB up the least."""
    head = ["condition", "QB", "MP2 channel", "MP2 GIDL", "MP2 junction", "gmin at MP2", "MN4 channel",
            "MN4 junction", "gmin at MN4", "MP1 gate", "MN6 gate", "net", "probes less parts"]
    lines = []
    for row in rows:
        if isinstance(row.held, SpiceError):
            least = row.swept.least_push()
            level = f"{row.swept.levels[least]:.2f} forced"
            found = {branch.role: branch for branch in row.swept.branches[least]}
            gates, net, rest = ["", ""], row.swept.currents[least], ""
        else:
            held = row.held
            level = f"{held.qb:.4f}"
            found = {role: held.branch(role) for role in ("MP1", "MP2", "MN4", "MN6")}
            gates = [amps(found["MP1"].total), amps(found["MN6"].total)]
            net, rest = held.net, amps(max(abs(branch.rest) for branch in held.branches))
        mp2, mn4 = found["MP2"], found["MN4"]
        lines.append([row.label, level, amps(mp2.channel), amps(mp2.gidl), amps(mp2.junction), amps(mp2.gmin),
                      amps(mn4.channel), amps(mn4.junction), amps(mn4.gmin), *gates, amps(net), rest])
    return table(head, lines)


def add_parser(commands):
    parser = commands.add_parser("coldhold", help="currents into QB of a settled stored 1 and its flip point",
                                 description="Currents into QB of a settled stored 1 and its flip point.")
    parser.add_argument("conditions", nargs="+", help="corner names, each with :VC in volts if VC is not VDDA")
    parser.add_argument("--sizes", help="bitcell sizes in place of design/cells.toml, as name and value pairs")
    parser.add_argument("--extracted", help="an extracted netlist with subcircuit bitcell instead of the schematic")
    parser.add_argument("--folder", default=str(ROOT / "build" / "coldhold"),
                        help="run folder (default: build/coldhold)")
    parser.set_defaults(run=run)


def run(args):
    try:
        if args.extracted and args.sizes:
            raise KitError("--sizes applies to the schematic only")
        if args.extracted:
            cell = Path(args.extracted).read_text()
        else:
            cell = schematic(bitcell_sizes(override=args.sizes))
        conditions = [Condition.parse(text) for text in args.conditions]
    except (KitError, NetlistError, OSError) as error:
        print(f"orogate coldhold: {error}", file=sys.stderr)
        return 2
    rows, failed = [], []
    for condition in conditions:
        try:
            rows.append(measure(cell, condition, args.folder))
        except (SpiceError, KitError) as error:
            failed.append(f"{condition.label}: {error}")
    print("\n".join(level_table(rows) + [""] + current_table(rows)))
    for line in failed:
        print(line)
    lost = [row for row in rows if isinstance(row.held, SpiceError) or isinstance(row.crossings, SpiceError)]
    return 1 if failed or lost else 0

